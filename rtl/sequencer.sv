// Training and wake sequencer
module sequencer #(
  parameter int CYCLES_PER_US = 100,
  parameter int SHIFT_TIMEOUT_US = 4,
  parameter int CONFIRM_CYCLES = 200,
  parameter int CONFIRM_SETTLE = 8
) (
  input  logic        logic_clock,
  input  logic        logic_reset_n,
  input  logic        auto_start,
  input  logic        start_command,
  input  logic        idle_command,
  input  logic        wake_command,
  input  logic [7:0]  precharge_us,
  input  logic [7:0]  calibration_timeout_us,
  input  logic [15:0] activity_timeout_us,
  input  logic [7:0]  acquire_us,
  input  logic [7:0]  h1_timeout_us,
  input  logic [15:0] wake_timeout_us,
  input  logic        calibration_done,
  input  logic [5:0]  calibration_fault,
  input  logic        active,
  input  logic        settled,
  input  logic        locked,
  input  logic        hold,
  input  logic        probe_force,
  input  logic        h1_done,
  input  logic        h1_fault,
  input  logic        h1_unbounded,
  input  logic [4:0]  word_errors,
  output logic [3:0]  state,
  output logic [3:0]  fault_code,
  output logic        mute,
  output logic        precharge,
  output logic        calibrating,
  output logic        calibration_start,
  output logic        h1_start,
  output logic        h1_searching,
  output logic        filter_clear,
  output logic        filter_run,
  output logic        filter_shift,
  output logic        filter_wake,
  output logic        probe_enable,
  output logic        probe_always,
  output logic        trained
);

  // States, read back as the status code
  localparam logic [3:0] STOP      = 4'd0;
  localparam logic [3:0] PRECHARGE = 4'd1;
  localparam logic [3:0] CALIBRATE = 4'd2;
  localparam logic [3:0] ACTIVITY  = 4'd3;
  localparam logic [3:0] ACQUIRE   = 4'd4;
  localparam logic [3:0] SHIFT     = 4'd5;
  localparam logic [3:0] H1_SEARCH = 4'd6;
  localparam logic [3:0] CONFIRM   = 4'd7;
  localparam logic [3:0] TRACK     = 4'd8;
  localparam logic [3:0] IDLE      = 4'd9;
  localparam logic [3:0] WAKE      = 4'd10;
  localparam logic [3:0] FAULT     = 4'd15;

  // Fault codes
  localparam logic [3:0] NO_FAULT             = 4'd0;
  localparam logic [3:0] CALIBRATION_RANGE    = 4'd1;
  localparam logic [3:0] CALIBRATION_TIMEOUT  = 4'd2;
  localparam logic [3:0] NO_ACTIVITY          = 4'd3;
  localparam logic [3:0] SHIFT_TIMEOUT        = 4'd4;
  localparam logic [3:0] H1_NO_CLEAN_CODE     = 4'd5;
  localparam logic [3:0] H1_TIMEOUT           = 4'd6;
  localparam logic [3:0] CONFIRM_ERRORS       = 4'd7;
  localparam logic [3:0] WAKE_TIMEOUT         = 4'd8;
  localparam logic [3:0] H1_NO_ERRORS         = 4'd9;

  // Microsecond timer, restarted on every state change
  logic [6:0]  prescale;
  logic [15:0] elapsed_us;
  logic        restart;
  logic [15:0] limit_us;
  logic        expired;
  logic [7:0]  confirm_count;
  logic        started;
  logic        relocking;

  assign expired = (elapsed_us >= limit_us);

  always_comb begin
    case (state)
      PRECHARGE: limit_us = 16'(precharge_us);
      CALIBRATE: limit_us = 16'(calibration_timeout_us);
      ACTIVITY:  limit_us = activity_timeout_us;
      ACQUIRE:   limit_us = 16'(acquire_us);
      SHIFT:     limit_us = 16'(SHIFT_TIMEOUT_US);
      H1_SEARCH: limit_us = 16'(h1_timeout_us);
      WAKE:      limit_us = wake_timeout_us;
      default:   limit_us = 16'hffff;
    endcase
  end

  always_ff @(posedge logic_clock or negedge logic_reset_n) begin
    if (!logic_reset_n) begin
      prescale   <= '0;
      elapsed_us <= '0;
    end else if (restart) begin
      prescale   <= '0;
      elapsed_us <= '0;
    end else if (prescale == 7'(CYCLES_PER_US - 1)) begin
      prescale   <= '0;
      elapsed_us <= (elapsed_us == 16'hffff) ? elapsed_us : elapsed_us + 16'd1;
    end else begin
      prescale <= prescale + 7'd1;
    end
  end

  // Next state
  logic [3:0] next_state;
  logic [3:0] next_fault;

  always_comb begin
    next_state = state;
    next_fault = fault_code;
    if (start_command || (!started && auto_start)) begin
      next_state = PRECHARGE;
      next_fault = NO_FAULT;
    end else begin
      case (state)
        PRECHARGE:
          if (expired)
            next_state = CALIBRATE;
        CALIBRATE:
          if (calibration_done) begin
            if (calibration_fault != '0) begin
              next_state = FAULT;
              next_fault = CALIBRATION_RANGE;
            end else begin
              next_state = ACTIVITY;
            end
          end else if (expired) begin
            next_state = FAULT;
            next_fault = CALIBRATION_TIMEOUT;
          end
        ACTIVITY:
          if (active) begin
            next_state = ACQUIRE;
          end else if (expired) begin
            next_state = FAULT;
            next_fault = NO_ACTIVITY;
          end
        ACQUIRE:
          if (expired)
            next_state = SHIFT;
        SHIFT:
          if (settled) begin
            next_state = H1_SEARCH;
          end else if (expired) begin
            next_state = FAULT;
            next_fault = SHIFT_TIMEOUT;
          end
        H1_SEARCH:
          if (h1_done) begin
            if (h1_fault) begin
              next_state = FAULT;
              next_fault = H1_NO_CLEAN_CODE;
            end else if (h1_unbounded) begin
              next_state = FAULT;
              next_fault = H1_NO_ERRORS;
            end else begin
              next_state = CONFIRM;
            end
          end else if (expired) begin
            next_state = FAULT;
            next_fault = H1_TIMEOUT;
          end
        CONFIRM:
          if ((word_errors != '0) && (confirm_count >= 8'(CONFIRM_SETTLE))) begin
            next_state = FAULT;
            next_fault = CONFIRM_ERRORS;
          end else if (confirm_count == 8'(CONFIRM_CYCLES - 1)) begin
            next_state = TRACK;
          end
        TRACK:
          if (idle_command)
            next_state = IDLE;
        IDLE:
          if (wake_command)
            next_state = WAKE;
        WAKE:
          if (settled && locked && !hold && !probe_force) begin
            next_state = TRACK;
          end else if (expired) begin
            next_state = FAULT;
            next_fault = WAKE_TIMEOUT;
          end
        default: ;
      endcase
    end
  end

  assign restart = (next_state != state) || start_command;

  always_ff @(posedge logic_clock or negedge logic_reset_n) begin
    if (!logic_reset_n) begin
      state         <= STOP;
      fault_code    <= NO_FAULT;
      started       <= 1'b0;
      confirm_count <= '0;
      relocking     <= 1'b0;
    end else begin
      state      <= next_state;
      fault_code <= next_fault;
      if (auto_start || start_command)
        started <= 1'b1;
      confirm_count <= (state == CONFIRM && !restart) ? confirm_count + 8'd1 : 8'd0;

      // After a hold in track, wait for the filter to settle and lock again as a wake does
      if (next_state != TRACK || restart)
        relocking <= 1'b0;
      else if (hold)
        relocking <= 1'b1;
      else if (settled && locked && !probe_force)
        relocking <= 1'b0;
    end
  end

  // Step outputs
  assign mute              = (state == PRECHARGE) || (state == CALIBRATE);
  assign precharge         = (state == PRECHARGE);
  assign calibrating       = (state == CALIBRATE);
  assign calibration_start = (state == PRECHARGE) && (next_state == CALIBRATE);
  assign h1_start          = (state == SHIFT) && (next_state == H1_SEARCH);
  assign h1_searching      = (state == H1_SEARCH);
  assign filter_clear      = (next_state == PRECHARGE) && restart;
  assign filter_run        = (state == ACQUIRE) || (state == SHIFT) || (state == H1_SEARCH) ||
                             (state == CONFIRM) || (state == TRACK) || (state == WAKE);
  assign filter_shift      = (state == ACQUIRE) && (next_state == SHIFT);
  assign filter_wake       = (state == IDLE) && (next_state == WAKE);
  assign probe_enable      = filter_run;
  assign probe_always      = (state == ACTIVITY);
  assign trained           = (state == TRACK) && !hold && !relocking;

endmodule
