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
  localparam int GROUPS = (int'(PULSE_POINTS * PULSE_STEP_PS / UI_PS) + 9) / 8;
  localparam int PER_PAIR = BINS * GROUPS * 256;

  int   table_uv [0:16*PER_PAIR-1];
  int   ctle_uv [0:PER_PAIR-1];
  bit   built [0:15];
  real  built_ui [0:15];
  logic [3:0] ctle_pair;
  real  ctle_ui;

  initial begin
    if (GROUPS != 6) $fatal(1, "channel_ctle: the sum is written for six groups of eight bits");
    for (int pair = 0; pair < 16; pair++) built[pair] = 1'b0;
    ctle_ui = 0.0;
  end

  // tables of one pair for bits ui_ps apart; at_ctle picks the CTLE output's pulse
  function void build(input logic [3:0] pair, input real ui_ps, input bit at_ctle);
    real value [0:7];
    int base, lowest;
    for (int bin = 0; bin < BINS; bin++)
      for (int group = 0; group < GROUPS; group++) begin
        base = (at_ctle ? 0 : pair * PER_PAIR) + (bin * GROUPS + group) * 256;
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
    int bin, base;
    if (!built[pair] || built_ui[pair] != ui_ps) build(pair, ui_ps, 1'b0);
    bin = int'((age_ps - PULSE_START_PS) / BIN_PS) + MARGIN;
    if (bin < 0 || bin >= BINS) $fatal(1, "channel_ctle: span age %0.3f ps outside the tables", age_ps);
    base = pair * PER_PAIR + bin * GROUPS * 256;
    return 1e-3 * (table_uv[base + int'(bits[7:0])] + table_uv[base + 256 + int'(bits[15:8])]
                   + table_uv[base + 512 + int'(bits[23:16])] + table_uv[base + 768 + int'(bits[31:24])]
                   + table_uv[base + 1024 + int'(bits[39:32])] + table_uv[base + 1280 + int'(bits[47:40])]);
  endfunction

  // eye of a PRBS7 pattern at one pair, scanned as the lane bench scans the transistors
  // The waveform is built on a 0.25 ps grid over the bits compared, with the
  // settled offsets, no noise and no jitter, at the CTLE output and, through
  // the gain stage's transfer, at the slicer input.
  localparam int EYE_SETTLE = 64;
  localparam int EYE_COMPARE = 254;
  localparam int EYE_BITS = EYE_SETTLE + EYE_COMPARE + 8;
  localparam int EYE_PER_UI = 250;
  localparam int EYE_DELAYS = 3 * EYE_PER_UI;
  localparam int EYE_POINTS = (EYE_COMPARE + 3) * EYE_PER_UI;
  logic eye_bits [0:EYE_BITS-1];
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
    for (int g = 0; g < EYE_POINTS; g++) begin
      // time after the start of the first compared bit, and the span's newest bit
      time_ps = frontend_delay[pair] - 1.5 * UI_PS + g * (UI_PS / EYE_PER_UI);
      newest = EYE_SETTLE + int'($floor((time_ps - PULSE_START_PS) / UI_PS));
      age = time_ps - (newest - EYE_SETTLE) * UI_PS;
      span = '0;
      for (int i = 0; i < 48; i++) span[i] = newest - i >= 0 && newest - i < EYE_BITS ? eye_bits[newest - i] : 1'b0;
      bin = int'((age - PULSE_START_PS) / BIN_PS) + MARGIN;
      low = 0;
      low_ctle = 0;
      for (int group = 0; group < GROUPS; group++) begin
        low += table_uv[pair * PER_PAIR + (bin * GROUPS + group) * 256 + int'(span[8 * group +: 8])];
        low_ctle += ctle_uv[(bin * GROUPS + group) * 256 + int'(span[8 * group +: 8])];
      end
      eye_ctle[g] = 1e-3 * low_ctle + ctle_offset[pair];
      eye_slicer[g] = gain_transfer(1e-3 * low + residual_mv);
    end
  endtask

  task automatic eye(input bit at_ctle, output real height_mv, output real width_ui);
    real low_one [0:EYE_DELAYS-1];
    real high_zero [0:EYE_DELAYS-1];
    real value;
    int run, best_run, best_start, start;
    for (int d = 0; d < EYE_DELAYS; d++) begin
      low_one[d] = 1e9;
      high_zero[d] = -1e9;
    end
    for (int i = 0; i < EYE_COMPARE; i++)
      for (int d = 0; d < EYE_DELAYS; d++) begin
        value = at_ctle ? eye_ctle[i * EYE_PER_UI + d] : eye_slicer[i * EYE_PER_UI + d];
        if (eye_bits[EYE_SETTLE + i]) begin
          if (value < low_one[d]) low_one[d] = value;
        end else if (value > high_zero[d]) high_zero[d] = value;
      end

    // longest run of delays at which every one lies above zero and every zero below
    best_run = 0;
    best_start = 0;
    run = 0;
    start = 0;
    for (int d = 0; d <= EYE_DELAYS; d++)
      if (d < EYE_DELAYS && low_one[d] > 0.0 && high_zero[d] < 0.0) begin
        if (run == 0) start = d;
        run++;
      end else begin
        if (run > best_run) begin
          best_run = run;
          best_start = start;
        end
        run = 0;
      end
    if (best_run == 0) begin
      height_mv = -1e9;
      for (int d = 0; d < EYE_DELAYS; d++)
        if (low_one[d] - high_zero[d] > height_mv) height_mv = low_one[d] - high_zero[d];
      width_ui = 0.0;
    end else begin
      if (best_start == 0 || best_start + best_run == EYE_DELAYS)
        $error("channel_ctle: eye opening reaches the end of the delay scan");
      start = best_start + (best_run - 1) / 2;
      height_mv = low_one[start] - high_zero[start];
      if ((best_run - 1) % 2 == 1)
        height_mv = 0.5 * (height_mv + low_one[start + 1] - high_zero[start + 1]);
      width_ui = best_run * 1.0 / EYE_PER_UI;
    end
  endtask

endmodule
