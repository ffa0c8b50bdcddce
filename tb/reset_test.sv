// Reset test of the lane logic
`timescale 1ps/1fs

module reset_test;

  localparam int OUTPUTS = 19;

  logic        c4 = 1'b0;
  logic        rst_n = 1'b0;
  logic [15:0] lines = 'x;
  logic        word_clk;
  logic [1:0]  ctle1;
  logic [1:0]  ctle2;
  logic        cal;
  logic [5:0]  trim_d0;
  logic [5:0]  trim_d1;
  logic [5:0]  trim_e0;
  logic [5:0]  trim_e1;
  logic [15:0] pi_d_unit;
  logic [1:0]  pi_d_sign;
  logic [15:0] pi_e_unit;
  logic [1:0]  pi_e_sign;
  logic [5:0]  code_d;
  logic [5:0]  code_e;
  logic [31:0] rx_data;
  logic        rx_valid;
  logic [5:0]  reg_addr = '0;
  logic        reg_write = 1'b0;
  logic [31:0] reg_wdata = '0;
  logic [31:0] reg_rdata;
  logic        ready;
  logic        fault;

  rx_logic dut (.*);

  always #250 c4 = ~c4;

  string       names [OUTPUTS] = '{"word_clk", "ctle1", "ctle2", "cal", "trim_d0", "trim_d1",
                                   "trim_e0", "trim_e1", "pi_d_unit", "pi_d_sign", "pi_e_unit",
                                   "pi_e_sign", "code_d", "code_e", "rx_data", "rx_valid",
                                   "reg_rdata", "ready", "fault"};
  bit          unknown [OUTPUTS];
  int          unknown_samples = 0;
  int          samples = 0;
  bit          checking = 1'b0;
  bit          drive_lines = 1'b0;
  logic [15:0] pattern = 16'hACE1;
  string       phase_name = "";
  bit          wrong [OUTPUTS];

  // documented values while reset is asserted
  function automatic bit [OUTPUTS-1:0] wrong_now();
    return {fault !== 1'b0, ready !== 1'b0, reg_rdata !== 32'd0, rx_valid !== 1'b0,
            rx_data !== 32'd0, code_e !== 6'd16, code_d !== 6'd0, pi_e_sign !== 2'b10,
            pi_e_unit !== 16'hFFFF, pi_d_sign !== 2'b00, pi_d_unit !== 16'h0000,
            trim_e1 !== 6'd32, trim_e0 !== 6'd32, trim_d1 !== 6'd32, trim_d0 !== 6'd32,
            cal !== 1'b0, ctle2 !== 2'd2, ctle1 !== 2'd2, word_clk !== 1'b0};
  endfunction

  // one bit per output that holds x or z anywhere
  function automatic bit [OUTPUTS-1:0] unknown_now();
    return {$isunknown(fault), $isunknown(ready), $isunknown(reg_rdata), $isunknown(rx_valid),
            $isunknown(rx_data), $isunknown(code_e), $isunknown(code_d), $isunknown(pi_e_sign),
            $isunknown(pi_e_unit), $isunknown(pi_d_sign), $isunknown(pi_d_unit),
            $isunknown(trim_e1), $isunknown(trim_e0), $isunknown(trim_d1), $isunknown(trim_d0),
            $isunknown(cal), $isunknown(ctle2), $isunknown(ctle1), $isunknown(word_clk)};
  endfunction

  // check on both edges of c4
  always @(c4) begin
    bit [OUTPUTS-1:0] now;
    #100;
    if (checking) begin
      samples++;
      now = unknown_now();
      if (now != '0) unknown_samples++;
      for (int i = 0; i < OUTPUTS; i++)
        if (now[i] && !unknown[i]) begin
          unknown[i] = 1'b1;
          $display("reset_test: %s unknown %s at %0d ps", names[i], phase_name, $time);
        end
      if (rst_n === 1'b0) begin
        now = wrong_now();
        for (int i = 0; i < OUTPUTS; i++)
          if (now[i] && !wrong[i]) begin
            wrong[i] = 1'b1;
            $display("reset_test: %s not at its reset value %s at %0d ps", names[i], phase_name,
                     $time);
          end
      end
    end
  end

  // launch known lines after each rising edge while the lane runs
  always @(posedge c4) begin
    #50;
    if (drive_lines) begin
      pattern = {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
      lines = pattern ^ {pattern[7:0], pattern[15:8]};
    end else begin
      lines = 'x;
    end
  end

  // read every register address in turn
  always @(negedge word_clk)
    if (rst_n === 1'b1) reg_addr = reg_addr + 6'd1;

  task automatic cycles(input int count);
    repeat (count) @(posedge c4);
  endtask

  initial begin
    int count;

    $display("reset_test: start");

    // reset low from time zero, c4 running, lines unknown
    phase_name = "during the power-on reset";
    cycles(2);
    checking = 1'b1;
    cycles(60);
    $display("reset_test: power-on reset checked, %0d samples", samples);

    // release with known lines
    phase_name = "after the power-on reset";
    drive_lines = 1'b1;
    #120 rst_n = 1'b1;
    cycles(4 * 400);
    $display("reset_test: 400 words after release checked, %0d samples", samples);

    // reset asserted between edges, lines unknown from then on
    phase_name = "during a reset with unknown lines";
    #130 rst_n = 1'b0;
    drive_lines = 1'b0;
    cycles(60);

    // release with known lines
    phase_name = "after a reset with unknown lines";
    drive_lines = 1'b1;
    #90 rst_n = 1'b1;
    cycles(4 * 400);

    // reset with known lines while the lane runs
    phase_name = "during a reset with known lines";
    #70 rst_n = 1'b0;
    cycles(60);
    phase_name = "after a reset with known lines";
    #200 rst_n = 1'b1;
    cycles(4 * 300);
    checking = 1'b0;

    count = 0;
    for (int i = 0; i < OUTPUTS; i++) count += wrong[i];
    $display("reset_test: %0d samples, %0d with an unknown output bit", samples, unknown_samples);
    $display("reset_test: done");
    $display("reset_value_mismatches = %0d", count);
    count = 0;
    for (int i = 0; i < OUTPUTS; i++) count += unknown[i];
    $display("reset_unknown_outputs = %0d", count);
    $finish;
  end

endmodule
