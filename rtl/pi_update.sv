// Interpolator update sequencer
`timescale 1ps/1fs

module pi_update #(
  parameter logic [5:0] START_CODE = 6'd16
) (
  input  logic       c4,
  input  logic       rst_n,
  input  logic [1:0] pass_phase,
  input  logic [5:0] word_code_d,
  input  logic [5:0] word_code_e,
  output logic [5:0] code_d,
  output logic [5:0] code_e,
  output logic       load
);

  logic changed;

  // take the codes at the start of phase 0, raise load for phase 1
  // The word-clock codes change two c4 cycles before they are taken here,
  // so that crossing is a two-cycle path of c4.
  always_ff @(posedge c4 or negedge rst_n)
    if (!rst_n) begin
      code_d  <= START_CODE - 6'd16;
      code_e  <= START_CODE;
      changed <= 1'b0;
      load    <= 1'b0;
    end else begin
      if (pass_phase == 2'd3) begin
        code_d  <= word_code_d;
        code_e  <= word_code_e;
        changed <= (word_code_d != code_d) || (word_code_e != code_e);
      end
      load <= (pass_phase == 2'd0) && changed;
    end

endmodule
