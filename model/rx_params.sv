// Model parameters
`timescale 1ps/1fs

package rx_params;

  // array maxima
  localparam int PULSE_POINTS_MAX = 4000;        // 64 UI at 1 ps
  localparam int TRANSFER_POINTS_MAX = 1024;
  localparam int CHAIN_POINTS_MAX = 1024;

  // front end: pulse of one driver bit that starts at time zero
  int  PULSE_POINTS;                             // 2..PULSE_POINTS_MAX
  real PULSE_STEP_PS;
  real PULSE_START_PS;
  real pulse_ctle [0:15][0:PULSE_POINTS_MAX-1];
  real pulse_gain [0:15][0:PULSE_POINTS_MAX-1];
  bit  CAL_LEAK;                                 // the file holds the data left at the slicers under cal
  int  CAL_PAIR;                                 // 0..15, the pair of that leak
  real pulse_cal [0:PULSE_POINTS_MAX-1];
  real ctle_offset [0:15];
  real frontend_noise [0:15];
  real frontend_delay [0:15];

  // CTLE chain compression: output deviation per pair on a grid of the linear level
  int  CHAIN_POINTS;                             // 2..CHAIN_POINTS_MAX
  real CHAIN_SPAN_MV;
  real chain [0:15][0:CHAIN_POINTS_MAX-1];

  // gain stage and offset loop
  int  TRANSFER_POINTS;                          // 2..TRANSFER_POINTS_MAX
  real TRANSFER_SPAN_MV;
  real transfer [0:TRANSFER_POINTS_MAX-1];
  real GAIN_SMALL_SIGNAL;
  real loop_settled [0:15];
  real loop_residual [0:15];
  real LOOP_SETTLED_CAL;
  real LOOP_RESIDUAL_CAL;
  real LOOP_SENSE;
  real LOOP_SENSE_CAL;
  real LOOP_TAU_PS;
  real LOOP_TAU_CAL_PS;

  // slicers D0, D1, E0, E1: threshold per trim code and noise
  real threshold [0:3][0:63];
  real SLICER_NOISE_MV;

  // interpolators: bench I phase to each slicer's sampling instant per code
  real sampling_delay [0:3][0:63];
  real SUPPLY_PS_PER_MV;

  // data slicers' horizontal opening per CTLE pair, in data interpolator codes
  real EYE_SIGMAS;
  real eye_width_codes [0:15];

  // parameter file
  string params_path;
  int    params_file;

  function automatic void refuse(input string problem);
    $fatal(1, "rx_params: %s: %s", params_path, problem);
  endfunction

  function automatic void expect_name(input string name);
    string word;
    if ($fscanf(params_file, "%s", word) != 1) refuse($sformatf("the file ends before %s", name));
    if (word != name) refuse($sformatf("%s stands where %s belongs", word, name));
  endfunction

  function automatic int size(input string name, input int low, input int high);
    int value;
    if ($fscanf(params_file, "%d", value) != 1) refuse($sformatf("no size of %s", name));
    if (value < low || value > high) refuse($sformatf("size %0d of %s lies outside %0d..%0d", value, name, low, high));
    return value;
  endfunction

  function automatic real number(input string name);
    real value;
    if ($fscanf(params_file, "%f", value) != 1) refuse($sformatf("a value of %s is missing or garbled", name));
    if (value != value || value > 1e300 || value < -1e300) refuse($sformatf("a value of %s is not finite", name));
    return value;
  endfunction

  // whether name stands next; the file is left where it was when it does not
  function automatic bit optional_name(input string name);
    string word;
    int position;
    position = $ftell(params_file);
    if ($fscanf(params_file, "%s", word) == 1 && word == name) return 1'b1;
    void'($fseek(params_file, position, 0));
    return 1'b0;
  endfunction

  function automatic real scalar(input string name);
    expect_name(name);
    return number(name);
  endfunction

  function automatic void dimension(input string name, input int expected);
    int value;
    if ($fscanf(params_file, "%d", value) != 1) refuse($sformatf("no size of %s", name));
    if (value != expected) refuse($sformatf("%s gives %0d where %0d belong", name, value, expected));
  endfunction

  // name and dimensions of an array, no rows for a vector
  function automatic void header(input string name, input int rows, input int columns);
    expect_name(name);
    if (rows > 0) dimension(name, rows);
    dimension(name, columns);
  endfunction

  // read every parameter from the file given by +params=
  // This runs as a variable's initialiser, which comes before every initial
  // block, so no block can see the parameters unread.
  function automatic bit load();
    string line, word;
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "rx_params: no parameter file given by +params=<path>");
    params_file = $fopen(params_path, "r");
    if (params_file == 0) $fatal(1, "rx_params: cannot open the parameter file %s", params_path);
    if ($fgets(line, params_file) == 0 || line.len() == 0 || line[0] != "#")
      refuse("the first line is not a comment naming the generator");

    // front end
    expect_name("PULSE_POINTS");
    PULSE_POINTS = size("PULSE_POINTS", 2, PULSE_POINTS_MAX);
    PULSE_STEP_PS = scalar("PULSE_STEP_PS");
    if (PULSE_STEP_PS <= 0.0) refuse("PULSE_STEP_PS is not positive");
    PULSE_START_PS = scalar("PULSE_START_PS");
    header("pulse_ctle", 16, PULSE_POINTS);
    for (int pair = 0; pair < 16; pair++)
      for (int i = 0; i < PULSE_POINTS; i++) pulse_ctle[pair][i] = number("pulse_ctle");
    header("pulse_gain", 16, PULSE_POINTS);
    for (int pair = 0; pair < 16; pair++)
      for (int i = 0; i < PULSE_POINTS; i++) pulse_gain[pair][i] = number("pulse_gain");

    // data left at the gain stage input under cal, at the calibration pair
    // A file written before the leak was characterised goes on with ctle_offset,
    // and the model then passes no data under cal and says so.
    CAL_LEAK = optional_name("CAL_PAIR");
    if (CAL_LEAK) begin
      CAL_PAIR = size("CAL_PAIR", 0, 15);
      header("pulse_cal", 0, PULSE_POINTS);
      for (int i = 0; i < PULSE_POINTS; i++) pulse_cal[i] = number("pulse_cal");
    end
    header("ctle_offset", 0, 16);
    for (int pair = 0; pair < 16; pair++) ctle_offset[pair] = number("ctle_offset");
    header("frontend_noise", 0, 16);
    for (int pair = 0; pair < 16; pair++) frontend_noise[pair] = number("frontend_noise");
    header("frontend_delay", 0, 16);
    for (int pair = 0; pair < 16; pair++) frontend_delay[pair] = number("frontend_delay");

    // CTLE chain compression
    // A row may droop slightly where the chain has limited, but a fall of more
    // than 0.1 mV means a garbled table, since the chain never inverts.
    expect_name("CHAIN_POINTS");
    CHAIN_POINTS = size("CHAIN_POINTS", 2, CHAIN_POINTS_MAX);
    CHAIN_SPAN_MV = scalar("CHAIN_SPAN_MV");
    if (CHAIN_SPAN_MV <= 0.0) refuse("CHAIN_SPAN_MV is not positive");
    header("chain", 16, CHAIN_POINTS);
    for (int pair = 0; pair < 16; pair++)
      for (int i = 0; i < CHAIN_POINTS; i++) begin
        chain[pair][i] = number("chain");
        if (i > 0 && chain[pair][i] < chain[pair][i - 1] - 0.1)
          refuse($sformatf("chain of pair %0d falls at point %0d", pair, i));
      end

    // gain stage and offset loop
    expect_name("TRANSFER_POINTS");
    TRANSFER_POINTS = size("TRANSFER_POINTS", 2, TRANSFER_POINTS_MAX);
    TRANSFER_SPAN_MV = scalar("TRANSFER_SPAN_MV");
    if (TRANSFER_SPAN_MV <= 0.0) refuse("TRANSFER_SPAN_MV is not positive");
    header("transfer", 0, TRANSFER_POINTS);
    for (int i = 0; i < TRANSFER_POINTS; i++) transfer[i] = number("transfer");
    GAIN_SMALL_SIGNAL = scalar("GAIN_SMALL_SIGNAL");
    header("loop_settled", 0, 16);
    for (int pair = 0; pair < 16; pair++) loop_settled[pair] = number("loop_settled");
    header("loop_residual", 0, 16);
    for (int pair = 0; pair < 16; pair++) loop_residual[pair] = number("loop_residual");
    LOOP_SETTLED_CAL = scalar("LOOP_SETTLED_CAL");
    LOOP_RESIDUAL_CAL = scalar("LOOP_RESIDUAL_CAL");
    LOOP_SENSE = scalar("LOOP_SENSE");
    LOOP_SENSE_CAL = scalar("LOOP_SENSE_CAL");
    LOOP_TAU_PS = scalar("LOOP_TAU_PS");
    LOOP_TAU_CAL_PS = scalar("LOOP_TAU_CAL_PS");

    // slicers
    header("threshold", 4, 64);
    for (int slicer = 0; slicer < 4; slicer++)
      for (int code = 0; code < 64; code++) threshold[slicer][code] = number("threshold");
    SLICER_NOISE_MV = scalar("SLICER_NOISE_MV");

    // interpolators
    header("sampling_delay", 4, 64);
    for (int slicer = 0; slicer < 4; slicer++)
      for (int code = 0; code < 64; code++) sampling_delay[slicer][code] = number("sampling_delay");
    SUPPLY_PS_PER_MV = scalar("SUPPLY_PS_PER_MV");

    // data eye widths
    EYE_SIGMAS = scalar("EYE_SIGMAS");
    header("eye_width_codes", 0, 16);
    for (int pair = 0; pair < 16; pair++) eye_width_codes[pair] = number("eye_width_codes");

    // close the file, which must end here
    expect_name("end");
    if ($fscanf(params_file, "%s", word) == 1) refuse($sformatf("%s follows the end line", word));
    $fclose(params_file);
    $display("rx_params: %0d pulse points from %s, %s", PULSE_POINTS, params_path, line.substr(2, line.len() - 2));
    return 1'b1;
  endfunction

  bit loaded = load();

endpackage
