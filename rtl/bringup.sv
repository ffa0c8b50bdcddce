// Bring-up sequencer
`timescale 1ps/1fs

module bringup (
  input  logic              clk,
  input  logic              rst_n,

  // settings
  input  logic              restart,
  input  logic              ctle_skip,
  input  logic              centre_skip,
  input  logic [3:0]        ctle_pair,       // ctle1 in bits 3:2, ctle2 in bits 1:0
  input  logic [7:0]        tau,             // word clocks

  // loop and data offset
  input  logic signed [5:0] data_offset,     // -32..31 codes
  input  logic              data_on_target,
  input  logic [7:0]        dither,          // 1/16 code
  output logic              loop_run,
  output logic              searching,       // the loop measures its dither
  output logic              scanning,        // the phase detector takes the PRBS7 reference
  output logic              offset_write,
  output logic signed [5:0] offset_value,

  // pair order
  output logic              swap_toggle,

  // calibration
  output logic              cal,
  output logic              cal_start,
  input  logic              cal_busy,
  input  logic [3:0]        cal_fail,

  // checker
  input  logic [5:0]        word_errors,     // 0..32
  input  logic              word_checked,
  input  logic              prbs_lock,

  // lane and status
  output logic [1:0]        ctle1,
  output logic [1:0]        ctle2,
  output logic [3:0]        state_code,
  output logic              measuring,
  output logic              ready,
  output logic              fault,
  output logic [3:0]        fault_cause,     // calibration, no opening, check errors, no lock
  output logic [31:0]       search,
  output logic [15:0]       check_errors,
  output logic [19:0]       words,           // word clocks from reset or restart to the end, saturating
  output logic [15:0][15:0] openings         // per CTLE pair: width in 6:0, centre in 13:8, measured in 15
);

  localparam logic [11:0] BIAS_WORDS    = 12'd256;
  localparam logic [11:0] ACQUIRE_WORDS = 12'd1024;
  localparam logic [1:0]  ACQUIRE_TRIES = 2'd3;     // attempts after the first, alternating the pair order
  localparam logic [11:0] SETTLE_WORDS  = 12'd8;
  localparam logic [11:0] WINDOW_WORDS  = 12'd32;   // four parts of 8 words
  localparam logic [1:0]  PROBES_LAST   = 2'd3;     // four probes of each edge
  localparam logic [7:0]  PROBE_BACK    = 8'd2;
  // The retime files edge decisions as at offset 0, with 10 ps of setup and hold, only
  // from -24 to +15 at every corner (logic guide, "Retime window"), so the search stays
  // inside with a margin.
  localparam logic signed [5:0] SCAN_TOP    = 6'sd14;
  localparam logic signed [5:0] SCAN_BOTTOM = -6'sd22;
  localparam logic [11:0] CHECK_WORDS   = 12'd1024;

  typedef enum logic [3:0] {
    BIAS_WAIT    = 4'd0,
    CAL_SETTLE   = 4'd1,
    CAL_TRIM     = 4'd2,
    CAL_RELEASE  = 4'd3,
    ACQUIRE      = 4'd4,
    PAIR_WAIT    = 4'd5,
    SCAN_MOVE    = 4'd6,
    SCAN_SETTLE  = 4'd7,
    SCAN_WINDOW  = 4'd8,
    FINAL_WAIT   = 4'd9,
    CENTRE_MOVE  = 4'd10,
    CHECK_SETTLE = 4'd11,
    CHECK        = 4'd12,
    DONE         = 4'd13,
    FAILED       = 4'd14
  } state_t;

  state_t             state;
  logic [11:0]        count;               // word clocks in this state, saturating
  logic [11:0]        five_tau;
  logic               waited;
  logic [3:0]         pair;
  logic [3:0]         next_pair;
  logic [1:0]         retries;             // acquisitions repeated with the other pair order, 0..3
  logic               scan_up;
  logic signed [5:0]  scan_start;          // best centre so far, -17..16
  logic signed [5:0]  offset_target;
  logic               stepped;
  logic               settled;
  logic [15:0]        window_errors;       // saturating
  logic [16:0]        window_sum;
  logic [15:0]        window_total;
  logic               failing;
  logic               cal_failed;
  logic [6:0]         best_width;          // 0..64 codes
  logic signed [5:0]  best_centre;
  logic [3:0]         best_pair;

  // probes of the edges
  logic               word_failed;
  logic               part_failed;
  logic [2:0]         clean_parts;         // parts of the window without errors, 0..4
  logic [2:0]         clean_total;         // 0..4, this word included
  logic               at_limit;            // end of the range, or of a later probe
  logic               probe_end;
  logic               closed;
  logic [1:0]         probe;
  logic signed [5:0]  first_offset;        // where the first probe of this edge ended
  logic signed [7:0]  probe_start;
  logic signed [8:0]  edge_quarters;       // edge found by this probe, 1/4 code, -132..128
  logic signed [10:0] right_sum;           // four probes, so 1/16 code, -272..512
  logic signed [10:0] left_sum;            // -528..256

  // record of the pair just scanned
  logic signed [11:0] right16;             // 1/16 code
  logic signed [11:0] left16;
  logic signed [11:0] width16;
  logic [6:0]         width;
  logic signed [5:0]  centre;
  logic               better;
  logic [3:0]         chosen_pair;
  logic [6:0]         chosen_width;

  assign next_pair = pair + 4'd1;

  // five offset-loop time constants
  assign five_tau = {2'd0, tau, 2'd0} + {4'd0, tau};
  assign waited   = count + 12'd1 >= five_tau;

  // step the data offset once per word toward its target
  // One step per word keeps the data code within the slew of the loop, so
  // the register always names the code in use once data_on_target is high.
  always @* begin
    offset_write = 1'b0;
    offset_value = data_offset;
    if ((state == PAIR_WAIT || state == SCAN_MOVE || state == CENTRE_MOVE)
        && data_offset != offset_target) begin
      offset_write = 1'b1;
      offset_value = (offset_target > data_offset) ? data_offset + 6'sd1 : data_offset - 6'sd1;
    end
  end

  assign settled = (data_offset == offset_target) && !stepped && data_on_target;

  // errors of the window, this word included
  assign window_sum   = {1'b0, window_errors} + {11'd0, word_checked ? word_errors : 6'd0};
  assign window_total = window_sum[16] ? 16'hFFFF : window_sum[15:0];
  assign failing      = window_total != 16'd0;

  // count the parts of the window without errors
  assign word_failed = word_checked && word_errors != 6'd0;
  assign clean_total = clean_parts + {2'd0, count[2:0] == 3'd7 && !part_failed && !word_failed};

  // find the edge of the probe that ends with this window
  // A probe ends at the first offset with an error in any part of the window,
  // and the parts without errors place the edge inside that offset. A later
  // probe also ends after a clean window one code beyond the offset where the
  // first probe ended, which bounds its time.
  always @* begin
    if (scan_up)
      at_limit = data_offset >= SCAN_TOP || (probe != 2'd0 && data_offset == first_offset + 6'sd1);
    else
      at_limit = data_offset <= SCAN_BOTTOM || (probe != 2'd0 && data_offset == first_offset - 6'sd1);
    if (scan_up)
      edge_quarters = {data_offset[5], data_offset, 2'd0} + {6'd0, clean_total};
    else
      edge_quarters = {data_offset[5], data_offset, 2'd0} - {6'd0, clean_total};
  end

  assign closed    = scan_up && probe == 2'd0 && data_offset == scan_start && clean_total == 3'd0;
  assign probe_end = clean_total != 3'd4 || at_limit;

  // start the next probe two codes inside the edge that the first probe found
  always @* begin
    if (scan_up) begin
      probe_start = (probe == 2'd0 ? 8'(data_offset) : 8'(first_offset)) - PROBE_BACK;
      if (probe_start < 8'(scan_start)) probe_start = 8'(scan_start);
    end else begin
      probe_start = (probe == 2'd0 ? 8'(data_offset) : 8'(first_offset)) + PROBE_BACK;
      if (probe_start > 8'(scan_start) - 8'sd1) probe_start = 8'(scan_start) - 8'sd1;
    end
  end

  // opening of the pair, none when every part fails at the start offset
  // The opening between the mean edges of the four probes each way is widened
  // by the loop's measured dither, which the windows see as a narrower eye.
  always @* begin
    if (closed) begin
      right16 = {{2{scan_start[5]}}, scan_start, 4'd0};
      left16  = right16;
      width16 = -12'sd16;
    end else begin
      right16 = 12'(right_sum);
      left16  = 12'(left_sum + 11'(edge_quarters));
      width16 = right16 - left16 - 12'sd16 + {4'd0, dither};
    end
    if (width16 < 12'sd0)          width = 7'd0;
    else if (width16 >= 12'sd1016) width = 7'd64;
    else                           width = 7'((width16 + 12'sd8) >>> 4);
    centre       = 6'((right16 + left16 + 12'sd15) >>> 5);
    better       = width > best_width;
    chosen_pair  = better ? pair : best_pair;
    chosen_width = better ? width : best_width;
  end

  // sequence
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= BIAS_WAIT;
      count         <= '0;
      cal           <= 1'b0;
      ctle1         <= 2'd2;
      ctle2         <= 2'd2;
      pair          <= '0;
      retries       <= '0;
      swap_toggle   <= 1'b0;
      scan_up       <= 1'b1;
      scan_start    <= '0;
      offset_target <= '0;
      stepped       <= 1'b0;
      window_errors <= '0;
      part_failed   <= 1'b0;
      clean_parts   <= '0;
      probe         <= '0;
      first_offset  <= '0;
      right_sum     <= '0;
      left_sum      <= '0;
      cal_failed    <= 1'b0;
      best_width    <= '0;
      best_centre   <= '0;
      best_pair     <= '0;
      openings      <= '0;
      check_errors  <= '0;
      ready         <= 1'b0;
      fault         <= 1'b0;
      fault_cause   <= '0;
      words         <= '0;
    end else if (restart) begin
      state         <= BIAS_WAIT;
      count         <= '0;
      retries       <= '0;
      swap_toggle   <= 1'b0;
      cal           <= 1'b0;
      stepped       <= 1'b0;
      cal_failed    <= 1'b0;
      ready         <= 1'b0;
      fault         <= 1'b0;
      fault_cause   <= '0;
      words         <= '0;
    end else begin
      if (count != 12'hFFF) count <= count + 12'd1;
      if (state != DONE && state != FAILED && words != 20'hFFFFF) words <= words + 20'd1;
      stepped       <= offset_write;
      window_errors <= window_total;
      swap_toggle   <= 1'b0;

      case (state)
        // wait for the bias, then assert cal at the register codes
        BIAS_WAIT:
          if (count == BIAS_WORDS - 12'd1) begin
            state <= CAL_SETTLE;
            count <= '0;
            cal   <= 1'b1;
            ctle1 <= ctle_pair[3:2];
            ctle2 <= ctle_pair[1:0];
          end

        CAL_SETTLE:
          if (waited) state <= CAL_TRIM;

        // trim all four slicers, then release cal
        CAL_TRIM:
          if (!cal_busy) begin
            state      <= CAL_RELEASE;
            count      <= '0;
            cal        <= 1'b0;
            cal_failed <= |cal_fail;
          end

        CAL_RELEASE:
          if (waited) begin
            state <= ACQUIRE;
            count <= '0;
          end

        // let the loop lock, then start the search at the first pair
        // Without checker lock the other pair order is tried, because a
        // corner's demultiplexers can put D1 ahead of D0. The loop runs on.
        ACQUIRE:
          if (count == ACQUIRE_WORDS - 12'd1 && !prbs_lock && retries != ACQUIRE_TRIES) begin
            count       <= '0;
            retries     <= retries + 2'd1;
            swap_toggle <= 1'b1;
          end else if (count == ACQUIRE_WORDS - 12'd1 && !prbs_lock) begin
            state       <= FAILED;
            fault       <= 1'b1;
            fault_cause <= {1'b1, 2'b00, cal_failed};
          end else if (count == ACQUIRE_WORDS - 12'd1) begin
            count         <= '0;
            offset_target <= '0;
            best_width    <= '0;
            best_centre   <= '0;
            if (centre_skip) begin
              state <= FINAL_WAIT;
              ctle1 <= ctle_pair[3:2];
              ctle2 <= ctle_pair[1:0];
            end else begin
              state     <= PAIR_WAIT;
              openings  <= '0;
              pair      <= ctle_skip ? ctle_pair : 4'd0;
              best_pair <= ctle_skip ? ctle_pair : 4'd0;
              ctle1     <= ctle_skip ? ctle_pair[3:2] : 2'd0;
              ctle2     <= ctle_skip ? ctle_pair[1:0] : 2'd0;
            end
          end

        // settle the offset loop at the new pair and bring the offset to the start
        PAIR_WAIT:
          if (waited && settled) begin
            state      <= SCAN_SETTLE;
            count      <= '0;
            scan_up    <= 1'b1;
            scan_start <= offset_target;
            probe      <= '0;
            right_sum  <= '0;
            left_sum   <= '0;
          end

        SCAN_MOVE:
          if (settled) begin
            state <= SCAN_SETTLE;
            count <= '0;
          end

        SCAN_SETTLE:
          if (count == SETTLE_WORDS - 12'd1) begin
            state         <= SCAN_WINDOW;
            count         <= '0;
            window_errors <= '0;
            part_failed   <= 1'b0;
            clean_parts   <= '0;
          end

        // judge one offset, then step outward, probe again or turn
        SCAN_WINDOW:
          if (count == WINDOW_WORDS - 12'd1) begin
            count <= '0;
            if (!closed && !probe_end) begin
              state         <= SCAN_MOVE;
              offset_target <= scan_up ? data_offset + 6'sd1 : data_offset - 6'sd1;
            end else if (!closed && scan_up) begin
              state     <= SCAN_MOVE;
              right_sum <= right_sum + 11'(edge_quarters);
              if (probe == 2'd0) first_offset <= data_offset;
              probe <= probe + 2'd1;
              if (probe != PROBES_LAST) begin
                offset_target <= 6'(probe_start);
              end else begin
                scan_up       <= 1'b0;
                offset_target <= scan_start - 6'sd1;
              end
            end else if (!closed && probe != PROBES_LAST) begin
              state     <= SCAN_MOVE;
              left_sum  <= left_sum + 11'(edge_quarters);
              if (probe == 2'd0) first_offset <= data_offset;
              probe         <= probe + 2'd1;
              offset_target <= 6'(probe_start);
            end else begin
              openings[pair] <= {1'b1, 1'b0, centre, 1'b0, width};
              if (better) begin
                best_width  <= width;
                best_centre <= centre;
                best_pair   <= pair;
              end
              offset_target <= better ? centre : best_centre;
              if (!ctle_skip && pair != 4'd15) begin
                state <= PAIR_WAIT;
                pair  <= pair + 4'd1;
                ctle1 <= next_pair[3:2];
                ctle2 <= next_pair[1:0];
              end else if (chosen_width == 7'd0) begin
                state          <= FAILED;
                fault          <= 1'b1;
                fault_cause[1] <= 1'b1;
                fault_cause[0] <= cal_failed;
              end else begin
                state <= FINAL_WAIT;
                ctle1 <= chosen_pair[3:2];
                ctle2 <= chosen_pair[1:0];
              end
            end
          end else if (count[2:0] == 3'd7) begin
            clean_parts <= clean_total;
            part_failed <= 1'b0;
          end else if (word_failed) begin
            part_failed <= 1'b1;
          end

        // settle at the chosen pair, then move to the centre
        FINAL_WAIT:
          if (waited) begin
            count         <= '0;
            offset_target <= best_centre;
            if (centre_skip) state <= CHECK_SETTLE;
            else             state <= CENTRE_MOVE;
          end

        CENTRE_MOVE:
          if (settled) begin
            state <= CHECK_SETTLE;
            count <= '0;
          end

        CHECK_SETTLE:
          if (count == SETTLE_WORDS - 12'd1) begin
            state         <= CHECK;
            count         <= '0;
            window_errors <= '0;
          end

        // count errors at the chosen codes
        CHECK:
          if (count == CHECK_WORDS - 12'd1) begin
            check_errors <= window_total;
            fault_cause  <= {!prbs_lock, failing, 1'b0, cal_failed};
            if (!failing && prbs_lock && !cal_failed) begin
              state <= DONE;
              ready <= 1'b1;
            end else begin
              state <= FAILED;
              fault <= 1'b1;
            end
          end

        DONE, FAILED: ;

        default: state <= BIAS_WAIT;
      endcase
    end

  // status
  assign cal_start  = (state == CAL_SETTLE) && waited;
  assign loop_run   = state != BIAS_WAIT && state != CAL_SETTLE && state != CAL_TRIM
                      && state != CAL_RELEASE;
  assign measuring  = state == CAL_TRIM || state == SCAN_WINDOW || state == CHECK;
  assign searching  = state == PAIR_WAIT || scanning;
  assign scanning   = state == SCAN_MOVE || state == SCAN_SETTLE || state == SCAN_WINDOW;
  assign state_code = state;
  assign search     = {7'd0, scan_up, pair, best_pair, 2'd0, best_centre, 1'b0, best_width};

endmodule
