// Model bench

`timescale 1ps / 1fs

module model_bench;
  import model_parameters::*;

  localparam real US = 1.0e6;
  localparam real CODE_PS = PERIOD_PS / CODES;
  localparam real RELEASE_US = 0.1;
  localparam real FAR_END_START_US = 12.0;
  localparam real TRAIN_LIMIT_US = 200.0;
  localparam real WAKE_LIMIT_US = 40.0;
  localparam longint CLEAN_BITS = 2000;
  localparam longint TRAINED_BITS = 4000;

  // Sequencer states and registers of the logic
  localparam int TRACK = 8;
  localparam int IDLE_STATE = 9;
  localparam int FAULT_STATE = 15;
  localparam int CALIBRATION_RANGE = 1;
  localparam logic [4:0] CONTROL = 5'h00;
  localparam logic [4:0] STATUS = 5'h10;
  localparam logic [4:0] CODES_REGISTER = 5'h12;
  localparam logic [4:0] EVEN_TRIMS = 5'h13;
  localparam logic [4:0] ODD_TRIMS = 5'h14;
  localparam logic [4:0] EDGE_TRIMS = 5'h15;
  localparam logic [4:0] H1_RANGE = 5'h16;
  localparam logic [4:0] PHASE = 5'h17;
  localparam logic [15:0] AUTO_START = 16'h0001;
  localparam logic [15:0] IDLE_COMMAND = 16'h0004;
  localparam logic [15:0] WAKE_COMMAND = 16'h0008;

  // far end
  int pattern = PATTERN_IDLE;
  real ppm = 0.0;
  real start_ps = 1.0e15;
  real stop_ps = 1.0e15;
  int line_count;
  int line_symbol;
  real line_launch_ps;
  logic line_bit;

  far_end far (
    .pattern(pattern), .ppm(ppm), .start_ps(start_ps), .stop_ps(stop_ps), .line_count(line_count),
    .line_symbol(line_symbol), .line_launch_ps(line_launch_ps), .line_bit(line_bit));

  // logic and lane model, with codes the bench can hold
  logic [5:0] logic_codes[8];
  logic [5:0] held_codes[8];
  logic [5:0] lane_codes[8];
  bit hold_codes = 0;
  logic mute;
  logic precharge;
  logic force_select;
  logic force_value;
  logic word_clock;
  logic [9:0] word_data;
  logic [9:0] word_edge;
  logic reset_n;
  logic logic_clock;
  logic [19:0] logic_word;
  logic logic_trained;
  logic [4:0] address = '0;
  logic write = 0;
  logic [15:0] write_data = '0;
  logic [15:0] read_data;

  logic lane_mute;
  logic lane_precharge;
  logic lane_force_select;
  logic lane_force_value;

  always_comb begin
    for (int index = 0; index < 8; index++) lane_codes[index] = hold_codes ? held_codes[index] : logic_codes[index];
    lane_mute = hold_codes ? 1'b0 : mute;
    lane_precharge = hold_codes ? 1'b0 : precharge;
    lane_force_select = hold_codes ? 1'b0 : force_select;
    lane_force_value = hold_codes ? 1'b0 : force_value;
  end

  rx_lane_model lane (
    .line_count(line_count), .line_symbol(line_symbol), .line_launch_ps(line_launch_ps),
    .dcode(lane_codes[0]), .ecode(lane_codes[1]), .epcode(lane_codes[2]), .emcode(lane_codes[3]),
    .opcode(lane_codes[4]), .omcode(lane_codes[5]), .eecode(lane_codes[6]), .oecode(lane_codes[7]),
    .mute(lane_mute), .precharge(lane_precharge), .force_select(lane_force_select),
    .force_value(lane_force_value), .word_clock(word_clock),
    .word_data(word_data), .word_edge(word_edge));

  rx_logic dut (
    .reset_n(reset_n), .word_clock(word_clock), .word_data(word_data), .word_edge(word_edge),
    .dcode(logic_codes[0]), .ecode(logic_codes[1]), .epcode(logic_codes[2]), .emcode(logic_codes[3]),
    .opcode(logic_codes[4]), .omcode(logic_codes[5]), .eecode(logic_codes[6]), .oecode(logic_codes[7]),
    .mute(mute), .precharge(precharge), .force_select(force_select), .force_value(force_value),
    .logic_clock(logic_clock),
    .logic_word(logic_word), .logic_trained(logic_trained), .logic_address(address), .logic_write(write),
    .logic_write_data(write_data), .logic_read_data(read_data));

  model_checker prbs_check (.word_clock(word_clock), .word_data(word_data), .enable(1'b1));

  // results
  int failures = 0;
  string scenario = "train";

  function automatic real now_us();
    return $realtime / US;
  endfunction

  task automatic fail(string text);
    failures++;
    $display("model bench: FAIL %s", text);
  endtask

  // Register access on the logic clock
  task automatic write_register(logic [4:0] where, logic [15:0] value);
    @(negedge logic_clock);
    address = where;
    write_data = value;
    write = 1;
    @(negedge logic_clock);
    write = 0;
  endtask

  task automatic read_register(logic [4:0] where, output logic [15:0] value);
    @(negedge logic_clock);
    address = where;
    #1;
    value = read_data;
  endtask

  function automatic int trim_value(logic [5:0] code);
    return code[5] ? int'(code[4:0]) : -int'(code[4:0]);
  endfunction

  function automatic logic [5:0] gray(int binary);
    return 6'(binary ^ (binary >> 1));
  endfunction

  // Record whether each side of the h1 search ended on errors or at the DAC's reach
  bit h1_upper_errors = 0;
  bit h1_lower_errors = 0;
  always @(posedge logic_clock) begin
    if (dut.search.start) begin
      h1_upper_errors = 0;
      h1_lower_errors = 0;
    end else if (dut.search.busy && !dut.search.settling
                 && (dut.search.errors || (dut.search.cycle_count == dut.search.dwell_cycles - 8'd1
                                           && dut.search.next_out_of_reach))) begin
      // a dwell ends on its first word in error, or at its last cycle when the next code is out of reach
      if (!dut.search.downward) h1_upper_errors = dut.search.errors;
      else h1_lower_errors = dut.search.errors;
    end
  end

  // Print the codes where the h1 search met errors on each side and the middle it took
  task automatic report_h1();
    logic [15:0] value;
    read_register(CODES_REGISTER, value);
    $display("h1_code = %0d", $signed(value[13:8]));
    read_register(H1_RANGE, value);
    $display("h1_upper = %0d", $signed(value[5:0]));
    $display("h1_lower = %0d", $signed(value[13:8]));
    $display("h1_upper_errors = %0d", h1_upper_errors);
    $display("h1_lower_errors = %0d", h1_lower_errors);
  endtask

  // Wait until the data has been clean for CLEAN_BITS after a reference instant; returns the clean instant
  task automatic wait_clean(real reference_ps, real limit_us, longint least_bits, output real clean_ps,
                            output bit done);
    real since_ps;
    done = 0;
    clean_ps = reference_ps;
    while (now_us() < limit_us) begin
      @(negedge word_clock);
      since_ps = prbs_check.last_error_ps > reference_ps ? prbs_check.last_error_ps : reference_ps;
      if (prbs_check.locked && $realtime - since_ps >= CLEAN_BITS * UI_PS
          && $realtime - reference_ps >= least_bits * UI_PS) begin
        clean_ps = since_ps;
        done = 1;
        break;
      end
    end
  endtask

  // Release reset and train with the far end sending from FAR_END_START_US
  task automatic cold_training(output real trained_ps, output bit done);
    done = 0;
    trained_ps = 0.0;
    #(RELEASE_US * US);
    reset_n = 1;
    start_ps = (RELEASE_US + FAR_END_START_US) * US;
    stop_ps = 1.0e15;
    pattern = PATTERN_PRBS7;
    while (now_us() < RELEASE_US + TRAIN_LIMIT_US) begin
      @(negedge logic_clock);
      if (logic_trained && int'(dut.state) == TRACK) begin
        trained_ps = $realtime;
        done = 1;
        break;
      end

      // Stop at a fault, because the sequencer leaves it only on a new start
      if (int'(dut.state) == FAULT_STATE) begin
        if (int'(dut.fault_code) == CALIBRATION_RANGE)
          fail({$sformatf("calibration fault %.2f us after reset, slicer faults 0x%02h beyond the DAC's reach, ",
                          now_us() - RELEASE_US, dut.calibration_fault),
                $sformatf("trims even %0d %0d, odd %0d %0d, edge %0d %0d", trim_value(logic_codes[2]),
                          trim_value(logic_codes[3]), trim_value(logic_codes[4]), trim_value(logic_codes[5]),
                          trim_value(logic_codes[6]), trim_value(logic_codes[7]))});
        else
          fail($sformatf("training fault code %0d %.2f us after reset", int'(dut.fault_code), now_us() - RELEASE_US));
        break;
      end
    end
    if (!done) begin
      if (int'(dut.state) != FAULT_STATE)
        fail($sformatf("not trained %.0f us after reset, state %0d", TRAIN_LIMIT_US, int'(dut.state)));
      $display("trained = 0");
      $display("train_limit_us = %.0f", TRAIN_LIMIT_US);
    end
  endtask

  // Cold training, judged from reset release to clean data
  task automatic train_scenario();
    real trained_ps;
    real clean_ps;
    bit done;
    cold_training(trained_ps, done);
    if (!done) return;
    $display("model bench: trained at %.2f us after reset", trained_ps / US - RELEASE_US);
    wait_clean(trained_ps, now_us() + TRAIN_LIMIT_US, TRAINED_BITS, clean_ps, done);
    if (!done) begin
      fail("data not clean after training");
      return;
    end
    $display("train_us = %.2f", clean_ps / US - RELEASE_US);
    $display("trained_us = %.2f", trained_ps / US - RELEASE_US);
    report_h1();
  endtask

  // Wake from each of eight phase offsets, the far end returning before or 10 us after the wake command
  task automatic wake_scenario(bit late_return);
    real trained_ps;
    real reference_ps;
    real clean_ps;
    real frozen_ps;
    real drift_ps;
    real worst_us;
    bit done;
    cold_training(trained_ps, done);
    if (!done) return;
    wait_clean(trained_ps, now_us() + TRAIN_LIMIT_US, TRAINED_BITS, clean_ps, done);
    if (!done) begin
      fail("data not clean after training");
      return;
    end
    worst_us = 0.0;
    for (int step = 0; step < 8; step++) begin
      // Enter idle by command, then stop the far end
      write_register(CONTROL, AUTO_START | IDLE_COMMAND);
      while (int'(dut.state) != IDLE_STATE) @(negedge logic_clock);
      frozen_ps = $realtime;
      #(0.5 * US);
      stop_ps = $realtime;
      #(5.0 * US);

      // Delay the far end so that the phase at the wake command lies 8 codes a step from the frozen one
      drift_ps = ($realtime + (late_return ? 0.0 : 1.0 * US) - frozen_ps) * ppm * 1e-6 / (1.0 + ppm * 1e-6);
      drift_ps = drift_ps + step * 8 * CODE_PS;
      far.delay_launches(drift_ps - 2.0 * UI_PS * $floor(drift_ps / (2.0 * UI_PS)));
      if (late_return) begin
        write_register(CONTROL, AUTO_START | WAKE_COMMAND);
        #(10.0 * US);
        reference_ps = $realtime;
        start_ps = reference_ps;
        stop_ps = 1.0e15;
      end else begin
        start_ps = $realtime;
        stop_ps = 1.0e15;
        #(1.0 * US);
        write_register(CONTROL, AUTO_START | WAKE_COMMAND);
        reference_ps = $realtime;
      end
      wait_clean(reference_ps, now_us() + WAKE_LIMIT_US, CLEAN_BITS, clean_ps, done);
      if (!done) begin
        fail($sformatf("no clean data %.0f us after wake from %0d codes", WAKE_LIMIT_US, step * 8));
        worst_us = WAKE_LIMIT_US;
        continue;
      end
      $display("model bench: wake from %0d codes clean after %.3f us", step * 8, (clean_ps - reference_ps) / US);
      if ((clean_ps - reference_ps) / US > worst_us) worst_us = (clean_ps - reference_ps) / US;
      #(2.0 * US);
    end
    $display("wake_us = %.3f", worst_us);
  endtask

  // Count errors over a long run in the narrow gear
  task automatic ber_scenario(longint wanted_bits);
    real trained_ps;
    real clean_ps;
    real worst_noise;
    longint slips;
    bit done;
    cold_training(trained_ps, done);
    if (!done) return;
    wait_clean(trained_ps, now_us() + TRAIN_LIMIT_US, TRAINED_BITS, clean_ps, done);
    if (!done) begin
      fail("data not clean after training");
      return;
    end
    if (!dut.narrow) fail("the filter is not in the narrow gear");
    prbs_check.clear();
    slips = prbs_check.slips;
    wait (prbs_check.bits >= wanted_bits);
    worst_noise = 0.0;
    for (int slicer = 0; slicer < SLICERS; slicer++) if (noise_mv[slicer] > worst_noise) worst_noise = noise_mv[slicer];
    $display("ber_errors = %0d", prbs_check.errors);
    $display("ber_bits = %0d", prbs_check.bits);
    $display("ber_slips = %0d", prbs_check.slips - slips);
    $display("ber_jitter_ps = %.2f", jitter_ps);
    $display("ber_noise_mv = %.2f", worst_noise);
  endtask

  // Train at 0 ppm, hand over the settled phase rounded and the trims, and measure the eye at those codes
  task automatic handover_scenario(longint eye_bits, string eye_path);
    real trained_ps;
    real clean_ps;
    real sine;
    real cosine;
    real mean_code;
    int data_code;
    int samples;
    logic [15:0] value;
    bit done;
    cold_training(trained_ps, done);
    if (!done) return;
    wait_clean(trained_ps, now_us() + TRAIN_LIMIT_US, TRAINED_BITS, clean_ps, done);
    if (!done) begin
      fail("data not clean after training");
      return;
    end

    // Average the phase register on the circle of 64 codes
    sine = 0.0;
    cosine = 0.0;
    samples = 2000;
    for (int index = 0; index < samples; index++) begin
      read_register(PHASE, value);
      sine = sine + $sin(6.283185307179586 * value / 65536.0);
      cosine = cosine + $cos(6.283185307179586 * value / 65536.0);
    end
    mean_code = $atan2(sine, cosine) / 6.283185307179586 * CODES;
    if (mean_code < 0.0) mean_code = mean_code + CODES;
    data_code = int'($floor(mean_code + 0.5)) % CODES;

    // Read the h1 search result, the trims, and hold every code
    report_h1();
    held_codes[0] = gray(data_code);
    held_codes[1] = gray((data_code + 16) % CODES);
    read_register(EVEN_TRIMS, value);
    held_codes[2] = value[5:0];
    held_codes[3] = value[13:8];
    read_register(ODD_TRIMS, value);
    held_codes[4] = value[5:0];
    held_codes[5] = value[13:8];
    read_register(EDGE_TRIMS, value);
    held_codes[6] = value[5:0];
    held_codes[7] = value[13:8];
    @(negedge word_clock);
    hold_codes = 1;

    // Hold the logic in reset, because its loop would walk away from codes that no longer follow it
    reset_n = 0;

    // Measure errors and the eye over the held codes
    #(2.0 * US);
    lane.eye_clear();
    if (eye_path != "") lane.eye_file = $fopen(eye_path, "w");
    prbs_check.clear();
    lane.eye_enable = 1;
    wait (prbs_check.bits >= eye_bits);
    lane.eye_enable = 0;
    if (lane.eye_file != 0) $fclose(lane.eye_file);
    $display("handover_phase_codes = %.3f", mean_code);
    $display("data_code = %0d", data_code);
    $display("edge_code = %0d", (data_code + 16) % CODES);
    $display("trim_even_plus = %0d", trim_value(held_codes[2]));
    $display("trim_even_minus = %0d", trim_value(held_codes[3]));
    $display("trim_odd_plus = %0d", trim_value(held_codes[4]));
    $display("trim_odd_minus = %0d", trim_value(held_codes[5]));
    $display("trim_even_edge = %0d", trim_value(held_codes[6]));
    $display("trim_odd_edge = %0d", trim_value(held_codes[7]));
    $display("epcode = %0d", held_codes[2]);
    $display("emcode = %0d", held_codes[3]);
    $display("opcode = %0d", held_codes[4]);
    $display("omcode = %0d", held_codes[5]);
    $display("eecode = %0d", held_codes[6]);
    $display("oecode = %0d", held_codes[7]);
    $display("sampling_instant_ps = %.2f", clock_phase_ps + data_table_ps[data_code]);
    $display("sample_offset_ps = %.2f", lane.sample_offset_ps);
    $display("held_errors = %0d", prbs_check.errors);
    $display("held_bits = %0d", prbs_check.bits);
    $display("eye_mv = %.2f", lane.eye_one_mv + lane.eye_zero_mv);
    $display("eye_samples = %0d", lane.eye_samples);
  endtask

  // Lock and code checks while trained
  localparam real LOCK_OFFSET_PS = 150.0;
  int unlocked_cycles = 0;
  int offset_cycles = 0;
  int trained_cycles = 0;
  real worst_offset_ps = 0.0;
  always @(negedge logic_clock) begin
    trained_cycles = logic_trained ? trained_cycles + 1 : 0;
    if (logic_trained && !hold_codes && trained_cycles > 128) begin
      if (!dut.locked) unlocked_cycles++;
      if (lane.sample_offset_ps > LOCK_OFFSET_PS || lane.sample_offset_ps < -LOCK_OFFSET_PS) offset_cycles++;
      if (lane.sample_offset_ps > worst_offset_ps) worst_offset_ps = lane.sample_offset_ps;
      if (-lane.sample_offset_ps > worst_offset_ps) worst_offset_ps = -lane.sample_offset_ps;
    end
  end

  // Print each sequencer state change with +sequence
  always @(dut.state) begin
    if ($test$plusargs("sequence") && reset_n) $display("sequence %.3f us state %0d", now_us(), int'(dut.state));
  end

  // Print the loop state at a period given by +trace=US
  initial begin
    real trace_us;
    if ($value$plusargs("trace=%f", trace_us)) begin
      forever begin
        #(trace_us * US);
        $write("trace %.2f us state %0d trained %0d narrow %0d locked %0d ", now_us(), int'(dut.state),
               logic_trained, dut.narrow, dut.locked);
        $display("phase %7.3f frequency %9.6f offset %7.1f h1 %0d errors %0d", dut.phase / 1024.0,
                 real'(dut.frequency) / 16384.0, lane.sample_offset_ps, dut.h1_applied, prbs_check.errors);
      end
    end
  end

  initial begin
    longint bits;
    string eye_path;
    reset_n = 0;
    load();
    void'($value$plusargs("scenario=%s", scenario));
    void'($value$plusargs("ppm=%f", ppm));
    bits = 1000000;
    void'($value$plusargs("bits=%d", bits));
    eye_path = "";
    void'($value$plusargs("eye=%s", eye_path));
    $display("model bench: scenario %s at %.1f ppm", scenario, ppm);
    if (scenario == "train") train_scenario();
    else if (scenario == "wake") wake_scenario(0);
    else if (scenario == "wake_return") wake_scenario(1);
    else if (scenario == "ber") ber_scenario(bits);
    else if (scenario == "handover") handover_scenario(bits, eye_path);
    else fail({"unknown scenario ", scenario});
    if (unlocked_cycles > 0) fail($sformatf("%0d cycles unlocked while trained", unlocked_cycles));
    if (offset_cycles > 0) fail($sformatf("%0d cycles sampling more than %.0f ps from the pulse peak while trained",
                                          offset_cycles, LOCK_OFFSET_PS));
    $display("worst_sample_offset_ps = %.1f", worst_offset_ps);
    $display("model_failures = %0d", failures);
    $display("simulated_us = %.2f", now_us());
    $finish;
  end

endmodule
