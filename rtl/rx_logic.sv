// Receiver logic top
module rx_logic (
  input  logic        reset_n,
  // lane
  input  logic        word_clock,
  input  logic [9:0]  word_data,
  input  logic [9:0]  word_edge,
  output logic [5:0]  dcode,
  output logic [5:0]  ecode,
  output logic [5:0]  epcode,
  output logic [5:0]  emcode,
  output logic [5:0]  opcode,
  output logic [5:0]  omcode,
  output logic [5:0]  eecode,
  output logic [5:0]  oecode,
  output logic        mute,
  output logic        precharge,
  output logic        force_select,
  output logic        force_value,
  // host
  output logic        logic_clock,
  output logic [19:0] logic_word,
  output logic        logic_trained,
  input  logic [4:0]  logic_address,
  input  logic        logic_write,
  input  logic [15:0] logic_write_data,
  output logic [15:0] logic_read_data
);

  // Reset synchronisers
  logic [1:0] word_reset_chain;
  logic [1:0] logic_reset_chain;
  logic       word_reset_n;
  logic       logic_reset_n;

  always_ff @(negedge word_clock or negedge reset_n)
    if (!reset_n)
      word_reset_chain <= '0;
    else
      word_reset_chain <= {word_reset_chain[0], 1'b1};

  assign word_reset_n = word_reset_chain[1];

  // Divide the word clock by two for the logic
  always_ff @(posedge word_clock or negedge word_reset_n)
    if (!word_reset_n)
      logic_clock <= 1'b0;
    else
      logic_clock <= !logic_clock;

  always_ff @(posedge logic_clock or negedge reset_n)
    if (!reset_n)
      logic_reset_chain <= '0;
    else
      logic_reset_chain <= {logic_reset_chain[0], 1'b1};

  assign logic_reset_n = logic_reset_chain[1];

  // 2:1 step
  logic [19:0] logic_pair_data;
  logic [19:0] logic_pair_edge;

  word_step step (
    .word_clock      (word_clock),
    .word_reset_n    (word_reset_n),
    .logic_clock     (logic_clock),
    .logic_reset_n   (logic_reset_n),
    .word_data       (word_data),
    .word_edge       (word_edge),
    .logic_pair_data (logic_pair_data),
    .logic_pair_edge (logic_pair_edge)
  );

  // Registers
  logic              auto_start;
  logic              start_command;
  logic              idle_command;
  logic              wake_command;
  logic              pattern_out;
  logic              clear_errors;
  logic [2:0]        wide_kp_shift;
  logic [3:0]        wide_ki_shift;
  logic [2:0]        narrow_kp_shift;
  logic [3:0]        narrow_ki_shift;
  logic [7:0]        precharge_us;
  logic [7:0]        calibration_timeout_us;
  logic [15:0]       activity_timeout_us;
  logic [7:0]        acquire_us;
  logic [7:0]        h1_timeout_us;
  logic [15:0]       wake_timeout_us;
  logic [7:0]        vote_cycles;
  logic [7:0]        dwell_cycles;
  logic signed [5:0] h1_initial;

  // Status
  logic [3:0]        state;
  logic [3:0]        fault_code;
  logic              trained;
  logic              calibrating;
  logic              calibration_start;
  logic              h1_start;
  logic              h1_searching;
  logic              filter_clear;
  logic              filter_run;
  logic              filter_shift;
  logic              filter_wake;
  logic              probe_enable;
  logic              probe_always;
  logic              sequencer_mute;
  logic              sequencer_precharge;

  // Filter
  logic              narrow;
  logic              settled;
  logic              probe_force;
  logic              hold;
  logic              active;
  logic              locked;
  logic [15:0]       phase;
  logic signed [17:0] frequency;
  logic [5:0]        logic_code_target;

  cdr_filter filter (
    .logic_clock       (logic_clock),
    .logic_reset_n     (logic_reset_n),
    .word_clock        (word_clock),
    .word_reset_n      (word_reset_n),
    .logic_pair_data   (logic_pair_data),
    .logic_pair_edge   (logic_pair_edge),
    .clear             (filter_clear),
    .run               (filter_run),
    .shift             (filter_shift),
    .wake              (filter_wake),
    .probe_enable      (probe_enable),
    .probe_always      (probe_always),
    .wide_kp_shift     (wide_kp_shift),
    .wide_ki_shift     (wide_ki_shift),
    .narrow_kp_shift   (narrow_kp_shift),
    .narrow_ki_shift   (narrow_ki_shift),
    .narrow            (narrow),
    .settled           (settled),
    .probe_force       (probe_force),
    .hold              (hold),
    .active            (active),
    .locked            (locked),
    .phase             (phase),
    .frequency         (frequency),
    .logic_code_target (logic_code_target),
    .dcode             (dcode),
    .ecode             (ecode)
  );

  // Offset calibration
  logic              calibration_done;
  logic              calibration_force_value;
  logic              calibration_parked;
  logic [5:0]        calibration_fault;
  logic [7:0]        calibration_repeats;
  logic signed [5:0] even_plus;
  logic signed [5:0] even_minus;
  logic signed [5:0] odd_plus;
  logic signed [5:0] odd_minus;
  logic signed [5:0] even_edge;
  logic signed [5:0] odd_edge;

  offset_calibration calibration (
    .logic_clock    (logic_clock),
    .logic_reset_n  (logic_reset_n),
    .start          (calibration_start),
    .vote_cycles    (vote_cycles),
    .logic_pair_data (logic_pair_data),
    .logic_pair_edge (logic_pair_edge),
    .busy           (),
    .done           (calibration_done),
    .force_value    (calibration_force_value),
    .parked         (calibration_parked),
    .fault          (calibration_fault),
    .repeats        (calibration_repeats),
    .even_plus      (even_plus),
    .even_minus     (even_minus),
    .odd_plus       (odd_plus),
    .odd_minus      (odd_minus),
    .even_edge      (even_edge),
    .odd_edge       (odd_edge)
  );

  // PRBS7
  logic [19:0] pattern;
  logic [4:0]  word_errors;
  logic [15:0] error_count;

  prbs7 prbs (
    .logic_clock   (logic_clock),
    .logic_reset_n (logic_reset_n),
    .received      (logic_pair_data),
    .clear_count   (clear_errors),
    .pattern       (pattern),
    .word_errors   (word_errors),
    .error_count   (error_count)
  );

  // h1 search
  logic              h1_done;
  logic              h1_fault;
  logic              h1_unbounded;
  logic              h1_upper_reach;
  logic              h1_lower_reach;
  logic signed [5:0] search_h1;
  logic signed [5:0] h1_upper;
  logic signed [5:0] h1_lower;

  h1_search search (
    .logic_clock   (logic_clock),
    .logic_reset_n (logic_reset_n),
    .start         (h1_start),
    .dwell_cycles  (dwell_cycles),
    .errors        (word_errors != '0),
    .even_plus     (even_plus),
    .even_minus    (even_minus),
    .odd_plus      (odd_plus),
    .odd_minus     (odd_minus),
    .busy          (),
    .done          (h1_done),
    .fault         (h1_fault),
    .unbounded     (h1_unbounded),
    .upper_reach   (h1_upper_reach),
    .lower_reach   (h1_lower_reach),
    .h1            (search_h1),
    .upper         (h1_upper),
    .lower         (h1_lower)
  );

  // Sequencer
  sequencer control (
    .logic_clock            (logic_clock),
    .logic_reset_n          (logic_reset_n),
    .auto_start             (auto_start),
    .start_command          (start_command),
    .idle_command           (idle_command),
    .wake_command           (wake_command),
    .precharge_us           (precharge_us),
    .calibration_timeout_us (calibration_timeout_us),
    .activity_timeout_us    (activity_timeout_us),
    .acquire_us             (acquire_us),
    .h1_timeout_us          (h1_timeout_us),
    .wake_timeout_us        (wake_timeout_us),
    .calibration_done       (calibration_done),
    .calibration_fault      (calibration_fault),
    .active                 (active),
    .settled                (settled),
    .locked                 (locked),
    .hold                   (hold),
    .probe_force            (probe_force),
    .h1_done                (h1_done),
    .h1_fault               (h1_fault),
    .h1_unbounded           (h1_unbounded),
    .word_errors            (word_errors),
    .state                  (state),
    .fault_code             (fault_code),
    .mute                   (sequencer_mute),
    .precharge              (sequencer_precharge),
    .calibrating            (calibrating),
    .calibration_start      (calibration_start),
    .h1_start               (h1_start),
    .h1_searching           (h1_searching),
    .filter_clear           (filter_clear),
    .filter_run             (filter_run),
    .filter_shift           (filter_shift),
    .filter_wake            (filter_wake),
    .probe_enable           (probe_enable),
    .probe_always           (probe_always),
    .trained                (trained)
  );

  // Applied h1 code
  logic signed [5:0] h1_code;
  logic signed [5:0] h1_applied;

  assign h1_applied = h1_searching ? search_h1 : h1_code;

  always_ff @(posedge logic_clock or negedge logic_reset_n)
    if (!logic_reset_n)
      h1_code <= '0;
    else if (calibrating)
      h1_code <= h1_initial;
    else if (h1_done && !h1_fault && !h1_unbounded)
      h1_code <= search_h1;

  // Trim codes in sign and magnitude
  function automatic logic [5:0] trim_code(input logic signed [5:0] offset, input logic signed [6:0] shift);
    logic signed [7:0] value;
    value = 8'(offset) + 8'(shift);
    if (value > 8'sd31)
      value = 8'sd31;
    else if (value < -8'sd31)
      value = -8'sd31;
    // a set sign bit raises the threshold
    return (value < 0) ? {1'b0, 5'(-value)} : {1'b1, 5'(value)};
  endfunction

  always_ff @(posedge logic_clock or negedge logic_reset_n) begin
    if (!logic_reset_n) begin
      epcode       <= '0;
      emcode       <= '0;
      opcode       <= '0;
      omcode       <= '0;
      eecode       <= '0;
      oecode       <= '0;
      mute         <= 1'b0;
      precharge    <= 1'b0;
      force_select <= 1'b0;
      force_value  <= 1'b0;
    end else begin
      if (calibrating) begin
        epcode <= trim_code(even_plus, 7'sd0);
        emcode <= trim_code(even_minus, 7'sd0);
        opcode <= trim_code(odd_plus, 7'sd0);
        omcode <= trim_code(odd_minus, 7'sd0);
        // the parked even edge slicer watches for activity
        eecode <= trim_code(even_edge, calibration_parked ? 7'sd8 : 7'sd0);
      end else begin
        epcode <= trim_code(even_plus, 7'(h1_applied));
        emcode <= trim_code(even_minus, -7'(h1_applied));
        opcode <= trim_code(odd_plus, 7'(h1_applied));
        omcode <= trim_code(odd_minus, -7'(h1_applied));
        // park the edge slicers at the +h1 threshold while waiting for activity
        eecode <= trim_code(even_edge, probe_always ? 7'(h1_applied) : 7'sd0);
      end
      oecode       <= trim_code(odd_edge, probe_always ? 7'(h1_applied) : 7'sd0);
      mute         <= sequencer_mute;
      precharge    <= sequencer_precharge;
      force_select <= calibrating || probe_force;
      force_value  <= calibrating ? calibration_force_value : 1'b1;
    end
  end

  // Host word
  always_ff @(posedge logic_clock or negedge logic_reset_n)
    if (!logic_reset_n) begin
      logic_word    <= '0;
      logic_trained <= 1'b0;
    end else begin
      logic_word    <= pattern_out ? pattern : logic_pair_data;
      logic_trained <= trained;
    end

  // Register block
  registers map (
    .logic_clock            (logic_clock),
    .logic_reset_n          (logic_reset_n),
    .address                (logic_address),
    .write                  (logic_write),
    .write_data             (logic_write_data),
    .read_data              (logic_read_data),
    .auto_start             (auto_start),
    .start_command          (start_command),
    .idle_command           (idle_command),
    .wake_command           (wake_command),
    .pattern_out            (pattern_out),
    .clear_errors           (clear_errors),
    .wide_kp_shift          (wide_kp_shift),
    .wide_ki_shift          (wide_ki_shift),
    .narrow_kp_shift        (narrow_kp_shift),
    .narrow_ki_shift        (narrow_ki_shift),
    .precharge_us           (precharge_us),
    .calibration_timeout_us (calibration_timeout_us),
    .activity_timeout_us    (activity_timeout_us),
    .acquire_us             (acquire_us),
    .h1_timeout_us          (h1_timeout_us),
    .wake_timeout_us        (wake_timeout_us),
    .vote_cycles            (vote_cycles),
    .dwell_cycles           (dwell_cycles),
    .h1_initial             (h1_initial),
    .state                  (state),
    .fault_code             (fault_code),
    .trained                (trained),
    .locked                 (locked),
    .hold                   (hold),
    .narrow                 (narrow),
    .calibration_fault      (calibration_fault),
    .calibration_repeats    (calibration_repeats),
    .data_code              (logic_code_target),
    .h1                     (h1_applied),
    .epcode                 (epcode),
    .emcode                 (emcode),
    .opcode                 (opcode),
    .omcode                 (omcode),
    .eecode                 (eecode),
    .oecode                 (oecode),
    .h1_upper               (h1_upper),
    .h1_lower               (h1_lower),
    .h1_upper_reach         (h1_upper_reach),
    .h1_lower_reach         (h1_lower_reach),
    .phase                  (phase),
    .frequency              (frequency),
    .error_count            (error_count)
  );

`ifndef SYNTHESIS
  // Lock once trained
  logic [7:0] trained_cycles;

  always @(posedge logic_clock) begin
    if (!logic_reset_n || !trained) begin
      trained_cycles <= '0;
    end else begin
      if (trained_cycles != 8'hff)
        trained_cycles <= trained_cycles + 8'd1;
      if (trained_cycles > 8'd128)
        assert (locked)
          else $error("rx_logic: lock lost while trained");
    end
  end
`endif

endmodule
