// PRBS7 checker of the received words

`timescale 1ps / 1fs

module model_checker (
  input  logic       word_clock,
  input  logic [9:0] word_data,
  input  logic       enable
);

  localparam int WINDOW = 128;
  localparam int WINDOW_ERRORS = 16;

  logic [6:0] reference = '0;
  int filled = 0;
  bit locked = 0;
  longint errors = 0;
  longint bits = 0;
  longint slips = 0;
  int window_bits = 0;
  int window_errors = 0;
  real last_error_ps = 0.0;
  real lock_ps = 0.0;

  // Clear the counts, keep the lock
  task automatic clear();
    errors = 0;
    bits = 0;
    last_error_ps = $realtime;
  endtask

  // Check each word at the falling edge of word_clock, earliest bit first
  always @(negedge word_clock) begin
    logic predicted;
    logic received;
    if (enable) begin
      for (int index = 0; index < 10; index++) begin
        received = word_data[index];
        if (!locked) begin
          reference = {reference[5:0], received};
          filled = filled + 1;
          if (filled >= 7 && reference != 7'b0) begin
            locked = 1;
            lock_ps = $realtime;
            window_bits = 0;
            window_errors = 0;
          end
        end else begin
          predicted = reference[6] ^ reference[5];
          reference = {reference[5:0], predicted};
          bits = bits + 1;
          window_bits = window_bits + 1;
          if (received != predicted) begin
            errors = errors + 1;
            window_errors = window_errors + 1;
            last_error_ps = $realtime;
          end

          // Drop the lock after a slip, which shows as a burst of errors
          if (window_errors > WINDOW_ERRORS) begin
            slips = slips + 1;
            locked = 0;
            filled = 0;
          end
          if (window_bits == WINDOW) begin
            window_bits = 0;
            window_errors = 0;
          end
        end
      end
    end
  end

endmodule
