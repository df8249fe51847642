// Divide-by-five word clock

`timescale 1ps / 1fs

module divider_model #(
  parameter real DELAY_PS = 150.0
) (
  input  logic clock,
  output logic word_clock
);

  logic [2:0] state = 3'b000;

  // Run 000 100 110 011 001 as the netlist's shift register does
  always @(posedge clock) state <= {state[1], state[0], !(state[1] | state[2])};

  assign #(DELAY_PS) word_clock = state[0];

endmodule
