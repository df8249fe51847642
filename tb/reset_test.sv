// Reset test of the logic

`timescale 1ps / 1fs

module reset_test;

  localparam real WORD_PERIOD_PS = 5000.0;
  localparam int  CYCLES = 400;

  logic        reset_n;
  logic        word_clock = 1'b0;
  logic [9:0]  word_data = '0;
  logic [9:0]  word_edge = '0;
  logic [4:0]  address = '0;
  logic        write = 1'b0;
  logic [15:0] write_data = '0;

  logic [5:0]  dcode, ecode, epcode, emcode, opcode, omcode, eecode, oecode;
  logic        mute, precharge, force_select, force_value;
  logic        logic_clock;
  logic [19:0] logic_word;
  logic        logic_trained;
  logic [15:0] read_data;

  rx_logic dut (
    .reset_n(reset_n), .word_clock(word_clock), .word_data(word_data), .word_edge(word_edge),
    .dcode(dcode), .ecode(ecode), .epcode(epcode), .emcode(emcode), .opcode(opcode), .omcode(omcode),
    .eecode(eecode), .oecode(oecode), .mute(mute), .precharge(precharge), .force_select(force_select),
    .force_value(force_value),
    .logic_clock(logic_clock), .logic_word(logic_word), .logic_trained(logic_trained),
    .logic_address(address), .logic_write(write), .logic_write_data(write_data), .logic_read_data(read_data));

  // Word clock, high two fifths of the period as the divide-by-five makes it
  always begin
    #(0.6 * WORD_PERIOD_PS) word_clock = 1'b1;
    #(0.4 * WORD_PERIOD_PS) word_clock = 1'b0;
  end

  // Known words from a PRBS7 that change after each rising edge
  logic [6:0] state = 7'h5b;
  always @(posedge word_clock) begin
    for (int bit_index = 0; bit_index < 10; bit_index++) begin
      state = {state[5:0], state[6] ^ state[5]};
      word_data[bit_index] = state[0];
      word_edge[bit_index] = state[1];
    end
  end

  // Count the output bits that are X or Z
  function automatic int unknown_bits();
    logic [151:0] outputs;
    int count;
    outputs = {dcode, ecode, epcode, emcode, opcode, omcode, eecode, oecode, mute, precharge, force_select,
               force_value, logic_clock, logic_word, logic_trained, read_data};
    count = 0;
    for (int index = 0; index < 6 * 8 + 4 + 1 + 20 + 1 + 16; index++)
      if (outputs[index] === 1'bx || outputs[index] === 1'bz)
        count++;
    return count;
  endfunction

  int worst = 0;
  int samples = 0;

  task automatic sample();
    int count;
    count = unknown_bits();
    samples++;
    if (count > worst) begin
      worst = count;
      $display("reset test: %0d unknown output bits at %.1f ns", count, $realtime / 1000.0);
    end
  endtask

  initial begin
    // Assert the reset with the clock running, then release it between edges
    reset_n = 1'b0;
    #(3.3 * WORD_PERIOD_PS);
    sample();
    #(10.0 * WORD_PERIOD_PS);
    sample();
    reset_n = 1'b1;
    $display("reset test: reset released at %.1f ns", $realtime / 1000.0);

    // Read every register address while the logic runs
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      #(WORD_PERIOD_PS);
      address = 5'(cycle);
      #1;
      sample();
    end
    $display("reset test: %0d samples", samples);
    $display("unknown_outputs = %0d", worst);
    $finish;
  end

endmodule
