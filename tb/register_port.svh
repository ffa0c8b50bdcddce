// Register port tasks of the benches around rx_logic
// Included inside a bench module that declares word_clk, reg_addr, reg_wdata,
// reg_write and reg_rdata; the logic reads reg_rdata one word clock after reg_addr.

task automatic write_register(input logic [5:0] address, input logic [31:0] value);
  @(negedge word_clk);
  reg_addr  = address;
  reg_wdata = value;
  reg_write = 1'b1;
  @(negedge word_clk);
  reg_write = 1'b0;
endtask

task automatic read_register(input logic [5:0] address, output logic [31:0] value);
  @(negedge word_clk);
  reg_addr = address;
  @(negedge word_clk);
  value = reg_rdata;
endtask
