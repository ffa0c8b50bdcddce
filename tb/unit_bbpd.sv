// Phase detector module test
`timescale 1ps/1fs

module unit_bbpd;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        word_valid = 1'b0;
  logic [31:0] data_word = '0;
  logic [31:0] edge_word = '0;
  logic        vote_up;
  logic        vote_down;
  logic [5:0]  early_count;
  logic [5:0]  late_count;
  int          failures = 0;
  int          checks = 0;

  bbpd dut (.*);

  always #1000 clk = ~clk;

  // apply one word and return the votes it produced
  task automatic apply(input logic [31:0] data, input logic [31:0] edges);
    @(negedge clk);
    data_word  = data;
    edge_word  = edges;
    word_valid = 1'b1;
    @(posedge clk);
    #1;
  endtask

  task automatic expect_vote(input string name, input int up, input int down, input int early,
                             input int late);
    checks++;
    if (vote_up === 1'(up) && vote_down === 1'(down) && early_count === 6'(early)
        && late_count === 6'(late))
      $display("PASS %s: up %0d down %0d early %0d late %0d", name, vote_up, vote_down,
               early_count, late_count);
    else begin
      failures++;
      $display("FAIL %s: up %0d down %0d early %0d late %0d, expected %0d %0d %0d %0d", name,
               vote_up, vote_down, early_count, late_count, up, down, early, late);
    end
  endtask

  // one transition at crossing k (between d[k] and d[k+1]), k = -2..29
  // The edge bit of that crossing is set to the earlier bit for an early
  // case and to the later bit for a late case. Its neighbours carry the
  // opposite answer, so a detector reading a neighbour gets the sign wrong.
  task automatic single_crossing(input int k, input bit early_case);
    logic [31:0] previous_word;
    logic [31:0] word;
    logic [31:0] edges;
    logic        left;
    logic        right;
    previous_word = '0;
    word          = '0;
    if (k == -2) begin
      previous_word[31] = 1'b1;
      word              = '1;
    end else begin
      for (int i = 0; i < 32; i++) word[i] = (i > k);
    end
    left  = 1'b0;
    right = 1'b1;
    edges = {32{early_case ? right : left}};
    edges[k + 2] = early_case ? left : right;
    apply(previous_word, {32{1'b0}});
    apply(word, edges);
    expect_vote($sformatf("%s crossing c(%0d) read from edge bit %0d", early_case ? "early" : "late",
                          k, k + 2),
                early_case ? 1 : 0, early_case ? 0 : 1, early_case ? 1 : 0, early_case ? 0 : 1);
  endtask

  initial begin
    logic [31:0] alternating;
    $display("unit_bbpd: start");
    #3500 rst_n = 1'b1;

    // clock early everywhere: edge sample equals the earlier bit
    alternating = 32'h5555_5555;
    apply(alternating, '0);
    apply(alternating, {alternating[29:0], 2'b01});
    expect_vote("early pattern on alternating data", 1, 0, 32, 0);

    // clock late everywhere: edge sample equals the later bit
    apply(alternating, '0);
    apply(alternating, {alternating[30:0], 1'b0});
    expect_vote("late pattern on alternating data", 0, 1, 0, 32);

    // alignment, word boundary included
    $display("unit_bbpd: single crossings");
    for (int k = -2; k < 30; k++) begin
      single_crossing(k, 1'b1);
      single_crossing(k, 1'b0);
    end

    // equal neighbours give no vote
    apply('0, '0);
    apply('0, '1);
    expect_vote("no transitions, edges all 1", 0, 0, 0, 0);
    apply('1, '0);
    apply('1, '0);
    expect_vote("no transitions, edges all 0", 0, 0, 0, 0);

    // a tie gives no vote, a majority of one decides
    // Data 0x0000F0F0 has crossings read from edge bits 5, 9, 13 and 17, whose
    // early values are 0, 1, 0 and 1.
    apply('0, '0);
    apply(32'h0000_00F0, 32'h0000_0000);
    expect_vote("one early and one late crossing", 0, 0, 1, 1);
    apply('0, '0);
    apply(32'h0000_F0F0, 32'h0000_2200);
    expect_vote("two early and two late crossings", 0, 0, 2, 2);
    apply('0, '0);
    apply(32'h0000_F0F0, 32'h0000_2000);
    expect_vote("one early and three late crossings", 0, 1, 1, 3);
    apply('0, '0);
    apply(32'h0000_F0F0, 32'h0000_0200);
    expect_vote("three early and one late crossings", 1, 0, 3, 1);

    $display("unit_bbpd: checks = %0d", checks);
    $display("unit_bbpd: failures = %0d", failures);
    if (failures != 0) $fatal(1, "unit_bbpd failed");
    $finish;
  end

endmodule
