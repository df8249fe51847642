// Logic bench around the lane model

`timescale 1ps / 1fs

module logic_bench;
  import model_parameters::*;

  localparam real US = 1.0e6;
  localparam int TRACK_BITS = 4000;

  // Sequencer states
  localparam int PRECHARGE = 1;
  localparam int CALIBRATE = 2;
  localparam int ACTIVITY  = 3;
  localparam int ACQUIRE   = 4;
  localparam int SHIFT     = 5;
  localparam int H1_SEARCH = 6;
  localparam int TRACK     = 8;
  localparam int IDLE      = 9;
  localparam int WAKE      = 10;
  localparam int FAULT     = 15;

  // Registers
  localparam logic [4:0] CONTROL     = 5'h00;
  localparam logic [4:0] ACQUIRE_US  = 5'h04;
  localparam logic [4:0] STATUS      = 5'h10;
  localparam logic [4:0] CALIBRATION = 5'h11;
  localparam logic [4:0] CODES       = 5'h12;
  localparam logic [4:0] EVEN_TRIMS  = 5'h13;
  localparam logic [4:0] ODD_TRIMS   = 5'h14;
  localparam logic [4:0] EDGE_TRIMS  = 5'h15;
  localparam logic [4:0] H1_RANGE    = 5'h16;
  localparam logic [4:0] PHASE       = 5'h17;
  localparam logic [4:0] FREQUENCY   = 5'h18;

  // Far end
  int   pattern = PATTERN_IDLE;
  real  ppm = 0.0;
  real  start_ps = 0.0;
  real  stop_ps = 1.0e15;
  int   line_count;
  int   line_symbol;
  real  line_launch_ps;
  logic line_bit;

  far_end far (
    .pattern(pattern), .ppm(ppm), .start_ps(start_ps), .stop_ps(stop_ps), .line_count(line_count),
    .line_symbol(line_symbol), .line_launch_ps(line_launch_ps), .line_bit(line_bit));

  // Lane model and logic
  logic [5:0]  dcode, ecode, epcode, emcode, opcode, omcode, eecode, oecode;
  logic        mute, precharge, force_select, force_value;
  logic        word_clock;
  logic [9:0]  word_data, word_edge;
  logic        reset_n = 1'b1;
  logic        logic_clock;
  logic [19:0] logic_word;
  logic        logic_trained;
  logic [4:0]  address = '0;
  logic        write = 1'b0;
  logic [15:0] write_data = '0;
  logic [15:0] read_data;

  rx_lane_model lane (
    .line_count(line_count), .line_symbol(line_symbol), .line_launch_ps(line_launch_ps),
    .dcode(dcode), .ecode(ecode), .epcode(epcode), .emcode(emcode), .opcode(opcode), .omcode(omcode),
    .eecode(eecode), .oecode(oecode), .mute(mute), .precharge(precharge), .force_select(force_select),
    .force_value(force_value), .word_clock(word_clock), .word_data(word_data), .word_edge(word_edge));

  rx_logic dut (
    .reset_n(reset_n), .word_clock(word_clock), .word_data(word_data), .word_edge(word_edge),
    .dcode(dcode), .ecode(ecode), .epcode(epcode), .emcode(emcode), .opcode(opcode), .omcode(omcode),
    .eecode(eecode), .oecode(oecode), .mute(mute), .precharge(precharge), .force_select(force_select),
    .force_value(force_value), .logic_clock(logic_clock), .logic_word(logic_word), .logic_trained(logic_trained),
    .logic_address(address), .logic_write(write), .logic_write_data(write_data), .logic_read_data(read_data));

  // Received words
  logic check_enable = 1'b0;
  logic check_alternate = 1'b0;

  logic_checker words (
    .logic_clock(logic_clock), .logic_word(logic_word), .enable(check_enable), .alternate(check_alternate));

  // Results
  int     failures = 0;
  longint bits_checked = 0;
  int     calibration_fault_flagged = 0;
  string  case_name = "cold_plus";

  // Logic-clock cycles that the h1 search stays at a code after a word in error there, read on the falling
  // edge where the search's registers are settled. A dwell past the first error feeds the CDR wrong decisions.
  int h1_dwell_after_error = 0;
  bit h1_code_errored = 1'b0;
  always @(negedge logic_clock) begin
    if (!dut.search.busy || dut.search.settling) begin
      h1_code_errored = 1'b0;
    end else begin
      if (h1_code_errored) h1_dwell_after_error++;
      if (dut.search.errors) h1_code_errored = 1'b1;
    end
  end

  task automatic check(string name, bit condition, string detail);
    if (condition) begin
      $display("check %-24s pass  %s", name, detail);
    end else begin
      failures++;
      $display("check %-24s FAIL  %s", name, detail);
    end
  endtask

  // Register access on the logic clock
  task automatic write_register(logic [4:0] where, logic [15:0] value);
    @(negedge logic_clock);
    address    = where;
    write_data = value;
    write      = 1'b1;
    @(negedge logic_clock);
    write = 1'b0;
  endtask

  task automatic read_register(logic [4:0] where, output logic [15:0] value);
    @(negedge logic_clock);
    address = where;
    #1;
    value = read_data;
  endtask

  function automatic int state();
    return int'(dut.state);
  endfunction

  function automatic real now_us();
    return $realtime / US;
  endfunction

  // Wait for a state, at most until an absolute time
  task automatic wait_state(int wanted, real until_us, output bit reached);
    reached = 0;
    while (now_us() < until_us) begin
      @(negedge logic_clock);
      if (state() == wanted) begin
        reached = 1;
        break;
      end
    end
  endtask

  task automatic wait_us(real span_us);
    #(span_us * US);
  endtask

  // Signed value of a sign-and-magnitude trim code
  function automatic int trim_value(logic [5:0] code);
    return code[5] ? int'(code[4:0]) : -int'(code[4:0]);
  endfunction

  function automatic real magnitude(real value);
    return (value < 0.0) ? -value : value;
  endfunction

  // Trim value that puts a slicer's threshold nearest zero
  function automatic int ideal_trim(int slicer);
    int best;
    best = -31;
    for (int value = -31; value <= 31; value++)
      if (magnitude(trip_mv[slicer] + dac_mv[value + 31]) < magnitude(trip_mv[slicer] + dac_mv[best + 31]))
        best = value;
    return best;
  endfunction

  // Residual threshold of a slicer at a trim value
  function automatic real residual_mv(int slicer, int value);
    return trip_mv[slicer] + dac_mv[value + 31];
  endfunction

  // Share of a slicer's decisions on the side away from its residual's sign, at zero input
  // Normal tail from the complementary error function, Numerical Recipes' erfc approximation.
  function automatic real minority(int slicer, int value);
    real z;
    real t;
    real tail;
    z = magnitude(residual_mv(slicer, value)) / noise_mv[slicer] / $sqrt(2.0);
    t = 1.0 / (1.0 + 0.5 * z);
    tail = t * $exp(-z * z - 1.26551223 + t * (1.00002368 + t * (0.37409196 + t * (0.09678418 + t * (-0.18628806
           + t * (0.27886807 + t * (-1.13520398 + t * (1.48851587 + t * (-0.82215223 + t * 0.17087277)))))))));
    return 0.5 * tail;
  endfunction

  // A trim passes as the nearest code, or as its neighbour where a vote cannot tell the two apart
  // The minority decisions of a vote are counted, and two codes whose expected counts differ by less than
  // three standard deviations of that difference are taken as a tie.
  function automatic bit trim_accepted(int slicer, int value);
    int ideal;
    real samples;
    real found_count;
    real ideal_count;
    ideal = ideal_trim(slicer);
    if (value == ideal)
      return 1;
    if (int'(magnitude(value - ideal)) != 1)
      return 0;
    samples = 10.0 * real'(dut.vote_cycles);
    found_count = samples * minority(slicer, value);
    ideal_count = samples * minority(slicer, ideal);
    return ideal_count - found_count < 3.0 * $sqrt(ideal_count + found_count);
  endfunction

  // Check the six calibrated trims against the model's trip points
  task automatic check_trims(int h1_code);
    logic [15:0] even_trims, odd_trims, edge_trims;
    int values[6];
    int rejected;
    real worst_mv;
    string text;
    read_register(EVEN_TRIMS, even_trims);
    read_register(ODD_TRIMS, odd_trims);
    read_register(EDGE_TRIMS, edge_trims);
    values[EVEN_PLUS]  = trim_value(even_trims[5:0]) - h1_code;
    values[EVEN_MINUS] = trim_value(even_trims[13:8]) + h1_code;
    values[ODD_PLUS]   = trim_value(odd_trims[5:0]) - h1_code;
    values[ODD_MINUS]  = trim_value(odd_trims[13:8]) + h1_code;
    // the edge slicers sit at the +h1 threshold while the logic waits for activity
    values[EVEN_EDGE]  = trim_value(edge_trims[5:0]) - ((state() == ACTIVITY) ? h1_code : 0);
    values[ODD_EDGE]   = trim_value(edge_trims[13:8]) - ((state() == ACTIVITY) ? h1_code : 0);
    rejected = 0;
    worst_mv = 0.0;
    text = "";
    for (int slicer = 0; slicer < 6; slicer++) begin
      text = {text, $sformatf(" %0d/%0d %.2f", values[slicer], ideal_trim(slicer),
                              residual_mv(slicer, values[slicer]))};
      rejected += !trim_accepted(slicer, values[slicer]);
      if (magnitude(residual_mv(slicer, values[slicer])) > worst_mv)
        worst_mv = magnitude(residual_mv(slicer, values[slicer]));
    end
    check("calibrated_trims", rejected == 0,
          $sformatf("found/ideal and residual mV%s, worst %.2f mV, %0d not the nearest code", text, worst_mv,
                    rejected));
  endtask

  // Count the checked words and judge them
  task automatic judge_words(string name, longint wanted);
    bits_checked += words.bits;
    check(name, words.errors == 0 && words.bits >= wanted,
          $sformatf("%0d errors in %0d bits, at least %0d wanted", words.errors, words.bits, wanted));
  endtask

  task automatic check_bits(string name, bit alternate, longint wanted);
    check_alternate = alternate;
    words.restart();
    check_enable = 1'b1;
    wait (words.bits >= wanted);
    @(negedge logic_clock);
    check_enable = 1'b0;
    judge_words(name, wanted);
  endtask

  // Precharge and mute from reset
  real mute_rise_ps = -1.0;
  real calibration_start_ps = -1.0;
  real calibration_end_ps = -1.0;
  bit  mute_dropped = 0;
  logic [5:0] first_edge_code = '0;

  always @(posedge mute)
    if (mute_rise_ps < 0.0)
      mute_rise_ps = $realtime;

  always @(eecode or oecode)
    if (mute_rise_ps >= 0.0 && calibration_start_ps < 0.0)
      calibration_start_ps = $realtime;

  always @(negedge logic_clock) begin
    if (calibration_end_ps < 0.0 && dut.calibration_done)
      calibration_end_ps = $realtime;
    if (mute_rise_ps >= 0.0 && calibration_end_ps < 0.0 && !mute)
      mute_dropped = 1;
  end

  // Precharge for its step alone, beside the mute
  real precharge_rise_ps = -1.0;
  real precharge_fall_ps = -1.0;
  int  precharge_calibrating = 0;
  int  precharge_state = 0;

  always @(posedge precharge)
    if (precharge_rise_ps < 0.0)
      precharge_rise_ps = $realtime;

  always @(negedge precharge)
    if (precharge_rise_ps >= 0.0 && precharge_fall_ps < 0.0)
      precharge_fall_ps = $realtime;

  // The output follows the state a cycle later
  always @(negedge logic_clock) begin
    if (precharge && precharge_state != PRECHARGE)
      precharge_calibrating++;
    precharge_state = state();
  end

  task automatic check_precharge();
    check("precharge_wait", mute_rise_ps >= 0.0 && calibration_start_ps - mute_rise_ps >= 6.0 * US && !mute_dropped,
          $sformatf("mute from %.2f us, calibration from %.2f us, mute held %0d", mute_rise_ps / US,
                    calibration_start_ps / US, !mute_dropped));
    check("precharge_step", precharge_rise_ps == mute_rise_ps && precharge_fall_ps - precharge_rise_ps >= 6.0 * US
          && precharge_fall_ps <= calibration_start_ps && precharge_calibrating == 0,
          $sformatf("precharge from %.2f to %.2f us, %0d cycles outside the precharge step", precharge_rise_ps / US,
                    precharge_fall_ps / US, precharge_calibrating));
  endtask

  // Wide-gear frequency swing over the last 2 us before the shift
  int wide_low = 0;
  int wide_high = 0;
  int wide_cycles = 0;

  always @(negedge logic_clock) begin
    if (state() == ACQUIRE && dut.acquire_us != 8'd0) begin
      if (real'(dut.control.elapsed_us) >= real'(dut.acquire_us) - 2.0) begin
        if (wide_cycles == 0 || int'(dut.frequency) < wide_low)
          wide_low = int'(dut.frequency);
        if (wide_cycles == 0 || int'(dut.frequency) > wide_high)
          wide_high = int'(dut.frequency);
        wide_cycles++;
      end
    end
  end

  // Phase error after the gear shift
  real shift_ps = -1.0;
  real shift_worst_ps = 0.0;
  real settle_sum_ps = 0.0;
  int  settle_count = 0;
  int  shift_cycles = 0;
  int  shift_frequency = 0;

  always @(negedge logic_clock) begin
    if (shift_ps < 0.0 && dut.narrow && state() == SHIFT) begin
      shift_ps = $realtime;
      shift_cycles = 0;
      shift_frequency = int'(dut.frequency);
    end
    if (shift_ps >= 0.0 && shift_cycles < 1024) begin
      shift_cycles++;
      if (magnitude(lane.sample_offset_ps) > shift_worst_ps)
        shift_worst_ps = magnitude(lane.sample_offset_ps);
    end
  end

  task automatic check_shift();
    $display("logic bench: wide-gear frequency from %.4f to %.4f codes a cycle before the shift, %.4f after it",
             wide_low / 16384.0, wide_high / 16384.0, real'(shift_frequency) / 16384.0);
    check("gear_shift_phase", shift_ps >= 0.0 && shift_worst_ps <= 100.0,
          $sformatf("shift at %.2f us, worst sampling offset %.1f ps in 1024 cycles after it", shift_ps / US,
                    shift_worst_ps));
  endtask

  // Lock while trained
  int lock_losses = 0;
  int trained_cycles = 0;

  always @(negedge logic_clock) begin
    if (!logic_trained) begin
      trained_cycles = 0;
    end else begin
      trained_cycles++;
      if (trained_cycles > 128 && !dut.locked)
        lock_losses++;
    end
  end

  // Clock crossings of the logic
  // The host word must carry each pair one logic cycle after the pair register took it, and each data code
  // step must follow the code target taken at the last falling word clock edge where logic_clock was low.
  logic [9:0]  crossing_first = '0;
  logic [19:0] crossing_latest = '0;
  logic [19:0] crossing_previous = '0;
  int          crossing_target = 0;
  int          crossing_code = 0;
  int          word_armed = 0;
  int          logic_armed = 0;
  longint      steps_compared = 0;
  longint      words_compared = 0;
  int          step_mismatches = 0;
  int          word_mismatches = 0;

  // Each edge's code is read after the edge, and the next edge steps from it
  always @(negedge word_clock) begin
    int target_now;
    int difference;
    int expected;
    bit low;
    target_now = int'(dut.logic_code_target);
    low = !logic_clock;
    if (low) begin
      crossing_previous = crossing_latest;
      crossing_latest = {word_data, crossing_first};
    end else begin
      crossing_first = word_data;
    end
    #1;
    if (!dut.word_reset_n) begin
      word_armed = 0;
      crossing_target = 0;
    end else begin
      difference = (crossing_target - crossing_code + 64) % 64;
      expected = (difference == 0) ? crossing_code : ((difference >= 32) ? crossing_code - 1 : crossing_code + 1);
      expected = (expected + 64) % 64;
      if (word_armed >= 4) begin
        steps_compared++;
        if (gray_to_binary(dcode) != expected)
          step_mismatches++;
      end
      word_armed++;
      if (low)
        crossing_target = target_now;
    end
    crossing_code = gray_to_binary(dcode);
  end

  always @(posedge logic_clock) begin
    #1;
    if (!dut.logic_reset_n) begin
      logic_armed = 0;
    end else begin
      if (logic_armed >= 4) begin
        words_compared++;
        if (logic_word != crossing_previous)
          word_mismatches++;
      end
      logic_armed++;
    end
  end

  task automatic check_crossings();
    check("clock_crossings", step_mismatches == 0 && word_mismatches == 0 && steps_compared > 0 && words_compared > 0,
          $sformatf("%0d of %0d code steps not from the registered target, %0d of %0d host words not one cycle after the pair register",
                    step_mismatches, steps_compared, word_mismatches, words_compared));
  endtask

  // Start the far end once calibration is over
  localparam real DATA_START_US = 12.0;

  task automatic write_control(logic [15:0] bits);
    // keep auto_start set
    write_register(CONTROL, bits | 16'h0001);
  endtask

  task automatic train(real offset_ppm, int wanted_pattern, real data_us, real limit_us, output bit reached);
    real release_us;
    ppm = offset_ppm;
    pattern = wanted_pattern;
    start_ps = data_us * US;
    release_us = now_us();
    wait_state(TRACK, release_us + limit_us, reached);
    @(negedge logic_clock);
    check("trained", reached && logic_trained,
          $sformatf("trained at %.2f us, %.2f us after the far end started", now_us(), now_us() - data_us));
  endtask

  // Cold training at a frequency offset
  task automatic cold_training(real offset_ppm);
    bit reached;
    logic [15:0] codes;
    train(offset_ppm, PATTERN_PRBS7, DATA_START_US, 100.0, reached);
    check_precharge();
    if (!reached)
      return;
    check_shift();
    read_register(CODES, codes);
    check_trims($signed(codes[13:8]));
    check("h1_code", $signed(codes[13:8]) >= 5 && $signed(codes[13:8]) <= 11,
          $sformatf("h1 code %0d", $signed(codes[13:8])));
    check("h1_dwell_after_error", h1_dwell_after_error == 0,
          $sformatf("%0d cycles at codes already in error", h1_dwell_after_error));
    check_bits("tracking_bits", 0, TRACK_BITS);
  endtask

  // Calibration that cannot reach one slicer's trip point
  task automatic unreachable();
    bit reached;
    logic [15:0] status, calibration;
    wait_state(FAULT, 30.0, reached);
    read_register(STATUS, status);
    read_register(CALIBRATION, calibration);
    calibration_fault_flagged = (reached && status[7:4] == 4'd1 && calibration[5:0] == 6'b000010) ? 1 : 0;
    $display("logic bench: status %h, slicer faults %b, flagged %0d", status, calibration[5:0],
             calibration_fault_flagged);
    check("never_trained", !logic_trained && state() == FAULT, $sformatf("state %0d", state()));
  endtask

  // Calibration of a slicer near a code boundary, or disturbed by bursts
  task automatic calibration_only(bit bursts);
    bit reached;
    logic [15:0] status, calibration;
    real begin_us;
    wait_state(CALIBRATE, 20.0, reached);
    begin_us = now_us();
    if (bursts) begin
      // Send PRBS7 bursts of 200 ns through the mute
      pattern = PATTERN_PRBS7;
      for (int burst = 0; burst < 2; burst++) begin
        start_ps = (begin_us + 0.6 + 1.0 * burst) * US;
        stop_ps = start_ps + 0.2 * US;
        wait_us(1.0);
      end
    end
    wait_state(ACTIVITY, begin_us + 10.0, reached);
    read_register(STATUS, status);
    read_register(CALIBRATION, calibration);
    check("calibration_finished", reached && calibration[5:0] == '0,
          $sformatf("calibrated in %.2f us, state %0d, slicer faults %b", calibration_end_ps / US - begin_us,
                    state(), calibration[5:0]));
    if (bursts)
      check("disturbed_steps_repeated", calibration[15:8] >= 2 && calibration[15:8] <= 4,
            $sformatf("%0d steps repeated for two bursts", calibration[15:8]));
    else
      check("no_step_repeated", calibration[15:8] == 0 && calibration_end_ps / US - begin_us <= 5.0,
            $sformatf("%0d steps repeated, %.2f us", calibration[15:8], calibration_end_ps / US - begin_us));
    check_trims(int'(dut.h1_initial));
    check_precharge();
  endtask

  // Idle while tracking, and data back 10 us after the wake command
  task automatic idle_and_wake();
    bit reached;
    logic [15:0] entered[6], later[6];
    logic [4:0] kept[6] = '{EVEN_TRIMS, ODD_TRIMS, EDGE_TRIMS, CODES, PHASE, FREQUENCY};
    real wake_us;
    real frequency_drift;
    bit held;
    int unchanged;
    int early;
    train(1000.0, PATTERN_PRBS7, DATA_START_US, 100.0, reached);
    if (!reached)
      return;
    check_bits("bits_before_idle", 0, TRACK_BITS);

    // Enter idle by command, then stop the far end
    write_control(16'h0004);
    wait_state(IDLE, now_us() + 1.0, reached);
    check("idle_entered", reached, $sformatf("state %0d", state()));
    for (int index = 0; index < 6; index++)
      read_register(kept[index], entered[index]);
    stop_ps = $realtime + 1.0 * US;
    wait_us(20.0);

    // Wake with the far end still idle
    unchanged = 0;
    for (int index = 0; index < 6; index++) begin
      read_register(kept[index], later[index]);
      unchanged += (later[index] == entered[index]);
    end
    check("codes_held_in_idle", unchanged == 6, $sformatf("%0d of 6 code registers unchanged", unchanged));
    write_control(16'h0008);
    wake_us = now_us();
    start_ps = (wake_us + 10.0) * US;
    stop_ps = 1.0e15;

    // Stay in wake, untrained, until the far end returns
    wait_state(WAKE, wake_us + 1.0, reached);
    early = 0;
    while (now_us() < wake_us + 9.9) begin
      @(negedge logic_clock);
      early += (state() != WAKE) || logic_trained;
    end
    check("wake_waits_for_far_end", reached && early == 0,
          $sformatf("%0d cycles out of wake or trained while the far end was idle", early));
    frequency_drift = (real'($signed(dut.frequency)) - real'($signed({entered[5], 2'b00}))) / 16384.0;
    held = dut.hold;
    check("hold_while_far_end_idle", held && !logic_trained && magnitude(frequency_drift) < 0.02,
          $sformatf("hold %0d, trained %0d, frequency moved %.4f codes a cycle", held, logic_trained,
                    frequency_drift));

    // Data returns
    wait_state(TRACK, wake_us + 10.0 + 5.0, reached);
    @(negedge logic_clock);
    check("tracking_after_wake", reached && logic_trained,
          $sformatf("trained %.2f us after the far end returned", now_us() - wake_us - 10.0));
    unchanged = 0;
    for (int index = 0; index < 3; index++) begin
      read_register(kept[index], later[index]);
      unchanged += (later[index] == entered[index]);
    end
    check("trims_kept_after_wake", unchanged == 3, $sformatf("%0d of 3 trim registers unchanged", unchanged));
    check_bits("bits_after_wake", 0, TRACK_BITS);
  endtask

  // Wake with the far end returning near the crossing
  // A data sample that returns near the crossing lingers there while Kp steps down, and the narrow gear
  // then winds the frequency register up as it pulls in, so the loop must not report trained until its
  // votes are balanced again. The far end's phase is set just before it returns, from the model's own
  // sampling offset, to each of ten targets.
  task automatic wake_phases();
    real targets_ps[10] = '{250.0, -250.0, 240.0, -240.0, 225.0, -225.0, 200.0, -200.0, 150.0, -150.0};
    bit reached;
    int late;
    real wake_us;
    real delay_ps;
    train(1000.0, PATTERN_PRBS7, DATA_START_US, 100.0, reached);
    if (!reached)
      return;
    late = 0;
    foreach (targets_ps[step]) begin
      // Enter idle and stop the far end
      write_control(16'h0004);
      wait_state(IDLE, now_us() + 1.0, reached);
      stop_ps = $realtime + 0.5 * US;
      wait_us(5.0);

      // Wake, and move the far end's phase just before it returns 10 us later
      write_control(16'h0008);
      wake_us = now_us();
      start_ps = (wake_us + 10.0) * US;
      stop_ps = 1.0e15;
      wait_us(9.9);
      delay_ps = lane.sample_offset_ps - targets_ps[step];
      far.delay_launches(delay_ps - PERIOD_PS * $floor(delay_ps / PERIOD_PS));

      wait_state(TRACK, wake_us + 10.0 + 5.0, reached);
      if (!reached) begin
        late++;
        continue;
      end
      check_bits($sformatf("bits_after_wake_%0.0f_ps", targets_ps[step]), 0, 2000);
      wait_us(3.0);
    end
    check("tracking_after_each_wake", late == 0, $sformatf("%0d of 10 wakes not trained within 5 us", late));
  endtask

  // Cold start at +1000 ppm until track or a fault, at most 100 us, and the h1 search's registers
  task automatic h1_train(output bit reached, output logic [15:0] status, output logic [15:0] codes,
                          output logic [15:0] range);
    ppm = 1000.0;
    pattern = PATTERN_PRBS7;
    start_ps = DATA_START_US * US;
    reached = 0;
    while (now_us() < 100.0 && !reached) begin
      @(negedge logic_clock);
      reached = (state() == TRACK) || (state() == FAULT);
    end
    read_register(STATUS, status);
    read_register(CODES, codes);
    read_register(H1_RANGE, range);
    $display("logic bench: state %0d, fault %0d, h1 code %0d, upper %0d, lower %0d, reach flags upper %0d lower %0d",
             status[3:0], status[7:4], $signed(codes[13:8]), $signed(range[5:0]), $signed(range[13:8]), status[13],
             status[14]);
  endtask

  // h1 search against a slicer trimmed near the end of the DAC
  // With one side ending on the DAC's reach the lane trains with that side flagged. With neither side
  // seeing errors the search must end in a fault.
  task automatic h1_reach(bit both);
    bit reached;
    logic [15:0] status, codes, range;
    h1_train(reached, status, codes, range);
    if (both)
      check("h1_unbounded_fault", reached && status[3:0] == 4'(FAULT) && status[7:4] == 4'd9 && status[13]
            && status[14] && !logic_trained,
            $sformatf("state %0d, fault %0d, reach flags %0d %0d", status[3:0], status[7:4], status[13], status[14]));
    else
      check("h1_reach_flagged", reached && status[13] && !status[14],
            $sformatf("state %0d, reach flags upper %0d lower %0d", status[3:0], status[13], status[14]));
  endtask

  // h1 search whose upper side steps clean to the DAC's last code
  // The DAC ends below the +h1 eye's upper edge. The upper side must be marked at +31, the last code within
  // reach, with its flag set, and the middle taken between +31 and the first code with errors below. With
  // shifted trips the +h1 trims sit at -1 and the -h1 trims at +1, where every slicer's trim would still be
  // within reach one code past +31.
  task automatic h1_dac_end(bit shifted);
    bit reached;
    logic [15:0] status, codes, range, even_trims, odd_trims;
    int plus_trim, minus_trim, h1_code, upper, lower;
    h1_train(reached, status, codes, range);
    read_register(EVEN_TRIMS, even_trims);
    read_register(ODD_TRIMS, odd_trims);
    h1_code = $signed(codes[13:8]);
    upper = $signed(range[5:0]);
    lower = $signed(range[13:8]);
    // the calibrated trims, read through the applied codes less the h1 code
    plus_trim = shifted ? -1 : 0;
    minus_trim = shifted ? 1 : 0;
    check("h1_end_trims", trim_value(even_trims[5:0]) - h1_code == plus_trim
          && trim_value(odd_trims[5:0]) - h1_code == plus_trim
          && trim_value(even_trims[13:8]) + h1_code == minus_trim
          && trim_value(odd_trims[13:8]) + h1_code == minus_trim,
          $sformatf("+h1 trims %0d %0d, -h1 trims %0d %0d, wanted %0d and %0d",
                    trim_value(even_trims[5:0]) - h1_code, trim_value(odd_trims[5:0]) - h1_code,
                    trim_value(even_trims[13:8]) + h1_code, trim_value(odd_trims[13:8]) + h1_code,
                    plus_trim, minus_trim));
    check("h1_end_upper_mark", upper == 31 && status[13] && !status[14],
          $sformatf("upper %0d, reach flags upper %0d lower %0d", upper, status[13], status[14]));
    check("h1_end_middle", lower < 0 && h1_code == ((31 + lower) >>> 1),
          $sformatf("h1 code %0d, lower %0d", h1_code, lower));
    check("h1_end_trained", reached && state() == TRACK && logic_trained,
          $sformatf("state %0d, fault %0d at %.2f us", status[3:0], status[7:4], now_us()));
    if (reached && state() == TRACK)
      check_bits("h1_end_tracking_bits", 0, TRACK_BITS);
  endtask

  // Bits and errors through the gear shift
  // The far end's phase steps back by 150 ps 0.1 us before acquisition ends, so the wide gear's frequency
  // register swings while the shift takes its mean. Every bit from 2 us before the step to the start of the
  // h1 search is checked.
  task automatic shift_through();
    bit reached;
    real shift_start_us;
    wait_state(PRECHARGE, 1.0, reached);
    write_register(ACQUIRE_US, 16'h640c);
    ppm = 1000.0;
    pattern = PATTERN_PRBS7;
    start_ps = DATA_START_US * US;
    wait_state(ACQUIRE, 40.0, reached);
    if (!reached) begin
      check("acquisition", 0, $sformatf("state %0d at %.2f us", state(), now_us()));
      return;
    end
    shift_start_us = now_us() + 12.0;
    while (now_us() < shift_start_us - 2.1)
      @(negedge logic_clock);
    check_alternate = 1'b0;
    words.restart();
    check_enable = 1'b1;
    wait_us(2.0);
    far.delay_launches(150.0);
    wait_state(H1_SEARCH, now_us() + 10.0, reached);
    check_enable = 1'b0;
    bits_checked += words.bits;
    check_shift();
    check("bits_through_shift", reached && words.errors == 0 && words.bits >= 4000,
          $sformatf("%0d errors in %0d bits from 2 us before the step to the h1 search", words.errors, words.bits));
  endtask

  // Far end stopped while tracking, without an idle command
  // Words are checked while the lane reports trained, from just before the far end returns until 2000
  // bits have passed, and the checker starts again at each rise of trained.
  task automatic track_hold();
    real targets_ps[10] = '{250.0, -250.0, 240.0, -240.0, 225.0, -225.0, 200.0, -200.0, 150.0, -150.0};
    bit reached;
    int late;
    int trained_in_idle;
    longint errors;
    longint bits;
    real return_us;
    real delay_ps;
    train(1000.0, PATTERN_PRBS7, DATA_START_US, 100.0, reached);
    if (!reached)
      return;
    check_bits("bits_before_hold", 0, TRACK_BITS);
    late = 0;
    trained_in_idle = 0;
    errors = 0;
    bits = 0;
    foreach (targets_ps[step]) begin
      // Stop the far end for 20 us, and move its phase just before it returns
      stop_ps = $realtime;
      return_us = now_us() + 20.0;
      start_ps = return_us * US;
      wait_us(19.9);
      trained_in_idle += logic_trained;
      delay_ps = lane.sample_offset_ps - targets_ps[step];
      far.delay_launches(delay_ps - PERIOD_PS * $floor(delay_ps / PERIOD_PS));
      stop_ps = 1.0e15;

      // Check every word while trained until 2000 bits have passed
      check_alternate = 1'b0;
      check_enable = 1'b0;
      words.restart();
      while (now_us() < return_us + 10.0 && words.bits < 2000) begin
        @(posedge logic_clock);
        #1;
        if (logic_trained && !check_enable) begin
          errors += words.errors;
          bits += words.bits;
          words.restart();
        end
        check_enable = logic_trained;
      end
      @(negedge logic_clock);
      check_enable = 1'b0;
      errors += words.errors;
      bits += words.bits;
      if (words.bits < 2000) begin
        late++;
        $display("logic bench: far end back at %.0f ps, %0d bits while trained in 10 us", targets_ps[step],
                 words.bits);
      end else begin
        $display("logic bench: far end back at %.0f ps, trained and %0d errors in %0d bits by %.2f us",
                 targets_ps[step], words.errors, words.bits, now_us() - return_us);
      end
      wait_us(3.0);
    end
    bits_checked += bits;
    check("untrained_while_stopped", trained_in_idle == 0,
          $sformatf("trained 19.9 us after %0d of 10 stops", trained_in_idle));
    check("no_errors_while_trained", errors == 0 && late == 0,
          $sformatf("%0d errors in %0d bits while trained, %0d of 10 returns not trained within 10 us", errors,
                    bits, late));
  endtask

  // D10.2 while tracking
  task automatic d10_tracking();
    bit reached;
    int holds;
    real switch_us;
    train(1000.0, PATTERN_PRBS7, DATA_START_US, 100.0, reached);
    if (!reached)
      return;
    check_bits("bits_before_d10", 0, TRACK_BITS);

    // Send 200 words of D10.2, checking all but the first and last of them
    pattern = PATTERN_D10_2;
    switch_us = now_us();
    wait_us(0.1);
    fork
      check_bits("d10_bits", 1, 1600);
      begin
        holds = 0;
        repeat (80) begin
          @(negedge logic_clock);
          holds += dut.hold;
        end
      end
    join
    while (now_us() < switch_us + 1.0)
      @(negedge logic_clock);
    pattern = PATTERN_PRBS7;
    check("no_hold_on_d10", holds == 0 && logic_trained, $sformatf("%0d cycles held, trained %0d", holds,
                                                                  logic_trained));
    wait_us(0.2);
    check_bits("bits_after_d10", 0, TRACK_BITS);
  endtask

  // Cold start on D10.2
  task automatic d10_cold();
    bit reached;
    real acquire_start;
    // Acquire for 10 us, so the loop runs on D10.2 alone for longer than the wide gear needs
    wait_state(PRECHARGE, 1.0, reached);
    write_register(ACQUIRE_US, 16'h640a);
    ppm = 1000.0;
    pattern = PATTERN_D10_2;
    start_ps = DATA_START_US * US;
    wait_state(ACQUIRE, 40.0, reached);
    check("activity_on_d10", reached, $sformatf("acquisition from %.2f us", now_us()));
    if (!reached)
      return;
    acquire_start = now_us();
    wait_us(6.0);
    check_bits("d10_bits_acquired", 1, 2000);
    check("d10_sampling_offset", magnitude(lane.sample_offset_ps) < 125.0 && dut.locked,
          $sformatf("sampling %.1f ps from the pulse peak, locked %0d", lane.sample_offset_ps, dut.locked));

    // Continue on PRBS7 before the h1 search
    while (now_us() < acquire_start + 9.0)
      @(negedge logic_clock);
    pattern = PATTERN_PRBS7;
    wait_state(TRACK, now_us() + 100.0, reached);
    @(negedge logic_clock);
    check("trained_after_d10", reached && logic_trained, $sformatf("trained at %.2f us", now_us()));
    if (reached)
      check_bits("tracking_bits", 0, TRACK_BITS);
  endtask

  // Gear shift from a settled wide gear
  task automatic settled_shift(real offset_ppm);
    bit reached;
    wait_state(PRECHARGE, 1.0, reached);
    // acquire for 12 us, so the wide gear reaches its limit cycle before the shift
    write_register(ACQUIRE_US, 16'h640c);
    train(offset_ppm, PATTERN_PRBS7, DATA_START_US, 100.0, reached);
    if (!reached)
      return;
    check_shift();
    check_bits("tracking_bits", 0, TRACK_BITS);
  endtask

  // Far end idle for 50 us after calibration
  task automatic late_data();
    bit reached;
    bit early;
    real data_us;
    wait_state(ACTIVITY, 20.0, reached);
    data_us = now_us() + 50.0;
    ppm = -1000.0;
    pattern = PATTERN_PRBS7;
    start_ps = data_us * US;
    early = 0;
    while (now_us() < data_us) begin
      @(negedge logic_clock);
      early |= (state() != ACTIVITY) || logic_trained;
    end
    check("waits_for_activity", !early, $sformatf("state %0d at %.2f us", state(), now_us()));
    wait_state(TRACK, data_us + 100.0, reached);
    @(negedge logic_clock);
    check("trained_after_idle", reached && logic_trained,
          $sformatf("trained %.2f us after the far end started", now_us() - data_us));
    if (reached)
      check_bits("tracking_bits", 0, TRACK_BITS);
  endtask

  // Cold starts with the far end at ten phases across a UI
  // The first start follows the reset and the others a start command, which runs the same sequence and
  // walks the codes back to 0 one step at a time. The far end's phase is set from the model's own sampling
  // offset at data code 0, which the logic holds from the start until activity is seen.
  task automatic cold_phases(real offset_ppm);
    real targets_ps[10] = '{-250.0, -200.0, -150.0, -100.0, -50.0, 0.0, 50.0, 100.0, 150.0, 200.0};
    bit reached;
    int late;
    real release_us;
    real delay_ps;
    ppm = offset_ppm;
    pattern = PATTERN_PRBS7;
    late = 0;
    foreach (targets_ps[step]) begin
      // Stop the far end and start the logic again
      release_us = now_us();
      if (step != 0) begin
        stop_ps = $realtime;
        write_control(16'h0002);
        release_us = now_us();
      end

      // Set the far end's phase during calibration, then send from 12 us after the start
      wait_state(CALIBRATE, release_us + 10.0, reached);
      delay_ps = lane.sample_offset_ps - targets_ps[step];
      far.delay_launches(delay_ps - PERIOD_PS * $floor(delay_ps / PERIOD_PS));
      start_ps = (release_us + DATA_START_US) * US;
      stop_ps = 1.0e15;

      wait_state(TRACK, release_us + 100.0, reached);
      @(negedge logic_clock);
      if (!reached || !logic_trained) begin
        $display("logic bench: far end at %.0f ps not trained 100 us after the start, state %0d", targets_ps[step],
                 state());
        late++;
        continue;
      end
      $display("logic bench: far end at %.0f ps trained %.2f us after the start", targets_ps[step],
               now_us() - release_us);
      check_bits($sformatf("bits_at_%0.0f_ps", targets_ps[step]), 0, 1000);
    end
    check("trained_at_each_phase", late == 0,
          $sformatf("%0d of 10 cold starts at %.0f ppm not trained within 100 us", late, offset_ppm));
  endtask

  // Trace of the sequencer and the h1 search
  bit trace = 0;
  int last_state = -1;
  int last_h1 = 99;

  always @(negedge logic_clock) begin
    if (trace && state() != last_state) begin
      $display("trace %9.3f us  state %0d  fault %0d  code %0d  frequency %0d  hold %0d", now_us(), state(),
               dut.fault_code, dut.logic_code_target, dut.frequency, dut.hold);
      last_state = state();
    end
    if (trace && state() == H1_SEARCH && int'(dut.h1_applied) != last_h1) begin
      $display("trace %9.3f us  h1 %0d  upper %0d  lower %0d  errors %0d", now_us(), dut.h1_applied,
               dut.h1_upper, dut.h1_lower, dut.error_count);
      last_h1 = int'(dut.h1_applied);
    end
  end

  // Loop state every 0.5 us
  always begin
    #(0.5 * US);
    if (trace)
      $display("trace %9.3f us  loop  code %0d  frequency %0d  offset %.1f ps  locked %0d  hold %0d  probe %0d  narrow %0d",
               now_us(), dut.logic_code_target, dut.frequency, lane.sample_offset_ps, dut.locked, dut.hold,
               dut.probe_force, dut.narrow);
  end

  // The checker's inputs are read where the logic reads them
  always @(posedge logic_clock) begin
    if (trace && state() == H1_SEARCH && dut.word_errors != 0)
      $display("trace %9.3f us  word %b  errors %0d  offset %.1f ps  codes %b %b", now_us(), dut.prbs.received,
               dut.word_errors, lane.sample_offset_ps, epcode, emcode);
  end

  // Cases
  initial begin
    bit reached;
    logic [15:0] value;
    load();
    void'($value$plusargs("case=%s", case_name));
    trace = $test$plusargs("trace");
    $display("logic bench: case %s", case_name);

    // Assert the reset on an edge, so that every register sees it before the clocks run
    #1;
    reset_n = 1'b0;
    #(100_000.0);
    reset_n = 1'b1;

    case (case_name)
      "cold_plus":   cold_training(1000.0);
      "cold_minus":  cold_training(-1000.0);
      "unreachable": unreachable();
      "boundary":    calibration_only(0);
      "bursts":      calibration_only(1);
      "idle_wake":   idle_and_wake();
      "d10_track":   d10_tracking();
      "d10_cold":    d10_cold();
      "late_data":   late_data();
      "shift_plus":  settled_shift(1000.0);
      "shift_minus": settled_shift(-1000.0);
      "wake_noise":  idle_and_wake();
      "wake_phases": wake_phases();
      "track_hold":  track_hold();
      "calibration_trips": calibration_only(0);
      "h1_reach":    h1_reach(0);
      "h1_unbounded": h1_reach(1);
      "h1_dac_end":  h1_dac_end(0);
      "h1_dac_end_trims": h1_dac_end(1);
      "shift_through": shift_through();
      "cold_phases_zero":    cold_phases(0.0);
      "cold_phases_plus50":  cold_phases(50.0);
      "cold_phases_minus50": cold_phases(-50.0);
      default: begin
        $display("logic bench: unknown case %s", case_name);
        failures++;
      end
    endcase

    check_crossings();
    check("lock_kept", lock_losses == 0, $sformatf("%0d cycles unlocked while trained", lock_losses));
    $display("failures = %0d", failures);
    $display("bits_checked = %0d", bits_checked);
    $display("calibration_fault_flagged = %0d", calibration_fault_flagged);
    $display("simulated_us = %.2f", now_us());
    $finish;
  end

endmodule
