// Receiver lane logic
`timescale 1ps/1fs

module rx_logic #(
  parameter logic [5:0] START_CODE = 6'd16       // edge code after reset
) (
  input  logic        c4,
  input  logic        rst_n,
  input  logic [15:0] lines,
  output logic        word_clk,
  output logic [1:0]  ctle1,
  output logic [1:0]  ctle2,
  output logic        cal,
  output logic [5:0]  trim_d0,
  output logic [5:0]  trim_d1,
  output logic [5:0]  trim_e0,
  output logic [5:0]  trim_e1,
  output logic [15:0] pi_d_unit,
  output logic [1:0]  pi_d_sign,
  output logic [15:0] pi_e_unit,
  output logic [1:0]  pi_e_sign,
  output logic [5:0]  code_d,
  output logic [5:0]  code_e,
  output logic [31:0] rx_data,
  output logic        rx_valid,
  input  logic [5:0]  reg_addr,
  input  logic        reg_write,
  input  logic [31:0] reg_wdata,
  output logic [31:0] reg_rdata,
  output logic        ready,
  output logic        fault
);

  logic               rst_c4_n;
  logic               rst_word_n;
  logic [31:0]        data_word;
  logic [31:0]        edge_word;
  logic               word_valid;

  logic               restart;
  logic               pair_swap;
  logic               ctle_skip;
  logic               centre_skip;
  logic [3:0]         ctle_pair;
  logic [7:0]         kp;
  logic [7:0]         ki;
  logic signed [5:0]  data_offset;
  logic               data_override;
  logic [5:0]         data_override_code;
  logic               edge_override;
  logic [5:0]         edge_override_code;
  logic               phase_load;
  logic [5:0]         phase_load_code;
  logic [7:0]         tau;
  logic               clear_errors;
  logic               trim_override;
  logic [23:0]        trim_override_value;

  logic [31:0]        detector_word;
  logic               vote_up;
  logic               vote_down;
  logic [5:0]         early_count;
  logic [5:0]         late_count;
  logic               loop_run;
  logic [21:0]        phase;
  logic signed [17:0] freq;
  logic               tracking;
  logic               data_on_target;
  logic [7:0]         dither;
  logic               searching;
  logic               scanning;
  logic               offset_write;
  logic signed [5:0]  offset_value;
  logic               swap_toggle;

  logic               cal_start;
  logic               cal_busy;
  logic [23:0]        trims;          // from the calibration
  logic [23:0]        trims_in_force; // at the slicers: the calibration's, or the register's
  logic [3:0]         cal_done;
  logic [3:0]         cal_fail;
  logic [23:0]        cal_steps;

  logic [5:0]         word_errors;
  logic               word_checked;
  logic [31:0]        error_count;
  logic               prbs_lock;
  logic [31:0]        reference_word;

  logic [3:0]         state_code;
  logic               measuring;
  logic [3:0]         fault_cause;
  logic [31:0]        search;
  logic [15:0]        check_errors;
  logic [19:0]        words;
  logic [15:0][15:0]  openings;
  logic [31:0]        status;
  logic [31:0]        codes;

  // synchronise the reset to c4
  // The word-clock reset is made from this one in rx_capture.
  reset_sync u_reset (.clk(c4), .rst_n(rst_n), .rst_sync_n(rst_c4_n));

  // capture the lines
  rx_capture u_capture (
    .c4, .rst_c4_n, .lines, .word_clk, .rst_word_n, .pair_swap,
    .data_word, .edge_word, .word_valid
  );

  // recover the clock
  // While the search scans, the phase detector compares the edge samples with
  // the checker's PRBS7 reference instead of the data decisions. Near the edge
  // of the eye the wrong decisions steered the loop and could make it slip.
  assign detector_word = scanning ? reference_word : data_word;

  bbpd u_bbpd (
    .clk(word_clk), .rst_n(rst_word_n), .word_valid, .data_word(detector_word), .edge_word,
    .vote_up, .vote_down, .early_count, .late_count
  );

  cdr_loop #(.START_CODE(START_CODE)) u_loop (
    .clk(word_clk), .rst_n(rst_word_n), .run(loop_run), .vote_up, .vote_down, .kp, .ki,
    .data_offset, .data_override, .data_override_code, .edge_override, .edge_override_code,
    .phase_load, .phase_load_code, .measure(searching), .pi_d_unit, .pi_d_sign, .pi_e_unit,
    .pi_e_sign, .code_d, .code_e, .phase, .freq, .tracking, .data_on_target, .dither
  );

  // trim the slicers
  // With the trim override set, the calibration never starts, so bring-up
  // leaves CAL_TRIM at once, and the register's trims reach the slicers.
  offset_cal u_cal (
    .clk(word_clk), .rst_n(rst_word_n), .start(cal_start && !trim_override), .pair_swap, .data_word,
    .edge_word, .trims, .done(cal_done), .fail(cal_fail), .steps(cal_steps), .busy(cal_busy)
  );

  // check the data
  prbs7_check u_check (
    .clk(word_clk), .rst_n(rst_word_n), .word_valid, .data_word, .clear_count(clear_errors),
    .word_errors, .word_checked, .error_count, .lock(prbs_lock), .flywheel(scanning),
    .reference_word
  );

  // sequence the bring-up
  bringup u_bringup (
    .clk(word_clk), .rst_n(rst_word_n), .restart, .ctle_skip, .centre_skip, .ctle_pair, .tau,
    .data_offset, .data_on_target, .dither, .loop_run, .searching, .scanning, .offset_write,
    .offset_value, .swap_toggle, .cal, .cal_start, .cal_busy, .cal_fail, .word_errors, .word_checked,
    .prbs_lock, .ctle1, .ctle2, .state_code, .measuring, .ready, .fault, .fault_cause, .search,
    .check_errors, .words, .openings
  );

  // status words
  assign status = {early_count, late_count, ctle1, ctle2, fault_cause, pair_swap, data_on_target,
                   tracking, cal, prbs_lock, measuring, fault, ready, state_code};
  assign codes  = {10'd0, phase[21:16], 2'd0, code_e, 2'd0, code_d};

  // serve the registers
  regs u_regs (
    .clk(word_clk), .rst_n(rst_word_n), .reg_addr, .reg_write, .reg_wdata, .reg_rdata,
    .restart, .pair_swap, .ctle_skip, .centre_skip, .ctle_pair, .kp, .ki, .data_offset,
    .data_override, .data_override_code, .edge_override, .edge_override_code, .phase_load,
    .phase_load_code, .tau, .clear_errors, .trim_override, .trim_override_value, .offset_write,
    .offset_value, .swap_toggle, .status, .codes, .freq, .error_count, .trims(trims_in_force),
    .cal_status({cal_steps, cal_fail, cal_done}), .search, .check({16'd0, check_errors}), .words,
    .phase, .dither, .openings
  );

  // lane outputs
  assign trims_in_force = trim_override ? trim_override_value : trims;
  assign trim_d0  = trims_in_force[5:0];
  assign trim_d1  = trims_in_force[11:6];
  assign trim_e0  = trims_in_force[17:12];
  assign trim_e1  = trims_in_force[23:18];
  assign rx_data  = data_word;
  assign rx_valid = word_valid;

endmodule
