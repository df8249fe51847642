// Receiver lane model

`timescale 1ps / 1fs

module rx_lane_model #(
  parameter logic [63:0] SEED = 64'h2545_F491_4F6C_DD1D
) (
  input  int         line_count,
  input  int         line_symbol,
  input  real        line_launch_ps,
  input  logic [5:0] dcode,
  input  logic [5:0] ecode,
  input  logic [5:0] epcode,
  input  logic [5:0] emcode,
  input  logic [5:0] opcode,
  input  logic [5:0] omcode,
  input  logic [5:0] eecode,
  input  logic [5:0] oecode,
  input  logic       mute,
  input  logic       precharge,
  input  logic       force_select,
  input  logic       force_value,
  output logic       word_clock,
  output logic [9:0] word_data,
  output logic [9:0] word_edge
);
  import model_parameters::*;

  localparam int HISTORY = 512;
  localparam real LATCH_DELAY_PS = 250.0;

  // sent symbols
  int symbol_history[HISTORY];
  real launch_history[HISTORY];
  int stored = 0;
  real pulse_span_ps;

  // random source
  logic [63:0] random_state;
  bit spare_ready = 0;
  real spare;

  // clocks and decisions
  logic theta;
  logic thetab;
  logic etheta;
  logic ethetab;
  int data_registered;
  int edge_registered;
  bit data_armed;
  bit edge_armed;
  logic even_plus = 0;
  logic even_minus = 0;
  logic odd_plus = 0;
  logic odd_minus = 0;
  logic even_edge = 0;
  logic odd_edge = 0;
  logic even_data;
  logic odd_data;

  // sampling phase and eye, read by the benches
  real sample_offset_ps = 0.0;
  bit eye_enable = 0;
  int eye_samples = 0;
  real eye_one_mv = 1e9;
  real eye_zero_mv = 1e9;
  int eye_file = 0;

  initial begin
    load();
    pulse_span_ps = channel_delay_ps + pulse_count * pulse_step_ps;
    if (pulse_span_ps > 0.9 * HISTORY * UI_PS) $fatal(1, "rx_lane_model: pulse record longer than the history");
    random_state = SEED;
    if ($value$plusargs("seed=%d", random_state)) random_state = random_state * 64'h9E37_79B9_7F4A_7C15 + 1;
  end

  // Store each launched symbol
  always @(line_count) begin
    symbol_history[stored % HISTORY] = line_symbol;
    launch_history[stored % HISTORY] = line_launch_ps;
    stored = stored + 1;
  end

  // Uniform number in (0, 1), xorshift64*
  function automatic real uniform();
    logic [63:0] product;
    random_state = random_state ^ (random_state >> 12);
    random_state = random_state ^ (random_state << 25);
    random_state = random_state ^ (random_state >> 27);
    product = random_state * 64'h2545_F491_4F6C_DD1D;
    return (real'(product >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // Standard normal number, Box-Muller
  function automatic real gaussian();
    real radius;
    real angle;
    if (spare_ready) begin
      spare_ready = 0;
      return spare;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 6.283185307179586 * uniform();
    spare = radius * $sin(angle);
    spare_ready = 1;
    return radius * $cos(angle);
  endfunction

  // CTLE output: each sent symbol times the pulse response at t minus its launch
  function automatic real line_mv(real instant);
    real sum;
    real tau;
    sum = 0.0;
    for (int index = stored - 1; index >= 0 && index > stored - HISTORY; index--) begin
      tau = instant - launch_history[index % HISTORY];
      if (tau >= pulse_span_ps) break;
      if (symbol_history[index % HISTORY] != 0) sum = sum + symbol_history[index % HISTORY] * pulse(tau);
    end
    return sum;
  endfunction

  // Slicer input, the pads shorted by mute pass a small leakage
  function automatic real slicer_input_mv(real instant);
    return mute ? mute_leak * line_mv(instant) : line_mv(instant);
  endfunction

  // Decision of one slicer against its trip point, trim and noise
  function automatic logic decide(real input_mv, int slicer, logic [5:0] code);
    return input_mv + noise_mv[slicer] * gaussian() > trip_mv[slicer] + dac(code);
  endfunction

  // Index of the sent symbol whose pulse peak lies nearest an instant
  function automatic int nearest_symbol(real instant);
    int index;
    index = stored - 1;
    while (index > 0 && index > stored - HISTORY + 1
           && launch_history[index % HISTORY] + peak_delay_ps > instant + UI_PS / 2) index--;
    if (index < stored - 1 && launch_history[(index + 1) % HISTORY] + peak_delay_ps - instant
                              < instant - launch_history[index % HISTORY] - peak_delay_ps) index++;
    return index;
  endfunction

  // Track the sampling offset and the eye with the applied thresholds, noise and jitter left out
  task automatic account(real instant, real threshold_mv);
    int index;
    real margin_mv;
    index = nearest_symbol(instant);
    sample_offset_ps = instant - launch_history[index % HISTORY] - peak_delay_ps;
    if (!eye_enable || symbol_history[index % HISTORY] == 0 || mute || force_select) return;
    margin_mv = symbol_history[index % HISTORY] * (line_mv(instant) - threshold_mv);
    if (symbol_history[index % HISTORY] > 0 && margin_mv < eye_one_mv) eye_one_mv = margin_mv;
    if (symbol_history[index % HISTORY] < 0 && margin_mv < eye_zero_mv) eye_zero_mv = margin_mv;
    eye_samples = eye_samples + 1;
    if (eye_file != 0) begin
      $fdisplay(eye_file, "%.3f %.4f %0d %.4f", instant, line_mv(instant), symbol_history[index % HISTORY] > 0,
                threshold_mv);
    end
  endtask

  task automatic eye_clear();
    eye_samples = 0;
    eye_one_mv = 1e9;
    eye_zero_mv = 1e9;
  endtask

  // interpolators
  interpolator_model #(.EDGE(0)) data_interpolator (
    .code(dcode), .out(theta), .outb(thetab), .registered(data_registered), .armed(data_armed));
  interpolator_model #(.EDGE(1)) edge_interpolator (
    .code(ecode), .out(etheta), .outb(ethetab), .registered(edge_registered), .armed(edge_armed));

  // Sample the even data slicers on theta
  always @(posedge theta) begin
    real instant;
    real input_mv;
    instant = $realtime + jitter_ps * gaussian();
    input_mv = slicer_input_mv(instant);
    even_plus <= #(LATCH_DELAY_PS) decide(input_mv, EVEN_PLUS, epcode);
    even_minus <= #(LATCH_DELAY_PS) decide(input_mv, EVEN_MINUS, emcode);
    account($realtime, odd_data ? trip_mv[EVEN_PLUS] + dac(epcode) : trip_mv[EVEN_MINUS] + dac(emcode));
  end

  // Sample the odd data slicers on thetab
  always @(posedge thetab) begin
    real instant;
    real input_mv;
    instant = $realtime + jitter_ps * gaussian();
    input_mv = slicer_input_mv(instant);
    odd_plus <= #(LATCH_DELAY_PS) decide(input_mv, ODD_PLUS, opcode);
    odd_minus <= #(LATCH_DELAY_PS) decide(input_mv, ODD_MINUS, omcode);
    account($realtime, even_data ? trip_mv[ODD_PLUS] + dac(opcode) : trip_mv[ODD_MINUS] + dac(omcode));
  end

  // Sample the edge slicers on the edge clocks
  always @(posedge etheta) begin
    even_edge <= #(LATCH_DELAY_PS) decide(slicer_input_mv($realtime + jitter_ps * gaussian()), EVEN_EDGE, eecode);
  end
  always @(posedge ethetab) begin
    odd_edge <= #(LATCH_DELAY_PS) decide(slicer_input_mv($realtime + jitter_ps * gaussian()), ODD_EDGE, oecode);
  end

  // Check that the edge code stays 16 after the data code and that no code is unknown
  // An unknown bit makes the reduction unknown; $isunknown of a concatenation is always 1 in Icarus 13.
  always @(posedge etheta) begin
    int difference;
    difference = (edge_registered - data_registered + CODES) % CODES;
    if (data_armed && (difference < 15 || difference > 17)) begin
      $error("rx_lane_model: edge code %0d is not 16 after data code %0d at %.1f ps", edge_registered,
             data_registered, $realtime);
    end
    if (data_armed && (^{dcode, ecode, epcode, emcode, opcode, omcode, eecode, oecode, mute, precharge,
                         force_select, force_value}) === 1'bx) begin
      $error("rx_lane_model: unknown code or control input at %.1f ps", $realtime);
    end
  end

  // Select each pair's output on the other phase's bit
  select_mux_model even_mux (
    .plus(even_plus), .minus(even_minus), .select(odd_data), .clock(theta),
    .force_select(force_select), .force_value(force_value), .out(even_data));
  select_mux_model odd_mux (
    .plus(odd_plus), .minus(odd_minus), .select(even_data), .clock(thetab),
    .force_select(force_select), .force_value(force_value), .out(odd_data));

  // word clock and deserializer
  divider_model divider (.clock(thetab), .word_clock(word_clock));
  deserializer_model deserializer (
    .even_data(even_data), .odd_data(odd_data), .even_edge(even_edge), .odd_edge(odd_edge),
    .theta(theta), .thetab(thetab), .word_clock(word_clock), .word_data(word_data), .word_edge(word_edge));

endmodule
