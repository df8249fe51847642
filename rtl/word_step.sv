// 2:1 word step
module word_step (
  input  logic        word_clock,
  input  logic        word_reset_n,
  input  logic        logic_clock,
  input  logic        logic_reset_n,
  input  logic [9:0]  word_data,
  input  logic [9:0]  word_edge,
  output logic [19:0] logic_pair_data,
  output logic [19:0] logic_pair_edge
);

  logic [9:0]  word_first_data;
  logic [9:0]  word_first_edge;
  logic [19:0] word_pair_data;
  logic [19:0] word_pair_edge;

  // The deserialiser's words are stable at the falling edge of word_clock. The pair is loaded while
  // logic_clock is low, 2.5 ns before the next rising edge of logic_clock.
  always_ff @(negedge word_clock or negedge word_reset_n) begin
    if (!word_reset_n) begin
      word_first_data <= '0;
      word_first_edge <= '0;
      word_pair_data  <= '0;
      word_pair_edge  <= '0;
    end else if (logic_clock) begin
      word_first_data <= word_data;
      word_first_edge <= word_edge;
    end else begin
      word_pair_data <= {word_data, word_first_data};
      word_pair_edge <= {word_edge, word_first_edge};
    end
  end

  // Register the pair on the logic clock before any logic reads it
  // Those 2.5 ns leave room for a register and nothing else, so the votes and the checker start from here.
  always_ff @(posedge logic_clock or negedge logic_reset_n) begin
    if (!logic_reset_n) begin
      logic_pair_data <= '0;
      logic_pair_edge <= '0;
    end else begin
      logic_pair_data <= word_pair_data;
      logic_pair_edge <= word_pair_edge;
    end
  end

endmodule
