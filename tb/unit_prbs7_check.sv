// PRBS7 checker module test
`timescale 1ps/1fs

module unit_prbs7_check;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        word_valid = 1'b0;
  logic [31:0] data_word = '0;
  logic        clear_count = 1'b0;
  logic [5:0]  word_errors;
  logic        word_checked;
  logic [31:0] error_count;
  logic        lock;
  logic        flywheel = 1'b0;
  logic [31:0] reference_word;
  int          mismatches = 0;        // words whose reference differs from the bits sent
  logic [6:0]  state = 7'h5A;
  int          failures = 0;
  int          checks = 0;

  prbs7_check dut (.*);

  always #1000 clk = ~clk;

  // next 32 bits of x^7 + x^6 + 1, earliest in bit 0
  function automatic logic [31:0] prbs_word();
    logic [31:0] word;
    for (int i = 0; i < 32; i++) begin
      word[i] = state[6] ^ state[5];
      state   = {state[5:0], word[i]};
    end
    return word;
  endfunction

  // one bit of x^7 + x^6 + 1, left out of the stream to make a slip
  function automatic logic prbs_bit();
    logic bit_out;
    bit_out = state[6] ^ state[5];
    state   = {state[5:0], bit_out};
    return bit_out;
  endfunction

  task automatic send(input logic [31:0] word);
    @(negedge clk);
    data_word  = word;
    word_valid = 1'b1;
  endtask

  // send words with flips on one of them, and compare the reference with the bits sent
  task automatic run_reference(input int words, input int flip_word, input logic [31:0] flip_mask);
    logic [31:0] sent;
    mismatches = 0;
    for (int n = 0; n < words; n++) begin
      sent = prbs_word();
      send(sent ^ (n == flip_word ? flip_mask : 32'd0));
      #1;
      if (reference_word !== sent) mismatches++;
    end
    pause();
  endtask

  task automatic expect_mismatches(input string name, input int low, input int high);
    checks++;
    if (mismatches >= low && mismatches <= high)
      $display("PASS %s: %0d words off the reference", name, mismatches);
    else begin
      failures++;
      $display("FAIL %s: %0d words off the reference, %0d to %0d expected", name, mismatches, low, high);
    end
  endtask

  // hold the input with word_valid low until the counts settle
  task automatic pause();
    @(negedge clk);
    word_valid = 1'b0;
    repeat (3) @(negedge clk);
  endtask

  // send clean words, with flips (a mask) on one of them
  task automatic run(input int words, input int flip_word, input logic [31:0] flip_mask);
    for (int n = 0; n < words; n++) send(prbs_word() ^ (n == flip_word ? flip_mask : 32'd0));
    pause();
  endtask

  task automatic clear();
    @(negedge clk);
    clear_count = 1'b1;
    @(negedge clk);
    clear_count = 1'b0;
  endtask

  task automatic expect_count(input string name, input logic [31:0] count, input logic locked);
    checks++;
    if (error_count === count && lock === locked)
      $display("PASS %s: errors %0d, lock %0d", name, error_count, lock);
    else begin
      failures++;
      $display("FAIL %s: errors %0d, lock %0d, expected %0d and %0d", name, error_count, lock,
               count, locked);
    end
  endtask

  initial begin
    $display("unit_prbs7_check: start");
    #3500 rst_n = 1'b1;

    // clean sequence
    run(200, -1, '0);
    expect_count("200 clean words from reset", 0, 1'b1);

    // one flipped bit inside a word, at a word boundary and at bit 0
    run(10, 5, 32'h0000_2000);
    expect_count("bit 13 flipped", 3, 1'b1);
    clear();
    run(10, 5, 32'h2000_0000);
    expect_count("bit 29 flipped, errors in two words", 3, 1'b1);
    clear();
    run(10, 5, 32'h0000_0001);
    expect_count("bit 0 flipped", 3, 1'b1);
    clear();
    run(10, 5, 32'h8000_0000);
    expect_count("bit 31 flipped", 3, 1'b1);
    clear();

    // two flips seven bits apart cancel one predicted error
    run(10, 5, 32'h0000_0101);
    expect_count("bits 0 and 8 flipped", 6, 1'b1);
    clear();
    run(10, 5, 32'h0000_0081);
    expect_count("bits 0 and 7 flipped", 4, 1'b1);
    clear();

    // words of zeros lose lock and count every bit
    for (int n = 0; n < 4; n++) send('0);
    pause();
    expect_count("four words of zeros", 128, 1'b0);
    clear();

    // only the first seven bits after the zeros can be wrong
    run(6, -1, '0);
    checks++;
    if (error_count <= 7 && lock) $display("PASS lock regained: errors %0d, lock %0d", error_count, lock);
    else begin
      failures++;
      $display("FAIL lock regained: errors %0d, lock %0d, expected at most 7 and 1", error_count, lock);
    end
    clear();

    // inverted data fails
    for (int n = 0; n < 4; n++) send(~prbs_word());
    pause();
    checks++;
    if (error_count > 100 && !lock) $display("PASS inverted data: errors %0d, lock %0d", error_count, lock);
    else begin
      failures++;
      $display("FAIL inverted data: errors %0d, lock %0d", error_count, lock);
    end
    run(8, -1, '0);
    clear();

    // the reference follows words without errors and ignores words with errors
    run_reference(20, -1, '0);
    expect_mismatches("reference after clean words", 0, 0);
    run_reference(20, 5, 32'h0010_0400);
    expect_mismatches("reference over a word with two flipped bits", 0, 0);
    run_reference(20, 5, 32'hFFFF_FFFF);
    expect_mismatches("reference over an inverted word", 0, 0);

    // a slip of one bit: the reference takes the new alignment from the first
    // word without errors, unless it runs on
    void'(prbs_bit());
    run_reference(20, -1, '0);
    expect_mismatches("reference after a one-bit slip", 2, 2);
    flywheel = 1'b1;
    void'(prbs_bit());
    run_reference(20, -1, '0);
    expect_mismatches("running reference after a one-bit slip", 20, 20);
    flywheel = 1'b0;
    run_reference(20, 5, 32'h0000_0100);
    expect_mismatches("reference released, then a flipped bit", 1, 1);
    clear();

    // saturation near the top of the count
    @(negedge clk);
    dut.error_count = 32'hFFFF_FFF0;
    for (int n = 0; n < 2; n++) send('0);
    pause();
    expect_count("count saturates", 32'hFFFF_FFFF, 1'b0);

    $display("unit_prbs7_check: checks = %0d", checks);
    $display("unit_prbs7_check: failures = %0d", failures);
    if (failures != 0) $fatal(1, "unit_prbs7_check failed");
    $finish;
  end

endmodule
