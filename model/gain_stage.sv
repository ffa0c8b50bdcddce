// Limiting gain stage with its offset loop
`timescale 1ps/1fs

module gain_stage
  import rx_params::*;
  import rx_functions::*;
(
  // CTLE pair and cal: the new values hold from their change instants on
  input  logic [3:0] pair_new,
  input  real        pair_change_ps,
  input  logic       cal_new,
  input  real        cal_change_ps,
  input  int         controls                    // steps once the values above are updated
);

  // The loop's integrator output relaxes toward its settled value for the pair
  // and cal in force, with the loop's own time constant. One segment starts at
  // each change; the previous one serves instants before the latest change.
  real        segment_start [0:1];
  real        segment_from [0:1];
  real        segment_target [0:1];
  real        segment_tau [0:1];
  logic [3:0] segment_pair [0:1];
  logic       segment_cal [0:1];

  function real settled(input logic [3:0] pair, input logic cal);
    return cal ? LOOP_SETTLED_CAL : loop_settled[pair];
  endfunction

  function real integrator_at(input int segment, input real t);
    real age;
    age = (t - segment_start[segment]) / segment_tau[segment];
    if (age > 40.0) return segment_target[segment];
    return segment_target[segment] + (segment_from[segment] - segment_target[segment]) * $exp(-age);
  endfunction

  initial segment_start[1] = -1e12;

  // start a segment at every change of pair or cal; the first values start settled
  always @(controls) begin
    real when, from;
    when = pair_change_ps > cal_change_ps ? pair_change_ps : cal_change_ps;
    if (controls == 1) begin
      for (int s = 0; s < 2; s++) begin
        segment_start[s] = when;
        segment_pair[s] = pair_new;
        segment_cal[s] = cal_new;
        segment_target[s] = settled(pair_new, cal_new);
        segment_from[s] = segment_target[s];
        segment_tau[s] = cal_new ? LOOP_TAU_CAL_PS : LOOP_TAU_PS;
      end
    end else if (when > segment_start[1] && (pair_new != segment_pair[1] || cal_new != segment_cal[1])) begin
      from = integrator_at(1, when);
      segment_start[0] = segment_start[1];
      segment_from[0] = segment_from[1];
      segment_target[0] = segment_target[1];
      segment_tau[0] = segment_tau[1];
      segment_pair[0] = segment_pair[1];
      segment_cal[0] = segment_cal[1];
      segment_start[1] = when;
      segment_from[1] = from;
      segment_target[1] = settled(pair_new, cal_new);
      segment_tau[1] = cal_new ? LOOP_TAU_CAL_PS : LOOP_TAU_PS;
      segment_pair[1] = pair_new;
      segment_cal[1] = cal_new;
    end
  end

  // pair and cal in force at an instant
  function logic [3:0] pair_at(input real t);
    return segment_pair[t >= segment_start[1] ? 1 : 0];
  endfunction

  function logic cal_at(input real t);
    return segment_cal[t >= segment_start[1] ? 1 : 0];
  endfunction

  // slicer input for a sum x at the stage input (mV)
  // The offset is the settled residual plus the loop's distance from settling.
  // With cal asserted x is only the data that leaks past the input short.
  function real output_at(input real x, input real t);
    int s;
    real offset;
    s = t >= segment_start[1] ? 1 : 0;
    offset = (segment_cal[s] ? LOOP_RESIDUAL_CAL : loop_residual[segment_pair[s]])
             + (segment_cal[s] ? LOOP_SENSE_CAL : LOOP_SENSE) * (integrator_at(s, t) - segment_target[s]);
    return gain_transfer(x + offset);
  endfunction

endmodule
