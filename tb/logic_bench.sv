// Logic bench around the real-number model
`timescale 1ps/1fs

module logic_bench;

  import rx_params::*;
  import rx_functions::*;

  localparam int  LOCK_RUN = 64;               // words that make lock
  localparam real LOCK_CODES = 4.0;            // edge sampling error at lock, codes
  localparam int  ACQUIRE_WORDS = 1024;        // one acquisition attempt of bring-up
  localparam int  TIMEOUT_STEPS = 40;          // calibration updates before a slicer fails
  localparam int  TRIM_SETTLE_WORDS = 16;      // 30 ns of trim DAC settling, in word clocks
  localparam int  CAPTURE_WORDS = 2;           // decisions to the word that offset_cal counts
  localparam real WORD_PS = 2000.0;
  localparam int  COUNT_PHASE = 2;             // offset_cal counting its window
  localparam int  CAL_PAIR_RESET = 10;         // the CTLE register's reset pair, where bring-up calibrates

  // model and its register port
  logic        rst_n = 1'b0;
  logic [5:0]  reg_addr = '0;
  logic        reg_write = 1'b0;
  logic [31:0] reg_wdata = '0;
  logic [31:0] reg_rdata;
  logic        word_clk;
  logic [31:0] rx_data;
  logic        rx_valid;
  logic        ready;
  logic        fault;
  logic        locked;
  int          lock_words;
  logic        lock_timeout;
  int          violations;

  rx_model #(.CAL_DATA(1'b0)) u_model (.*);

  // case settings
  string       case_name = "";
  string       kind = "";
  int          start_code = -1;
  int          eye_check = 0;
  int          after_words = 0;
  int          word_limit = 0;

  // counts of the case
  int          words = 0;
  int          checks = 0;
  int          failed = 0;

  task automatic check(input bit ok, input string text);
    checks++;
    if (!ok) failed++;
    $display("%s %s: %s", ok ? "PASS" : "FAIL", case_name, text);
  endtask

  function automatic int signed6(input logic [5:0] value);
    return value[5] ? int'(value) - 64 : int'(value);
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // short-way distance between two codes, -31..32
  function automatic int code_distance(input int from, input int to);
    int d;
    d = ((to - from) % 64 + 64) % 64;
    return (d <= 32) ? d : d - 64;
  endfunction

  always @(posedge word_clk) words++;

  // edge sampling error of the model's E0 against the sent bits
  // A bit's pulse is centred at the slicers half a UI plus the front-end delay
  // after its launch, and the crossings lie half a UI either side of that.
  real         edge_error;                     // codes, -16..16
  real         edge_worst = 0.0;               // largest magnitude since the last word
  real         edge_low = 0.0;
  real         edge_high = 0.0;
  bit          edge_range_on = 1'b0;

  always @(u_model.n_e0) begin
    real position;
    position = (u_model.t_e0 - u_model.u_source.START_PS - 0.5 * UI_PS
                - frontend_delay[u_model.pair_new]) / u_model.u_source.ui_ps;
    edge_error = 32.0 * (position - $floor(position) - 0.5);
    if (magnitude(edge_error) > edge_worst) edge_worst = magnitude(edge_error);
    if (edge_range_on) begin
      if (edge_error < edge_low)  edge_low = edge_error;
      if (edge_error > edge_high) edge_high = edge_error;
    end
  end

  // spread of the model's D0 sampling phase within each window of the search
  // The phase is taken against the first sample of the window, so that a
  // window near the edge of the eye does not wrap.
  bit          in_window = 1'b0;
  real         window_first;
  real         window_low;
  real         window_high;
  real         spread_sum = 0.0;
  int          windows = 0;

  always @(u_model.n_d0) begin
    real position;
    real phase;
    position = (u_model.t_d0 - u_model.u_source.START_PS - 0.5 * UI_PS
                - frontend_delay[u_model.pair_new]) / u_model.u_source.ui_ps;
    phase = 32.0 * (position - $floor(position));
    if (in_window) begin
      phase = phase - window_first;
      phase = phase - 32.0 * $floor((phase + 16.0) / 32.0);
      if (phase < window_low)  window_low = phase;
      if (phase > window_high) window_high = phase;
    end else window_first = phase;
  end

  always @(posedge word_clk) begin
    #2;
    if (u_model.u_logic.state_code == 4'd8 && !in_window) begin
      in_window   = 1'b1;
      window_low  = 0.0;
      window_high = 0.0;
    end else if (u_model.u_logic.state_code != 4'd8 && in_window) begin
      in_window  = 1'b0;
      spread_sum += window_high - window_low;
      windows++;
    end
  end

  // PRBS7 check of the recovered words and lock
  // Each bit is predicted from the bits seven and six before it. A word of
  // zeros predicts itself but never occurs in PRBS7, so it counts 32 errors.
  // Lock needs both the edge clock on the crossings and error-free words,
  // because a wide eye gives error-free words long before the loop arrives.
  logic [6:0]  recent;                         // bit 0 is the oldest of the last seven
  bit          primed = 1'b0;
  bit          loop_started = 1'b0;
  int          loop_word = -1;                 // first word of the loop's acquisition
  int          swap_word = -1;                 // last change of the pair order
  int          swaps = 0;
  int          clean_run = 0;
  int          lock_word = -1;                 // first word of the first lock run
  int          lock_edge_code = -1;
  int          run_edge_code = -1;
  bit          counting = 1'b0;
  bit          count_from_lock = 1'b0;
  int          counted_words = 0;
  int          counted_errors = 0;
  int          prbs_words = 0;

  always @(negedge word_clk) begin
    int errors;
    logic predicted;
    if (rx_valid === 1'b1) begin
      errors = 0;
      for (int i = 0; i < 32; i++) begin
        predicted = recent[0] ^ recent[1];
        if (primed && rx_data[i] !== predicted) errors++;
        recent = {rx_data[i], recent[6:1]};
      end
      if (rx_data === 32'd0) errors = 32;
      if (primed) begin
        prbs_words++;
        if (loop_started && lock_word < 0) begin
          if (errors == 0 && edge_worst <= LOCK_CODES) begin
            if (clean_run == 0) run_edge_code = int'(u_model.code_e);
            clean_run++;
          end else clean_run = 0;
          if (clean_run == LOCK_RUN) begin
            lock_word = words - LOCK_RUN + 1;
            lock_edge_code = run_edge_code;
            if (count_from_lock) begin
              counting = 1'b1;
              counted_words = LOCK_RUN - 1;
              edge_range_on = 1'b1;
            end
          end
        end
        if (counting) begin
          counted_words++;
          counted_errors += errors;
        end
      end
      primed = 1'b1;
    end
    edge_worst = 0.0;
  end

  // loop start and pair-order changes
  always @(posedge word_clk) begin
    #2;
    if (!loop_started && u_model.u_logic.state_code == 4'd4) begin
      loop_started = 1'b1;
      loop_word = words;
    end
    if (u_model.u_logic.u_bringup.swap_toggle) begin
      swaps++;
      swap_word = words + 1;
      clean_run = 0;
    end
  end

  // line rules and one step per update on both interpolators
  // The lines are decoded with the quadrant table of the interface, apart
  // from the logic's and the model's own decoders.
  function automatic int code_of(input logic [17:0] lines);
    int units;
    units = $countones(lines[17:2]);
    if (units == 0)  return lines[1] ? 32 : 0;
    if (units == 16) return lines[0] ? 48 : 16;
    case (lines[1:0])
      2'b00:   return units;
      2'b10:   return 32 - units;
      2'b11:   return 32 + units;
      default: return 64 - units;
    endcase
  endfunction

  logic [17:0] lines_before [2];
  bit          lines_known = 1'b0;
  int          updates = 0;
  int          code_steps = 0;
  int          sign_changes = 0;
  int          line_violations = 0;
  int          step_violations = 0;

  task automatic judge_lines(input int which, input logic [17:0] now);
    logic [17:0] old;
    logic [17:0] moved;
    int          step;
    string       name;
    old   = lines_before[which];
    moved = now ^ old;
    name  = which == 0 ? "data" : "edge";
    if ($isunknown(now)) begin
      line_violations++;
      $display("logic_bench: %s lines unknown at word %0d", name, words);
      return;
    end
    if (moved == '0) return;
    updates++;
    if ($countones(moved) > 1 || now[17:2] != 16'((17'd1 << $countones(now[17:2])) - 17'd1)
        || (moved[1] && (old[17:2] != 16'hFFFF || now[17:2] != 16'hFFFF))
        || (moved[0] && (old[17:2] != 16'h0000 || now[17:2] != 16'h0000))) begin
      line_violations++;
      if (line_violations <= 5)
        $display("logic_bench: %s lines %b to %b at word %0d break the line rules", name, old, now, words);
    end
    if (moved[1:0] != 2'b00) sign_changes++;
    step = code_distance(code_of(old), code_of(now));
    if (step != 0) code_steps++;
    if (step > 1 || step < -1) begin
      step_violations++;
      if (step_violations <= 5)
        $display("logic_bench: %s code %0d to %0d in one update at word %0d", name, code_of(old),
                 code_of(now), words);
    end
  endtask

  always @(posedge u_model.c4) begin
    logic [17:0] data_lines;
    logic [17:0] edge_lines;
    #1;
    data_lines = {u_model.pi_d_unit, u_model.pi_d_sign};
    edge_lines = {u_model.pi_e_unit, u_model.pi_e_sign};
    if (rst_n === 1'b1) begin
      if (lines_known) begin
        judge_lines(0, data_lines);
        judge_lines(1, edge_lines);
      end
      lines_before[0] = data_lines;
      lines_before[1] = edge_lines;
      lines_known     = !$isunknown({data_lines, edge_lines});
    end
  end

  // waits before trimming and measuring
  // Every change of cal or of a CTLE code must be followed by five offset-loop
  // time constants before the logic trims or measures, and none may fall
  // inside a measurement. Every trim change must be followed by the DAC's
  // settling and the capture pipeline before offset_cal counts a decision.
  logic        cal_before = 1'b0;
  logic [3:0]  ctle_before = 4'd0;
  logic        measuring_before = 1'b0;
  logic [23:0] trims_before = '0;
  bit          watching = 1'b0;
  int          control_word = 0;
  int          trim_word = -1000;
  int          shortest_wait = 1 << 30;
  int          shortest_settle = 1 << 30;
  int          measurements = 0;
  int          trim_changes = 0;
  int          wait_violations = 0;
  int          settle_violations = 0;
  int          required_wait;

  always @(posedge word_clk) begin
    logic [3:0]  ctle_now;
    logic [23:0] trims_now;
    #2;
    ctle_now  = {u_model.ctle1, u_model.ctle2};
    trims_now = {u_model.trim_e1, u_model.trim_e0, u_model.trim_d1, u_model.trim_d0};
    if (watching) begin
      if (u_model.cal !== cal_before || ctle_now !== ctle_before) begin
        if (u_model.u_logic.measuring && measuring_before) begin
          wait_violations++;
          $display("logic_bench: cal or CTLE changed while measuring at word %0d", words);
        end
        control_word = words;
      end
      if (u_model.u_logic.measuring && !measuring_before) begin
        measurements++;
        if (words - control_word < shortest_wait) shortest_wait = int'(words - control_word);
        if (words - control_word < required_wait) begin
          wait_violations++;
          $display("logic_bench: measuring %0d words after a change of cal or CTLE, %0d needed",
                   words - control_word, required_wait);
        end
      end
      if (trims_now !== trims_before) begin
        trim_changes++;
        trim_word = words;
      end
      if (int'(u_model.u_logic.u_cal.phase) == COUNT_PHASE) begin
        if (words - trim_word < shortest_settle) shortest_settle = int'(words - trim_word);
        if (words - trim_word < TRIM_SETTLE_WORDS + CAPTURE_WORDS) settle_violations++;
      end
    end
    cal_before       = u_model.cal;
    ctle_before      = ctle_now;
    measuring_before = u_model.u_logic.measuring;
    trims_before     = trims_now;
  end

  // training trace
  // With +trace_file=NAME one line is written per word clock, sampled with
  // the other monitors 2 ps after the edge. Without it nothing is opened.
  string       trace_name = "";
  int          trace_handle = 0;

  initial begin
    if ($value$plusargs("trace_file=%s", trace_name)) begin
      trace_handle = $fopen(trace_name, "w");
      if (trace_handle == 0) begin
        $display("logic_bench: cannot run: cannot open trace file %s", trace_name);
        $finish;
      end
      $fdisplay(trace_handle, "word code_d code_e ctle1 ctle2 word_errors error_count state");
    end
  end

  always @(posedge word_clk) begin
    #2;
    if (trace_handle != 0)
      $fdisplay(trace_handle, "%0d %0d %0d %0d %0d %0d %0d %0d", words, u_model.code_d, u_model.code_e,
                u_model.ctle1, u_model.ctle2, u_model.u_logic.word_errors, u_model.u_logic.error_count,
                u_model.u_logic.state_code);
  end

  final if (trace_handle != 0) $fclose(trace_handle);

  // register port
  `include "register_port.svh"

  // trim that the model's offset and trim table call for
  // With cal asserted and the loop settled, the slicer input is the gain
  // stage's residual offset through its transfer. Beyond the trim range the
  // calibration must end at the rail toward it.
  function automatic int wanted_trim(input int slicer, input real extra_mv, output bit reachable);
    real settled;
    int  best;
    settled = gain_transfer(LOOP_RESIDUAL_CAL);
    best = 0;
    for (int code = 1; code < 64; code++)
      if (magnitude(threshold[slicer][code] + extra_mv - settled)
          < magnitude(threshold[slicer][best] + extra_mv - settled))
        best = code;
    reachable = threshold[slicer][0] + extra_mv <= settled && settled <= threshold[slicer][63] + extra_mv;
    if (!reachable) best = (threshold[slicer][0] + extra_mv > settled) ? 0 : 63;
    return best;
  endfunction

  // checks of the calibration
  task automatic check_calibration(input logic [31:0] trims, input logic [31:0] cal_status);
    string names [4] = '{"D0", "D1", "E0", "E1"};
    bit    reachable;
    int    wanted;
    int    trim;
    int    steps;
    for (int s = 0; s < 4; s++) begin
      wanted = wanted_trim(s, u_model.offset_mv[s], reachable);
      trim   = int'(trims[8*s +: 6]);
      steps  = int'(cal_status[8 + 6*s +: 6]);
      if (reachable)
        check(cal_status[s] && !cal_status[4 + s] && trim - wanted <= 1 && wanted - trim <= 1,
              $sformatf("%s calibrated to trim %0d after %0d updates, model calls for %0d (extra offset %0.1f mV)",
                        names[s], trim, steps, wanted, u_model.offset_mv[s]));
      else
        check(!cal_status[s] && cal_status[4 + s] && steps == TIMEOUT_STEPS && trim == wanted,
              $sformatf("%s fail flag %0d after %0d updates at trim %0d, beyond the trim range (extra offset %0.1f mV), time-out after %0d at trim %0d expected",
                        names[s], cal_status[4 + s], steps, trim, u_model.offset_mv[s], TIMEOUT_STEPS,
                        wanted));
    end
  endtask

  // checks of the CTLE search against the model's eye
  task automatic check_search(input logic [31:0] search);
    logic [31:0] opening;
    int          agreeing = 0;
    int          measured = 0;
    int          worst_pair = 0;
    real         worst = 0.0;
    real         difference;
    real         widest = 0.0;
    int          widest_pair = 0;
    int          chosen;
    for (int p = 0; p < 16; p++) begin
      read_register(6'h10 + 6'(p), opening);
      if (eye_width_codes[p] > widest) begin
        widest = eye_width_codes[p];
        widest_pair = p;
      end
      if (!opening[15]) continue;
      measured++;
      difference = real'(opening[6:0]) - eye_width_codes[p];
      if (magnitude(difference) <= 2.0) agreeing++;
      if (magnitude(difference) > magnitude(worst)) begin
        worst = difference;
        worst_pair = p;
      end
      $display("logic_bench: %s pair %2d opening %2d codes centred at %3d, model eye %6.2f codes, difference %6.2f",
               case_name, p, opening[6:0], signed6(opening[13:8]), eye_width_codes[p], difference);
    end
    chosen = int'(search[19:16]);
    check(measured == 16,
          $sformatf("search measured %0d of 16 CTLE pairs, D0 sampling phase spread %0.2f codes peak to peak within a window on average over %0d windows",
                    measured, windows > 0 ? spread_sum / real'(windows) : 0.0, windows));
    if (eye_check != 0) begin
      check(agreeing == measured && measured > 0,
            $sformatf("openings within 2 codes of the model's eye at %0d of %0d measured pairs, worst %0.2f codes at pair %0d",
                      agreeing, measured, worst, worst_pair));
      check(eye_width_codes[chosen] >= widest - 1.0,
            $sformatf("chosen pair %0d has a model eye of %0.2f codes, the widest is %0.2f codes at pair %0d",
                      chosen, eye_width_codes[chosen], widest, widest_pair));
    end
  endtask

  // run one case
  initial begin
    logic [31:0] status;
    logic [31:0] control;
    logic [31:0] cal_status;
    logic [31:0] trims;
    logic [31:0] search;
    logic [31:0] final_check;
    logic [31:0] bringup_words;
    logic [31:0] offset;
    int          end_word;
    int          ready_word;
    bit          ended;

    if (!$value$plusargs("case=%s", case_name) || !$value$plusargs("kind=%s", kind)) begin
      $display("logic_bench: cannot run: no +case= and +kind= given");
      $finish;
    end
    void'($value$plusargs("start=%d", start_code));
    void'($value$plusargs("eye=%d", eye_check));
    case (kind)
      "lock":    begin word_limit = 12000; after_words = 3000; end
      "full":    begin word_limit = 60000; after_words = 4096; end
      "calfail": begin word_limit = 30000; after_words = 0;    end
      default: begin
        $display("logic_bench: cannot run: unknown kind %s", kind);
        $finish;
      end
    endcase
    required_wait = 5 * int'($ceil(LOOP_TAU_CAL_PS / WORD_PS));

    // hold reset from time zero, then write the settings during the bias wait
    // Every flop starts at zero in Verilator, so reset values seen here come
    // from the reset itself.
    repeat (16) @(posedge u_model.c4);
    #100;
    $display("logic_bench: case %s, kind %s, seed %0d, %0.1f ppm, %s first in each line pair, %s while cal is asserted",
             case_name, kind, u_model.seed, u_model.ppm, u_model.d1_first ? "D1" : "D0",
             u_model.cal_data ? "PRBS7 at the pads" : "pads idle");
    check({u_model.pi_d_unit, u_model.pi_d_sign} === 18'h00000 && {u_model.pi_e_unit, u_model.pi_e_sign} === 18'h3FFFE
          && {u_model.trim_e1, u_model.trim_e0, u_model.trim_d1, u_model.trim_d0} === {4{6'd32}}
          && u_model.cal === 1'b0 && {u_model.ctle1, u_model.ctle2} === 4'hA && ready === 1'b0 && fault === 1'b0,
          $sformatf("reset values while rst_n is low from time zero: codes %0d and %0d, trims %0d %0d %0d %0d, cal %0d, CTLE %0d %0d",
                    code_of({u_model.pi_d_unit, u_model.pi_d_sign}), code_of({u_model.pi_e_unit, u_model.pi_e_sign}),
                    u_model.trim_d0, u_model.trim_d1, u_model.trim_e0, u_model.trim_e1, u_model.cal, u_model.ctle1,
                    u_model.ctle2));

    // calibrating with data needs the leak at the pair that bring-up calibrates at
    if (u_model.cal_data)
      check(CAL_LEAK && CAL_PAIR == CAL_PAIR_RESET,
            CAL_LEAK ? $sformatf("PRBS7 reaches the slicers during calibration through the leak at CTLE pair %0d, calibration at pair %0d",
                                 CAL_PAIR, CAL_PAIR_RESET)
                     : "PRBS7 at the pads during calibration, but the parameters hold no leak under cal");

    rst_n = 1'b1;
    repeat (8) @(posedge word_clk);
    required_wait = 5 * int'(u_model.u_logic.tau) > required_wait ? 5 * int'(u_model.u_logic.tau)
                                                                   : required_wait;
    watching = 1'b1;
    control_word = words;
    count_from_lock = kind == "lock";
    if (kind == "lock") begin
      write_register(6'h05, 32'(start_code));
      write_register(6'h00, 32'h8);
    end
    if (kind == "calfail") write_register(6'h00, 32'h4);

    // wait for the end of bring-up, then run on
    while (!ready && !fault && words < word_limit) @(posedge word_clk);
    ended = ready || fault;
    ready_word = words;
    if (kind == "full") begin
      counting = 1'b1;
      counted_words = 0;
      counted_errors = 0;
      edge_range_on = 1'b1;
    end
    end_word = words + after_words;
    while (words < end_word) @(posedge word_clk);
    read_register(6'h08, status);
    read_register(6'h00, control);
    read_register(6'h0D, cal_status);
    read_register(6'h0C, trims);
    read_register(6'h0E, search);
    read_register(6'h0F, final_check);
    read_register(6'h07, bringup_words);
    read_register(6'h03, offset);
    $display("logic_bench: %s state %0d, ready %0d, fault %0d, cause %b, bring-up %0d words, pair order %s",
             case_name, status[3:0], ready, fault, status[15:12], bringup_words, control[1] ? "D1 first" : "D0 first");

    // judge the end of bring-up
    if (kind == "calfail") begin
      check(ended && fault && !ready && status[12],
            $sformatf("bring-up ended with fault %0d, ready %0d, cause %b (calibration is bit 0) after %0d words",
                      fault, ready, status[15:12], bringup_words));
      check_calibration(trims, cal_status);
    end else begin
      check(ended && ready && !fault,
            $sformatf("bring-up ready after %0d words, fault %0d, cause %b", bringup_words, fault, status[15:12]));
      check(control[1] == u_model.d1_first,
            $sformatf("pair order %s found after %0d changes, lane delivers %s first",
                      control[1] ? "D1 first" : "D0 first", swaps, u_model.d1_first ? "D1" : "D0"));
    end

    if (kind == "lock") begin
      check(lock_word >= 0 && lock_word - (swap_word >= 0 ? swap_word : loop_word) <= ACQUIRE_WORDS,
            $sformatf("start code %0d locked after %0d words from the loop's start, %0d after the last pair-order change, at edge code %0d, %0d codes from the start",
                      start_code, lock_word - loop_word, lock_word - (swap_word >= 0 ? swap_word : loop_word),
                      lock_edge_code, code_distance(start_code, lock_edge_code)));
      check(lock_word >= 0 && counted_errors == 0 && counted_words >= after_words,
            $sformatf("PRBS7 errors after lock: %0d in %0d words, edge sampling error %0.2f to %0.2f codes",
                      counted_errors, counted_words, edge_low, edge_high));
      $display("logic_bench: lock_code = %0d", u_model.code_e);
    end

    if (kind == "full") begin
      check_calibration(trims, cal_status);
      check_search(search);
      check(signed6(offset[5:0]) == signed6(search[13:8]) && status[19:16] == search[19:16],
            $sformatf("data offset %0d at the centre %0d of the %0d-code opening of pair %0d, CTLE codes %0d %0d",
                      signed6(offset[5:0]), signed6(search[13:8]), search[6:0], search[19:16], status[19:18],
                      status[17:16]));
      check(final_check[15:0] == 16'd0,
            $sformatf("final check of bring-up: %0d errors in 1024 words", final_check[15:0]));
      check(ended && counted_errors == 0 && counted_words >= after_words - 2,
            $sformatf("PRBS7 errors after ready: %0d in %0d words, edge sampling error %0.2f to %0.2f codes",
                      counted_errors, counted_words, edge_low, edge_high));
    end

    // judge the rules over the whole run
    check(step_violations == 0 && code_steps > 0,
          $sformatf("S5 one code step per update: %0d violations over %0d updates with %0d code steps",
                    step_violations, updates, code_steps));
    check(line_violations == 0 && violations == 0 && u_model.u_logic.u_loop.u_data.violations == 0
          && u_model.u_logic.u_loop.u_edge.violations == 0,
          $sformatf("S1 and C4 line rules: %0d by the bench, %0d by the model, %0d and %0d by the encoders, %0d sign changes",
                    line_violations, violations, u_model.u_logic.u_loop.u_data.violations,
                    u_model.u_logic.u_loop.u_edge.violations, sign_changes));
    check(wait_violations == 0 && measurements > 0,
          $sformatf("S3 waits: %0d violations over %0d measurements, shortest wait %0d words, %0d needed",
                    wait_violations, measurements, shortest_wait, required_wait));
    check(settle_violations == 0 && trim_changes > 0,
          $sformatf("D5 trim settling: %0d violations over %0d trim changes, shortest %0d words before counting, %0d needed",
                    settle_violations, trim_changes, shortest_settle, TRIM_SETTLE_WORDS + CAPTURE_WORDS));

    $display("logic_bench: case %s %s, %0d of %0d checks failed, %0d words", case_name,
             failed == 0 ? "PASS" : "FAIL", failed, checks, words);
    $display("logic_bench: done");
    $finish;
  end

endmodule
