// Interpolator line encoder
`timescale 1ps/1fs

module pi_encode #(
  parameter logic [5:0] START_CODE = 6'd0
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [5:0]  target,           // target before the late step
  input  logic        target_up,        // the target is one code higher
  input  logic        target_down,      // the target is one code lower
  output logic [15:0] unit,             // t15..t0, thermometer of the units on the Q pair
  output logic [1:0]  sign,             // {si, sq}
  output logic [5:0]  code,             // code of the present lines
  output logic [5:0]  code_next,        // code after this update
  output logic        step_up,          // this update moves a unit to the next code up
  output logic        step_down,        // this update moves a unit to the next code down
  output logic        on_target         // the code after this update is the target taken
);

  // lines of a code, with the signs of its own quadrant
  function automatic logic [17:0] lines_of(input logic [5:0] value);
    logic [4:0] count;                  // 0..16
    count    = value[4] ? 5'd16 - {1'b0, value[3:0]} : {1'b0, value[3:0]};
    lines_of = {16'((17'd1 << count) - 17'd1), value[5] ^ value[4], value[5]};
  endfunction

  localparam logic [17:0] START_LINES = lines_of(START_CODE);

  logic [4:0]  units;                   // 0..16 on the Q pair
  logic [5:0]  distance;
  logic [5:0]  distance_up;
  logic [5:0]  distance_down;
  logic        moving;                  // the target taken differs from the code
  logic        rising;                  // the short way to it is up
  logic        landing;                 // it is one step away that way
  logic        moved;
  logic [5:0]  neighbour;               // next code toward the target
  logic [1:0]  wanted;                  // {si, sq} of the neighbour's quadrant
  logic        free_i;
  logic        free_q;
  logic [4:0]  neighbour_units;         // 0..16
  logic [15:0] unit_next;
  logic [1:0]  sign_next;

  // units of the present code on the Q pair
  // The code is registered beside the lines, so no line count lies in the
  // path from the loop to the line register.
  assign units = code[4] ? 5'd16 - {1'b0, code[3:0]} : {1'b0, code[3:0]};

  // judge each target that the late step can give
  // The data interpolator's target follows the edge code's own update, which
  // is known late in the word clock, so the three targets are judged from
  // the registers and the step only selects among them.
  always @* begin
    distance      = target - code;
    distance_up   = distance + 6'd1;
    distance_down = distance - 6'd1;
    if (target_up) begin
      moving  = distance_up != 6'd0;
      rising  = distance_up <= 6'd32;
      landing = distance_up == 6'd1 || distance_up == 6'd63;
    end else if (target_down) begin
      moving  = distance_down != 6'd0;
      rising  = distance_down <= 6'd32;
      landing = distance_down == 6'd1 || distance_down == 6'd63;
    end else begin
      moving  = distance != 6'd0;
      rising  = distance <= 6'd32;
      landing = distance == 6'd1 || distance == 6'd63;
    end
  end

  // step one line toward the target, the short way round
  // A sign changes only once the target lies beyond the boundary, so a code
  // that settles on a boundary costs no sign update. Up when exactly 32 away.
  always @* begin
    neighbour       = rising ? code + 6'd1 : code - 6'd1;
    wanted          = {neighbour[5] ^ neighbour[4], neighbour[5]};
    free_i          = neighbour[3:0] == 4'd0 && neighbour[4];
    free_q          = neighbour[3:0] == 4'd0 && !neighbour[4];
    neighbour_units = neighbour[4] ? 5'd16 - {1'b0, neighbour[3:0]} : {1'b0, neighbour[3:0]};
    unit_next       = unit;
    sign_next       = sign;
    code_next       = code;
    moved           = 1'b0;
    if (moving) begin
      if (sign[1] != wanted[1] && !free_i) begin
        sign_next[1] = wanted[1];
      end else if (sign[0] != wanted[0] && !free_q) begin
        sign_next[0] = wanted[0];
      end else begin
        unit_next = (neighbour_units > units) ? {unit[14:0], 1'b1} : {1'b0, unit[15:1]};
        code_next = neighbour;
        moved     = 1'b1;
      end
    end
  end

  assign step_up   = moved && rising;
  assign step_down = moved && !rising;
  assign on_target = !moving || (moved && landing);

  // line and code register
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {unit, sign, code} <= {START_LINES, START_CODE};
    else        {unit, sign, code} <= {unit_next, sign_next, code_next};

`ifndef SYNTHESIS
  // check the line rules on every update
  // Each update is checked one word clock later against the lines that
  // were registered before it, so a fault anywhere in the encoder shows.
  logic [15:0] unit_before;
  logic [1:0]  sign_before;
  logic [5:0]  code_before;
  logic [5:0]  target_before;
  logic [17:0] changed;
  logic        primed;
  int          violations;              // updates that broke a rule, read by the testbenches

  logic [4:0]  line_units;               // 0..16
  logic [1:0]  line_quadrant;
  logic [5:0]  line_code;

  // Count the moved lines in a variable, because Icarus 13 miscounts
  // $countones of an expression.
  assign changed = {unit ^ unit_before, sign ^ sign_before};

  // decode the lines for the code check
  // The sign of an empty pair is free, so at codes 0, 16, 32 and 48 the
  // quadrant comes from the other pair's sign.
  assign line_units = 5'($countones(unit));

  always @* begin
    line_quadrant = {sign[0], sign[1] ^ sign[0]};
    if (line_units == 5'd0)  line_quadrant = {sign[1], 1'b0};
    if (line_units == 5'd16) line_quadrant = {sign[0], 1'b1};
    line_code = {line_quadrant, line_quadrant[0] ? 4'(5'd16 - line_units) : line_units[3:0]};
  end

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      primed <= 1'b0;
    end else begin
      primed        <= 1'b1;
      unit_before   <= unit;
      sign_before   <= sign;
      code_before   <= code;
      target_before <= target + (target_up ? 6'd1 : 6'd0) - (target_down ? 6'd1 : 6'd0);
      if (primed) begin
        assert ($countones(changed) <= 1)
        else begin
          violations <= violations + 1;
          $error("pi_encode: %0d lines changed in one update, code %0d to %0d",
                 $countones(changed), code_before, code);
        end

        assert (sign[1] == sign_before[1] || (units == 5'd16 && unit_before == 16'hFFFF))
        else begin
          violations <= violations + 1;
          $error("pi_encode: si changed with units on the I pair, code %0d to %0d",
                 code_before, code);
        end

        assert (sign[0] == sign_before[0] || (units == 5'd0 && unit_before == 16'h0000))
        else begin
          violations <= violations + 1;
          $error("pi_encode: sq changed with units on the Q pair, code %0d to %0d",
                 code_before, code);
        end

        assert (sign == sign_before || code_before != target_before)
        else begin
          violations <= violations + 1;
          $error("pi_encode: a sign changed at its target, code %0d", code);
        end

        assert (line_code == code)
        else begin
          violations <= violations + 1;
          $error("pi_encode: code register %0d, lines stand for %0d", code, line_code);
        end

        assert (({1'b0, unit} & ({1'b0, unit} + 17'd1)) == 17'd0)
        else begin
          violations <= violations + 1;
          $error("pi_encode: unit lines %b are not a thermometer", unit);
        end
      end
    end

  initial violations = 0;
`endif

endmodule
