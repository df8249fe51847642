// CDR loop filter
module cdr_filter #(
  parameter int PROBE_LATENCY = 5,
  parameter int SHIFT_RUN = 48,
  parameter int NOISE_ONES = 3
) (
  input  logic               logic_clock,
  input  logic               logic_reset_n,
  input  logic               word_clock,
  input  logic               word_reset_n,
  input  logic [19:0]        logic_pair_data,
  input  logic [19:0]        logic_pair_edge,
  input  logic               clear,
  input  logic               run,
  input  logic               shift,
  input  logic               wake,
  input  logic               probe_enable,
  input  logic               probe_always,
  input  logic [2:0]         wide_kp_shift,
  input  logic [3:0]         wide_ki_shift,
  input  logic [2:0]         narrow_kp_shift,
  input  logic [3:0]         narrow_ki_shift,
  output logic               narrow,
  output logic               settled,
  output logic               probe_force,
  output logic               hold,
  output logic               active,
  output logic               locked,
  output logic [15:0]        phase,
  output logic signed [17:0] frequency,
  output logic [5:0]         logic_code_target,
  output logic [5:0]         dcode,
  output logic [5:0]         ecode
);

  // Alexander votes
  logic        last_data;
  logic        last_edge;
  logic [20:0] stream;
  logic [19:0] samples;
  logic [19:0] transition;
  logic [19:0] early;
  logic [19:0] late;
  logic [4:0]  early_count;
  logic [4:0]  late_count;
  logic signed [1:0] vote;

  assign stream     = {logic_pair_data, last_data};
  assign samples    = {logic_pair_edge[18:0], last_edge};
  assign transition = stream[20:1] ^ stream[19:0];
  assign early      = transition & ~(samples ^ stream[19:0]);
  assign late       = transition & (samples ^ stream[19:0]);

  always_comb begin
    early_count = '0;
    late_count  = '0;
    for (int k = 0; k < 20; k++) begin
      early_count = early_count + 5'(early[k]);
      late_count  = late_count + 5'(late[k]);
    end
    if (early_count > late_count)
      vote = 2'sd1;
    else if (late_count > early_count)
      vote = -2'sd1;
    else
      vote = 2'sd0;
  end

  always_ff @(posedge logic_clock or negedge logic_reset_n) begin
    if (!logic_reset_n) begin
      last_data <= 1'b0;
      last_edge <= 1'b0;
    end else begin
      last_data <= logic_pair_data[19];
      last_edge <= logic_pair_edge[19];
    end
  end

  // Idle probe
  // A fully alternating word is either idle or D10.2, so the +h1 slicers are read alone until a word
  // shows which. Words sampled before the forced select reached the muxes are skipped.
  // While waiting for activity the edge slicers are parked at the +h1 threshold too, so the far end is
  // seen at two instants half a UI apart and no fixed phase can put both of them at its crossings.
  logic       alternating;
  logic [2:0] probe_age;
  logic [4:0] idle_run;
  logic [4:0] active_run;
  logic       judge;
  logic       low_zero;
  logic       high_zero;
  logic       low_quiet;
  logic       high_quiet;
  logic       edge_low_zero;
  logic       edge_high_zero;
  logic       edge_low_quiet;
  logic       edge_high_quiet;
  logic       data_busy;
  logic       edge_busy;
  logic       word_quiet;
  logic       word_busy;
  logic       idle_word;
  logic       resume;

  // Up to NOISE_ONES ones among the ten +h1 samples of a word are taken as slicer noise, so a few noisy
  // decisions do not end a hold. D10.2 gives five ones a word and is never taken as idle.
  function automatic logic quiet(input logic [9:0] samples);
    logic [3:0] ones;
    ones = '0;
    for (int k = 0; k < 10; k++)
      ones = ones + 4'(samples[k]);
    return ones <= 4'(NOISE_ONES);
  endfunction

  assign alternating = &transition;
  assign judge       = probe_force && (probe_age == 3'(PROBE_LATENCY));
  assign low_zero    = (logic_pair_data[9:0] == '0);
  assign high_zero   = (logic_pair_data[19:10] == '0);
  assign low_quiet   = quiet(logic_pair_data[9:0]);
  assign high_quiet  = quiet(logic_pair_data[19:10]);
  assign edge_low_zero   = (logic_pair_edge[9:0] == '0);
  assign edge_high_zero  = (logic_pair_edge[19:10] == '0);
  assign edge_low_quiet  = quiet(logic_pair_edge[9:0]);
  assign edge_high_quiet = quiet(logic_pair_edge[19:10]);

  // Judge a word on the +h1 samples, and on the parked edge samples while waiting for activity
  assign data_busy   = !(low_quiet && high_quiet) && !(low_zero || high_zero);
  assign edge_busy   = !(edge_low_quiet && edge_high_quiet) && !(edge_low_zero || edge_high_zero);
  assign word_quiet  = low_quiet && high_quiet && (!probe_always || (edge_low_quiet && edge_high_quiet));
  assign word_busy   = data_busy || (probe_always && edge_busy);

  assign idle_word   = judge && word_quiet;
  assign hold        = (idle_run >= 5'd16);
  assign active      = (active_run >= 5'd16);
  assign resume      = judge && hold && !word_quiet;

  always_ff @(posedge logic_clock or negedge logic_reset_n) begin
    if (!logic_reset_n) begin
      probe_force <= 1'b0;
      probe_age   <= '0;
      idle_run    <= '0;
      active_run  <= '0;
    end else if (!(probe_enable || probe_always)) begin
      probe_force <= 1'b0;
      probe_age   <= '0;
      idle_run    <= '0;
      active_run  <= '0;
    end else if (!probe_force) begin
      if (probe_always || alternating) begin
        probe_force <= 1'b1;
        probe_age   <= '0;
      end
    end else if (!judge) begin
      probe_age <= probe_age + 3'd1;
    end else if (word_quiet) begin
      idle_run   <= (idle_run > 5'd29) ? 5'd31 : idle_run + 5'd2;
      active_run <= '0;
    end else begin
      idle_run   <= '0;
      active_run <= !word_busy ? 5'd0 : ((active_run > 5'd29) ? 5'd31 : active_run + 5'd2);
      if (!probe_always) begin
        probe_force <= 1'b0;
        probe_age   <= '0;
      end
    end
  end

  // Gains and Kp steps
  logic [2:0] kp_now;
  logic [3:0] ki_now;
  logic [3:0] ladder_count;
  logic       ladder_long;
  logic       shift_pending;
  logic [5:0] mean_count;
  logic signed [23:0] mean_sum;
  logic signed [23:0] mean_sum_next;
  logic       shift_load;

  assign ki_now        = narrow ? narrow_ki_shift : wide_ki_shift;
  assign settled       = narrow && (kp_now >= narrow_kp_shift);
  assign mean_sum_next = mean_sum + 24'(frequency);
  assign shift_load    = run && !narrow && shift_pending && (mean_count == 6'd63);

  // Loop arithmetic
  logic signed [1:0]  vote_used;
  logic signed [12:0] kp_term;
  logic signed [17:0] ki_term;
  logic signed [17:0] frequency_term;
  logic signed [17:0] step;
  logic signed [17:0] step_limited;
  logic [15:0]        phase_next;

  assign vote_used      = hold ? 2'sd0 : vote;
  assign kp_term        = 13'(vote_used) * (13'sd1024 >>> kp_now);
  assign ki_term        = 18'(vote_used) * (18'sd16384 >>> ki_now);
  assign frequency_term = (frequency + 18'sd8) >>> 4;
  assign step           = 18'(kp_term) + frequency_term;
  assign step_limited   = (step > 18'sd2048) ? 18'sd2048 : ((step < -18'sd2048) ? -18'sd2048 : step);
  assign phase_next     = phase + 16'(step_limited);

  always_ff @(posedge logic_clock or negedge logic_reset_n) begin
    if (!logic_reset_n) begin
      phase             <= '0;
      frequency         <= '0;
      logic_code_target <= '0;
      narrow            <= 1'b0;
      kp_now            <= '0;
      ladder_count      <= '0;
      ladder_long       <= 1'b0;
      shift_pending     <= 1'b0;
      mean_count        <= '0;
      mean_sum          <= '0;
    end else if (clear) begin
      phase             <= '0;
      frequency         <= '0;
      logic_code_target <= '0;
      narrow            <= 1'b0;
      kp_now            <= wide_kp_shift;
      ladder_count      <= '0;
      ladder_long       <= 1'b0;
      shift_pending     <= 1'b0;
      mean_count        <= '0;
      mean_sum          <= '0;
    end else begin
      if (shift)
        shift_pending <= 1'b1;

      if (run) begin
        phase             <= phase_next;
        logic_code_target <= 6'((phase_next + 16'd512) >> 10);
        if (!hold)
          frequency <= frequency + ki_term;

        // Take the mean over whole 64-cycle blocks of the wide gear
        if (!narrow) begin
          kp_now     <= wide_kp_shift;
          mean_count <= mean_count + 6'd1;
          mean_sum   <= (mean_count == 6'd63) ? 24'sd0 : mean_sum_next;
        end

        // Step Kp down towards the narrow gear
        if (narrow && !hold && (kp_now < narrow_kp_shift)) begin
          if (ladder_count == (ladder_long ? 4'd15 : 4'd7)) begin
            ladder_count <= '0;
            kp_now       <= kp_now + 3'd1;
          end else begin
            ladder_count <= ladder_count + 4'd1;
          end
        end

        // Shift gear on a block boundary with the block's mean frequency
        if (shift_load) begin
          frequency     <= 18'((mean_sum_next + 24'sd32) >>> 6);
          narrow        <= 1'b1;
          kp_now        <= (wide_kp_shift < narrow_kp_shift) ? wide_kp_shift + 3'd1 : narrow_kp_shift;
          ladder_count  <= '0;
          ladder_long   <= 1'b1;
          shift_pending <= 1'b0;
        end

        // Restart the Kp steps after a hold and on every idle word
        // A hold broken by noise then cannot step Kp down to the narrow gear while the far end is
        // still idle, which would end the wake before the far end returns.
        if ((resume || idle_word) && narrow) begin
          kp_now       <= wide_kp_shift;
          ladder_count <= '0;
          ladder_long  <= 1'b0;
        end
      end

      // Leave idle in the narrow gear from the wide Kp
      if (wake) begin
        narrow        <= 1'b1;
        kp_now        <= wide_kp_shift;
        ladder_count  <= '0;
        ladder_long   <= 1'b0;
        shift_pending <= 1'b0;
      end
    end
  end

  // Lock detection
  // Votes of one sign over most of a 64-cycle window mean the loop is slipping. A hold restarts the
  // window, so a wake is judged only on votes taken after the far end returned.
  logic [5:0]        lock_count;
  logic signed [7:0] lock_sum;
  logic signed [7:0] lock_sum_next;

  assign lock_sum_next = lock_sum + 8'(vote_used);

  always_ff @(posedge logic_clock or negedge logic_reset_n) begin
    if (!logic_reset_n) begin
      lock_count <= '0;
      lock_sum   <= '0;
      locked     <= 1'b0;
    end else if (!run || clear || hold) begin
      lock_count <= '0;
      lock_sum   <= '0;
      locked     <= 1'b0;
    end else begin
      lock_count <= lock_count + 6'd1;
      if (lock_count == 6'd63) begin
        lock_sum <= '0;
        locked   <= (lock_sum_next <= 8'sd32) && (lock_sum_next >= -8'sd32);
      end else begin
        lock_sum <= lock_sum_next;
      end
    end
  end

  // Code steps on the word clock
  logic [5:0] word_target;
  logic [5:0] word_code;
  logic [5:0] word_difference;
  logic [5:0] word_code_next;

  assign word_difference = word_target - word_code;
  assign word_code_next  = (word_difference == '0) ? word_code
                         : (word_difference[5] ? word_code - 6'd1 : word_code + 6'd1);

  function automatic logic [5:0] gray(input logic [5:0] value);
    return value ^ (value >> 1);
  endfunction

  always_ff @(negedge word_clock or negedge word_reset_n) begin
    if (!word_reset_n) begin
      word_target <= '0;
      word_code   <= '0;
      dcode       <= gray(6'd0);
      ecode       <= gray(6'd16);
    end else begin
      // Take the target on the falling edge where logic_clock is low, 7.5 ns after it was loaded
      if (!logic_clock)
        word_target <= logic_code_target;
      word_code <= word_code_next;
      dcode     <= gray(word_code_next);
      ecode     <= gray(word_code_next + 6'd16);
    end
  end

`ifndef SYNTHESIS
  // Simulation checks
  logic [5:0] check_dcode;
  logic       check_word_valid;
  logic [5:0] check_target;
  logic       check_logic_valid;
  logic [9:0] shift_window;
  logic [7:0] vote_run;
  logic signed [1:0] run_sign;

  always @(negedge word_clock) begin
    if (!word_reset_n) begin
      check_word_valid <= 1'b0;
    end else begin
      check_word_valid <= 1'b1;
      check_dcode      <= dcode;
      if (check_word_valid)
        assert (((dcode ^ check_dcode) & ((dcode ^ check_dcode) - 6'd1)) == '0)
          else $error("cdr_filter: data code stepped from gray %b to %b", check_dcode, dcode);
    end
  end

  // A phase error beyond the spread of the crossings gives votes of one sign, so the length of a
  // run of equal votes bounds the phase error after a gear shift.
  always @(posedge logic_clock) begin
    if (!logic_reset_n) begin
      check_logic_valid <= 1'b0;
      shift_window      <= '0;
      vote_run          <= '0;
      run_sign          <= '0;
    end else begin
      // a clear restarts the target from code 0, and the word domain walks there a step at a time
      check_logic_valid <= !clear;
      check_target      <= logic_code_target;
      if (check_logic_valid)
        assert ((6'(logic_code_target - check_target) <= 6'd2) || (6'(check_target - logic_code_target) <= 6'd2))
          else $error("cdr_filter: code target moved from %0d to %0d", check_target, logic_code_target);
      assert ((frequency < 18'sd65536) && (frequency > -18'sd65536))
        else $error("cdr_filter: frequency register out of range");

      if (vote_used != 0) begin
        run_sign <= vote_used;
        vote_run <= (vote_used == run_sign && vote_run != 8'hff) ? vote_run + 8'd1 : 8'd1;
      end
      if (shift_load)
        shift_window <= 10'd1023;
      else if (shift_window != 0 && run)
        shift_window <= shift_window - 10'd1;
      if (shift_window != 0)
        assert (vote_run <= 8'(SHIFT_RUN))
          else $error("cdr_filter: %0d equal votes in a row %0d cycles after the gear shift", vote_run,
                      1023 - shift_window);
    end
  end
`endif

endmodule
