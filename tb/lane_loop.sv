// Loop logic in the transistor lane
`timescale 1ps/1fs

module lane_loop #(
  parameter logic [5:0]  EDGE_START  = 6'd16,
  parameter logic [5:0]  DATA_START  = 6'd0,
  parameter int          DATA_OFFSET = 0,         // -32..31 codes
  parameter logic        PAIR_SWAP   = 1'b0,
  parameter logic [7:0]  KP          = 8'd64,     // 1/256 code per vote
  parameter logic [7:0]  KI          = 8'd32,     // 1/65536 code per word per vote
  parameter logic [35:0] START_LINES = '0,        // lines of both start codes, {data_out, edge_out}
  parameter string       TRACE       = "loop_trace.txt"
) (
  input  logic [17:0] lane_in,                    // {rst_n, c4, lines[15:0]}
  output logic [17:0] data_out,                   // {pi_d_unit, pi_d_sign} ^ START_LINES[35:18]
  output logic [17:0] edge_out                    // {pi_e_unit, pi_e_sign} ^ START_LINES[17:0]
);

  logic               rst_n;
  logic               c4;
  logic [15:0]        lines;
  logic               rst_c4_n;
  logic               word_clk;
  logic               rst_word_n;
  logic [31:0]        data_word;
  logic [31:0]        edge_word;
  logic               word_valid;
  logic               vote_up;
  logic               vote_down;
  logic [5:0]         early_count;
  logic [5:0]         late_count;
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
  /* verilator lint_off UNUSEDSIGNAL */
  logic [7:0]         dither;
  logic [31:0]        reference_word;
  logic [31:0]        error_count;
  logic               word_checked;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [5:0]         word_errors;
  logic               prbs_lock;

  assign {rst_n, c4, lines} = lane_in;

  // the product's loop, trained settings from reset
  // The data encoder's reset code is the trained data code, not the edge
  // code less 16 that rx_logic resets it to, so that neither interpolator
  // walks after reset.
  defparam u_loop.u_data.START_CODE = DATA_START;

  reset_sync u_reset (.clk(c4), .rst_n(rst_n), .rst_sync_n(rst_c4_n));

  rx_capture u_capture (
    .c4, .rst_c4_n, .lines, .word_clk, .rst_word_n, .pair_swap(PAIR_SWAP),
    .data_word, .edge_word, .word_valid
  );

  bbpd u_bbpd (
    .clk(word_clk), .rst_n(rst_word_n), .word_valid, .data_word, .edge_word,
    .vote_up, .vote_down, .early_count, .late_count
  );

  cdr_loop #(.START_CODE(EDGE_START)) u_loop (
    .clk(word_clk), .rst_n(rst_word_n), .run(1'b1), .vote_up, .vote_down, .kp(KP), .ki(KI),
    .data_offset(6'(DATA_OFFSET)), .data_override(1'b0), .data_override_code(6'd0),
    .edge_override(1'b0), .edge_override_code(6'd0), .phase_load(1'b0), .phase_load_code(6'd0),
    .measure(1'b0), .pi_d_unit, .pi_d_sign, .pi_e_unit, .pi_e_sign, .code_d, .code_e, .phase, .freq,
    .tracking, .data_on_target, .dither
  );

  prbs7_check u_check (
    .clk(word_clk), .rst_n(rst_word_n), .word_valid, .data_word, .clear_count(1'b0),
    .word_errors, .word_checked, .error_count, .lock(prbs_lock), .flywheel(1'b0), .reference_word
  );

  // send the lines as their change from the start lines
  // The bridges hold zero until the first event, so the deck's operating
  // point already has the interpolators at their start codes. Each port
  // stays within 32 bits, the widest that the Icarus shim of d_cosim passes.
  assign {data_out, edge_out} = {pi_d_unit, pi_d_sign, pi_e_unit, pi_e_sign} ^ START_LINES;

  // trace every word clock
  // Each row gives the codes and votes that the word clock edge at time_ps
  // put in force.
  integer trace;
  integer words = 0;
  bit     checked = 1'b0;
  realtime word_time;

  initial begin
    trace = $fopen(TRACE, "w");
    $fdisplay(trace, "lane_loop trace, edge start %0d, data start %0d, data offset %0d, pair swap %0d, kp %0d, ki %0d",
              EDGE_START, DATA_START, DATA_OFFSET, PAIR_SWAP, KP, KI);
    $fdisplay(trace, "word time_ps code_d code_e up down early late lock errors freq");
    $fflush(trace);
  end

  // check the start codes once the reset has reached the word clock
  always @(negedge rst_word_n)
    if (!checked) begin
      checked = 1'b1;
      if (code_e != EDGE_START || code_d != DATA_START
          || code_d != 6'(EDGE_START - 6'd16 + 6'(DATA_OFFSET)) || {data_out, edge_out} != '0)
        $fdisplay(trace, "start mismatch: codes %0d %0d, lines %h %h", code_d, code_e, data_out, edge_out);
      $fflush(trace);
    end

  always @(posedge word_clk) word_time = $realtime;

  always @(negedge word_clk)
    if (rst_word_n) begin
      words = words + 1;
      $fdisplay(trace, "%0d %0.1f %0d %0d %0d %0d %0d %0d %0d %0d %0d", words, word_time, code_d, code_e,
                vote_up, vote_down, early_count, late_count, prbs_lock, word_errors, freq);
      $fflush(trace);
    end

endmodule
