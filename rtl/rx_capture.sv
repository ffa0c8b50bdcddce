// Line capture and word assembly
`timescale 1ps/1fs

module rx_capture (
  input  logic        c4,
  input  logic        rst_c4_n,
  input  logic [15:0] lines,
  output logic        word_clk,
  output logic        rst_word_n,
  input  logic        pair_swap,
  output logic [31:0] data_word,    // d[0] earliest in bit 0
  output logic [31:0] edge_word,    // bit j holds the crossing between d[j-2] and d[j-1]
  output logic        word_valid
);

  logic [15:0] line_sample_n;       // the lines at the falling edge, inverted
  logic [15:0] line_sample;
  logic [47:0] staging;             // the last three c4 cycles, the oldest in bits 15:0
  logic [63:0] raw_word;            // four c4 cycles, cycle 0 in bits 15:0
  logic [1:0]  count;
  logic [31:0] data_order;
  logic [31:0] edge_order;
  logic        hold_word;           // word-clock reset, asserted high

  // capture on the falling edge
  // The half period to the rising-edge flops leaves room for little but a
  // flop at the slow corner. The samples therefore take no reset, which the
  // kit has only on its rising-edge flops, and are stored inverted, because
  // the kit's flops have only an inverted output.
  always_ff @(negedge c4)
    line_sample_n <= ~lines;

  assign line_sample = ~line_sample_n;

  // assemble four c4 cycles, divide by four
  // raw_word changes on the edge where the word clock falls, so the word
  // domain samples it half a word later on its rising edge.
  always_ff @(posedge c4 or negedge rst_c4_n)
    if (!rst_c4_n) begin
      count    <= 2'd0;
      staging  <= '0;
      raw_word <= '0;
    end else begin
      count   <= count + 2'd1;
      staging <= {line_sample, staging[47:16]};
      if (count == 2'd3) raw_word <= {line_sample, staging};
    end

  // leave the divider through a gate
  // The gate holds the word clock low in reset, and gives the flow's generated
  // clock a pin of its own, which clock-tree repair leaves in place.
  assign word_clk = count[1] & rst_c4_n;

  // release the word-clock reset where the word clock falls
  // The flop is set, not cleared, by the c4 reset, so its first assertion is
  // an edge even in a two-state simulator whose flops all start at zero with
  // rst_n low from time zero. The word clock stands still during reset, so
  // the word-domain flops need that edge. The reset is released half a word
  // before the word clock next rises.
  always_ff @(posedge c4 or negedge rst_c4_n)
    if (!rst_c4_n)          hold_word <= 1'b1;
    else if (count == 2'd3) hold_word <= 1'b0;

  assign rst_word_n = ~hold_word;

  // put decisions in time order
  for (genvar g = 0; g < 4; g++) begin : cycle
    for (genvar q = 0; q < 4; q++) begin : line
      assign data_order[8*g + 2*q]     = pair_swap ? raw_word[16*g + 4 + q]  : raw_word[16*g + q];
      assign data_order[8*g + 2*q + 1] = pair_swap ? raw_word[16*g + q]      : raw_word[16*g + 4 + q];
      assign edge_order[8*g + 2*q]     = pair_swap ? raw_word[16*g + 12 + q] : raw_word[16*g + 8 + q];
      assign edge_order[8*g + 2*q + 1] = pair_swap ? raw_word[16*g + 8 + q]  : raw_word[16*g + 12 + q];
    end
  end

  // register the word
  always_ff @(posedge word_clk or negedge rst_word_n)
    if (!rst_word_n) begin
      data_word  <= '0;
      edge_word  <= '0;
      word_valid <= 1'b0;
    end else begin
      data_word  <= data_order;
      edge_word  <= edge_order;
      word_valid <= 1'b1;
    end

endmodule
