// PRBS7 data source with frequency offset and sinusoidal jitter
`timescale 1ps/1fs

module data_source #(
  // Bits launch at 100 ps + n UI as in the lane bench, so that codes found here suit its clocks.
  parameter real START_PS = -2962.5              // launch of bit 0, early enough to fill every span
) (
  input  logic [6:0] prbs_start,                 // PRBS7 start state, not zero
  input  real        ppm,                        // bit rate is 16 Gb/s times (1 + ppm/1e6)
  input  real        sj_uipp,                    // sinusoidal jitter, UI peak to peak
  input  real        sj_hz,
  input  real        sj_phase                    // rad
);

  localparam real UI_PS = 62.5;

  logic [6:0]  state;
  logic [63:0] window;                           // bit 0 is the newest bit sent
  real         launch [0:63];                    // launch instants by bit index modulo 64
  int          newest = -1;
  real         ui_ps;                            // bit spacing in force

  // launch grid held at 16 Gb/s until an anchor, offset from there on
  bit          held = 1'b0;
  bit          released = 1'b0;
  real         anchor_ps;
  real         anchor_bit;                       // bit position on the nominal grid at the anchor

  // bits of the span that reaches an instant: bit 0 is the newest bit at least
  // `earliest` old, span_age its age
  logic [63:0] span_window;
  real         span_age;

  // nominal launch of bit n and the bit position of instant t on the same grid
  function real grid_launch(input int n);
    if (released && n > anchor_bit) return anchor_ps + (n - anchor_bit) * ui_ps;
    return START_PS + n * (released ? UI_PS : ui_ps);
  endfunction

  function real grid_position(input real t);
    if (released && t > anchor_ps) return anchor_bit + (t - anchor_ps) / ui_ps;
    return (t - START_PS) / (released ? UI_PS : ui_ps);
  endfunction

  // keep the 16 Gb/s grid until release_offset, called before the first bit is sent
  function void hold_offset();
    if (newest >= 0) $fatal(1, "data_source: the offset can only be held before the first bit is sent");
    held = 1'b1;
  endfunction

  // apply the offset from instant t on, with the data's phase at t that of the 16 Gb/s grid
  function void release_offset(input real t);
    if (!held || released) $fatal(1, "data_source: the offset is released once, after hold_offset");
    if (newest < 0) advance(START_PS);
    if (grid_launch(newest) > t)
      $fatal(1, "data_source: bit %0d was sent at %0.3f ps, past the anchor at %0.3f ps", newest,
             grid_launch(newest), t);
    anchor_ps = t;
    anchor_bit = (t - START_PS) / UI_PS;
    released = 1'b1;
    ui_ps = UI_PS / (1.0 + ppm * 1e-6);
  endfunction

  // send every bit whose nominal launch lies at or before t; b[n] = b[n-7] xor b[n-6]
  function void advance(input real t);
    real nominal;
    logic value;
    if (newest < 0) begin
      if (prbs_start == 7'd0) $fatal(1, "data_source: PRBS7 start state must not be zero");
      state = prbs_start;
      window = '0;
      ui_ps = held ? UI_PS : UI_PS / (1.0 + ppm * 1e-6);
    end
    while (grid_launch(newest + 1) <= t) begin
      newest++;
      nominal = grid_launch(newest);
      value = state[6] ^ state[5];
      state = {state[5:0], value};
      window = {window[62:0], value};
      launch[newest % 64] = sj_uipp == 0.0 ? nominal
        : nominal + 0.5 * sj_uipp * UI_PS * $sin(6.283185307179586 * sj_hz * nominal * 1e-12 + sj_phase);
    end
  endfunction

  // select the span of bits whose pulses reach instant t
  // The newest bit of the span is found on the nominal grid; its own launch
  // instant, jitter included, gives the span's age.
  function void select(input real t, input real earliest);
    int first;
    if (newest < 0) advance(START_PS);
    first = int'($floor(grid_position(t - earliest)));
    if (first + 1 > newest) advance(grid_launch(first + 1));
    span_window = window >> (newest - first);
    span_age = t - launch[first % 64];
  endfunction

endmodule
