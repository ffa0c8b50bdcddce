// Register block
`timescale 1ps/1fs

module regs (
  input  logic               clk,
  input  logic               rst_n,

  // register port
  input  logic [5:0]         reg_addr,
  input  logic               reg_write,
  // reserved bits of a write are ignored
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0]        reg_wdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [31:0]        reg_rdata,       // one word clock after reg_addr

  // control
  output logic               restart,
  output logic               pair_swap,
  output logic               ctle_skip,
  output logic               centre_skip,
  output logic [3:0]         ctle_pair,       // ctle1 in bits 3:2, ctle2 in bits 1:0
  output logic [7:0]         kp,              // 1/256 code per vote
  output logic [7:0]         ki,              // 1/65536 code per word per vote
  output logic signed [5:0]  data_offset,     // -32..31 codes
  output logic               data_override,
  output logic [5:0]         data_override_code,
  output logic               edge_override,
  output logic [5:0]         edge_override_code,
  output logic               phase_load,
  output logic [5:0]         phase_load_code,
  output logic [7:0]         tau,             // word clocks
  output logic               clear_errors,
  output logic               trim_override,   // trims from the register, calibration skipped
  output logic [23:0]        trim_override_value,  // D0 in bits 5:0, D1 11:6, E0 17:12, E1 23:18

  // data offset and pair order from bring-up
  input  logic               offset_write,
  input  logic signed [5:0]  offset_value,
  input  logic               swap_toggle,

  // status
  input  logic [31:0]        status,
  input  logic [31:0]        codes,
  input  logic signed [17:0] freq,
  input  logic [31:0]        error_count,
  input  logic [23:0]        trims,
  input  logic [31:0]        cal_status,
  input  logic [31:0]        search,
  input  logic [31:0]        check,
  input  logic [19:0]        words,
  input  logic [21:0]        phase,
  input  logic [7:0]         dither,          // 1/16 code
  input  logic [15:0][15:0]  openings
);

  localparam logic [5:0] CONTROL       = 6'h00;
  localparam logic [5:0] CTLE          = 6'h01;
  localparam logic [5:0] GAIN          = 6'h02;
  localparam logic [5:0] DATA_OFFSET   = 6'h03;
  localparam logic [5:0] CODE_OVERRIDE = 6'h04;
  localparam logic [5:0] PHASE_LOAD    = 6'h05;
  localparam logic [5:0] TAU           = 6'h06;
  localparam logic [5:0] WORDS         = 6'h07;
  localparam logic [5:0] STATUS        = 6'h08;
  localparam logic [5:0] CODES         = 6'h09;
  localparam logic [5:0] FREQ          = 6'h0A;
  localparam logic [5:0] ERROR_COUNT   = 6'h0B;
  localparam logic [5:0] TRIM          = 6'h0C;
  localparam logic [5:0] CAL_STATUS    = 6'h0D;
  localparam logic [5:0] SEARCH        = 6'h0E;
  localparam logic [5:0] CHECK         = 6'h0F;
  localparam logic [5:0] OPENING       = 6'h10;  // 0x10..0x1F, one per CTLE pair
  localparam logic [5:0] PHASE         = 6'h20;
  localparam logic [5:0] DITHER        = 6'h21;
  localparam logic [5:0] TRIM_OVERRIDE = 6'h22;

  logic [31:0] read_value;

  // decode writes
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      restart            <= 1'b0;
      pair_swap          <= 1'b0;
      ctle_skip          <= 1'b0;
      centre_skip        <= 1'b0;
      ctle_pair          <= 4'b1010;
      kp                 <= 8'd64;
      ki                 <= 8'd32;
      data_offset        <= '0;
      data_override      <= 1'b0;
      data_override_code <= '0;
      edge_override      <= 1'b0;
      edge_override_code <= '0;
      phase_load         <= 1'b0;
      phase_load_code    <= '0;
      tau                <= 8'd62;
      clear_errors       <= 1'b0;
      trim_override      <= 1'b0;
      trim_override_value <= '0;
    end else begin
      restart      <= reg_write && reg_addr == CONTROL && reg_wdata[0];
      phase_load   <= reg_write && reg_addr == PHASE_LOAD;
      clear_errors <= reg_write && reg_addr == ERROR_COUNT;

      if (reg_write)
        case (reg_addr)
          CONTROL: begin
            pair_swap   <= reg_wdata[1];
            ctle_skip   <= reg_wdata[2];
            centre_skip <= reg_wdata[3];
          end
          CTLE:  ctle_pair <= reg_wdata[3:0];
          GAIN: begin
            kp <= reg_wdata[7:0];
            ki <= reg_wdata[15:8];
          end
          CODE_OVERRIDE: begin
            data_override_code <= reg_wdata[5:0];
            data_override      <= reg_wdata[8];
            edge_override_code <= reg_wdata[21:16];
            edge_override      <= reg_wdata[24];
          end
          PHASE_LOAD: phase_load_code <= reg_wdata[5:0];
          TAU:        tau <= reg_wdata[7:0];
          TRIM_OVERRIDE: begin
            trim_override_value <= {reg_wdata[29:24], reg_wdata[21:16], reg_wdata[13:8], reg_wdata[5:0]};
            trim_override       <= reg_wdata[31];
          end
          default: ;
        endcase

      // bring-up wins over the port for the data offset and the pair order
      if (swap_toggle)                                    pair_swap   <= ~pair_swap;
      if (offset_write)                                   data_offset <= offset_value;
      else if (reg_write && reg_addr == DATA_OFFSET)      data_offset <= reg_wdata[5:0];
    end

  // select read data
  always @* begin
    read_value = '0;
    case (reg_addr)
      CONTROL:       read_value = {28'd0, centre_skip, ctle_skip, pair_swap, 1'b0};
      CTLE:          read_value = {28'd0, ctle_pair};
      GAIN:          read_value = {16'd0, ki, kp};
      DATA_OFFSET:   read_value = {{26{data_offset[5]}}, data_offset};
      CODE_OVERRIDE: read_value = {7'd0, edge_override, 2'd0, edge_override_code,
                                   7'd0, data_override, 2'd0, data_override_code};
      PHASE_LOAD:    read_value = {26'd0, phase_load_code};
      TAU:           read_value = {24'd0, tau};
      WORDS:         read_value = {12'd0, words};
      STATUS:        read_value = status;
      CODES:         read_value = codes;
      FREQ:          read_value = {{14{freq[17]}}, freq};
      ERROR_COUNT:   read_value = error_count;
      TRIM:          read_value = {2'd0, trims[23:18], 2'd0, trims[17:12],
                                   2'd0, trims[11:6], 2'd0, trims[5:0]};
      CAL_STATUS:    read_value = cal_status;
      SEARCH:        read_value = search;
      CHECK:         read_value = check;
      PHASE:         read_value = {10'd0, phase};
      DITHER:        read_value = {24'd0, dither};
      TRIM_OVERRIDE: read_value = {trim_override, 1'b0, trim_override_value[23:18],
                                   2'd0, trim_override_value[17:12], 2'd0, trim_override_value[11:6],
                                   2'd0, trim_override_value[5:0]};
      default:
        if (reg_addr[5:4] == OPENING[5:4]) read_value = {16'd0, openings[reg_addr[3:0]]};
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reg_rdata <= '0;
    else        reg_rdata <= read_value;

endmodule
