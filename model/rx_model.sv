// Real-number model of the lane around the real logic
`timescale 1ps/1fs

module rx_model
  import rx_params::*;
  import rx_functions::*;
#(
  parameter longint unsigned SEED = 1,
  parameter logic [6:0] PRBS_START = 7'h5A,
  parameter real PPM = 0.0,                      // data rate offset
  parameter logic [5:0] START_CODE = 6'd16,      // edge code after reset; data code is 16 lower
  parameter real SJ_UIPP = 0.0,                  // sinusoidal jitter, UI peak to peak
  parameter real SJ_HZ = 4e6,
  parameter real RIPPLE_MV = 3.0,                // vddc ripple away from the clock's harmonics, peak
  parameter real RIPPLE_HZ = 1.1e9,
  parameter real OFFSET_D0_MV = 0.0,             // extra slicer offsets, for the beyond-range case
  parameter real OFFSET_D1_MV = 0.0,
  parameter real OFFSET_E0_MV = 0.0,
  parameter real OFFSET_E1_MV = 0.0,
  parameter bit  D1_FIRST = 1'b0,
  parameter bit  CAL_DATA = 1'b1,               // PRBS7 at the pads while cal is asserted
  parameter int  LOCK_WORDS = 64,                // error-free words that make lock
  parameter int  LOCK_TIMEOUT_WORDS = 2000       // words after the first code update
) (
  input  logic        rst_n,
  input  logic [5:0]  reg_addr,
  input  logic        reg_write,
  input  logic [31:0] reg_wdata,
  output logic [31:0] reg_rdata,
  output logic        word_clk,
  output logic [31:0] rx_data,
  output logic        rx_valid,
  output logic        ready,
  output logic        fault,
  output logic        locked,
  output int          lock_words,                // words from the first code update to lock
  output logic        lock_timeout,
  output int          violations                 // interpolator rule breaks
);

  // run settings, from the parameters or the plusargs of the same names
  longint unsigned seed = SEED;
  logic [6:0] prbs_start = PRBS_START;
  real  ppm = PPM;
  real  sj_uipp = SJ_UIPP;
  real  sj_hz = SJ_HZ;
  real  ripple_mv = RIPPLE_MV;
  real  ripple_hz = RIPPLE_HZ;
  real  offset_mv [0:3] = '{OFFSET_D0_MV, OFFSET_D1_MV, OFFSET_E0_MV, OFFSET_E1_MV};
  bit   d1_first = D1_FIRST;
  bit   cal_data = CAL_DATA;
  real  sj_phase, ripple_phase;

  // logic outputs
  logic [1:0]  ctle1, ctle2;
  logic        cal;
  logic [5:0]  trim_d0, trim_d1, trim_e0, trim_e1;
  logic [15:0] pi_d_unit, pi_e_unit;
  logic [1:0]  pi_d_sign, pi_e_sign;
  logic [5:0]  code_d, code_e;
  logic        c4;
  logic [15:0] lines;

  // logic outputs in force: the new values hold from change_ps on
  logic [3:0]  pair_old = 4'd0, pair_new = 4'd0;
  logic        cal_old = 1'b0, cal_new = 1'b0;
  logic [5:0]  trim_old [0:3] = '{6'd32, 6'd32, 6'd32, 6'd32};
  logic [5:0]  trim_new [0:3] = '{6'd32, 6'd32, 6'd32, 6'd32};
  logic [17:0] lines_d_old, lines_d_new, lines_e_old, lines_e_new;
  real         pair_change_ps = -1e12, cal_change_ps = -1e12, lines_change_ps = -1e12;
  real         trim_change_ps [0:3] = '{-1e12, -1e12, -1e12, -1e12};
  int          controls = 0;
  bit          out_of_reset = 1'b1;              // the next known lines are taken as they are
  real         c4_rise_ps;
  int          c4_rises;

  // lock state
  int   run = 0;
  int   first_update_word = -1;
  int   words;

  // sampling instants and interpolator state
  real  t_d0, t_d1, t_e0, t_e1;
  int   n_d0, n_d1, n_e0, n_e1;
  logic [5:0] register_d, register_e;
  int   updates_d, updates_e, violations_d, violations_e;

  initial begin
    longint unsigned value;
    int number;
    real level, low, high;
    if ($value$plusargs("seed=%d", value)) seed = value;
    if ($value$plusargs("prbs_start=%d", number)) prbs_start = number[6:0];
    if ($value$plusargs("ppm=%f", level)) ppm = level;
    if ($value$plusargs("sj_uipp=%f", level)) sj_uipp = level;
    if ($value$plusargs("sj_hz=%f", level)) sj_hz = level;
    if ($value$plusargs("ripple_mv=%f", level)) ripple_mv = level;
    if ($value$plusargs("ripple_hz=%f", level)) ripple_hz = level;
    if ($value$plusargs("offset_d0=%f", level)) offset_mv[0] = level;
    if ($value$plusargs("offset_d1=%f", level)) offset_mv[1] = level;
    if ($value$plusargs("offset_e0=%f", level)) offset_mv[2] = level;
    if ($value$plusargs("offset_e1=%f", level)) offset_mv[3] = level;
    if ($value$plusargs("d1_first=%d", number)) d1_first = number != 0;
    if ($value$plusargs("cal_data=%d", number)) cal_data = number != 0;
    sj_phase = 6.283185307179586 * rx_random::uniform(rx_random::stream(seed, 1));
    ripple_phase = 6.283185307179586 * rx_random::uniform(rx_random::stream(seed, 2));

    // noise and jitter in force
    $display("rx_model: seed %0d, PRBS7 start %0d, %0.1f ppm, %s first in each line pair", seed,
             prbs_start, ppm, d1_first ? "D1" : "D0");
    low = frontend_noise[0];
    high = frontend_noise[0];
    for (int pair = 1; pair < 16; pair++) begin
      if (frontend_noise[pair] < low) low = frontend_noise[pair];
      if (frontend_noise[pair] > high) high = frontend_noise[pair];
    end
    $display("rx_model: front-end noise at the gain stage input, sigma %0.3f to %0.3f mV over the CTLE pairs",
             low, high);
    $display("rx_model: slicer noise, sigma %0.3f mV at each slicer", SLICER_NOISE_MV);
    $display("rx_model: sinusoidal jitter %0.3f UIpp at %0.4g Hz, sigma %0.3f ps",
             sj_uipp, sj_hz, sj_uipp * UI_PS / (2.0 * $sqrt(2.0)));
    $display("rx_model: supply-induced jitter from %0.2f mV peak at %0.4g Hz on vddc and the worst %0.4f ps/mV, sigma %0.3f ps",
             ripple_mv, ripple_hz, SUPPLY_PS_PER_MV,
             (SUPPLY_PS_PER_MV < 0.0 ? -SUPPLY_PS_PER_MV : SUPPLY_PS_PER_MV) * ripple_mv / $sqrt(2.0));
    if (!cal_data)
      $display("rx_model: the pads are idle while cal is asserted");
    else if (!CAL_LEAK)
      $fatal(1, "rx_model: PRBS7 at the pads while cal is asserted, but the parameters hold no leak under cal");
    else
      $display("rx_model: PRBS7 at the pads while cal is asserted, through the leak at CTLE pair %0d", CAL_PAIR);
    if (offset_mv[0] != 0.0 || offset_mv[1] != 0.0 || offset_mv[2] != 0.0 || offset_mv[3] != 0.0)
      $display("rx_model: extra slicer offsets %0.1f %0.1f %0.1f %0.1f mV (D0 D1 E0 E1)",
               offset_mv[0], offset_mv[1], offset_mv[2], offset_mv[3]);

    // first values in force
    lines_d_old = lines_of(START_CODE - 6'd16);
    lines_d_new = lines_d_old;
    lines_e_old = lines_of(START_CODE);
    lines_e_new = lines_e_old;
    #1;
    /* verilator lint_off INITIALDLY */
    controls <= 1;
    /* verilator lint_on INITIALDLY */
  end

  // take the logic's outputs after each rising edge of c4, in force from that edge's instant
  // Known values only, and none while reset is asserted: the analog blocks keep
  // their start values until the logic runs. Icarus 13 misjudges $isunknown of a
  // concatenation of ports, so the outputs are copied into variables first.
  logic [3:0]  pair_seen;
  logic [35:0] lines_seen;

  always @(posedge c4) begin
    #1;
    if (rst_n === 1'b1) begin
      pair_seen = {ctle1, ctle2};
      lines_seen = {pi_d_unit, pi_d_sign, pi_e_unit, pi_e_sign};
      if (!$isunknown(pair_seen) && pair_seen != pair_new) begin
        pair_old = pair_new;
        pair_new = {ctle1, ctle2};
        pair_change_ps = c4_rise_ps;
      end
      if (!$isunknown(cal) && cal != cal_new) begin
        cal_old = cal_new;
        cal_new = cal;
        cal_change_ps = c4_rise_ps;
        if (cal && cal_data && CAL_LEAK && int'(pair_new) != CAL_PAIR)
          $display("rx_model: cal asserted at CTLE pair %0d, where the leak of pair %0d stands in", pair_new,
                   CAL_PAIR);
      end
      take_trim(0, trim_d0);
      take_trim(1, trim_d1);
      take_trim(2, trim_e0);
      take_trim(3, trim_e1);
      if (!$isunknown(lines_seen) && lines_seen != {lines_d_new, lines_e_new}) begin
        lines_d_old = out_of_reset ? {pi_d_unit, pi_d_sign} : lines_d_new;
        lines_e_old = out_of_reset ? {pi_e_unit, pi_e_sign} : lines_e_new;
        lines_d_new = {pi_d_unit, pi_d_sign};
        lines_e_new = {pi_e_unit, pi_e_sign};
        lines_change_ps = c4_rise_ps;
        if (out_of_reset)
          $display("rx_model: the logic leaves reset with the lines of codes %0d and %0d, not the start codes",
                   code_of_lines(lines_d_new), code_of_lines(lines_e_new));
      end
      out_of_reset = 1'b0;
    end else out_of_reset = 1'b1;
    controls <= controls + 1;
  end

  task take_trim(input int slicer, input logic [5:0] trim);
    if (!$isunknown(trim) && trim != trim_new[slicer]) begin
      trim_old[slicer] = trim_new[slicer];
      trim_new[slicer] = trim;
      trim_change_ps[slicer] = c4_rise_ps;
    end
  endtask

  // blocks
  data_source u_source (.prbs_start, .ppm, .sj_uipp, .sj_hz, .sj_phase);

  interpolator #(.RISE(0), .FALL(1), .START_CODE(START_CODE - 6'd16)) u_data_clock (
    .unit_old(lines_d_old[17:2]), .unit_new(lines_d_new[17:2]), .sign_old(lines_d_old[1:0]),
    .sign_new(lines_d_new[1:0]), .change_ps(lines_change_ps), .controls,
    .ripple_mv, .ripple_hz, .ripple_phase,
    .t_rise(t_d0), .n_rise(n_d0), .t_fall(t_d1), .n_fall(n_d1),
    .code(register_d), .updates(updates_d), .violations(violations_d)
  );

  interpolator #(.RISE(2), .FALL(3), .START_CODE(START_CODE)) u_edge_clock (
    .unit_old(lines_e_old[17:2]), .unit_new(lines_e_new[17:2]), .sign_old(lines_e_old[1:0]),
    .sign_new(lines_e_new[1:0]), .change_ps(lines_change_ps), .controls,
    .ripple_mv, .ripple_hz, .ripple_phase,
    .t_rise(t_e0), .n_rise(n_e0), .t_fall(t_e1), .n_fall(n_e1),
    .code(register_e), .updates(updates_e), .violations(violations_e)
  );

  channel_ctle u_channel ();

  gain_stage u_gain (.pair_new, .pair_change_ps, .cal_new, .cal_change_ps, .controls);

  slicer #(.INDEX(0)) u_slicer_d0 (.seed, .extra_offset_mv(offset_mv[0]), .trim_old(trim_old[0]),
    .trim_new(trim_new[0]), .trim_change_ps(trim_change_ps[0]));
  slicer #(.INDEX(1)) u_slicer_d1 (.seed, .extra_offset_mv(offset_mv[1]), .trim_old(trim_old[1]),
    .trim_new(trim_new[1]), .trim_change_ps(trim_change_ps[1]));
  slicer #(.INDEX(2)) u_slicer_e0 (.seed, .extra_offset_mv(offset_mv[2]), .trim_old(trim_old[2]),
    .trim_new(trim_new[2]), .trim_change_ps(trim_change_ps[2]));
  slicer #(.INDEX(3)) u_slicer_e1 (.seed, .extra_offset_mv(offset_mv[3]), .trim_old(trim_old[3]),
    .trim_new(trim_new[3]), .trim_change_ps(trim_change_ps[3]));

  demux u_demux (.d1_first, .t_rise(t_d0), .n_rise(n_d0), .c4, .c4_rise_ps, .c4_rises, .lines);

  // one sample: the span of bits reaching the instant, the front end and its compression,
  // the gain stage, the slicer and its demultiplexer
  // An edge sample between two equal bits only ever matters as that bit, so it
  // takes the bit's value without the sum. With cal asserted only the data that
  // leaks past the gain stage's input short reaches it, and none while the pads are idle.
  logic [3:0] pair;
  logic       cal_in_force, decision, expected;
  real        x, y, position;
  int         nearest;

  task sample(input int slicer, input real t);
    pair = t >= pair_change_ps ? pair_new : pair_old;
    cal_in_force = t >= cal_change_ps ? cal_new : cal_old;
    u_source.select(t, PULSE_START_PS);
    position = (0.5 * UI_PS + frontend_delay[pair] - u_source.span_age) / u_source.ui_ps;
    nearest = int'($floor(position));
    if (slicer >= 2 && !cal_in_force && nearest >= 0 && nearest < 47
        && u_source.span_window[nearest] == u_source.span_window[nearest + 1]) begin
      u_demux.store(slicer, u_source.span_window[nearest]);
      return;
    end
    if (!cal_in_force)
      x = chain_output(pair, u_channel.sample(pair, u_source.span_window, u_source.span_age, u_source.ui_ps));
    else if (cal_data)
      x = u_channel.leak(u_source.span_window, u_source.span_age, u_source.ui_ps);
    else
      x = 0.0;
    y = u_gain.output_at(x, t);
    case (slicer)
      0: decision = u_slicer_d0.decide(y, t, pair);
      1: decision = u_slicer_d1.decide(y, t, pair);
      2: decision = u_slicer_e0.decide(y, t, pair);
      default: decision = u_slicer_e1.decide(y, t, pair);
    endcase
    u_demux.store(slicer, decision);

    // judge data decisions against the bit whose pulse centre lies nearest
    if (slicer < 2 && !locked && !cal_in_force && first_update_word >= 0) begin
      nearest = int'(position);
      expected = nearest >= 0 && nearest < 64 ? u_source.span_window[nearest] : 1'b0;
      judge(decision, expected);
    end
  endtask

  always @(n_d0) if (n_d0 > 0) sample(0, t_d0);
  always @(n_d1) if (n_d1 > 0) sample(1, t_d1);
  always @(n_e0) if (n_e0 > 0) sample(2, t_e0);
  always @(n_e1) if (n_e1 > 0) sample(3, t_e1);

  rx_logic #(.START_CODE(START_CODE)) u_logic (
    .c4, .rst_n, .lines, .word_clk, .ctle1, .ctle2, .cal, .trim_d0, .trim_d1, .trim_e0, .trim_e1,
    .pi_d_unit, .pi_d_sign, .pi_e_unit, .pi_e_sign, .code_d, .code_e, .rx_data, .rx_valid,
    .reg_addr, .reg_write, .reg_wdata, .reg_rdata, .ready, .fault
  );

  assign violations = violations_d + violations_e;

  // lock: data decisions that match the bits sent, counted while cal is released
  initial begin
    locked = 1'b0;
    lock_words = -1;
    lock_timeout = 1'b0;
  end

  assign words = c4_rises / 4;

  task judge(input logic decision, input logic expected);
    run = decision == expected ? run + 1 : 0;
    if (run >= 32 * LOCK_WORDS) begin
      locked = 1'b1;
      lock_words = words - LOCK_WORDS - first_update_word;
      if (lock_words < 0) lock_words = 0;
      $display("rx_model: locked %0d words after the first interpolator update", lock_words);
    end
  endtask

  always @(updates_e or updates_d)
    if (first_update_word < 0 && updates_d + updates_e > 0) first_update_word = words;

  always @(c4_rises)
    if (!locked && !lock_timeout && first_update_word >= 0 && words - first_update_word > LOCK_TIMEOUT_WORDS) begin
      lock_timeout = 1'b1;
      $display("rx_model: no lock within %0d words of the first interpolator update", LOCK_TIMEOUT_WORDS);
    end

endmodule
