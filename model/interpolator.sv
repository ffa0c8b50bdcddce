// Phase interpolator and clock buffer with the slicer sampling instants
`timescale 1ps/1fs

module interpolator
  import rx_params::*;
  import rx_functions::*;
#(
  parameter int RISE = 0,                        // slicer sampled on the rising edge: 0 D0, 2 E0
  parameter int FALL = 1,                        // slicer sampled on the falling edge: 1 D1, 3 E1
  parameter logic [5:0] START_CODE = 6'd0,
  parameter real LAG_PS = 2.0,                   // events follow their instants by this much
  parameter real I_CROSSING_PS = 10.0            // bench I phase rises through mid level here
) (
  // unit lines t15..t0 and sign lines {si, sq} from the logic: the new lines hold from change_ps on
  input  logic [15:0] unit_old,
  input  logic [15:0] unit_new,
  input  logic [1:0]  sign_old,
  input  logic [1:0]  sign_new,
  input  real         change_ps,
  input  int          controls,                 // steps once the lines above are updated

  // vddc ripple away from the clock's harmonics, as one tone: amplitude (mV), frequency and phase
  input  real        ripple_mv,
  input  real        ripple_hz,
  input  real        ripple_phase,

  // sampling instants: rising edge (D0 or E0) and falling edge (D1 or E1), counts step per edge
  output real        t_rise,
  output int         n_rise,
  output real        t_fall,
  output int         n_fall,

  // code of the lines in force and rule checks
  output logic [5:0] code,
  output int         updates,
  output int         violations
);

  int   wraps;
  int   period;
  real  when;
  real  checked_ps = -1e12;
  logic [5:0] code_new;

  // sampling instant of one slicer at the code in force in one reference period
  // Each edge takes the ripple at its own instant through the worst delay per
  // mV over the codes, so a tone off the clock's harmonics moves every edge by
  // a different amount.
  function real instant(input int slicer, input int n);
    real nominal;
    nominal = I_CROSSING_PS + (n + wraps) * PERIOD_PS + sampling_delay[slicer][code];
    return nominal + SUPPLY_PS_PER_MV * ripple_mv
           * $sin(6.283185307179586 * ripple_hz * nominal * 1e-12 + ripple_phase);
  endfunction

  // check each update of the lines: one line at a time, a thermometer of units,
  // and a sign only while its pair carries no units before and after
  // Icarus 13 misjudges $isunknown of a concatenation of ports, so the lines are
  // copied into a variable first.
  always @(controls) begin
    logic [17:0] moved, lines;
    int step;
    lines = {unit_new, sign_new};
    if ($isunknown(lines)) begin
      violations++;
      $error("interpolator %0d: unknown lines at %0.3f ps", RISE, change_ps);
    end else if (change_ps != checked_ps && {unit_new, sign_new} != {unit_old, sign_old} && controls > 1) begin
      checked_ps = change_ps;
      moved = {unit_new ^ unit_old, sign_new ^ sign_old};
      if ($countones(moved) != 1) begin
        violations++;
        $error("interpolator %0d: %0d lines change in one update at %0.3f ps", RISE, $countones(moved), change_ps);
      end
      if (unit_new != 16'((17'd1 << $countones(unit_new)) - 17'd1)) begin
        violations++;
        $error("interpolator %0d: unit lines %b are not a thermometer", RISE, unit_new);
      end
      if (sign_new[1] != sign_old[1] && !(unit_old == 16'hFFFF && unit_new == 16'hFFFF)) begin
        violations++;
        $error("interpolator %0d: si changes while the I pair carries units at %0.3f ps", RISE, change_ps);
      end
      if (sign_new[0] != sign_old[0] && !(unit_old == 16'h0000 && unit_new == 16'h0000)) begin
        violations++;
        $error("interpolator %0d: sq changes while the Q pair carries units at %0.3f ps", RISE, change_ps);
      end
      step = (int'(code_of_lines({unit_new, sign_new})) - int'(code_of_lines({unit_old, sign_old})) + 64) % 64;
      if (step != 0 && step != 1 && step != 63) begin
        violations++;
        $error("interpolator %0d: code moves from %0d to %0d in one update at %0.3f ps", RISE,
               code_of_lines({unit_old, sign_old}), code_of_lines({unit_new, sign_new}), change_ps);
      end
      if (step != 0) updates++;
    end
  end

  // take the code of the lines in force at a rising edge, following its wraps
  task take_code(input real t);
    code_new = t >= change_ps ? code_of_lines({unit_new, sign_new}) : code_of_lines({unit_old, sign_old});
    if (code == 6'd63 && code_new == 6'd0) wraps++;
    if (code == 6'd0 && code_new == 6'd63) wraps--;
    code = code_new;
  endtask

  // The edge process waits on computed instants and counts its edges through
  // nonblocking updates, so that readers see each instant before its count.
  /* verilator lint_off INITIALDLY */
  /* verilator lint_off ZERODLY */
  initial begin
    code = START_CODE;
    wraps = 0;
    updates = 0;
    violations = 0;
    n_rise = 0;
    n_fall = 0;
    period = 0;
    forever begin
      // rising edge at the code in force, then the falling edge at the code the rising edge found
      when = instant(RISE, period);
      if (when + LAG_PS > $realtime) #(when + LAG_PS - $realtime);
      t_rise = when;
      n_rise <= n_rise + 1;
      take_code(when);
      when = instant(FALL, period);
      if (when + LAG_PS > $realtime) #(when + LAG_PS - $realtime);
      t_fall = when;
      n_fall <= n_fall + 1;
      period++;
    end
  end
  /* verilator lint_on ZERODLY */
  /* verilator lint_on INITIALDLY */

endmodule
