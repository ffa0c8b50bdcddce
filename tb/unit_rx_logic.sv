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
  logic [5:0]  code_d;
  logic [5:0]  code_e;
  logic        pi_load;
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
  longint      sample = 0;
  longint      generated = -1;
  logic [6:0]  prbs_state = 7'h3F;
  bit          tx_bits [0:255];
  logic [31:0] noise_state = 32'h1234_5678;
  int          unwrapped_d;
  int          unwrapped_e;
  logic [5:0]  applied_d;
  logic [5:0]  applied_e;
  bit          edge_previous [2];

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

  // take codes while load is high
  always @(posedge c4)
    if (pi_load) begin
      unwrapped_d += int'($signed(code_d - applied_d));
      unwrapped_e += int'($signed(code_e - applied_e));
      applied_d = code_d;
      applied_e = code_e;
    end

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
    half = eye_half(pair);
    // Take the jitter once per c4 cycle, because 8 UI is a small part of its period.
    sj = (sj_amplitude == 0.0) ? 0.0
         : sj_amplitude * $sin(2.0 * 3.14159265358979 * 4.0e6 * real'(sample) * UI_PS * 1.0e-12);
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

  int          pass_phase = 0;
  logic        word_clk_before = 1'b0;
  logic [5:0]  code_d_before;
  logic [5:0]  code_e_before;
  bit          changed_this_pass = 1'b0;
  int          s1_violations = 0;
  int          s5_violations = 0;
  int          s3_violations = 0;
  int          code_changes = 0;
  int          loads = 0;
  longint      word_count = 0;
  longint      last_change_word = 0;
  logic        cal_before = 1'b0;
  logic [3:0]  ctle_before = 4'b1010;
  logic        measuring_before = 1'b0;
  bit          monitor = 1'b0;

  function automatic bit one_step(input logic [5:0] old_code, input logic [5:0] new_code);
    logic [5:0] change;
    change = new_code - old_code;
    return change == 6'd0 || change == 6'd1 || change == 6'd63;
  endfunction

  // S1 and S5 at every c4 edge
  always @(posedge c4) begin
    #1;
    if (word_clk_before && !word_clk) pass_phase = 0;
    else pass_phase = (pass_phase + 1) % 4;
    if (monitor) begin
      if (code_d !== code_d_before || code_e !== code_e_before) begin
        code_changes++;
        if (pass_phase != 0) begin
          s1_violations++;
          if (s1_violations < 5) $display("FAIL S1: code changed in phase %0d at %0t", pass_phase, $time);
        end
        if (!one_step(code_d_before, code_d) || !one_step(code_e_before, code_e)) begin
          s5_violations++;
          if (s5_violations < 5)
            $display("FAIL S5: code_d %0d -> %0d, code_e %0d -> %0d at %0t", code_d_before, code_d,
                     code_e_before, code_e, $time);
        end
      end
      if (pass_phase == 0) changed_this_pass = (code_d !== code_d_before || code_e !== code_e_before);
      if (pi_load) loads++;
      if (pi_load !== ((pass_phase == 1) && changed_this_pass)) begin
        s1_violations++;
        if (s1_violations < 5)
          $display("FAIL S1: load %0d in phase %0d, codes changed %0d at %0t", pi_load, pass_phase,
                   changed_this_pass, $time);
      end
    end
    word_clk_before = word_clk;
    code_d_before   = code_d;
    code_e_before   = code_e;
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

  task automatic reg_write_word(input logic [5:0] address, input logic [31:0] value);
    @(negedge word_clk);
    reg_addr  = address;
    reg_wdata = value;
    reg_write = 1'b1;
    @(negedge word_clk);
    reg_write = 1'b0;
  endtask

  task automatic reg_read_word(input logic [5:0] address, output logic [31:0] value);
    @(negedge word_clk);
    reg_addr = address;
    @(negedge word_clk);
    value = reg_rdata;
  endtask

  task automatic start_lane(input real lane_ppm, input real amplitude);
    ppm          = lane_ppm;
    sj_amplitude = amplitude;
    unwrapped_d  = 0;
    unwrapped_e  = 16;
    applied_d    = 6'd0;
    applied_e    = 6'd16;
    monitor      = 1'b0;
    #1000 rst_n = 1'b0;
    #20000 rst_n = 1'b1;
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
    logic [31:0] count;
    int          waited;
    int          expected_trim;
    int          worst_lock;
    int          lock_words;
    int          clean;

    $display("unit_rx_logic: start");

    // full bring-up with frequency offset and jitter
    $display("unit_rx_logic: case full search, +200 ppm, 0.3 UIpp at 4 MHz");
    offset_mv = '{20.0, -11.0, 6.0, -25.0};
    trace_states = 1'b1;
    start_lane(200.0, 0.15);
    state_word = word_count;
    wait_end(100000, waited);
    trace_states = 1'b0;
    reg_read_word(6'h08, status);
    reg_read_word(6'h0E, search);
    reg_read_word(6'h07, words);
    reg_read_word(6'h0C, trims);
    reg_read_word(6'h0D, cal_status);
    $display("unit_rx_logic: state %0d, ready %0d, fault %0d, bring-up words %0d", status[3:0],
             ready, fault, words);
    $display("unit_rx_logic: best pair %0d, width %0d, centre %0d", search[19:16], search[6:0],
             signed6(search[13:8]));
    for (int p = 0; p < 16; p++) begin
      reg_read_word(6'h10 + 6'(p), opening);
      $display("unit_rx_logic: pair %2d  eye %.2f UI  width %2d  centre %3d", p, 2.0 * eye_half(p),
               opening[6:0], signed6(opening[13:8]));
    end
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
    reg_write_word(6'h0B, 0);
    repeat (2000) @(posedge word_clk);
    reg_read_word(6'h0B, count);
    check($sformatf("errors over 2000 words after bring-up: %0d", count), count == 0);

    // slicer beyond the trim range, one pair
    $display("unit_rx_logic: case E1 offset +150 mV, search at the register pair");
    offset_mv = '{-40.0, 9.0, 3.0, 150.0};
    trace_states = 1'b1;
    start_lane(-100.0, 0.0);
    reg_write_word(6'h00, 32'h5);
    wait_end(100000, waited);
    reg_read_word(6'h08, status);
    reg_read_word(6'h0D, cal_status);
    reg_read_word(6'h0C, trims);
    reg_read_word(6'h07, words);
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
    reg_write_word(6'h01, 32'd9);
    reg_write_word(6'h03, 32'h3D);
    reg_write_word(6'h05, 32'd50);
    reg_write_word(6'h00, 32'h9);
    wait_end(100000, waited);
    reg_read_word(6'h07, words);
    reg_read_word(6'h08, status);
    $display("unit_rx_logic: state %0d, ready %0d, fault %0d, words %0d", status[3:0], ready, fault,
             words);
    check("ready with the search skipped", ready && !fault);

    // lock from start codes around the circle
    $display("unit_rx_logic: lock from start codes, -200 ppm, 0.3 UIpp at 4 MHz");
    worst_lock = 0;
    for (int distance = 4; distance < 64; distance += 4) begin
      reg_write_word(6'h05, 32'(code_e + 6'(distance)));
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

    // demultiplexers with D1 first
    $display("unit_rx_logic: case pair_swap, register codes, +100 ppm");
    offset_mv = '{30.0, -20.0, 10.0, -5.0};
    swapped = 1'b1;
    start_lane(100.0, 0.0);
    reg_write_word(6'h01, 32'd9);
    reg_write_word(6'h03, 32'h3D);
    reg_write_word(6'h00, 32'hB);
    wait_end(100000, waited);
    reg_read_word(6'h08, status);
    reg_read_word(6'h0C, trims);
    $display("unit_rx_logic: state %0d, ready %0d, fault %0d, trims %0d %0d %0d %0d", status[3:0],
             ready, fault, trims[5:0], trims[13:8], trims[21:16], trims[29:24]);
    check("ready with pair_swap on a swapped lane", ready && !fault);
    check($sformatf("D0 trim %0d for +30 mV, D1 trim %0d for -20 mV", trims[5:0], trims[13:8]),
          trims[5:0] >= 6'd40 && trims[5:0] <= 6'd42 && trims[13:8] >= 6'd25 && trims[13:8] <= 6'd28);
    swapped = 1'b0;

    check($sformatf("S1 load protocol: %0d violations, %0d code changes, %0d loads", s1_violations,
                    code_changes, loads), s1_violations == 0 && code_changes > 0);
    check($sformatf("S5 one step per update: %0d violations", s5_violations), s5_violations == 0);
    check($sformatf("S3 five tau before measuring: %0d violations", s3_violations), s3_violations == 0);
    $display("unit_rx_logic: checks = %0d", checks);
    $display("unit_rx_logic: failures = %0d", failures);
    if (failures != 0) $fatal(1, "unit_rx_logic failed");
    $finish;
  end

endmodule
