// Retime, 1:4 demultiplexers and the divided clock c4
`timescale 1ps/1fs

module demux #(
  parameter real C4_DELAY_PS = 40.0,             // data clock's rising edge to c4 rising
  parameter real LINE_DELAY_PS = 25.0,           // c4 rising to the lines
  parameter real LAG_PS = 2.0                    // edge events follow their instants by this much
) (
  input  bit         d1_first,                   // D1 lines one pair older, so D1 leads D0

  // data clock's rising edges
  input  real        t_rise,
  input  int         n_rise,

  output logic       c4,
  output real        c4_rise_ps,                 // instant of the latest rising edge of c4
  output int         c4_rises,
  output logic [15:0] lines                      // lines[4*s + q], s = D0, D1, E0, E1
);

  localparam int DEPTH = 32;

  // decisions by pair: D0 and D1 count their own samples, and an edge
  // decision belongs to the pair of the latest data sample before it
  logic d0 [0:DEPTH-1];
  logic d1 [0:DEPTH-1];
  logic e0 [0:DEPTH-1];
  logic e1 [0:DEPTH-1];
  int   pairs_d0 = 0;
  int   pairs_d1 = 0;
  logic [15:0] pending;
  real  pending_ps;

  initial begin
    c4 = 1'b0;
    c4_rises = 0;
    c4_rise_ps = -1e12;
    lines = '0;
    for (int i = 0; i < DEPTH; i++) begin
      d0[i] = 1'b0; d1[i] = 1'b0; e0[i] = 1'b0; e1[i] = 1'b0;
    end
  end

  function void store(input int slicer, input logic decision);
    case (slicer)
      0: begin d0[pairs_d0 % DEPTH] = decision; pairs_d0++; end
      1: begin d1[pairs_d1 % DEPTH] = decision; pairs_d1++; end
      2: if (pairs_d0 > 0) e0[(pairs_d0 - 1) % DEPTH] = decision;
      default: if (pairs_d1 > 0) e1[(pairs_d1 - 1) % DEPTH] = decision;
    endcase
  endfunction

  // c4 rises after every fourth rising edge of the data clock and falls two edges later;
  // the lines carry the pairs n-4 .. n-1, the edge lines one pair older
  always @(n_rise)
    if (n_rise > 8) begin
      int n, lag;
      logic [15:0] word;
      n = n_rise - 1;
      lag = d1_first ? 1 : 0;
      if (n % 4 == 2)
        fork
          begin
            #(C4_DELAY_PS - LAG_PS);
            c4 = 1'b0;
          end
        join_none
      if (n % 4 == 0) begin
        for (int q = 0; q < 4; q++) begin
          word[q]      = d0[(n - 4 + q) % DEPTH];
          word[4 + q]  = d1[(n - 4 + q - lag) % DEPTH];
          word[8 + q]  = e0[(n - 5 + q) % DEPTH];
          word[12 + q] = e1[(n - 5 + q - lag) % DEPTH];
        end
        pending = word;
        pending_ps = t_rise + C4_DELAY_PS;
        fork
          begin
            #(C4_DELAY_PS - LAG_PS);
            c4_rise_ps = pending_ps;
            c4 = 1'b1;
            c4_rises <= c4_rises + 1;
            #(LINE_DELAY_PS);
            lines = pending;
          end
        join_none
      end
    end

endmodule
