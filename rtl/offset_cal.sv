// Slicer offset calibration
`timescale 1ps/1fs

module offset_cal (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        pair_swap,
  input  logic [31:0] data_word,
  input  logic [31:0] edge_word,
  output logic [23:0] trims,        // slicer s in bits 6s+5..6s (D0, D1, E0, E1), 32 is zero
  output logic [3:0]  done,
  output logic [3:0]  fail,
  output logic [23:0] steps,        // updates taken per slicer, 0..40, same order
  output logic        busy
);

  localparam logic [5:0] SETTLE_WORDS  = 6'd20;
  localparam logic [5:0] COUNT_WORDS   = 6'd32;
  localparam logic [5:0] TIMEOUT_STEPS = 6'd40;
  localparam logic [9:0] HALF          = 10'd256;  // half of 16 decisions times COUNT_WORDS

  typedef enum logic [1:0] {IDLE, SETTLE, COUNT, UPDATE} phase_t;

  phase_t      phase;
  logic [5:0]  word_count;
  logic [63:0] decisions;           // slicer s in bits 16s+15..16s, earliest first
  logic [3:0]  concluded;           // done or failed after this update

  // split the words per slicer
  for (genvar q = 0; q < 16; q++) begin : decision
    assign decisions[q]      = pair_swap ? data_word[2*q + 1] : data_word[2*q];
    assign decisions[16 + q] = pair_swap ? data_word[2*q]     : data_word[2*q + 1];
    assign decisions[32 + q] = pair_swap ? edge_word[2*q + 1] : edge_word[2*q];
    assign decisions[48 + q] = pair_swap ? edge_word[2*q]     : edge_word[2*q + 1];
  end

  // sequence settle, count and update for all four slicers at once
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase      <= IDLE;
      word_count <= '0;
    end else if (start) begin
      phase      <= SETTLE;
      word_count <= '0;
    end else
      case (phase)
        SETTLE: begin
          word_count <= word_count + 6'd1;
          if (word_count == SETTLE_WORDS - 6'd1) begin
            phase      <= COUNT;
            word_count <= '0;
          end
        end

        COUNT: begin
          word_count <= word_count + 6'd1;
          if (word_count == COUNT_WORDS - 6'd1) phase <= UPDATE;
        end

        UPDATE: begin
          word_count <= '0;
          if (&concluded) phase <= IDLE;
          else            phase <= SETTLE;
        end

        default: phase <= IDLE;
      endcase

  assign busy = phase != IDLE;

  // one search per slicer
  for (genvar s = 0; s < 4; s++) begin : slicer
    logic [4:0] word_ones;          // 0..16
    logic [9:0] ones;               // 0..512
    logic [9:0] last_ones;
    logic       last_up;
    logic       moved;
    logic [5:0] trim;
    logic [5:0] step_count;
    logic       want_up;
    logic       reversed;
    logic       keep_last;
    logic       trimmed;
    logic       timed_out;

    // count this word's ones
    assign word_ones = 5'($countones(decisions[16*s +: 16]));

    // judge the window
    // A slicer deciding 1 more than half the time has its threshold too
    // low, so its trim goes up. After a reversal the closer of the last two
    // codes is kept.
    assign want_up   = ones > HALF;
    assign reversed  = moved && (want_up != last_up);
    assign keep_last = imbalance(last_ones) < imbalance(ones);
    assign concluded[s] = trimmed || timed_out || ones == HALF || reversed
                          || step_count == TIMEOUT_STEPS - 6'd1;

    // step the trim
    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        ones       <= '0;
        last_ones  <= '0;
        last_up    <= 1'b0;
        moved      <= 1'b0;
        trim       <= 6'd32;
        step_count <= '0;
        trimmed    <= 1'b0;
        timed_out  <= 1'b0;
      end else if (start) begin
        ones       <= '0;
        last_ones  <= '0;
        last_up    <= 1'b0;
        moved      <= 1'b0;
        trim       <= 6'd32;
        step_count <= '0;
        trimmed    <= 1'b0;
        timed_out  <= 1'b0;
      end else if (phase == SETTLE) begin
        ones <= '0;
      end else if (phase == COUNT) begin
        ones <= ones + {5'd0, word_ones};
      end else if (phase == UPDATE && !trimmed && !timed_out) begin
        step_count <= step_count + 6'd1;
        if (ones == HALF) begin
          trimmed <= 1'b1;
        end else if (reversed) begin
          trimmed <= 1'b1;
          if (keep_last) trim <= last_up ? trim - 6'd1 : trim + 6'd1;
        end else if (step_count == TIMEOUT_STEPS - 6'd1) begin
          timed_out <= 1'b1;
        end else begin
          last_up   <= want_up;
          last_ones <= ones;
          moved     <= 1'b1;
          if (want_up && trim != 6'd63)      trim  <= trim + 6'd1;
          else if (!want_up && trim != 6'd0) trim  <= trim - 6'd1;
          else                               moved <= 1'b0;
        end
      end

    assign done[s]         = trimmed;
    assign fail[s]         = timed_out;
    assign trims[6*s +: 6] = trim;
    assign steps[6*s +: 6] = step_count;
  end

  // distance of a count from one half
  function automatic logic [9:0] imbalance(input logic [9:0] count);
    imbalance = (count > HALF) ? count - HALF : HALF - count;
  endfunction

endmodule
