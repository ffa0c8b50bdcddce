// Alexander phase detector
`timescale 1ps/1fs

module bbpd (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        word_valid,
  input  logic [31:0] data_word,
  input  logic [31:0] edge_word,
  output logic        vote_up,      // clock early, move it later
  output logic        vote_down,    // clock late, move it earlier
  output logic [5:0]  early_count,  // 0..32
  output logic [5:0]  late_count    // 0..32
);

  logic [1:0]  previous;            // d[30], d[31] of the previous word
  logic [32:0] stream;              // stream[i] = d[i-2]
  logic [31:0] early;
  logic [31:0] late;
  logic [5:0]  early_sum;
  logic [5:0]  late_sum;

  assign stream = {data_word[30:0], previous};

  // judge each crossing
  // Edge bit j lies between stream bits j and j+1. Equal neighbours give no vote.
  assign early = (stream[31:0] ^ stream[32:1]) & ~(edge_word ^ stream[31:0]);
  assign late  = (stream[31:0] ^ stream[32:1]) & ~(edge_word ^ stream[32:1]);

  // count votes
  assign early_sum = 6'($countones(early));
  assign late_sum  = 6'($countones(late));

  // take the majority
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      previous    <= 2'b00;
      vote_up     <= 1'b0;
      vote_down   <= 1'b0;
      early_count <= '0;
      late_count  <= '0;
    end else if (word_valid) begin
      previous    <= data_word[31:30];
      vote_up     <= early_sum > late_sum;
      vote_down   <= late_sum > early_sum;
      early_count <= early_sum;
      late_count  <= late_sum;
    end

endmodule
