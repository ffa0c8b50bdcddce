// CDR loop filter and interpolator lines
`timescale 1ps/1fs

module cdr_loop #(
  parameter logic [5:0] START_CODE = 6'd16
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               run,
  input  logic               vote_up,
  input  logic               vote_down,
  input  logic [7:0]         kp,                  // 1/256 code per vote
  input  logic [7:0]         ki,                  // 1/65536 code per word per vote
  input  logic signed [5:0]  data_offset,         // -32..31 codes
  input  logic               data_override,
  input  logic [5:0]         data_override_code,
  input  logic               edge_override,
  input  logic [5:0]         edge_override_code,
  input  logic               phase_load,
  input  logic [5:0]         phase_load_code,
  input  logic               measure,             // bring-up searches
  output logic [15:0]        pi_d_unit,
  output logic [1:0]         pi_d_sign,           // {si, sq}
  output logic [15:0]        pi_e_unit,
  output logic [1:0]         pi_e_sign,
  output logic [5:0]         code_d,
  output logic [5:0]         code_e,
  output logic [21:0]        phase,               // edge phase, 6 integer and 16 fraction bits of a code
  output logic signed [17:0] freq,                // 1/65536 code per word, -65535..65535
  output logic               tracking,
  output logic               data_on_target,
  output logic [7:0]         dither               // 1/16 code, mean spread of the edge code per 8 words
);

  localparam logic signed [18:0] FREQ_LIMIT = 19'sd65535;
  localparam logic signed [19:0] STEP_LIMIT = 20'sd65536;
  localparam logic [2:0]         BLOCK_LAST = 3'd7;

  logic signed [18:0] freq_sum;
  logic signed [17:0] freq_next;
  logic signed [19:0] step_sum;
  logic signed [19:0] step;                // 1/65536 code, -65536..65536
  logic [21:0]        phase_next;
  logic [5:0]         edge_target;
  logic [5:0]         data_base;           // data target before the edge code's own step
  logic               edge_up;
  logic               edge_down;
  logic               data_landing;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [5:0]         code_e_next;
  logic [5:0]         code_d_next;
  logic               edge_landing;
  logic               data_up;
  logic               data_down;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [21:0]        smooth;              // phase through a low pass, same format
  logic [13:0]        smooth_error;        // 1/256 code
  logic signed [9:0]  excursion;           // edge code less the smooth phase, 1/16 code
  logic signed [9:0]  excursion_high;
  logic signed [9:0]  excursion_low;
  logic signed [9:0]  block_high;
  logic signed [9:0]  block_low;
  logic [9:0]         block_spread;        // 1/16 code
  logic [7:0]         spread;              // 1/16 code, saturating
  logic [2:0]         block_word;
  logic               averaging;
  logic [13:0]        dither_sum;          // 64 times the mean spread

  // hold the loop while the edge code walks to the phase
  // This includes the word after a sign update at a quadrant boundary.
  assign tracking = run && !edge_override && (code_e == phase[21:16]);

  // integral path, saturated
  always @* begin
    freq_sum = {freq[17], freq};
    if (vote_up)   freq_sum = freq_sum + $signed({11'd0, ki});
    if (vote_down) freq_sum = freq_sum - $signed({11'd0, ki});
    if (freq_sum > FREQ_LIMIT)       freq_next = FREQ_LIMIT[17:0];
    else if (freq_sum < -FREQ_LIMIT) freq_next = -FREQ_LIMIT[17:0];
    else                             freq_next = freq_sum[17:0];
  end

  // proportional path plus integral, at most one code per word
  // The clamp keeps the integer part of the phase within one step of the
  // edge code, so the edge code reaches the phase in the same word, or one
  // word later after a sign update. The step takes the frequency before this
  // vote, so the integral adder stays out of the path to the lines.
  always @* begin
    step_sum = {{2{freq[17]}}, freq};
    if (vote_up)   step_sum = step_sum + $signed({4'd0, kp, 8'd0});
    if (vote_down) step_sum = step_sum - $signed({4'd0, kp, 8'd0});
    if (step_sum > STEP_LIMIT)       step = STEP_LIMIT;
    else if (step_sum < -STEP_LIMIT) step = -STEP_LIMIT;
    else                             step = step_sum;
  end

  // next phase
  always @*
    if (phase_load)    phase_next = {phase_load_code, 16'd0};
    else if (tracking) phase_next = phase + {{2{step[19]}}, step};
    else               phase_next = phase;

  // edge lines
  // The line registers are the code registers, so a vote reaches the lines
  // at the word clock that follows it.
  assign edge_target = edge_override ? edge_override_code : phase_next[21:16];

  pi_encode #(.START_CODE(START_CODE)) u_edge (
    .clk, .rst_n, .target(edge_target), .target_up(1'b0), .target_down(1'b0), .unit(pi_e_unit),
    .sign(pi_e_sign), .code(code_e), .code_next(code_e_next), .step_up(edge_up),
    .step_down(edge_down), .on_target(edge_landing)
  );

  // data lines after offset and override
  // The data target follows the edge code that the lines will stand for, not
  // the edge target, so both interpolators walk the same way after a phase
  // load, and the data clock does not slip a whole period against the edge
  // clock. The edge code's step reaches the data encoder as a late select.
  assign data_base = data_override ? data_override_code : code_e - 6'd16 + data_offset;

  pi_encode #(.START_CODE(START_CODE - 6'd16)) u_data (
    .clk, .rst_n, .target(data_base), .target_up(!data_override && edge_up),
    .target_down(!data_override && edge_down), .unit(pi_d_unit), .sign(pi_d_sign), .code(code_d),
    .code_next(code_d_next), .step_up(data_up), .step_down(data_down), .on_target(data_landing)
  );

  // loop state
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase          <= {START_CODE, 16'd0};
      freq           <= '0;
      data_on_target <= 1'b1;
    end else begin
      phase          <= phase_next;
      data_on_target <= data_landing;
      if (phase_load)    freq <= '0;
      else if (tracking) freq <= freq_next;
    end

  // measure the dither of the edge code
  // The smooth phase takes the frequency and follows the loop phase with a
  // time constant of 16 words, so the edge code's excursion about it holds the
  // bang-bang dither and the code steps but not the frequency offset.
  assign smooth_error = phase[21:8] - smooth[21:8];
  assign excursion    = {code_e, 4'd0} - smooth[21:12];
  assign block_high   = (block_word == 3'd0 || excursion > excursion_high) ? excursion : excursion_high;
  assign block_low    = (block_word == 3'd0 || excursion < excursion_low) ? excursion : excursion_low;
  assign block_spread = block_high - block_low;
  assign spread       = block_spread[9:8] != 2'd0 ? 8'hFF : block_spread[7:0];
  assign dither       = dither_sum[13:6];

  // average the spread of each block of 8 words over about 64 blocks
  // The first block of a measurement loads the average, so that the first
  // pairs of the search see a settled figure.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      smooth         <= {START_CODE, 16'd0};
      excursion_high <= '0;
      excursion_low  <= '0;
      block_word     <= '0;
      averaging      <= 1'b0;
      dither_sum     <= '0;
    end else if (!measure) begin
      smooth     <= phase;
      block_word <= '0;
      averaging  <= 1'b0;
    end else begin
      smooth         <= smooth + {{4{freq[17]}}, freq} + {{4{smooth_error[13]}}, smooth_error, 4'd0};
      excursion_high <= block_high;
      excursion_low  <= block_low;
      block_word     <= block_word + 3'd1;
      if (block_word == BLOCK_LAST) begin
        averaging  <= 1'b1;
        dither_sum <= averaging ? dither_sum + {6'd0, spread} - {6'd0, dither_sum[13:6]} : {spread, 6'd0};
      end
    end

endmodule
