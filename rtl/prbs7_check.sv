// PRBS7 checker
`timescale 1ps/1fs

module prbs7_check (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        word_valid,
  input  logic [31:0] data_word,
  input  logic        clear_count,
  output logic [5:0]  word_errors,   // 0..32, errors of the last word checked
  output logic        word_checked,  // word_errors belongs to a new word
  output logic [31:0] error_count,   // saturates at 2^32 - 1
  output logic        lock,
  input  logic        flywheel,      // the reference runs on without the received bits
  output logic [31:0] reference_word // bits that PRBS7 sends in this word
);

  localparam logic [2:0] LOCK_WORDS    = 3'd4;
  localparam logic [5:0] UNLOCK_ERRORS = 6'd8;

  logic [6:0]  history;              // d[25..31] of the previous word
  logic        primed;
  logic [38:0] stream;               // stream[i + 7] = d[i]
  logic [31:0] errors;
  logic [5:0]  error_sum;
  logic [2:0]  clean_words;
  logic [32:0] count_sum;
  logic [6:0]  reference_history;    // last seven bits of the reference
  logic [38:0] reference_stream;     // reference_stream[i + 7] = d[i]

  assign stream = {data_word, history};

  // predict each bit from the received bits seven and six before it
  // A word of zeros cannot occur in PRBS7 but predicts itself, so every
  // bit of it counts as an error.
  assign errors    = (data_word == 32'd0) ? '1 : stream[38:7] ^ stream[31:0] ^ stream[32:1];
  assign error_sum = 6'($countones(errors));

  assign count_sum = {1'b0, error_count} + {27'd0, word_errors};

  // run the reference on from its own history
  always @* begin
    reference_stream = {32'd0, reference_history};
    for (int i = 0; i < 32; i++) reference_stream[i + 7] = reference_stream[i] ^ reference_stream[i + 1];
  end

  assign reference_word = reference_stream[38:7];

  // check one word, then count
  // The first word after reset only fills the history, because the
  // history holds no received bits yet.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history           <= '0;
      primed            <= 1'b0;
      word_errors       <= '0;
      word_checked      <= 1'b0;
      error_count       <= '0;
      clean_words       <= '0;
      lock              <= 1'b0;
      reference_history <= '0;
    end else begin
      word_checked <= word_valid && primed;
      if (word_valid) begin
        history     <= data_word[31:25];
        primed      <= 1'b1;
        word_errors <= primed ? error_sum : 6'd0;
      end

      // take the reference from a word without errors, or run it on
      if (word_valid)
        reference_history <= (!flywheel && primed && error_sum == 6'd0) ? data_word[31:25]
                                                                        : reference_stream[38:32];

      if (clear_count)       error_count <= '0;
      else if (word_checked) error_count <= count_sum[32] ? '1 : count_sum[31:0];

      if (word_checked) begin
        if (word_errors != 6'd0) clean_words <= '0;
        else if (clean_words != LOCK_WORDS) clean_words <= clean_words + 3'd1;
        if (word_errors == 6'd0 && clean_words == LOCK_WORDS - 3'd1) lock <= 1'b1;
        else if (word_errors >= UNLOCK_ERRORS) lock <= 1'b0;
      end
    end

endmodule
