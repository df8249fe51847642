// Control and status registers
module registers (
  input  logic              logic_clock,
  input  logic              logic_reset_n,
  input  logic [4:0]        address,
  input  logic              write,
  input  logic [15:0]       write_data,
  output logic [15:0]       read_data,
  // control
  output logic              auto_start,
  output logic              start_command,
  output logic              idle_command,
  output logic              wake_command,
  output logic              pattern_out,
  output logic              clear_errors,
  output logic [2:0]        wide_kp_shift,
  output logic [3:0]        wide_ki_shift,
  output logic [2:0]        narrow_kp_shift,
  output logic [3:0]        narrow_ki_shift,
  output logic [7:0]        precharge_us,
  output logic [7:0]        calibration_timeout_us,
  output logic [15:0]       activity_timeout_us,
  output logic [7:0]        acquire_us,
  output logic [7:0]        h1_timeout_us,
  output logic [15:0]       wake_timeout_us,
  output logic [7:0]        vote_cycles,
  output logic [7:0]        dwell_cycles,
  output logic signed [5:0] h1_initial,
  // status
  input  logic [3:0]        state,
  input  logic [3:0]        fault_code,
  input  logic              trained,
  input  logic              locked,
  input  logic              hold,
  input  logic              narrow,
  input  logic [5:0]        calibration_fault,
  input  logic [7:0]        calibration_repeats,
  input  logic [5:0]        data_code,
  input  logic signed [5:0] h1,
  input  logic [5:0]        epcode,
  input  logic [5:0]        emcode,
  input  logic [5:0]        opcode,
  input  logic [5:0]        omcode,
  input  logic [5:0]        eecode,
  input  logic [5:0]        oecode,
  input  logic signed [5:0] h1_upper,
  input  logic signed [5:0] h1_lower,
  input  logic              h1_upper_reach,
  input  logic              h1_lower_reach,
  input  logic [15:0]       phase,
  input  logic signed [17:0] frequency,
  input  logic [15:0]       error_count
);

  // Addresses
  localparam logic [4:0] CONTROL      = 5'h00;
  localparam logic [4:0] GAINS        = 5'h01;
  localparam logic [4:0] PRECHARGE    = 5'h02;
  localparam logic [4:0] ACTIVITY     = 5'h03;
  localparam logic [4:0] ACQUIRE      = 5'h04;
  localparam logic [4:0] WAKE         = 5'h05;
  localparam logic [4:0] VOTES        = 5'h06;
  localparam logic [4:0] H1_INITIAL   = 5'h07;
  localparam logic [4:0] STATUS       = 5'h10;
  localparam logic [4:0] CALIBRATION  = 5'h11;
  localparam logic [4:0] CODES        = 5'h12;
  localparam logic [4:0] EVEN_TRIMS   = 5'h13;
  localparam logic [4:0] ODD_TRIMS    = 5'h14;
  localparam logic [4:0] EDGE_TRIMS   = 5'h15;
  localparam logic [4:0] H1_RANGE     = 5'h16;
  localparam logic [4:0] PHASE        = 5'h17;
  localparam logic [4:0] FREQUENCY    = 5'h18;
  localparam logic [4:0] ERROR_COUNT  = 5'h19;

  // Writes
  always_ff @(posedge logic_clock or negedge logic_reset_n) begin
    if (!logic_reset_n) begin
      auto_start             <= 1'b1;
      start_command          <= 1'b0;
      idle_command           <= 1'b0;
      wake_command           <= 1'b0;
      pattern_out            <= 1'b0;
      clear_errors           <= 1'b0;
      wide_kp_shift          <= 3'd0;
      wide_ki_shift          <= 4'd7;
      narrow_kp_shift        <= 3'd3;
      narrow_ki_shift        <= 4'd9;
      precharge_us           <= 8'd6;
      calibration_timeout_us <= 8'd20;
      activity_timeout_us    <= 16'd1000;
      acquire_us             <= 8'd3;
      h1_timeout_us          <= 8'd100;
      wake_timeout_us        <= 16'd200;
      vote_cycles            <= 8'd16;
      dwell_cycles           <= 8'd100;
      h1_initial             <= 6'sd6;
    end else begin
      // command bits last one cycle
      start_command <= write && (address == CONTROL) && write_data[1];
      idle_command  <= write && (address == CONTROL) && write_data[2];
      wake_command  <= write && (address == CONTROL) && write_data[3];
      clear_errors  <= write && (address == CONTROL) && write_data[5];
      if (write) begin
        case (address)
          CONTROL: begin
            auto_start  <= write_data[0];
            pattern_out <= write_data[4];
          end
          GAINS: begin
            wide_kp_shift   <= write_data[2:0];
            wide_ki_shift   <= write_data[6:3];
            narrow_kp_shift <= write_data[9:7];
            narrow_ki_shift <= write_data[13:10];
          end
          PRECHARGE: begin
            precharge_us           <= write_data[7:0];
            calibration_timeout_us <= write_data[15:8];
          end
          ACTIVITY: activity_timeout_us <= write_data;
          ACQUIRE: begin
            acquire_us    <= write_data[7:0];
            h1_timeout_us <= write_data[15:8];
          end
          WAKE: wake_timeout_us <= write_data;
          VOTES: begin
            vote_cycles  <= write_data[7:0];
            dwell_cycles <= write_data[15:8];
          end
          H1_INITIAL: h1_initial <= write_data[5:0];
          default: ;
        endcase
      end
    end
  end

  // Reads
  always_comb begin
    case (address)
      CONTROL:     read_data = {11'd0, pattern_out, 3'd0, auto_start};
      GAINS:       read_data = {2'd0, narrow_ki_shift, narrow_kp_shift, wide_ki_shift, wide_kp_shift};
      PRECHARGE:   read_data = {calibration_timeout_us, precharge_us};
      ACTIVITY:    read_data = activity_timeout_us;
      ACQUIRE:     read_data = {h1_timeout_us, acquire_us};
      WAKE:        read_data = wake_timeout_us;
      VOTES:       read_data = {dwell_cycles, vote_cycles};
      H1_INITIAL:  read_data = {10'd0, h1_initial};
      STATUS:      read_data = {1'b0, h1_lower_reach, h1_upper_reach, (calibration_fault != '0), narrow, hold, locked,
                                trained, fault_code, state};
      CALIBRATION: read_data = {calibration_repeats, 2'd0, calibration_fault};
      CODES:       read_data = {2'd0, h1, 2'd0, data_code};
      EVEN_TRIMS:  read_data = {2'd0, emcode, 2'd0, epcode};
      ODD_TRIMS:   read_data = {2'd0, omcode, 2'd0, opcode};
      EDGE_TRIMS:  read_data = {2'd0, oecode, 2'd0, eecode};
      H1_RANGE:    read_data = {2'd0, h1_lower, 2'd0, h1_upper};
      PHASE:       read_data = phase;
      FREQUENCY:   read_data = frequency[17:2];
      ERROR_COUNT: read_data = error_count;
      default:     read_data = '0;
    endcase
  end

endmodule
