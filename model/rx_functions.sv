// Shared model functions
`timescale 1ps/1fs

package rx_functions;
  import rx_params::*;

  localparam real UI_PS = 62.5;
  localparam real PERIOD_PS = 125.0;

  // pulse of one bit at a time after its launch, linear between samples
  function real pulse_at(input logic [3:0] pair, input real age_ps, input bit at_ctle);
    real position, fraction;
    int index;
    position = (age_ps - PULSE_START_PS) / PULSE_STEP_PS;
    if (position < 0.0 || position >= PULSE_POINTS - 1) return 0.0;
    index = int'($floor(position));
    fraction = position - index;
    if (at_ctle) return pulse_ctle[pair][index] + fraction * (pulse_ctle[pair][index + 1] - pulse_ctle[pair][index]);
    return pulse_gain[pair][index] + fraction * (pulse_gain[pair][index + 1] - pulse_gain[pair][index]);
  endfunction

  // data left at the gain stage input under cal by one bit at a time after its launch, linear between samples
  function real leak_at(input real age_ps);
    real position, fraction;
    int index;
    position = (age_ps - PULSE_START_PS) / PULSE_STEP_PS;
    if (!CAL_LEAK || position < 0.0 || position >= PULSE_POINTS - 1) return 0.0;
    index = int'($floor(position));
    fraction = position - index;
    return pulse_cal[index] + fraction * (pulse_cal[index + 1] - pulse_cal[index]);
  endfunction

  // CTLE chain output deviation for a linear level (mV), held at the table's ends
  // Both linear sums are compressed by the same table, the CTLE output's and the gain
  // stage's input-referred one. The latter also carries the stage's own bandwidth,
  // which in the circuit follows the limit, but compressing it keeps the slicer path
  // consistent with the CTLE output that the eye reports.
  function real chain_output(input logic [3:0] pair, input real level_mv);
    real position, fraction;
    int index;
    position = (level_mv + CHAIN_SPAN_MV) / (2.0 * CHAIN_SPAN_MV) * (CHAIN_POINTS - 1);
    if (position <= 0.0) return chain[pair][0];
    if (position >= CHAIN_POINTS - 1) return chain[pair][CHAIN_POINTS - 1];
    index = int'($floor(position));
    fraction = position - index;
    return chain[pair][index] + fraction * (chain[pair][index + 1] - chain[pair][index]);
  endfunction

  // gain stage output for an input deviation from its settled point, limited at the ends
  function real gain_transfer(input real input_mv);
    real position, fraction;
    int index;
    position = (input_mv + TRANSFER_SPAN_MV) / (2.0 * TRANSFER_SPAN_MV) * (TRANSFER_POINTS - 1);
    if (position <= 0.0) return transfer[0];
    if (position >= TRANSFER_POINTS - 1) return transfer[TRANSFER_POINTS - 1];
    index = int'($floor(position));
    fraction = position - index;
    return transfer[index] + fraction * (transfer[index + 1] - transfer[index]);
  endfunction

  // unit lines t15..t0 and sign lines {si, sq} of a code
  // Code 16q + f puts f units on the Q pair in even quadrants and 16 - f in
  // odd ones; I is negative in quadrants 1 and 2, Q in quadrants 2 and 3.
  function logic [17:0] lines_of(input logic [5:0] code);
    logic [4:0] count;                           // 0..16
    count = code[4] ? 5'd16 - {1'b0, code[3:0]} : {1'b0, code[3:0]};
    return {16'((17'd1 << count) - 17'd1), code[5] ^ code[4], code[5]};
  endfunction

  // code of a line state; an empty pair's sign is free, so the other pair's sign sets the quadrant
  function logic [5:0] code_of_lines(input logic [17:0] lines);
    logic [4:0] units;
    logic [1:0] quadrant;
    units = 5'($countones(lines[17:2]));
    quadrant = {lines[0], lines[1] ^ lines[0]};
    if (units == 5'd0) quadrant = {lines[1], 1'b0};
    if (units == 5'd16) quadrant = {lines[0], 1'b1};
    return {quadrant, quadrant[0] ? 4'(5'd16 - units) : units[3:0]};
  endfunction

endpackage
