// PRBS7 generator and checker
module prbs7 (
  input  logic        logic_clock,
  input  logic        logic_reset_n,
  input  logic [19:0] received,
  input  logic        clear_count,
  output logic [19:0] pattern,
  output logic [4:0]  word_errors,
  output logic [15:0] error_count
);

  // Generator, x^7 + x^6 + 1, bit 0 first
  logic [6:0]  state;
  logic [26:0] sequence_bits;

  assign sequence_bits[6:0] = state;

  for (genvar k = 7; k < 27; k++) begin : generator
    assign sequence_bits[k] = sequence_bits[k - 7] ^ sequence_bits[k - 6];
  end

  assign pattern = sequence_bits[26:7];

  always_ff @(posedge logic_clock or negedge logic_reset_n) begin
    if (!logic_reset_n)
      state <= 7'h7f;
    else
      state <= sequence_bits[26:20];
  end

  // Self-synchronising checker
  // Each bit is predicted from the seven received before it. An all-zero word passes that
  // prediction, so it is counted as twenty errors.
  logic [6:0]  history;
  logic [26:0] stream;
  logic [19:0] mismatch;
  logic [4:0]  mismatch_count;

  assign stream = {received, history};

  always_comb begin
    mismatch_count = '0;
    for (int k = 0; k < 20; k++) begin
      mismatch[k]    = stream[k + 7] ^ stream[k] ^ stream[k + 1];
      mismatch_count = mismatch_count + 5'(mismatch[k]);
    end
  end

  assign word_errors = (received == '0) ? 5'd20 : mismatch_count;

  always_ff @(posedge logic_clock or negedge logic_reset_n) begin
    if (!logic_reset_n) begin
      history     <= '0;
      error_count <= '0;
    end else begin
      history <= received[19:13];
      if (clear_count)
        error_count <= '0;
      else if (error_count > 16'hffff - 16'(word_errors))
        error_count <= 16'hffff;
      else
        error_count <= error_count + 16'(word_errors);
    end
  end

endmodule
