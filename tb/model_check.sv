// Open-loop check of the lane model

`timescale 1ps / 1fs

module model_check;
  import model_parameters::*;

  int pattern = PATTERN_PRBS7;
  real ppm = 0.0;
  real start_ps = 0.0;
  real stop_ps = 1e12;
  int line_count;
  int line_symbol;
  real line_launch_ps;
  logic line_bit;
  logic [5:0] codes[8];
  logic mute = 0;
  logic precharge = 0;
  logic force_select = 0;
  logic force_value = 0;
  logic word_clock;
  logic [9:0] word_data;
  logic [9:0] word_edge;
  logic check_enable = 0;
  int value;
  longint bits_wanted = 20000;
  longint edge_judged = 0;
  longint edge_wrong = 0;
  logic [9:0] previous_data;
  logic [9:0] previous_edge;
  bit have_previous = 0;

  far_end far (
    .pattern(pattern), .ppm(ppm), .start_ps(start_ps), .stop_ps(stop_ps), .line_count(line_count),
    .line_symbol(line_symbol), .line_launch_ps(line_launch_ps), .line_bit(line_bit));

  rx_lane_model lane (
    .line_count(line_count), .line_symbol(line_symbol), .line_launch_ps(line_launch_ps),
    .dcode(codes[0]), .ecode(codes[1]), .epcode(codes[2]), .emcode(codes[3]), .opcode(codes[4]),
    .omcode(codes[5]), .eecode(codes[6]), .oecode(codes[7]), .mute(mute), .precharge(precharge),
    .force_select(force_select), .force_value(force_value), .word_clock(word_clock), .word_data(word_data),
    .word_edge(word_edge));

  model_checker prbs_check (.word_clock(word_clock), .word_data(word_data), .enable(check_enable));

  function automatic logic [5:0] gray(int binary);
    return 6'(binary ^ (binary >> 1));
  endfunction

  function automatic logic [5:0] trim(int signed_value);
    return {signed_value > 0, 5'(signed_value < 0 ? -signed_value : signed_value)};
  endfunction

  // Count edge samples between equal bits that differ from them
  always @(negedge word_clock) begin
    if (check_enable && have_previous) begin
      for (int index = 0; index < 10; index++) begin
        logic left;
        logic right;
        left = index == 0 ? previous_data[9] : word_data[index - 1];
        right = word_data[index];
        if (left == right) begin
          edge_judged++;
          if ((index == 0 ? previous_edge[9] : word_edge[index - 1]) != left) edge_wrong++;
        end
      end
    end
    previous_data = word_data;
    previous_edge = word_edge;
    have_previous = 1;
  end

  initial begin
    load();
    void'($value$plusargs("ppm=%f", ppm));
    void'($value$plusargs("bits=%d", bits_wanted));
    value = 0;
    void'($value$plusargs("dcode=%d", value));
    codes[0] = gray(value);
    codes[1] = gray((value + 16) % 64);
    value = 0;
    void'($value$plusargs("plus=%d", value));
    codes[2] = trim(value);
    codes[4] = trim(value);
    value = 0;
    void'($value$plusargs("minus=%d", value));
    codes[3] = trim(value);
    codes[5] = trim(value);
    value = 0;
    void'($value$plusargs("edge=%d", value));
    codes[6] = trim(value);
    codes[7] = trim(value);

    // Settle, then check the bits and the eye
    #(launch_ps + peak_delay_ps + 20000.0);
    check_enable = 1;
    lane.eye_clear();
    lane.eye_enable = 1;
    wait (prbs_check.bits >= bits_wanted);
    $display("errors = %0d", prbs_check.errors);
    $display("bits = %0d", prbs_check.bits);
    $display("edge_errors = %0d", edge_wrong);
    $display("edge_judged = %0d", edge_judged);
    $display("eye_mv = %.2f", lane.eye_one_mv + lane.eye_zero_mv);
    $display("eye_one_mv = %.2f", lane.eye_one_mv);
    $display("eye_zero_mv = %.2f", lane.eye_zero_mv);
    $display("sample_offset_ps = %.2f", lane.sample_offset_ps);
    $finish;
  end

endmodule
