// Model parameters

`timescale 1ps / 1fs

package model_parameters;

  localparam real PERIOD_PS = 1000.0;
  localparam real UI_PS = 500.0;
  localparam int CODES = 64;
  localparam int DAC_CODES = 63;
  localparam int SLICERS = 6;
  localparam int MAX_PULSE = 20000;

  // far-end patterns
  localparam int PATTERN_IDLE = 0;
  localparam int PATTERN_PRBS7 = 1;
  localparam int PATTERN_D10_2 = 2;

  // slicer order in trip_mv and noise_mv
  localparam int EVEN_PLUS = 0;
  localparam int EVEN_MINUS = 1;
  localparam int ODD_PLUS = 2;
  localparam int ODD_MINUS = 3;
  localparam int EVEN_EDGE = 4;
  localparam int ODD_EDGE = 5;

  real clock_phase_ps;
  real launch_ps;
  real channel_delay_ps;
  real jitter_ps;
  real mute_leak;
  real pulse_step_ps;
  int pulse_count;
  real pulse_mv[MAX_PULSE];
  real trip_mv[SLICERS];
  real noise_mv[SLICERS];
  real dac_mv[DAC_CODES];
  real data_table_ps[CODES];
  real edge_table_ps[CODES];
  real peak_delay_ps;
  bit loaded = 0;

  // Read the length of a list and check it
  function automatic int read_count(int file, string name, int expected);
    int count;
    if ($fscanf(file, "%d", count) != 1) $fatal(1, "model parameters: %s has no length", name);
    if (expected > 0 && count != expected || count < 2 || count > MAX_PULSE) begin
      $fatal(1, "model parameters: %s has %0d values, expected %0d", name, count, expected);
    end
    return count;
  endfunction

  function automatic real read_value(int file, string name);
    real value;
    if ($fscanf(file, "%f", value) != 1) $fatal(1, "model parameters: %s has a value that is not a number", name);
    return value;
  endfunction

  // Read the file named by +params at the first call
  function automatic void load();
    string path;
    string name;
    string rest;
    int file;
    int count;
    int peak;
    bit [11:0] seen;
    if (loaded) return;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "model parameters: no +params=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model parameters: cannot open %s", path);
    seen = '0;
    while ($fscanf(file, "%s", name) == 1) begin
      if (name.substr(0, 0) == "#") begin
        void'($fgets(rest, file));
        continue;
      end
      if (name == "clock_phase_ps") begin
        clock_phase_ps = read_value(file, name);
        seen[0] = 1;
      end else if (name == "launch_ps") begin
        launch_ps = read_value(file, name);
        seen[1] = 1;
      end else if (name == "channel_delay_ps") begin
        channel_delay_ps = read_value(file, name);
        seen[2] = 1;
      end else if (name == "jitter_ps") begin
        jitter_ps = read_value(file, name);
        seen[3] = 1;
      end else if (name == "mute_leak") begin
        mute_leak = read_value(file, name);
        seen[4] = 1;
      end else if (name == "pulse_step_ps") begin
        pulse_step_ps = read_value(file, name);
        seen[5] = 1;
      end else if (name == "pulse_mv") begin
        pulse_count = read_count(file, name, 0);
        for (int index = 0; index < pulse_count; index++) pulse_mv[index] = read_value(file, name);
        seen[6] = 1;
      end else if (name == "trip_mv") begin
        count = read_count(file, name, SLICERS);
        for (int index = 0; index < SLICERS; index++) trip_mv[index] = read_value(file, name);
        seen[7] = 1;
      end else if (name == "noise_mv") begin
        count = read_count(file, name, SLICERS);
        for (int index = 0; index < SLICERS; index++) noise_mv[index] = read_value(file, name);
        seen[8] = 1;
      end else if (name == "dac_mv") begin
        count = read_count(file, name, DAC_CODES);
        for (int index = 0; index < DAC_CODES; index++) dac_mv[index] = read_value(file, name);
        seen[9] = 1;
      end else if (name == "data_table_ps") begin
        count = read_count(file, name, CODES);
        for (int index = 0; index < CODES; index++) data_table_ps[index] = read_value(file, name);
        seen[10] = 1;
      end else if (name == "edge_table_ps") begin
        count = read_count(file, name, CODES);
        for (int index = 0; index < CODES; index++) edge_table_ps[index] = read_value(file, name);
        seen[11] = 1;
      end else begin
        $fatal(1, "model parameters: unknown record %s in %s", name, path);
      end
    end
    $fclose(file);
    if (seen != '1) $fatal(1, "model parameters: %s lacks records (found mask %b)", path, seen);
    if (pulse_step_ps <= 0.0) $fatal(1, "model parameters: pulse_step_ps must be positive");

    // Find the pulse peak once for the eye and lock checks
    peak = 0;
    for (int index = 1; index < pulse_count; index++) if (pulse_mv[index] > pulse_mv[peak]) peak = index;
    peak_delay_ps = channel_delay_ps + peak * pulse_step_ps;
    loaded = 1;
    $display("model parameters: read %s, pulse peak %.1f mV at %.1f ps after launch", path, pulse_mv[peak],
             peak_delay_ps);
  endfunction

  // Pulse response of one +1 symbol, tau after its launch
  function automatic real pulse(real tau);
    real position;
    int index;
    position = (tau - channel_delay_ps) / pulse_step_ps;
    if (position <= 0.0 || position >= pulse_count - 1) return 0.0;
    index = int'($floor(position));
    return pulse_mv[index] + (position - index) * (pulse_mv[index + 1] - pulse_mv[index]);
  endfunction

  // Threshold shift of a sign-and-magnitude trim code
  function automatic real dac(logic [5:0] code);
    int value;
    value = code[5] ? int'(code[4:0]) : -int'(code[4:0]);
    return dac_mv[value + 31];
  endfunction

  function automatic int gray_to_binary(logic [5:0] gray);
    logic [5:0] binary;
    binary[5] = gray[5];
    for (int bit_index = 4; bit_index >= 0; bit_index--) binary[bit_index] = binary[bit_index + 1] ^ gray[bit_index];
    return int'(binary);
  endfunction

  // Value folded into [-span/2, span/2)
  function automatic real wrap(real value, real span);
    return value - span * $floor(value / span + 0.5);
  endfunction

endpackage
