// Phase interpolator model

`timescale 1ps / 1fs

module interpolator_model #(
  parameter bit EDGE = 0
) (
  input  logic [5:0] code,
  output logic       out,
  output logic       outb,
  output int         registered,
  output bit         armed
);
  import model_parameters::*;

  // The logic loads its reset codes at power-up, a jump that the code checks leave alone
  localparam int ARM_EDGES = 100;

  real next_edge;
  int previous;
  int edges = 0;

  assign armed = edges > ARM_EDGES;

  function automatic real delay_ps(int binary);
    return EDGE ? edge_table_ps[binary] : data_table_ps[binary];
  endfunction

  initial begin
    out = 0;
    outb = 1;
    load();
    registered = gray_to_binary(code);
    next_edge = clock_phase_ps + delay_ps(registered) - PERIOD_PS * $floor(delay_ps(registered) / PERIOD_PS);

    // Rise at the sampling instant and register the code on the same edge
    forever begin
      #(next_edge - $realtime);
      out = 1;
      outb = 0;
      previous = registered;
      registered = gray_to_binary(code);
      edges = edges + 1;
      if (armed && (wrap(registered - previous, CODES) > 1 || wrap(registered - previous, CODES) < -1)) begin
        $error("%s interpolator: code stepped from %0d to %0d at %.1f ps", EDGE ? "edge" : "data", previous,
               registered, $realtime);
      end
      next_edge = next_edge + PERIOD_PS + wrap(delay_ps(registered) - delay_ps(previous), PERIOD_PS);
      #(PERIOD_PS / 2);
      out = 0;
      outb = 1;
    end
  end

  // Count changed bits in a loop, because $countones of Icarus 13 miscounts (12 for one bit)
  function automatic int changed_bits(logic [5:0] old_code, logic [5:0] new_code);
    int count;
    count = 0;
    for (int bit_index = 0; bit_index < 6; bit_index++) if (old_code[bit_index] != new_code[bit_index]) count++;
    return count;
  endfunction

  // Check that the code input moves by one Gray step at a time
  logic [5:0] last_code;
  always @(code) begin
    if (armed && changed_bits(last_code, code) > 1) begin
      $error("%s interpolator: code input changed from %b to %b at %.1f ps, more than one Gray step",
             EDGE ? "edge" : "data", last_code, code, $realtime);
    end
    last_code = code;
  end

endmodule
