// Select mux with select latch

`timescale 1ps / 1fs

module select_mux_model #(
  parameter real DELAY_PS = 100.0
) (
  input  logic plus,
  input  logic minus,
  input  logic select,
  input  logic clock,
  input  logic force_select,
  input  logic force_value,
  output logic out
);

  logic select_latched;

  // Hold the other phase's bit while the own sampling clock is low
  always_latch begin
    if (clock) select_latched = select;
  end

  // Delay the output so that the capture on the own clock edge still sees the previous bit
  assign #(DELAY_PS) out = force_select ? (force_value ? plus : minus) : (select_latched ? plus : minus);

endmodule
