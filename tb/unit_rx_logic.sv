// Lane logic test on a behavioural lane
`timescale 1ps/1fs

module unit_rx_logic;

  localparam real UI_PS = 62.5;
  localparam real STEP_MV = 3.5;

  logic        c4 = 1'b0;
  logic        rst_n = 1'b1;
  logic [15:0] lines = '0;
  logic        word_clk;
  logic [1:0]  ctle1;
  logic [1:0]  ctle2;
  logic        cal;
  logic [5:0]  trim_d0;
  logic [5:0]  trim_d1;
  logic [5:0]  trim_e0;
  logic [5:0]  trim_e1;
  logic [15:0] pi_d_unit;
  logic [1:0]  pi_d_sign;
  logic [15:0] pi_e_unit;
  logic [1:0]  pi_e_sign;
  logic [5:0]  code_d;
  logic [5:0]  code_e;
  logic [31:0] rx_data;
  logic        rx_valid;
  logic [5:0]  reg_addr = '0;
  logic        reg_write = 1'b0;
  logic [31:0] reg_wdata = '0;
  logic [31:0] reg_rdata;
  logic        ready;
  logic        fault;

  rx_logic dut (.*);

  always #250 c4 = ~c4;

  int failures = 0;
  int checks = 0;

  task automatic check(input string name, input bit ok);
    checks++;
    if (ok) $display("PASS %s", name);
    else begin
      failures++;
      $display("FAIL %s", name);
    end
  endtask

  // behavioural lane

  real         ppm = 0.0;
  real         sj_amplitude = 0.0;     // UI, zero to peak
  real         skew_data = 0.1;        // UI, data sampling later than nominal
  real         offset_mv [4] = '{0.0, 0.0, 0.0, 0.0};
  int          best_pair = 9;
  bit          swapped = 1'b0;         // demultiplexers put D1 and E1 first
  bit          eye_shut = 1'b0;        // data decisions at random
  longint      sample = 0;
  longint      generated = -1;
  logic [6:0]  prbs_state = 7'h3F;
  bit          tx_bits [0:255];
  logic [31:0] noise_state = 32'h1234_5678;
  int          unwrapped_d;
  int          unwrapped_e;
  int          applied_d;
  int          applied_e;
  bit          edge_previous [2];
  logic [17:0] table_lines [64];        // {t15..t0, si, sq} of each code in its own quadrant
  int          code_of [0:262143];      // code of each line state, -1 when none

  // seeded generator, uniform in [0, 1)
  function automatic real uniform();
    noise_state ^= noise_state << 13;
    noise_state ^= noise_state >> 17;
    noise_state ^= noise_state << 5;
    return real'(noise_state) / 4294967296.0;
  endfunction

  function automatic bit tx_bit(input longint index);
    while (generated < index) begin
      generated++;
      tx_bits[generated[7:0]] = prbs_state[6] ^ prbs_state[5];
      prbs_state = {prbs_state[5:0], prbs_state[6] ^ prbs_state[5]};
    end
    return tx_bits[index[7:0]];
  endfunction

  // eye half-opening per CTLE pair, widest at the chosen pair
  function automatic real eye_half(input int pair);
    int distance1;
    int distance2;
    distance1 = (pair / 4) - (best_pair / 4);
    distance2 = (pair % 4) - (best_pair % 4);
    if (distance1 < 0) distance1 = -distance1;
    if (distance2 < 0) distance2 = -distance2;
    return 0.32 - 0.06 * distance1 - 0.05 * distance2;
  endfunction

  // a slicer with cal asserted sees its own offset, the trim and some noise
  function automatic bit cal_decision(input int slicer, input logic [5:0] trim);
    return offset_mv[slicer] - STEP_MV * (real'(trim) - 32.0) + 4.0 * (uniform() - 0.5) > 0.0;
  endfunction

  // build the lines of every code from the quadrant rule
  // At codes 0, 16, 32 and 48 one pair is empty, so both values of its sign
  // stand for the code.
  task automatic build_table();
    for (int i = 0; i < 262144; i++) code_of[i] = -1;
    for (int c = 0; c < 64; c++) begin
      int q;
      int n;
      q = c / 16;
      n = (q % 2 == 0) ? c % 16 : 16 - c % 16;
      table_lines[c] = '0;
      for (int k = 0; k < n; k++) table_lines[c][2 + k] = 1'b1;
      table_lines[c][1] = (q == 1 || q == 2);
      table_lines[c][0] = (q == 2 || q == 3);
      code_of[table_lines[c]] = c;
      if (n == 16) code_of[table_lines[c] ^ 18'b10] = c;
      if (n == 0)  code_of[table_lines[c] ^ 18'b01] = c;
    end
  endtask

  // code of a line state, -1 when none
  // Icarus 13 misjudges system functions of an expression here, so the key is a variable.
  function automatic int decode(input logic [17:0] key);
    if ($isunknown(key)) return -1;
    return code_of[key];
  endfunction

  // signed short-way distance from one code to another, -31..32
  function automatic int short_distance(input int from, input int to);
    int d;
    d = ((to - from) % 64 + 64) % 64;
    return (d <= 32) ? d : d - 64;
  endfunction

  // follow the codes that the lines stand for
  always @(posedge c4) begin
    int now_d;
    int now_e;
    #1;
    now_d = decode({pi_d_unit, pi_d_sign});
    now_e = decode({pi_e_unit, pi_e_sign});
    if (now_d >= 0) begin
      unwrapped_d += short_distance(applied_d, now_d);
      applied_d = now_d;
    end
    if (now_e >= 0) begin
      unwrapped_e += short_distance(applied_e, now_e);
      applied_e = now_e;
    end
  end

  // tracking figures

  bit          tracking_on = 1'b0;
  longint      tracking_samples;
  real         edge_sum;
  real         edge_square_sum;
  real         edge_low;
  real         edge_high;
  real         data_low;
  real         data_high;
  int          clamped;

  // count the words whose phase step meets the one-code clamp
  always @(negedge word_clk)
    if (tracking_on && dut.u_loop.tracking
        && (dut.u_loop.step_sum > 20'sd65536 || dut.u_loop.step_sum < -20'sd65536)) clamped++;

  // take the sampling errors of the first bit of each c4 cycle, without noise
  // The edge clock belongs on a crossing and the data clock half a UI after it.
  task automatic record_tracking(input real sj);
    real edge_position;
    real data_position;
    real edge_error;
    real data_error;
    edge_position = real'(sample) * (1.0 + ppm * 1.0e-6) + real'(unwrapped_e) / 32.0 - sj;
    data_position = real'(sample) * (1.0 + ppm * 1.0e-6) + real'(unwrapped_d) / 32.0 + skew_data - sj;
    edge_error = 32.0 * (edge_position - $floor(edge_position + 0.5));
    data_error = 32.0 * (data_position - $floor(data_position) - 0.5);
    if (tracking_samples == 0) begin
      edge_low  = edge_error;
      edge_high = edge_error;
      data_low  = data_error;
      data_high = data_error;
    end
    tracking_samples++;
    edge_sum        += edge_error;
    edge_square_sum += edge_error * edge_error;
    if (edge_error < edge_low)  edge_low  = edge_error;
    if (edge_error > edge_high) edge_high = edge_error;
    if (data_error < data_low)  data_low  = data_error;
    if (data_error > data_high) data_high = data_error;
  endtask

  // launch the lines after each rising edge of c4
  always @(posedge c4) begin
    bit   data [8];
    bit   crossing [8];
    real  position;
    real  sj;
    real  half;
    int   pair;
    #50;
    pair = int'({ctle1, ctle2});
    half = eye_shut ? 0.0 : eye_half(pair);
    // Take the jitter once per c4 cycle, because 8 UI is a small part of its period.
    sj = (sj_amplitude == 0.0) ? 0.0
         : sj_amplitude * $sin(2.0 * 3.14159265358979 * 4.0e6 * real'(sample) * UI_PS * 1.0e-12);
    if (tracking_on) record_tracking(sj);
    for (int i = 0; i < 8; i++) begin
      position = real'(sample + longint'(i)) * (1.0 + ppm * 1.0e-6) + real'(unwrapped_d) / 32.0
                 + skew_data - sj + 0.04 * (uniform() - 0.5);
      if (cal) data[i] = cal_decision((i + swapped) % 2, ((i + swapped) % 2 == 0) ? trim_d0 : trim_d1);
      else if (position - $floor(position) > 0.5 - half && position - $floor(position) < 0.5 + half)
        data[i] = tx_bit(longint'($floor(position)));
      else data[i] = uniform() > 0.5;
      position = real'(sample + longint'(i)) * (1.0 + ppm * 1.0e-6) + real'(unwrapped_e) / 32.0 - sj
                 + 0.04 * (uniform() - 0.5);
      if (cal) crossing[i] = cal_decision(2 + (i + swapped) % 2,
                                          ((i + swapped) % 2 == 0) ? trim_e0 : trim_e1);
      else     crossing[i] = tx_bit(longint'($floor(position)));
    end
    for (int q = 0; q < 4; q++) begin
      lines[swapped ? 4 + q : q]   = data[2*q];
      lines[swapped ? q : 4 + q]   = data[2*q + 1];
      lines[swapped ? 12 + q : 8 + q] = (q == 0) ? edge_previous[0] : crossing[2*q - 2];
      lines[swapped ? 8 + q : 12 + q] = (q == 0) ? edge_previous[1] : crossing[2*q - 1];
    end
    edge_previous[0] = crossing[6];
    edge_previous[1] = crossing[7];
    sample += 8;
  end

  // rule monitors

  logic        word_clk_before = 1'b0;
  logic [17:0] lines_d_before;
  logic [17:0] lines_e_before;
  logic [5:0]  target_d_before;
  logic [5:0]  target_e_before;
  int          s1_violations = 0;
  int          s5_violations = 0;
  int          s3_violations = 0;
  int          updates = 0;
  int          code_changes = 0;
  int          sign_changes = 0;
  longint      word_count = 0;
  longint      last_change_word = 0;
  logic        cal_before = 1'b0;
  logic [3:0]  ctle_before = 4'b1010;
  logic        measuring_before = 1'b0;
  bit          monitor = 1'b0;

  task automatic s1_fail(input string text);
    s1_violations++;
    if (s1_violations < 5) $display("FAIL S1: %s at %0t", text, $time);
  endtask

  // judge one interpolator's line change
  // Lines may change only at the rise of the word clock, one line at a time,
  // and a sign only while its pair is empty and the target lies beyond.
  task automatic judge_lines(input string name, input logic [17:0] now, input logic [17:0] old,
                             input logic [5:0] code, input logic [5:0] target, input bit update);
    logic [17:0] moved;
    int          old_code;
    int          new_code;
    int          beyond;
    int          step;
    moved    = now ^ old;
    old_code = decode(old);
    new_code = decode(now);
    if (new_code < 0) s1_fail($sformatf("%s lines %b stand for no code", name, now));
    if (new_code != int'(code)) s1_fail($sformatf("%s code output %0d, lines %0d", name, code, new_code));
    if (moved == '0) return;
    if (!update) s1_fail($sformatf("%s lines changed away from the rise of the word clock", name));
    if ($countones(moved) > 1) s1_fail($sformatf("%s changed %0d lines, code %0d to %0d", name,
                                                 $countones(moved), old_code, new_code));
    if (moved[1] && (old[17:2] != 16'hFFFF || now[17:2] != 16'hFFFF))
      s1_fail($sformatf("%s si changed with units on I, code %0d to %0d", name, old_code, new_code));
    if (moved[0] && (old[17:2] != 16'h0000 || now[17:2] != 16'h0000))
      s1_fail($sformatf("%s sq changed with units on Q, code %0d to %0d", name, old_code, new_code));
    if (moved[1:0] != 2'b00) begin
      sign_changes++;
      beyond = (old_code + ((short_distance(old_code, int'(target)) > 0) ? 1 : -1) + 64) % 64;
      if (old_code < 0 || int'(target) == old_code || (moved[1] && now[1] != table_lines[beyond][1])
          || (moved[0] && now[0] != table_lines[beyond][0]))
        s1_fail($sformatf("%s sign %b at code %0d with target %0d", name, now[1:0], old_code, target));
    end
    if (new_code != old_code) begin
      code_changes++;
      step = short_distance(old_code, new_code);
      if (old_code < 0 || new_code < 0 || (step != 1 && step != -1)) begin
        s5_violations++;
        if (s5_violations < 5)
          $display("FAIL S5: %s code %0d -> %0d at %0t", name, old_code, new_code, $time);
      end
    end
  endtask

  // take the targets that the next update uses
  always @(negedge c4) begin
    target_d_before = dut.u_loop.u_data.target + (dut.u_loop.u_data.target_up ? 6'd1 : 6'd0)
                      - (dut.u_loop.u_data.target_down ? 6'd1 : 6'd0);
    target_e_before = dut.u_loop.u_edge.target;
  end

  // S1 and S5 at every c4 edge
  always @(posedge c4) begin
    bit update;
    #1;
    update = !word_clk_before && word_clk;
    if (monitor) begin
      if (update) updates++;
      judge_lines("data", {pi_d_unit, pi_d_sign}, lines_d_before, code_d, target_d_before, update);
      judge_lines("edge", {pi_e_unit, pi_e_sign}, lines_e_before, code_e, target_e_before, update);
    end
    word_clk_before = word_clk;
    lines_d_before  = {pi_d_unit, pi_d_sign};
    lines_e_before  = {pi_e_unit, pi_e_sign};
  end

  // count the pair-order changes of bring-up
  int order_changes = 0;

  always @(posedge word_clk) begin
    #2;
    if (dut.u_bringup.swap_toggle) order_changes++;
  end

  // print bring-up steps
  bit       trace_states = 1'b0;
  logic [3:0] state_before = 4'd0;
  longint   state_word = 0;

  always @(posedge word_clk) begin
    #2;
    if (trace_states && dut.u_bringup.state_code != state_before) begin
      $display("unit_rx_logic: state %2d -> %2d after %0d words (pair %0d, offset %0d)", state_before,
               dut.u_bringup.state_code, word_count - state_word, dut.u_bringup.pair,
               signed6(dut.data_offset));
      state_word = word_count;
    end
    state_before = dut.u_bringup.state_code;
  end

  // S3 at every word clock
  always @(posedge word_clk) begin
    #1;
    word_count++;
    if (monitor) begin
      if (cal !== cal_before || {ctle1, ctle2} !== ctle_before) begin
        if (dut.u_bringup.measuring && measuring_before) begin
          s3_violations++;
          $display("FAIL S3: cal or CTLE changed while measuring at word %0d", word_count);
        end
        last_change_word = word_count;
      end
      if (dut.u_bringup.measuring && !measuring_before
          && word_count - last_change_word < 5 * dut.u_regs.tau) begin
        s3_violations++;
        $display("FAIL S3: measuring %0d words after a change, tau %0d", word_count - last_change_word,
                 dut.u_regs.tau);
      end
    end
    cal_before       = cal;
    ctle_before      = {ctle1, ctle2};
    measuring_before = dut.u_bringup.measuring;
  end

  // register port

  `include "register_port.svh"

  task automatic start_lane(input real lane_ppm, input real amplitude);
    ppm          = lane_ppm;
    sj_amplitude = amplitude;
    monitor      = 1'b0;
    #1000 rst_n = 1'b0;

    // start the lane at the reset codes
    // The lines jump to the start codes at reset, which the lane does not follow.
    #3;
    unwrapped_d = 0;
    unwrapped_e = 16;
    applied_d   = 0;
    applied_e   = 16;
    #19997 rst_n = 1'b1;
    repeat (4) @(posedge word_clk);
    last_change_word = word_count;
    monitor = 1'b1;
  endtask

  // wait for the end of bring-up, at most a number of words
  task automatic wait_end(input int limit, output int waited);
    waited = 0;
    while (!ready && !fault && waited < limit) begin
      @(posedge word_clk);
      waited++;
    end
  endtask

  // count errors and sampling errors over a number of words at lock
  // The data point must stay inside the eye less the lane's noise of
  // 0.02 UI, and the loop may wait only for sign updates, never at the clamp.
  // The first word may still wait for a sign update made before the window.
  task automatic tracking_window(input int count, output logic [31:0] errors);
    int         edge_signs;
    int         data_signs;
    int         held;
    logic [1:0] edge_sign;
    logic [1:0] data_sign;
    real        room;
    write_register(6'h0B, 0);
    tracking_samples = 0;
    edge_sum         = 0.0;
    edge_square_sum  = 0.0;
    edge_signs       = 0;
    data_signs       = 0;
    held             = 0;
    clamped          = 0;
    edge_sign        = pi_e_sign;
    data_sign        = pi_d_sign;
    tracking_on      = 1'b1;
    for (int n = 0; n < count; n++) begin
      @(posedge word_clk);
      #3;
      if (!dut.u_loop.tracking) held++;
      if (pi_e_sign != edge_sign) edge_signs++;
      if (pi_d_sign != data_sign) data_signs++;
      edge_sign = pi_e_sign;
      data_sign = pi_d_sign;
    end
    tracking_on = 1'b0;
    read_register(6'h0B, errors);
    room = 32.0 * (eye_half(int'({ctle1, ctle2})) - 0.02);
    $display("unit_rx_logic: tracking over %0d words: %0d errors, edge error mean %.2f, rms %.2f, min %.2f, max %.2f codes",
             count, errors, edge_sum / real'(tracking_samples),
             $sqrt(edge_square_sum / real'(tracking_samples)), edge_low, edge_high);
    $display("unit_rx_logic: data point from the eye centre %.2f to %.2f codes, eye half-opening %.2f codes",
             data_low, data_high, 32.0 * eye_half(int'({ctle1, ctle2})));
    $display("unit_rx_logic: sign updates edge %0d, data %0d, words with the loop held %0d, at the step clamp %0d",
             edge_signs, data_signs, held, clamped);
    check($sformatf("data point %.2f to %.2f codes, inside %.2f", data_low, data_high, room),
          tracking_samples >= 4 * longint'(count) - 4 && data_low > -room && data_high < room);
    check($sformatf("loop held %0d words for %0d edge sign updates, %0d words at the clamp", held,
                    edge_signs, clamped), held <= edge_signs + 1 && clamped == 0);
  endtask

  function automatic int signed6(input logic [5:0] value);
    return value[5] ? int'(value) - 64 : int'(value);
  endfunction

  // cases

  initial begin
    logic [31:0] status;
    logic [31:0] search;
    logic [31:0] words;
    logic [31:0] trims;
    logic [31:0] cal_status;
    logic [31:0] opening;
    logic [31:0] dither_figure;
    logic [31:0] count;
    logic [31:0] value;
    real         expected_width;
    real         worst_width;
    int          worst_pair;
    int          waited;
    int          expected_trim;
    int          worst_lock;
    int          lock_words;
    int          clean;

    $display("unit_rx_logic: start");
    build_table();

    // full bring-up with frequency offset and jitter
    $display("unit_rx_logic: case full search, +200 ppm, 0.3 UIpp at 4 MHz");
    offset_mv = '{20.0, -11.0, 6.0, -25.0};
    trace_states = 1'b1;
    start_lane(200.0, 0.15);
    state_word = word_count;
    wait_end(100000, waited);
    trace_states = 1'b0;
    read_register(6'h08, status);
    read_register(6'h0E, search);
    read_register(6'h07, words);
    read_register(6'h0C, trims);
    read_register(6'h0D, cal_status);
    $display("unit_rx_logic: state %0d, ready %0d, fault %0d, bring-up words %0d", status[3:0],
             ready, fault, words);
    $display("unit_rx_logic: best pair %0d, width %0d, centre %0d", search[19:16], search[6:0],
             signed6(search[13:8]));
    read_register(6'h21, dither_figure);
    $display("unit_rx_logic: dither figure %0d sixteenths of a code", dither_figure);

    // compare each opening with the lane's eye less its noise of 0.02 UI each side
    worst_width = 0.0;
    worst_pair = 0;
    for (int p = 0; p < 16; p++) begin
      read_register(6'h10 + 6'(p), opening);
      expected_width = 64.0 * (eye_half(p) - 0.02);
      $display("unit_rx_logic: pair %2d  eye %.2f UI  less noise %5.2f codes  width %2d  centre %3d", p,
               2.0 * eye_half(p), expected_width, opening[6:0], signed6(opening[13:8]));
      if (real'(opening[6:0]) - expected_width > worst_width
          || expected_width - real'(opening[6:0]) > worst_width) begin
        worst_width = real'(opening[6:0]) - expected_width;
        if (worst_width < 0.0) worst_width = -worst_width;
        worst_pair = p;
      end
    end
    check($sformatf("every opening within 2 codes of the lane's eye less noise, worst %.2f codes at pair %0d",
                    worst_width, worst_pair), worst_width <= 2.0);
    check($sformatf("dither figure %0d sixteenths between 8 and 48", dither_figure),
          dither_figure >= 32'd8 && dither_figure <= 32'd48);
    check("ready without fault", ready && !fault);
    check($sformatf("bring-up took %0d words, under 100000", words), words < 100000);
    check($sformatf("widest pair %0d is the lane's best pair %0d", search[19:16], best_pair),
          int'(search[19:16]) == best_pair);
    check($sformatf("centre %0d within 2 codes of %0d", signed6(search[13:8]), -3),
          signed6(search[13:8]) >= -5 && signed6(search[13:8]) <= -1);
    check($sformatf("width %0d between 10 and 22 codes", search[6:0]),
          search[6:0] >= 10 && search[6:0] <= 22);
    check($sformatf("calibration flags done %b, fail %b", cal_status[3:0], cal_status[7:4]),
          cal_status[3:0] == 4'b1111 && cal_status[7:4] == 4'b0000);
    for (int s = 0; s < 4; s++) begin
      expected_trim = 32 + int'($floor(offset_mv[s] / STEP_MV + 0.5));
      check($sformatf("slicer %0d trim %0d, expected %0d within 1", s, trims[8*s +: 6], expected_trim),
            int'(trims[8*s +: 6]) - expected_trim <= 1 && expected_trim - int'(trims[8*s +: 6]) <= 1);
    end
    tracking_window(2000, count);
    check($sformatf("errors over 2000 words after bring-up: %0d", count), count == 0);

    // slicer beyond the trim range, one pair
    $display("unit_rx_logic: case E1 offset +150 mV, search at the register pair");
    offset_mv = '{-40.0, 9.0, 3.0, 150.0};
    trace_states = 1'b1;
    start_lane(-100.0, 0.0);
    write_register(6'h00, 32'h5);
    wait_end(100000, waited);
    read_register(6'h08, status);
    read_register(6'h0D, cal_status);
    read_register(6'h0C, trims);
    read_register(6'h07, words);
    $display("unit_rx_logic: state %0d, ready %0d, fault %0d, cause %b, words %0d", status[3:0], ready,
             fault, status[15:12], words);
    check("fault without ready", fault && !ready);
    check($sformatf("fault cause %b names calibration", status[15:12]), status[12]);
    check($sformatf("calibration flags done %b, fail %b", cal_status[3:0], cal_status[7:4]),
          cal_status[3:0] == 4'b0111 && cal_status[7:4] == 4'b1000);
    check($sformatf("E1 time-out after %0d steps at trim %0d", cal_status[31:26], trims[29:24]),
          cal_status[31:26] == 6'd40 && trims[29:24] == 6'd63);
    check($sformatf("D0 trim %0d for -40 mV", trims[5:0]), trims[5:0] >= 6'd20 && trims[5:0] <= 6'd22);

    // register codes, no search, start from an arbitrary phase
    $display("unit_rx_logic: case register codes, centre at -3, -200 ppm, start at code 50");
    offset_mv = '{5.0, -5.0, 2.0, -2.0};
    start_lane(-200.0, 0.15);
    write_register(6'h01, 32'd9);
    write_register(6'h03, 32'h3D);
    write_register(6'h05, 32'd50);
    write_register(6'h00, 32'h9);
    wait_end(100000, waited);
    read_register(6'h07, words);
    read_register(6'h08, status);
    $display("unit_rx_logic: state %0d, ready %0d, fault %0d, words %0d", status[3:0], ready, fault,
             words);
    check("ready with the search skipped", ready && !fault);
    tracking_window(2000, count);
    check($sformatf("errors over 2000 words after bring-up: %0d", count), count == 0);

    // lock from start codes around the circle
    $display("unit_rx_logic: lock from start codes, -200 ppm, 0.3 UIpp at 4 MHz");
    worst_lock = 0;
    for (int distance = 4; distance < 64; distance += 4) begin
      write_register(6'h05, 32'(code_e + 6'(distance)));
      lock_words = 0;
      clean = 0;
      while (clean < 64 && lock_words < 5000) begin
        @(posedge word_clk);
        lock_words++;
        if (dut.u_check.word_checked && dut.u_check.word_errors == 0) clean++;
        else clean = 0;
      end
      lock_words -= 64;
      $display("unit_rx_logic: start %2d codes away, error-free after %0d words", distance, lock_words);
      if (lock_words > worst_lock) worst_lock = lock_words;
    end
    check($sformatf("worst lock %0d words, within 2000", worst_lock), worst_lock <= 2000);

    // trims from the register: the calibration never starts, and the slicers
    // and the TRIM register take the written trims until the override is cleared
    $display("unit_rx_logic: case trim override, register codes, +100 ppm");
    offset_mv = '{5.0, -5.0, 2.0, -2.0};
    start_lane(100.0, 0.0);
    write_register(6'h22, 32'h8000_0000 | (32'd45 << 24) | (32'd12 << 16) | (32'd33 << 8) | 32'd7);
    write_register(6'h01, 32'd9);
    write_register(6'h03, 32'h3D);
    write_register(6'h00, 32'h9);
    wait_end(100000, waited);
    read_register(6'h08, status);
    read_register(6'h0C, trims);
    read_register(6'h0D, cal_status);
    read_register(6'h22, value);
    $display("unit_rx_logic: state %0d, ready %0d, fault %0d, trims %0d %0d %0d %0d, calibration done %b, steps %h",
             status[3:0], ready, fault, trims[5:0], trims[13:8], trims[21:16], trims[29:24], cal_status[3:0],
             cal_status[31:8]);
    check("ready with the trims from the register", ready && !fault);
    check("the slicers take the written trims, D0 first",
          trim_d0 == 6'd7 && trim_d1 == 6'd33 && trim_e0 == 6'd12 && trim_e1 == 6'd45);
    check("TRIM reads the trims in force", trims == {2'd0, 6'd45, 2'd0, 6'd12, 2'd0, 6'd33, 2'd0, 6'd7});
    check("TRIM_OVERRIDE reads back as written", value == (32'h8000_0000 | (32'd45 << 24) | (32'd12 << 16)
                                                           | (32'd33 << 8) | 32'd7));
    check("no calibration step was taken", cal_status[3:0] == 4'd0 && cal_status[31:8] == 24'd0);
    write_register(6'h22, 32'd0);
    @(negedge word_clk);
    check("the calibration's trims return when the override clears",
          trim_d0 == 6'd32 && trim_d1 == 6'd32 && trim_e0 == 6'd32 && trim_e1 == 6'd32);

    // demultiplexers with D1 first
    $display("unit_rx_logic: case pair_swap, register codes, +100 ppm");
    offset_mv = '{30.0, -20.0, 10.0, -5.0};
    swapped = 1'b1;
    start_lane(100.0, 0.0);
    write_register(6'h01, 32'd9);
    write_register(6'h03, 32'h3D);
    write_register(6'h00, 32'hB);
    wait_end(100000, waited);
    read_register(6'h08, status);
    read_register(6'h0C, trims);
    $display("unit_rx_logic: state %0d, ready %0d, fault %0d, trims %0d %0d %0d %0d", status[3:0],
             ready, fault, trims[5:0], trims[13:8], trims[21:16], trims[29:24]);
    check("ready with pair_swap on a swapped lane", ready && !fault);
    check($sformatf("D0 trim %0d for +30 mV, D1 trim %0d for -20 mV", trims[5:0], trims[13:8]),
          trims[5:0] >= 6'd40 && trims[5:0] <= 6'd42 && trims[13:8] >= 6'd25 && trims[13:8] <= 6'd28);

    // demultiplexers with D1 first, the order left to bring-up
    $display("unit_rx_logic: case pair order found by bring-up, register codes, -100 ppm");
    offset_mv = '{-15.0, 25.0, 5.0, 12.0};
    start_lane(-100.0, 0.0);
    order_changes = 0;
    write_register(6'h01, 32'd9);
    write_register(6'h03, 32'h3D);
    write_register(6'h00, 32'h9);
    wait_end(100000, waited);
    read_register(6'h08, status);
    read_register(6'h00, count);
    read_register(6'h0C, trims);
    read_register(6'h07, words);
    $display("unit_rx_logic: state %0d, ready %0d, fault %0d, words %0d, pair_swap %0d after %0d changes",
             status[3:0], ready, fault, words, count[1], order_changes);
    check("ready on a swapped lane without pair_swap written", ready && !fault);
    check($sformatf("pair_swap %0d in CONTROL and %0d in STATUS after %0d change", count[1], status[11],
                    order_changes), count[1] && status[11] && order_changes == 1);
    check($sformatf("D0 trim %0d for -15 mV, D1 trim %0d for +25 mV", trims[5:0], trims[13:8]),
          trims[5:0] >= 6'd27 && trims[5:0] <= 6'd29 && trims[13:8] >= 6'd38 && trims[13:8] <= 6'd40);
    swapped = 1'b0;

    // no PRBS7 in either pair order
    $display("unit_rx_logic: case eye shut, no checker lock in either pair order");
    offset_mv = '{5.0, -5.0, 2.0, -2.0};
    eye_shut = 1'b1;
    start_lane(0.0, 0.0);
    order_changes = 0;
    write_register(6'h00, 32'h9);
    wait_end(100000, waited);
    read_register(6'h08, status);
    read_register(6'h0D, cal_status);
    $display("unit_rx_logic: state %0d, ready %0d, fault %0d, cause %b, %0d pair-order changes", status[3:0],
             ready, fault, status[15:12], order_changes);
    check($sformatf("fault with cause %b, checker not locked only", status[15:12]),
          fault && !ready && status[15:12] == 4'b1000 && cal_status[3:0] == 4'b1111);
    check($sformatf("%0d pair-order changes before the fault, 3 expected", order_changes), order_changes == 3);
    eye_shut = 1'b0;

    check($sformatf("S1 line rules: %0d violations over %0d updates, %0d code changes, %0d sign changes",
                    s1_violations, updates, code_changes, sign_changes),
          s1_violations == 0 && code_changes > 0 && sign_changes > 0);
    check($sformatf("encoder assertions: data %0d, edge %0d violations", dut.u_loop.u_data.violations,
                    dut.u_loop.u_edge.violations),
          dut.u_loop.u_data.violations == 0 && dut.u_loop.u_edge.violations == 0);
    check($sformatf("S5 one step per update: %0d violations", s5_violations), s5_violations == 0);
    check($sformatf("S3 five tau before measuring: %0d violations", s3_violations), s3_violations == 0);
    $display("unit_rx_logic: checks = %0d", checks);
    $display("unit_rx_logic: failures = %0d", failures);
    if (failures != 0) $fatal(1, "unit_rx_logic failed");
    $finish;
  end

endmodule
