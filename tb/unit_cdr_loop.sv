// CDR loop module test
`timescale 1ps/1fs

module unit_cdr_loop;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic               run = 1'b0;
  logic               vote_up = 1'b0;
  logic               vote_down = 1'b0;
  logic [7:0]         kp = 8'd64;
  logic [7:0]         ki = 8'd32;
  logic signed [5:0]  data_offset = '0;
  logic               data_override = 1'b0;
  logic [5:0]         data_override_code = '0;
  logic               edge_override = 1'b0;
  logic [5:0]         edge_override_code = '0;
  logic               phase_load = 1'b0;
  logic [5:0]         phase_load_code = '0;
  logic               measure = 1'b0;
  logic [7:0]         dither;
  logic [15:0]        pi_d_unit;
  logic [1:0]         pi_d_sign;
  logic [15:0]        pi_e_unit;
  logic [1:0]         pi_e_sign;
  logic [5:0]         code_d;
  logic [5:0]         code_e;
  logic [21:0]        phase;
  logic signed [17:0] freq;
  logic               tracking;
  logic               data_on_target;
  logic [5:0]         last_d;
  logic [5:0]         last_e;
  logic [17:0]        last_lines_d;
  logic [17:0]        last_lines_e;
  logic [17:0]        moved_d;
  logic [17:0]        moved_e;
  int                 line_violations = 0;
  int                 sign_updates = 0;
  int                 failures = 0;
  int                 checks = 0;
  int                 step_violations = 0;
  int                 updates = 0;
  logic               alternate = 1'b0;
  logic               pairs = 1'b0;
  int                 vote_count = 0;

  cdr_loop dut (.*);

  always #1000 clk = ~clk;

  function automatic bit one_step(input logic [5:0] old_code, input logic [5:0] new_code);
    logic [5:0] change;
    change = new_code - old_code;
    return change == 6'd0 || change == 6'd1 || change == 6'd63;
  endfunction

  // alternate votes, one at a time or two at a time
  always @(negedge clk)
    if (alternate) begin
      vote_up   = !vote_up;
      vote_down = !vote_up;
    end else if (pairs) begin
      vote_count++;
      vote_up   = vote_count[1];
      vote_down = !vote_count[1];
    end

  // every update: each final code moves at most one step, modulo 64, and
  // each interpolator changes one line at most
  always @(posedge clk) begin
    #1;
    if (rst_n) begin
      updates++;
      if (!one_step(last_d, code_d) || !one_step(last_e, code_e)) begin
        step_violations++;
        $display("FAIL step rule at update %0d: code_d %0d -> %0d, code_e %0d -> %0d", updates,
                 last_d, code_d, last_e, code_e);
      end
      moved_d = last_lines_d ^ {pi_d_unit, pi_d_sign};
      moved_e = last_lines_e ^ {pi_e_unit, pi_e_sign};
      if ($countones(moved_d) > 1 || $countones(moved_e) > 1) begin
        line_violations++;
        $display("FAIL line rule at update %0d: data lines %h, edge lines %h changed", updates,
                 moved_d, moved_e);
      end
      if (moved_d[1:0] != 2'b00) sign_updates++;
      if (moved_e[1:0] != 2'b00) sign_updates++;
    end
    last_d = code_d;
    last_e = code_e;
    last_lines_d = {pi_d_unit, pi_d_sign};
    last_lines_e = {pi_e_unit, pi_e_sign};
  end

  task automatic check(input string name, input bit ok);
    checks++;
    if (ok) $display("PASS %s", name);
    else begin
      failures++;
      $display("FAIL %s", name);
    end
  endtask

  task automatic words(input int count);
    repeat (count) @(negedge clk);
  endtask

  // a new measurement loads the average with its first block
  task automatic restart_measure();
    measure = 1'b0;
    words(2);
    measure = 1'b1;
  endtask

  initial begin
    int moves;
    logic [5:0] previous;
    $display("unit_cdr_loop: start");
    #3500 rst_n = 1'b1;
    words(2);
    check($sformatf("reset codes: edge %0d, data %0d", code_e, code_d), code_e == 16 && code_d == 0);
    check($sformatf("reset lines: data %h %b, edge %h %b", pi_d_unit, pi_d_sign, pi_e_unit, pi_e_sign),
          pi_d_unit == 16'h0000 && pi_d_sign == 2'b00 && pi_e_unit == 16'hFFFF && pi_e_sign == 2'b10);

    // large data offset change walks one step per word
    data_offset = 6'sd20;
    moves = 0;
    previous = code_d;
    for (int n = 0; n < 30; n++) begin
      words(1);
      if (code_d != previous) moves++;
      previous = code_d;
    end
    check($sformatf("offset +20: code_d %0d after %0d moves, code_e %0d", code_d, moves, code_e),
          code_d == 20 && moves == 20 && code_e == 16);

    data_offset = -6'sd25;
    words(44);
    check($sformatf("offset +20 to -25 across the wrap: code_d %0d", code_d), code_d == 6'd39);
    words(2);
    check("data_on_target after the walk", data_on_target);

    // override far away takes the short way
    data_override_code = 6'd5;
    data_override = 1'b1;
    words(1);
    check($sformatf("override 39 to 5 steps up: code_d %0d", code_d), code_d == 6'd40);
    words(40);
    check($sformatf("override reached: code_d %0d", code_d), code_d == 6'd5);
    data_override = 1'b0;
    data_offset = '0;
    words(40);
    check($sformatf("override released: code_d %0d", code_d), code_d == 6'd0);

    // loop held while not running
    vote_up = 1'b1;
    words(10);
    check("no motion while run is low", code_e == 16 && phase == {6'd16, 16'd0});

    // early votes move the clock later
    run = 1'b1;
    words(8);
    check($sformatf("up votes raise the edge code: %0d, freq %0d", code_e, freq),
          code_e > 16 && freq > 0);
    check("data code follows the edge code", code_d == code_e - 6'd16);

    // late votes move it earlier
    vote_up = 1'b0;
    vote_down = 1'b1;
    words(40);
    check($sformatf("down votes lower the edge code: %0d, freq %0d", code_e, freq),
          code_e < 16 || code_e > 48);

    // phase step is clamped to one code per word
    vote_down = 1'b0;
    vote_up = 1'b1;
    kp = 8'd255;
    ki = 8'd255;
    words(600);
    check($sformatf("frequency saturates at 65535: %0d", freq), freq == 18'sd65535);

    // at full slew a quadrant boundary costs one word and holds the loop for it
    begin
      int         waited;
      int         holds;
      logic [5:0] lag;
      waited = 0;
      while (code_e != 6'd17 && waited < 100) begin
        words(1);
        waited++;
      end
      holds = 0;
      lag = 0;
      for (int n = 0; n < 34; n++) begin
        words(1);
        if (!tracking) holds++;
        if (6'(code_e - 6'd16 - code_d) > lag) lag = 6'(code_e - 6'd16 - code_d);
      end
      check($sformatf("full slew from 17: code_e %0d after 34 words, %0d held words", code_e, holds),
            code_e == 6'd49 && holds == 2);
      check($sformatf("data code at most one code behind the edge code at full slew: %0d", lag),
            lag <= 1);
    end
    kp = 8'd64;
    ki = 8'd32;
    vote_up = 1'b0;

    // clear the frequency by loading the phase where it is
    phase_load_code = phase[21:16];
    phase_load = 1'b1;
    words(1);
    phase_load = 1'b0;
    words(2);
    check($sformatf("phase load clears the frequency: %0d", freq), freq == 0 && tracking);

    // data offset change while the edge dithers
    alternate = 1'b1;
    data_offset = 6'sd31;
    words(80);
    check($sformatf("offset +31 while the edge dithers: code_d %0d, code_e %0d", code_d, code_e),
          code_d == code_e + 6'd15 && data_on_target);
    data_offset = -6'sd32;
    words(80);
    check($sformatf("offset -32: code_d %0d, code_e %0d", code_d, code_e),
          code_d == code_e + 6'd16 && data_on_target);
    alternate = 1'b0;
    vote_up = 1'b0;
    vote_down = 1'b0;
    data_offset = '0;
    words(40);

    // with the edge moving every word the data code lags but keeps the rule
    vote_up = 1'b1;
    kp = 8'd255;
    ki = 8'd255;
    words(12);
    data_offset = 6'sd10;
    words(20);
    check($sformatf("edge moving every word: code_d %0d lags code_e %0d", code_d, code_e),
          !data_on_target && code_d == code_e - 6'd16);
    vote_up = 1'b0;
    kp = 8'd64;
    ki = 8'd32;
    phase_load_code = phase[21:16];
    phase_load = 1'b1;
    words(1);
    phase_load = 1'b0;
    words(15);
    check($sformatf("edge still: code_d %0d caught up with code_e %0d", code_d, code_e),
          code_d == code_e - 6'd6 && data_on_target);
    data_offset = '0;
    words(15);

    // phase load: the codes walk there with the loop held
    phase_load_code = code_e + 6'd30;
    phase_load = 1'b1;
    words(1);
    phase_load = 1'b0;
    vote_up = 1'b1;
    words(1);
    check("loop held while the edge code walks", !tracking && freq == 0);
    words(35);
    check($sformatf("edge code reached the loaded phase %0d: %0d", phase_load_code, code_e),
          code_e - phase_load_code <= 6'd2);
    vote_up = 1'b0;

    // phase load 34 codes away while the data code is two codes short of its target
    // Walked independently, the edge code would go down and the data code up.
    begin
      int         waited;
      int         opposite;
      logic [5:0] last_code_d;
      logic [5:0] last_code_e;
      words(4);
      data_offset = -6'sd3;
      waited = 0;
      while (code_d != code_e - 6'd17 && waited < 10) begin
        words(1);
        waited++;
      end
      phase_load_code = code_e + 6'd34;
      phase_load = 1'b1;
      opposite = 0;
      for (int n = 0; n < 40; n++) begin
        last_code_d = code_d;
        last_code_e = code_e;
        words(1);
        phase_load = 1'b0;
        if ((code_d == last_code_d + 6'd1 && code_e == last_code_e - 6'd1)
            || (code_d == last_code_d - 6'd1 && code_e == last_code_e + 6'd1)) opposite++;
      end
      check($sformatf("phase load during a data walk: %0d opposite steps, code_d %0d, code_e %0d",
                      opposite, code_d, code_e),
            waited < 10 && opposite == 0 && code_e == phase_load_code && code_d == code_e - 6'd19
            && data_on_target);
      data_offset = '0;
      words(10);
    end

    // edge override holds the loop
    edge_override_code = code_e - 6'd10;
    edge_override = 1'b1;
    vote_down = 1'b1;
    words(20);
    check($sformatf("edge override reached: %0d, loop held", code_e),
          code_e == edge_override_code && !tracking);
    edge_override = 1'b0;
    vote_down = 1'b0;
    words(20);
    check("edge code back at the phase", code_e == phase[21:16] && tracking);

    // dither figure of a still clock, of one-code and of two-code dither
    // From half a code above a code, votes of almost one code each way move the
    // edge code by one code every word, and two votes each way by two codes in
    // four words, so the figure must be near 16 and 32 sixteenths of a code.
    begin
      logic [7:0] still;
      logic [7:0] one_code;
      logic [7:0] two_codes;
      logic [7:0] held;
      check($sformatf("dither figure %0d before any measurement", dither), dither == 8'd0);
      phase_load_code = code_e;
      phase_load = 1'b1;
      words(1);
      phase_load = 1'b0;
      words(40);
      measure = 1'b1;
      words(600);
      still = dither;
      ki = 8'd0;
      kp = 8'd128;
      vote_up = 1'b1;
      words(1);
      kp = 8'd255;
      alternate = 1'b1;
      restart_measure();
      words(600);
      one_code = dither;
      alternate = 1'b0;
      pairs = 1'b1;
      restart_measure();
      words(600);
      two_codes = dither;
      pairs = 1'b0;
      vote_up = 1'b0;
      vote_down = 1'b0;
      measure = 1'b0;
      words(40);
      held = dither;
      kp = 8'd64;
      ki = 8'd32;
      check($sformatf("dither figure of a still clock: %0d sixteenths", still), still == 8'd0);
      check($sformatf("dither figure of one-code dither: %0d sixteenths, 15 to 18 expected", one_code),
            one_code >= 8'd15 && one_code <= 8'd18);
      check($sformatf("dither figure of two-code dither: %0d sixteenths, 30 to 36 expected", two_codes),
            two_codes >= 8'd30 && two_codes <= 8'd36);
      check($sformatf("dither figure held at %0d after the measurement", held), held == two_codes);
    end

    check($sformatf("step rule held over %0d updates", updates), step_violations == 0);
    if (step_violations != 0) failures++;
    check($sformatf("line rule held over %0d updates, %0d sign updates", updates, sign_updates),
          line_violations == 0 && sign_updates > 0);
    check($sformatf("encoder assertions: data %0d, edge %0d violations", dut.u_data.violations,
                    dut.u_edge.violations), dut.u_data.violations == 0 && dut.u_edge.violations == 0);
    $display("unit_cdr_loop: checks = %0d", checks);
    $display("unit_cdr_loop: failures = %0d", failures);
    if (failures != 0) $fatal(1, "unit_cdr_loop failed");
    $finish;
  end

endmodule
