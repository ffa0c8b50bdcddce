// Channel and both CTLE stages as a pulse response at the second CTLE's output
`timescale 1ps/1fs

module channel_ctle
  import rx_params::*;
  import rx_functions::*;
();

  // Superposition by table: for each age of the newest bit of the span (0.5 ps
  // steps, with room for jitter on either side of one UI) and each group of
  // eight bits, the sum of their pulses for every pattern of the group is kept
  // in uV. A sample then costs one lookup per group at the nearest age, within
  // 0.25 ps of its own.
  localparam real BIN_PS = 0.5;
  localparam int MARGIN = 32;
  localparam int BINS = 128 + 2 * MARGIN;
  localparam int GROUPS_MAX = 8;
  localparam int PER_PAIR_MAX = BINS * GROUPS_MAX * 256;

  int   groups;                                  // 1..GROUPS_MAX
  int   per_pair;
  int   table_uv [0:16*PER_PAIR_MAX-1];
  int   ctle_uv [0:PER_PAIR_MAX-1];
  bit   built [0:15];
  real  built_ui [0:15];
  logic [3:0] ctle_pair;
  real  ctle_ui;

  initial begin
    groups = (int'(PULSE_POINTS * PULSE_STEP_PS / UI_PS) + 9) / 8;
    if (groups > GROUPS_MAX) $fatal(1, "channel_ctle: the pulse spans more than the 64 bits of a span");
    per_pair = BINS * groups * 256;
    for (int pair = 0; pair < 16; pair++) built[pair] = 1'b0;
    ctle_ui = 0.0;
  end

  // tables of one pair for bits ui_ps apart; at_ctle picks the CTLE output's pulse
  function void build(input logic [3:0] pair, input real ui_ps, input bit at_ctle);
    real value [0:7];
    int base, lowest;
    for (int bin = 0; bin < BINS; bin++)
      for (int group = 0; group < groups; group++) begin
        base = (at_ctle ? 0 : pair * per_pair) + (bin * groups + group) * 256;
        for (int i = 0; i < 8; i++)
          value[i] = 1e3 * pulse_at(pair, PULSE_START_PS + (bin - MARGIN) * BIN_PS + (8 * group + i) * ui_ps,
                                    at_ctle);
        // pattern 0 has every bit low; each further pattern adds one bit's swing
        if (at_ctle) ctle_uv[base] = 0; else table_uv[base] = 0;
        for (int i = 0; i < 8; i++)
          if (at_ctle) ctle_uv[base] -= int'(value[i]); else table_uv[base] -= int'(value[i]);
        for (int pattern = 1; pattern < 256; pattern++) begin
          lowest = 0;
          while (!pattern[lowest]) lowest++;
          if (at_ctle) ctle_uv[base + pattern] = ctle_uv[base + (pattern & (pattern - 1))] + 2 * int'(value[lowest]);
          else table_uv[base + pattern] = table_uv[base + (pattern & (pattern - 1))] + 2 * int'(value[lowest]);
        end
      end
    if (at_ctle) begin
      ctle_pair = pair;
      ctle_ui = ui_ps;
    end else begin
      built[pair] = 1'b1;
      built_ui[pair] = ui_ps;
    end
  endfunction

  // linear sum at the gain stage input (mV) for a span of bits whose newest is age_ps old
  function real sample(input logic [3:0] pair, input logic [63:0] bits, input real age_ps, input real ui_ps);
    int bin, base, sum;
    if (!built[pair] || built_ui[pair] != ui_ps) build(pair, ui_ps, 1'b0);
    bin = int'((age_ps - PULSE_START_PS) / BIN_PS) + MARGIN;
    if (bin < 0 || bin >= BINS) $fatal(1, "channel_ctle: span age %0.3f ps outside the tables", age_ps);
    base = pair * per_pair + bin * groups * 256;
    sum = 0;
    for (int group = 0; group < groups; group++) sum += table_uv[base + 256 * group + int'(bits[8 * group +: 8])];
    return 1e-3 * sum;
  endfunction

  // data left at the gain stage input under cal (mV) for a span of bits whose newest is age_ps old
  // The leak is taken as linear, without the chain's compression, which can only
  // lower it at full swing. Calibration takes few samples, so the bits are summed directly.
  function real leak(input logic [63:0] bits, input real age_ps, input real ui_ps);
    real sum;
    sum = 0.0;
    for (int i = 0; i < 8 * groups; i++) sum += (bits[i] ? 1.0 : -1.0) * leak_at(age_ps + i * ui_ps);
    return sum;
  endfunction

  // eye waveforms of a PRBS7 pattern at one pair, for the lane bench's eye measurement
  // The waveform is built on a 0.25 ps grid over the bits compared, with the
  // settled offsets, no noise and no jitter, at the CTLE output after the chain's
  // compression and, through the gain stage's transfer, at the slicer input. Time zero is the launch of
  // the first compared bit. The grid reaches a few points beyond the delays
  // scanned, so that rounding never puts a sampling instant outside it.
  localparam int EYE_SETTLE = 64;
  localparam int EYE_COMPARE = 254;
  localparam int EYE_BITS = EYE_SETTLE + EYE_COMPARE + 8;
  localparam int EYE_PER_UI = 250;
  localparam real EYE_STEP_PS = UI_PS / EYE_PER_UI;
  localparam int EYE_MARGIN = 8;
  localparam int EYE_POINTS = (EYE_COMPARE + 3) * EYE_PER_UI + 2 * EYE_MARGIN;
  logic [3:0] eye_pair;
  logic eye_bits [0:EYE_BITS-1];
  real  eye_time [0:EYE_POINTS-1];
  real  eye_ctle [0:EYE_POINTS-1];
  real  eye_slicer [0:EYE_POINTS-1];

  task automatic eye_waveforms(input logic [3:0] pair, input real residual_mv);
    logic [6:0] state;
    logic [63:0] span;
    real time_ps, age;
    int newest, bin, low, low_ctle;
    state = 7'h5A;
    for (int n = 0; n < EYE_BITS; n++) begin
      eye_bits[n] = state[6] ^ state[5];
      state = {state[5:0], eye_bits[n]};
    end
    if (!built[pair] || built_ui[pair] != UI_PS) build(pair, UI_PS, 1'b0);
    if (ctle_pair != pair || ctle_ui != UI_PS) build(pair, UI_PS, 1'b1);
    eye_pair = pair;
    for (int g = 0; g < EYE_POINTS; g++) begin
      // time after the launch of the first compared bit, and the span's newest bit
      time_ps = frontend_delay[pair] - 1.5 * UI_PS + (g - EYE_MARGIN) * EYE_STEP_PS;
      newest = EYE_SETTLE + int'($floor((time_ps - PULSE_START_PS) / UI_PS));
      age = time_ps - (newest - EYE_SETTLE) * UI_PS;
      span = '0;
      for (int i = 0; i < 8 * groups; i++) span[i] = newest - i >= 0 && newest - i < EYE_BITS ? eye_bits[newest - i] : 1'b0;
      bin = int'((age - PULSE_START_PS) / BIN_PS) + MARGIN;
      low = 0;
      low_ctle = 0;
      for (int group = 0; group < groups; group++) begin
        low += table_uv[pair * per_pair + (bin * groups + group) * 256 + int'(span[8 * group +: 8])];
        low_ctle += ctle_uv[(bin * groups + group) * 256 + int'(span[8 * group +: 8])];
      end
      eye_time[g] = time_ps;
      eye_ctle[g] = chain_output(pair, 1e-3 * low_ctle) + ctle_offset[pair];
      eye_slicer[g] = gain_transfer(chain_output(pair, 1e-3 * low) + residual_mv);
    end
  endtask

  // write the waveforms of the last eye_waveforms call as plain text
  task automatic write_eye(input int file);
    $fdisplay(file, "pair %0d", eye_pair);
    $fdisplay(file, "frontend_delay_ps %0.4f", frontend_delay[eye_pair]);
    $fdisplay(file, "ui_ps %0.4f", UI_PS);
    $fdisplay(file, "step_ps %0.4f", EYE_STEP_PS);
    $fdisplay(file, "first_bit_ps %0.4f", 0.0);
    $fdisplay(file, "settle_bits %0d", EYE_SETTLE);
    $fwrite(file, "bits ");
    for (int i = 0; i < EYE_COMPARE; i++) $fwrite(file, "%0d", eye_bits[EYE_SETTLE + i]);
    $fwrite(file, "\n");
    $fdisplay(file, "points %0d", EYE_POINTS);
    $fdisplay(file, "time_ps ctle_mv slicer_mv");
    for (int g = 0; g < EYE_POINTS; g++)
      $fdisplay(file, "%0.4f %0.6f %0.6f", eye_time[g], eye_ctle[g], eye_slicer[g]);
  endtask

endmodule
