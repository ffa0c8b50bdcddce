// Interpolator line encoder module test
`timescale 1ps/1fs

module unit_pi_encode;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [5:0]  target = 6'd16;
  logic        target_up = 1'b0;
  logic        target_down = 1'b0;
  logic [15:0] unit;
  logic [1:0]  sign;
  logic [5:0]  code;
  logic [5:0]  code_next;
  logic        step_up;
  logic        step_down;
  logic        on_target;

  pi_encode #(.START_CODE(6'd16)) dut (.*);

  always #1000 clk = ~clk;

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

  // reference lines

  logic [17:0] table_lines [64];        // {t15..t0, si, sq} of each code in its own quadrant
  int          code_of [0:262143];      // code of each line state, -1 when none

  function automatic bit is_boundary(input int value);
    return value % 16 == 0;
  endfunction

  // build the lines of every code from the quadrant rule
  // At codes 0, 16, 32 and 48 one pair is empty, so both values of its sign
  // stand for the code.
  task automatic build_table();
    for (int i = 0; i < 262144; i++) code_of[i] = -1;
    for (int c = 0; c < 64; c++) begin
      int q;
      int f;
      int n;
      q = c / 16;
      f = c % 16;
      n = (q % 2 == 0) ? f : 16 - f;
      table_lines[c] = '0;
      for (int k = 0; k < n; k++) table_lines[c][2 + k] = 1'b1;
      table_lines[c][1] = (q == 1 || q == 2);
      table_lines[c][0] = (q == 2 || q == 3);
      code_of[table_lines[c]] = c;
      if (n == 16) code_of[table_lines[c] ^ 18'b10] = c;
      if (n == 0)  code_of[table_lines[c] ^ 18'b01] = c;
    end
  endtask

  // Icarus 13 misjudges system functions of an expression here, so the key is a variable.
  function automatic int decode(input logic [15:0] units, input logic [1:0] signs);
    logic [17:0] key;
    key = {units, signs};
    if ($isunknown(key)) return -1;
    return code_of[key];
  endfunction

  // signed short-way distance from one code to another, -31..32
  function automatic int short_distance(input int from, input int to);
    int d;
    d = ((to - from) % 64 + 64) % 64;
    return (d <= 32) ? d : d - 64;
  endfunction

  // line monitor

  logic [15:0] unit_before;
  logic [1:0]  sign_before;
  logic [5:0]  target_update;
  logic [5:0]  code_promised;
  logic [2:0]  flags_promised;          // {step_up, step_down, on_target}
  int          updates = 0;
  int          line_changes = 0;
  int          sign_changes = 0;
  int          rule_violations = 0;
  bit          monitor = 1'b0;

  task automatic violation(input string text);
    rule_violations++;
    if (rule_violations <= 10) $display("FAIL line rule at %0t: %s", $time, text);
  endtask

  // take the target and the next code that the update uses
  always @(posedge clk) begin
    target_update  = target + (target_up ? 6'd1 : 6'd0) - (target_down ? 6'd1 : 6'd0);
    code_promised  = code_next;
    flags_promised = {step_up, step_down, on_target};
  end

  // every update: one line at most, signs only on empty pairs toward the target
  always @(posedge clk) begin
    int old_code;
    int new_code;
    int changed;
    int toward;
    logic [17:0] moved;                 // Icarus 13 miscounts $countones of an expression
    #1;
    if (monitor && rst_n) begin
      updates++;
      old_code = decode(unit_before, sign_before);
      new_code = decode(unit, sign);
      moved    = {unit ^ unit_before, sign ^ sign_before};
      changed  = $countones(moved);
      toward   = short_distance(old_code, int'(target_update));
      if (changed != 0) line_changes++;
      if (sign != sign_before) sign_changes++;
      if (new_code < 0) violation($sformatf("lines %b %b stand for no single code", unit, sign));
      if (new_code != int'(code)) violation($sformatf("code output %0d, lines stand for %0d", code, new_code));
      if (code != code_promised) violation($sformatf("code %0d, next code was %0d", code, code_promised));
      if (flags_promised != {new_code == (old_code + 1) % 64, new_code == (old_code + 63) % 64,
                             code == target_update})
        violation($sformatf("flags up, down, on target %b for code %0d to %0d with target %0d",
                            flags_promised, old_code, new_code, target_update));
      if (changed > 1) violation($sformatf("%0d lines changed, code %0d to %0d", changed, old_code, new_code));
      if (sign[1] != sign_before[1] && (unit_before != 16'hFFFF || unit != 16'hFFFF))
        violation($sformatf("si changed with units on I, code %0d to %0d", old_code, new_code));
      if (sign[0] != sign_before[0] && (unit_before != 16'h0000 || unit != 16'h0000))
        violation($sformatf("sq changed with units on Q, code %0d to %0d", old_code, new_code));

      // a sign takes the value of the quadrant beyond the boundary, toward the target
      if (sign != sign_before) begin
        int beyond;
        beyond = (old_code + ((toward > 0) ? 1 : -1) + 64) % 64;
        if (toward == 0 || !is_boundary(old_code)
            || (sign[1] != sign_before[1] && sign[1] != table_lines[beyond][1])
            || (sign[0] != sign_before[0] && sign[0] != table_lines[beyond][0]))
          violation($sformatf("sign %b at code %0d with target %0d", sign, old_code, target_update));
      end

      // the code moves one step at most, and only toward the target
      if (old_code != new_code) begin
        if (short_distance(old_code, new_code) != ((toward > 0) ? 1 : -1))
          violation($sformatf("code %0d to %0d with target %0d", old_code, new_code, target_update));
      end
    end
    unit_before = unit;
    sign_before = sign;
  end

  task automatic words(input int count);
    repeat (count) @(negedge clk);
  endtask

  // lines of each update until the code stays, at most a number of words
  task automatic walk(input logic [5:0] to, input int limit, output int taken);
    target = to;
    taken = 0;
    while ((code != to || code_next != to) && taken < limit) begin
      words(1);
      taken++;
    end
  endtask

  // record the line changes of a fixed number of updates
  task automatic trace(input logic [5:0] to, input int count, output string lines);
    logic [17:0] previous;
    target = to;
    lines = "";
    previous = {unit, sign};
    repeat (count) begin
      logic [17:0] now;
      words(1);
      now = {unit, sign};
      if (now == previous) lines = {lines, " -"};
      else if (now[1] != previous[1]) lines = {lines, now[1] ? " si+" : " si-"};
      else if (now[0] != previous[0]) lines = {lines, now[0] ? " sq+" : " sq-"};
      else
        for (int k = 0; k < 16; k++)
          if (now[2 + k] != previous[2 + k]) lines = {lines, $sformatf(" t%0d%s", k, now[2 + k] ? "+" : "-")};
      lines = {lines, $sformatf("(%0d)", code)};
      previous = now;
    end
  endtask

  // walk the target around a drifting centre for 20000 words, with late steps when asked
  task automatic wander(input logic [31:0] seed, input bit late, output int late_steps);
    logic [31:0] state;
    int          centre;
    state = seed;
    centre = int'(code);
    late_steps = 0;
    for (int n = 0; n < 20000; n++) begin
      state ^= state << 13;
      state ^= state >> 17;
      state ^= state << 5;
      centre = (centre + int'(state % 3) - 1 + 64) % 64;
      target = 6'((centre + int'(state[15:8]) % 5 - 2 + 64) % 64);
      target_up = late && state[20:19] == 2'd1;
      target_down = late && state[20:19] == 2'd2;
      if (target_up || target_down) late_steps++;
      words(1);
    end
    target_up = 1'b0;
    target_down = 1'b0;
  endtask

  // count the boundaries strictly inside a short-way walk
  function automatic int inner_boundaries(input int from, input int distance);
    int count;
    int step;
    count = 0;
    step = (distance > 0) ? 1 : -1;
    for (int i = 1; i < ((distance > 0) ? distance : -distance); i++)
      if (is_boundary((from + step * i + 64) % 64)) count++;
    return count;
  endfunction

  initial begin
    string lines;
    int    taken;
    int    sweep_walks;
    int    sweep_misses;
    int    sweep_updates;
    int    longest;

    $display("unit_pi_encode: start");
    build_table();

    // reset state of the start code
    #1500;
    check($sformatf("lines during reset: unit %h, sign %b, code %0d", unit, sign, code),
          {unit, sign} === table_lines[16] && code === 6'd16 && code_next === 6'd16);
    #2000 rst_n = 1'b1;
    words(1);
    unit_before = unit;
    sign_before = sign;
    monitor = 1'b1;
    words(3);
    check("lines hold at the target after reset", {unit, sign} == table_lines[16] && updates == 3
          && line_changes == 0);

    // contract example and its reverse
    trace(6'd15, 3, lines);
    check($sformatf("16 (from above) to 15, sign first:%s", lines), lines == " si-(16) t15-(15) -(15)");
    trace(6'd17, 4, lines);
    check($sformatf("15 to 17, unit then sign then unit:%s", lines),
          lines == " t15+(16) si+(16) t15-(17) -(17)");
    trace(6'd15, 4, lines);
    check($sformatf("17 to 15, unit then sign then unit:%s", lines),
          lines == " t15+(16) si-(16) t15-(15) -(15)");

    // the other three boundaries upward
    walk(6'd30, 40, taken);
    trace(6'd34, 6, lines);
    check($sformatf("30 to 34 across 32:%s", lines), lines == " t1-(31) t0-(32) sq+(32) t0+(33) t1+(34) -(34)");
    walk(6'd46, 40, taken);
    trace(6'd50, 6, lines);
    check($sformatf("46 to 50 across 48:%s", lines),
          lines == " t14+(47) t15+(48) si-(48) t15-(49) t14-(50) -(50)");

    // the wrap both ways
    walk(6'd62, 40, taken);
    trace(6'd2, 6, lines);
    check($sformatf("62 to 2 across the wrap:%s", lines), lines == " t1-(63) t0-(0) sq-(0) t0+(1) t1+(2) -(2)");
    trace(6'd62, 6, lines);
    check($sformatf("2 to 62 across the wrap:%s", lines), lines == " t1-(1) t0-(0) sq+(0) t0+(63) t1+(62) -(62)");

    // a code that settles on a boundary keeps its sign
    walk(6'd10, 40, taken);
    trace(6'd16, 10, lines);
    check($sformatf("10 to 16 and hold, si stays low:%s", lines),
          lines == " t10+(11) t11+(12) t12+(13) t13+(14) t14+(15) t15+(16) -(16) -(16) -(16) -(16)"
          && sign == 2'b00);
    trace(6'd15, 2, lines);
    check($sformatf("16 (from below) back to 15 in one update:%s", lines), lines == " t15-(15) -(15)");

    // a target that turns back after the sign changed
    walk(6'd16, 40, taken);
    trace(6'd17, 1, lines);
    trace(6'd15, 3, lines);
    check($sformatf("target turns back after si rose at 16:%s", lines), lines == " si-(16) t15-(15) -(15)");

    // large target changes
    walk(6'd40, 60, taken);
    walk(6'd8, 60, taken);
    check($sformatf("40 to 8, exactly 32 away, goes up in %0d updates", taken), taken == 34);
    walk(6'd39, 60, taken);
    check($sformatf("8 to 39, 31 away, goes up in %0d updates", taken), taken == 33);
    walk(6'd8, 60, taken);
    check($sformatf("39 to 8, 31 away, goes down in %0d updates", taken), taken == 33);

    // slew of 16 codes at a boundary
    walk(6'd8, 60, taken);
    walk(6'd24, 60, taken);
    check($sformatf("8 to 24 across 16 in %0d updates", taken), taken == 17);

    // every code to every code, boundaries entered from both sides
    sweep_walks = 0;
    sweep_misses = 0;
    sweep_updates = 0;
    longest = 0;
    for (int start = 0; start < 64; start++) begin
      for (int side = 0; side < (is_boundary(start) ? 2 : 1); side++) begin
        for (int to = 0; to < 64; to++) begin
          int distance;
          int expected;
          // enter the start code from below (side 0) or above (side 1)
          walk(6'((start + ((side == 0) ? 62 : 2)) % 64), 60, taken);
          walk(6'(start), 60, taken);
          distance = short_distance(start, to);
          expected = ((distance > 0) ? distance : -distance) + inner_boundaries(start, distance);
          if (is_boundary(start) && ((side == 0 && distance > 0) || (side == 1 && distance < 0)))
            expected++;
          walk(6'(to), 60, taken);
          sweep_walks++;
          sweep_updates += taken;
          if (taken > longest) longest = taken;
          if (taken != expected || code != 6'(to) || code_next != 6'(to)) begin
            sweep_misses++;
            if (sweep_misses <= 10)
              $display("FAIL %0d (from %s) to %0d: %0d updates, expected %0d, code %0d", start,
                       (side == 1) ? "above" : "below", to, taken, expected, code);
          end
        end
      end
      if (start % 16 == 15) $display("unit_pi_encode: sweep from codes up to %0d done", start);
    end
    check($sformatf("every code to every code: %0d walks, %0d updates, longest %0d, %0d misses",
                    sweep_walks, sweep_updates, longest, sweep_misses),
          sweep_walks == 68 * 64 && sweep_misses == 0 && longest == 34);

    // a wandering target, seeded, then with a late step of one code either way
    begin
      int late_steps;
      wander(32'hC0DE_5EED, 1'b0, late_steps);
      words(40);
      check($sformatf("wandering target, 20000 words: code %0d at target %0d", code, target),
            code == target && code_next == target);
      wander(32'h5EED_C0DE, 1'b1, late_steps);
      words(40);
      check($sformatf("wandering target with %0d late steps: code %0d at target %0d", late_steps, code,
                      target), code == target && code_next == target && on_target && late_steps > 5000);
    end

    // reset puts the start lines back at once
    walk(6'd40, 60, taken);
    monitor = 1'b0;
    @(posedge clk);
    #300 rst_n = 1'b0;
    #10;
    check($sformatf("reset from code 40: unit %h, sign %b, code %0d", unit, sign, code),
          {unit, sign} == table_lines[16] && code == 6'd16);
    target = 6'd16;
    words(2);
    #100 rst_n = 1'b1;
    words(1);
    unit_before = unit;
    sign_before = sign;
    monitor = 1'b1;
    words(4);

    check($sformatf("line rules held over %0d updates, %0d line changes, %0d sign changes",
                    updates, line_changes, sign_changes),
          rule_violations == 0 && line_changes > 10000 && sign_changes > 1000);
    check($sformatf("encoder assertions: %0d violations", dut.violations), dut.violations == 0);
    $display("unit_pi_encode: checks = %0d", checks);
    $display("unit_pi_encode: failures = %0d", failures);
    if (failures != 0) $fatal(1, "unit_pi_encode failed");
    $finish;
  end

endmodule
