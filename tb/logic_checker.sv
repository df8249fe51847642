// Word checker of the logic bench

`timescale 1ps / 1fs

module logic_checker (
  input  logic        logic_clock,
  input  logic [19:0] logic_word,
  input  logic        enable,
  input  logic        alternate
);

  logic [6:0] reference = '0;
  int         filled = 0;
  bit         synchronised = 0;
  logic       last_bit = 0;
  longint     errors = 0;
  longint     bits = 0;

  // Restart the reference and the counts
  task automatic restart();
    filled = 0;
    synchronised = 0;
    errors = 0;
    bits = 0;
  endtask

  // Check every word between rising edges, bit 0 first
  always @(negedge logic_clock) begin
    logic expected;
    if (enable) begin
      for (int index = 0; index < 20; index++) begin
        if (alternate) begin
          // D10.2 alternates every bit
          if (synchronised) begin
            bits = bits + 1;
            if (logic_word[index] == last_bit)
              errors = errors + 1;
          end
          synchronised = 1;
          last_bit = logic_word[index];
        end else if (!synchronised) begin
          // Load the reference from the first seven bits
          reference = {reference[5:0], logic_word[index]};
          filled = filled + 1;
          synchronised = (filled >= 7) && (reference != '0);
        end else begin
          expected = reference[6] ^ reference[5];
          reference = {reference[5:0], expected};
          bits = bits + 1;
          if (logic_word[index] != expected)
            errors = errors + 1;
        end
      end
    end
  end

endmodule
