// Model bench
`timescale 1ps/1fs

module model_bench;

  import rx_params::*;
  import rx_functions::*;

  localparam int  LOCK_RUN = 64;               // words that make lock
  localparam real LOCK_CODES = 4.0;            // edge sampling error at lock, codes
  localparam int  LOCK_LIMIT = 2000;           // words from the first update before a start counts as unlocked
  localparam int  AFTER_LOCK = 256;            // words checked after lock in the lock case
  localparam int  START_LIMIT = 4000;          // words from reset release to the loop's start
  localparam int  READY_LIMIT = 80000;         // words from reset release to the end of bring-up
  localparam int  ACQUIRE = 4;                 // bring-up states
  localparam int  CHECK = 12;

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
  logic        model_locked;
  int          model_lock_words;
  logic        model_lock_timeout;
  int          model_violations;

  rx_model u_model (
    .rst_n(rst_n), .reg_addr(reg_addr), .reg_write(reg_write), .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata), .word_clk(word_clk), .rx_data(rx_data), .rx_valid(rx_valid), .ready(ready),
    .fault(fault), .locked(model_locked), .lock_words(model_lock_words), .lock_timeout(model_lock_timeout),
    .violations(model_violations)
  );

  // case settings
  string       case_name = "";
  string       eye_file = "model_eye.txt";
  int          start_code = -1;
  int          ctle_pair = -1;
  int          trim_preset [0:3] = '{-1, -1, -1, -1};  // D0 D1 E0 E1 for lock and words, 0..63
  int          data_offset = 0;
  int          pair_swap = -1;
  int          count_bits = 0;
  int          word_count = 0;
  int          check_words = 256;
  bit          offset_given = 1'b0;
  int          ppm_from_loop = 0;
  string       trace_file = "";
  int          trace_handle = 0;
  int          trace_rows = 0;

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic int signed6(input logic [5:0] value);
    return value[5] ? int'(value) - 64 : int'(value);
  endfunction

  int          words = 0;
  int          release_word = 0;

  always @(posedge word_clk) words++;

  // edge sampling error of the model's E0 against the crossings sent
  // A bit's pulse is centred at the slicers half a UI plus the front-end
  // delay after its launch, so the crossing ahead of bit k lies one front-end
  // delay after its launch. The jittered launch instants are used, so that
  // a loop tracking sinusoidal jitter counts as on the crossings.
  real         edge_error;                     // codes, -16..16
  real         edge_worst = 0.0;               // largest magnitude since the last word
  real         edge_low = 0.0;
  real         edge_high = 0.0;
  bit          edge_range_on = 1'b0;

  always @(u_model.n_e0) begin
    real reach, error_ps, best_ps;
    int  nearest;
    reach = u_model.t_e0 - frontend_delay[u_model.pair_new];
    nearest = int'($floor(u_model.u_source.grid_position(reach) + 0.5));
    best_ps = 1e9;
    for (int k = nearest - 1; k <= nearest + 1; k++)
      if (k >= 0 && k <= u_model.u_source.newest && u_model.u_source.newest - k < 64) begin
        error_ps = reach - u_model.u_source.launch[k % 64];
        if (magnitude(error_ps) < magnitude(best_ps)) best_ps = error_ps;
      end
    if (best_ps < 1e8) begin
      edge_error = 32.0 * best_ps / u_model.u_source.ui_ps;
      if (magnitude(edge_error) > edge_worst) edge_worst = magnitude(edge_error);
      if (edge_range_on) begin
        if (edge_error < edge_low)  edge_low = edge_error;
        if (edge_error > edge_high) edge_high = edge_error;
      end
    end
  end

  // PRBS7 check of the received words, lock and error count
  // Lock is 64 words without error in the self-synchronising check, with
  // every E0 sample within 4 codes of a crossing. The error count compares
  // each bit with a reference that runs on from seven bits of a clean word,
  // so one wrong bit counts once and a slip counts on every later bit.
  logic [6:0]  recent;                         // bit 0 is the oldest of the last seven
  logic [6:0]  reference;
  bit          primed = 1'b0;
  bit          loop_started = 1'b0;
  int          loop_word = -1;
  int          first_update_word = -1;         // first line change after the loop's start
  int          clean_run = 0;
  int          lock_word = -1;                 // first word of the first lock run
  int          lock_code = -1;
  int          run_code = -1;
  int          swaps = 0;
  bit          count_request = 1'b0;
  bit          counting = 1'b0;
  int          counted_words = 0;
  int          counted_errors = 0;
  bit          printing = 1'b0;
  int          printed = 0;

  always @(negedge word_clk) begin
    int errors;
    logic predicted;
    if (rx_valid === 1'b1) begin
      // print the word for the simulator comparison
      if (printing && printed < word_count) begin
        $display("rx_word %0d %08h", printed, rx_data);
        printed++;
      end

      // check the word against its own history
      errors = 0;
      for (int i = 0; i < 32; i++) begin
        predicted = recent[0] ^ recent[1];
        if (primed && rx_data[i] !== predicted) errors++;
        recent = {rx_data[i], recent[6:1]};
      end
      if (rx_data === 32'd0) errors = 32;

      // count errors against the running reference
      if (counting) begin
        for (int i = 0; i < 32; i++) begin
          predicted = reference[0] ^ reference[1];
          if (rx_data[i] !== predicted) counted_errors++;
          reference = {predicted, reference[6:1]};
        end
        counted_words++;
      end

      // find lock
      if (primed && loop_started && lock_word < 0) begin
        if (errors == 0 && edge_worst <= LOCK_CODES) begin
          if (clean_run == 0) run_code = int'(u_model.code_e);
          clean_run++;
        end else clean_run = 0;
        if (clean_run == LOCK_RUN) begin
          lock_word = words - LOCK_RUN + 1;
          lock_code = run_code;
        end
      end

      // start the count after a clean word
      if (primed && count_request && errors == 0) begin
        count_request = 1'b0;
        counting = 1'b1;
        reference = recent;
        edge_range_on = 1'b1;
      end
      primed = 1'b1;

      // trace the word from the loop's start
      if (trace_handle != 0 && loop_started) begin
        trace_rows++;
        $fdisplay(trace_handle, "%0d %0d %0d %0d %0.3f %0d %0d %0d", words - loop_word + 1, u_model.code_d,
                  u_model.code_e, errors, edge_error, lock_word >= 0, u_model.u_logic.early_count,
                  u_model.u_logic.late_count);
      end
    end else if (trace_handle != 0 && loop_started)
      cannot_run($sformatf("no valid word at word clock %0d of the trace", words - loop_word + 1));
    edge_worst = 0.0;
  end

  // loop start, first line change, pair-order changes and the codes of the final check
  logic [35:0] lines_before = '0;
  int          histogram_d [0:63];
  int          histogram_e [0:63];

  initial
    for (int c = 0; c < 64; c++) begin
      histogram_d[c] = 0;
      histogram_e[c] = 0;
    end

  always @(posedge word_clk) begin
    logic [35:0] lines_now;
    real         edge_ps;
    edge_ps = $realtime;
    #2;
    lines_now = {u_model.pi_d_unit, u_model.pi_d_sign, u_model.pi_e_unit, u_model.pi_e_sign};
    if (!loop_started && int'(u_model.u_logic.state_code) == ACQUIRE) begin
      loop_started = 1'b1;
      loop_word = words;
      if (ppm_from_loop != 0) u_model.u_source.release_offset(edge_ps);
    end
    if (loop_started && first_update_word < 0 && lines_now !== lines_before) first_update_word = words;
    lines_before = lines_now;
    if (u_model.u_logic.u_bringup.swap_toggle) begin
      swaps++;
      clean_run = 0;
    end
    if (int'(u_model.u_logic.state_code) == CHECK) begin
      histogram_d[u_model.code_d]++;
      histogram_e[u_model.code_e]++;
    end
  end

  function automatic int most_frequent(input bit edge_code);
    int best;
    best = 0;
    for (int c = 1; c < 64; c++)
      if (edge_code ? histogram_e[c] > histogram_e[best] : histogram_d[c] > histogram_d[best]) best = c;
    return (edge_code ? histogram_e[best] : histogram_d[best]) > 0 ? best : -1;
  endfunction

  // register port
  `include "register_port.svh"

  task automatic cannot_run(input string reason);
    $fatal(1, "model_bench: cannot run: %s", reason);
  endtask

  // interpolator line rule breaks seen by the model and the logic's encoders
  function automatic int all_violations();
    return model_violations + u_model.u_logic.u_loop.u_data.violations
           + u_model.u_logic.u_loop.u_edge.violations;
  endfunction

  // count errors over a number of words from the next clean word
  task automatic count_errors(input int count);
    int limit;
    count_request = 1'b1;
    limit = words + count + 64;
    while (counted_words < count && words < limit) @(posedge word_clk);
    counting = 1'b0;
    edge_range_on = 1'b0;
  endtask

  // run one case
  initial begin
    logic [31:0] value;
    logic [31:0] status;
    logic [31:0] trims;
    logic [31:0] control;
    int          ready_word;
    int          code_d;
    int          code_e;
    int          eye_handle;
    int          number;

    // read the case and its settings
    if (!$value$plusargs("case=%s", case_name)) cannot_run("no +case= given");
    void'($value$plusargs("eye_file=%s", eye_file));
    void'($value$plusargs("start=%d", start_code));
    void'($value$plusargs("ctle=%d", ctle_pair));
    offset_given = $value$plusargs("data_offset=%d", data_offset);
    void'($value$plusargs("pair_swap=%d", pair_swap));
    void'($value$plusargs("count_bits=%d", count_bits));
    void'($value$plusargs("words=%d", word_count));
    void'($value$plusargs("check_words=%d", check_words));
    void'($value$plusargs("ppm_from_loop=%d", ppm_from_loop));
    void'($value$plusargs("trace=%s", trace_file));
    // Icarus reads a plusarg into a variable only, not into an array element.
    if ($value$plusargs("trim_d0=%d", number)) trim_preset[0] = number;
    if ($value$plusargs("trim_d1=%d", number)) trim_preset[1] = number;
    if ($value$plusargs("trim_e0=%d", number)) trim_preset[2] = number;
    if ($value$plusargs("trim_e1=%d", number)) trim_preset[3] = number;
    if (case_name != "train" && case_name != "jtol" && case_name != "lock" && case_name != "words")
      cannot_run($sformatf("unknown case %s", case_name));
    if (case_name == "lock" || case_name == "words") begin
      if (start_code < 0 || start_code > 63) cannot_run("+start= must give an edge code 0..63");
      if (ctle_pair < 0 || ctle_pair > 15) cannot_run("+ctle= must give a CTLE pair 0..15");
      if (!offset_given || data_offset < -32 || data_offset > 31)
        cannot_run("+data_offset= must give a data offset -32..31");
      if (pair_swap < 0 || pair_swap > 1) cannot_run("+pair_swap= must give 0 or 1");
      for (int s = 0; s < 4; s++)
        if (trim_preset[s] < 0 || trim_preset[s] > 63)
          cannot_run("+trim_d0=, +trim_d1=, +trim_e0= and +trim_e1= must each give a trim 0..63");
    end
    if (case_name == "jtol" && count_bits <= 0) cannot_run("+count_bits= must give the bits to count");
    if (case_name == "words" && word_count <= 0) cannot_run("+words= must give the words to print");
    if (check_words < 0) cannot_run("+check_words= must not be negative");
    if (ppm_from_loop < 0 || ppm_from_loop > 1) cannot_run("+ppm_from_loop= must give 0 or 1");
    if ((ppm_from_loop != 0 || trace_file != "") && case_name != "lock")
      cannot_run("+ppm_from_loop= and +trace= belong to the lock case");

    // hold the data at 16 Gb/s until the loop starts
    // The source sends its first bit at the first sampling instant, after time zero.
    if (ppm_from_loop != 0) u_model.u_source.hold_offset();

    // hold reset, then release it
    printing = case_name == "words";
    repeat (16) @(posedge u_model.c4);
    #100;
    $display("model_bench: case %s, seed %0d, %0.1f ppm, %0.3f UIpp at %0.4g Hz, ripple %0.2f mV at %0.4g Hz",
             case_name, u_model.seed, u_model.ppm, u_model.sj_uipp, u_model.sj_hz, u_model.ripple_mv,
             u_model.ripple_hz);

    // open the trace
    if (trace_file != "") begin
      trace_handle = $fopen(trace_file, "w");
      if (trace_handle == 0) cannot_run($sformatf("cannot open %s", trace_file));
      $fdisplay(trace_handle, "model_bench lock trace, seed %0d, start %0d, %0.1f ppm from the %s", u_model.seed,
                start_code, u_model.ppm, ppm_from_loop != 0 ? "loop's start" : "first bit");
      $fdisplay(trace_handle, "word code_d code_e errors edge_error lock early late");
    end
    rst_n = 1'b1;
    release_word = words;
    repeat (8) @(posedge word_clk);

    // preset the trained settings during the bias wait
    // TRIM_OVERRIDE puts the trims at the slicers and skips the calibration,
    // so CAL_TRIM ends at once; PHASE_LOAD walks both codes to the start during
    // the bias wait, and centre_skip leaves the search out.
    if (case_name == "lock" || case_name == "words") begin
      $display("model_bench: start code %0d, CTLE pair %0d, data offset %0d, pair swap %0d, trims %0d %0d %0d %0d",
               start_code, ctle_pair, data_offset, pair_swap, trim_preset[0], trim_preset[1], trim_preset[2],
               trim_preset[3]);
      write_register(6'h22, 32'h8000_0000 | (32'(trim_preset[3]) << 24) | (32'(trim_preset[2]) << 16)
                            | (32'(trim_preset[1]) << 8) | 32'(trim_preset[0]));
      write_register(6'h01, 32'(ctle_pair));
      write_register(6'h03, 32'(data_offset) & 32'h3F);
      write_register(6'h05, 32'(start_code));
      write_register(6'h00, 32'h8 | (32'(pair_swap) << 1));
    end

    // Icarus 13 does not take a string as a case expression, so the cases are an if chain.
    if (case_name == "train" || case_name == "jtol") begin
      // whole bring-up, then the trained settings and the eye waveforms
      while (!ready && !fault && words - release_word < READY_LIMIT) @(posedge word_clk);
      ready_word = words;
      code_d = int'(u_model.code_d);
      code_e = int'(u_model.code_e);
      $display("model_bench: bring-up ended after %0d words, ready %0d, fault %0d", ready_word - release_word,
               ready, fault);
      if (ready === 1'b1) count_errors(case_name == "jtol" ? (count_bits + 31) / 32 : check_words);
      read_register(6'h08, status);
      read_register(6'h0C, trims);
      read_register(6'h00, control);
      read_register(6'h03, value);
      $display("ready = %0d", ready === 1'b1);
      $display("fault = %0d", fault === 1'b1);
      $display("ready_words = %0d", ready_word - release_word);
      $display("lock_words = %0d", lock_word < 0 || first_update_word < 0 ? -1
                                   : lock_word > first_update_word ? lock_word - first_update_word : 0);
      $display("loop_start_words = %0d", loop_word < 0 ? -1 : loop_word - release_word);
      $display("swaps = %0d", swaps);
      $display("errors = %0d", counted_errors);
      $display("bits = %0d", 32 * counted_words);
      $display("edge_low_codes = %0.3f", edge_low);
      $display("edge_high_codes = %0.3f", edge_high);
      if (case_name == "train") begin
        $display("ctle1 = %0d", status[19:18]);
        $display("ctle2 = %0d", status[17:16]);
        $display("pair = %0d", status[19:16]);
        $display("trim_d0 = %0d", trims[5:0]);
        $display("trim_d1 = %0d", trims[13:8]);
        $display("trim_e0 = %0d", trims[21:16]);
        $display("trim_e1 = %0d", trims[29:24]);
        $display("code_d = %0d", code_d);
        $display("code_e = %0d", code_e);
        $display("code_d_mode = %0d", most_frequent(1'b0));
        $display("code_e_mode = %0d", most_frequent(1'b1));
        $display("data_offset = %0d", signed6(value[5:0]));
        $display("pair_swap = %0d", control[1]);

        // write the eye waveforms at the trained pair
        eye_handle = $fopen(eye_file, "w");
        if (eye_handle == 0) cannot_run($sformatf("cannot open %s", eye_file));
        u_model.u_channel.eye_waveforms(status[19:16], loop_residual[status[19:16]]);
        $fdisplay(eye_handle, "model eye waveforms of tb/model_bench.sv, case train, seed %0d", u_model.seed);
        u_model.u_channel.write_eye(eye_handle);
        $fclose(eye_handle);
        $display("model_bench: eye waveforms of pair %0d written to %s", status[19:16], eye_file);
      end
    end else if (case_name == "lock") begin
      // lock from one start code with the trained settings
      while (lock_word < 0 && words - release_word < START_LIMIT + LOCK_LIMIT
             && !(first_update_word >= 0 && words - first_update_word > LOCK_LIMIT))
        @(posedge word_clk);
      if (lock_word >= 0) count_errors(AFTER_LOCK);
      $display("locked = %0d", lock_word >= 0);
      $display("lock_words = %0d", lock_word < 0 ? LOCK_LIMIT + 1
                                   : lock_word > first_update_word ? lock_word - first_update_word : 0);
      $display("lock_code = %0d", lock_code);
      $display("loop_start_words = %0d", loop_word < 0 ? -1 : loop_word - release_word);
      $display("swaps = %0d", swaps);
      $display("errors = %0d", counted_errors);
      $display("bits = %0d", 32 * counted_words);
      $display("edge_low_codes = %0.3f", edge_low);
      $display("edge_high_codes = %0.3f", edge_high);
      if (ppm_from_loop != 0) $display("ppm_from_loop = %0d", ppm_from_loop);
      if (trace_handle != 0) begin
        $fclose(trace_handle);
        trace_handle = 0;
        $display("trace_rows = %0d", trace_rows);
      end
    end else begin
      // print a number of received words
      while (printed < word_count && words - release_word < word_count + 64) @(posedge word_clk);
      $display("words_printed = %0d", printed);
      $display("lock_words = %0d", lock_word < 0 || first_update_word < 0 ? -1
                                   : lock_word > first_update_word ? lock_word - first_update_word : 0);
    end

    // echo the settings in force
    $display("seed = %0d", u_model.seed);
    $display("ppm = %0.6f", u_model.ppm);
    $display("sj_uipp = %0.6f", u_model.sj_uipp);
    $display("sj_hz = %0.3f", u_model.sj_hz);
    $display("ripple_mv = %0.6f", u_model.ripple_mv);
    $display("ripple_hz = %0.3f", u_model.ripple_hz);
    if (case_name == "lock" || case_name == "words") begin
      $display("start = %0d", start_code);
      $display("ctle = %0d", ctle_pair);
      $display("data_offset = %0d", data_offset);
      $display("pair_swap = %0d", pair_swap);
      read_register(6'h0C, trims);
      $display("trim_d0 = %0d", trims[5:0]);
      $display("trim_d1 = %0d", trims[13:8]);
      $display("trim_e0 = %0d", trims[21:16]);
      $display("trim_e1 = %0d", trims[29:24]);
    end

    $display("d1_first = %0d", u_model.d1_first);
    $display("violations = %0d", all_violations());
    $display("word_clocks = %0d", words - release_word);
    $display("model_bench: done");
    $finish;
  end

endmodule
