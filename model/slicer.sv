// StrongARM slicer with its trim DAC
`timescale 1ps/1fs

module slicer
  import rx_params::*;
  import rx_random::*;
#(
  parameter int INDEX = 0                        // 0 D0, 1 D1, 2 E0, 3 E1
) (
  input  longint unsigned seed,
  input  real        extra_offset_mv,            // added to the threshold by the bench

  // trim code: the new code holds from change_ps on
  input  logic [5:0] trim_old,
  input  logic [5:0] trim_new,
  input  real        trim_change_ps
);

  longint unsigned counter;
  bit   primed = 1'b0;
  bit   spare_ready;
  real  spare;
  real  sigma [0:15];

  // standard normal numbers, two from each Box-Muller draw
  function real gaussian();
    real u1, u2, radius;
    if (!primed) begin
      counter = stream(seed, 20 + INDEX);
      primed = 1'b1;
      spare_ready = 1'b0;
      for (int pair = 0; pair < 16; pair++)
        sigma[pair] = $sqrt(SLICER_NOISE_MV * SLICER_NOISE_MV
                            + GAIN_SMALL_SIGNAL * GAIN_SMALL_SIGNAL * frontend_noise[pair] * frontend_noise[pair]);
    end
    if (spare_ready) begin
      spare_ready = 1'b0;
      return spare;
    end
    counter += GAMMA;
    u1 = uniform(counter);
    counter += GAMMA;
    u2 = uniform(counter);
    radius = $sqrt(-2.0 * $ln(u1));
    spare = radius * $sin(6.283185307179586 * u2);
    spare_ready = 1'b1;
    return radius * $cos(6.283185307179586 * u2);
  endfunction

  // decision on the slicer input y (mV) at instant t, against the trim in force
  // The front end's noise is referred through the gain stage's small-signal
  // gain and joins the slicer's own, since both matter only near the threshold.
  // Beyond nine sigma from the threshold no number is drawn, which saves the
  // draw for most samples and leaves the decision as it would be.
  function logic decide(input real y, input real t, input logic [3:0] pair);
    real margin;
    if (!primed) void'(gaussian());
    margin = y - threshold[INDEX][t >= trim_change_ps ? trim_new : trim_old] - extra_offset_mv;
    if (margin > 9.0 * sigma[pair]) return 1'b1;
    if (margin < -9.0 * sigma[pair]) return 1'b0;
    return margin + sigma[pair] * gaussian() > 0.0;
  endfunction

endmodule
