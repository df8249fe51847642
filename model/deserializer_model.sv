// Deserializer, four 1:5 streams

`timescale 1ps / 1fs

module deserializer_model #(
  parameter real THETA_LATE_PS = 230.0,
  parameter real THETAB_LATE_PS = 170.0
) (
  input  logic       even_data,
  input  logic       odd_data,
  input  logic       even_edge,
  input  logic       odd_edge,
  input  logic       theta,
  input  logic       thetab,
  input  logic       word_clock,
  output logic [9:0] word_data,
  output logic [9:0] word_edge
);

  logic theta_late;
  logic thetab_late;
  logic [4:0] even_data_stage = '0;
  logic [4:0] odd_data_stage = '0;
  logic [4:0] even_edge_stage = '0;
  logic [4:0] odd_edge_stage = '0;
  logic odd_data_half = 0;
  logic odd_edge_half = 0;

  initial begin
    word_data = '0;
    word_edge = '0;
  end

  // Delay theta and thetab for the late captures
  assign #(THETA_LATE_PS) theta_late = theta;
  assign #(THETAB_LATE_PS) thetab_late = thetab;

  // Capture even data on theta
  always @(posedge theta) even_data_stage <= {even_data_stage[3:0], even_data};

  // Capture odd data on thetab, shift on late theta
  always @(posedge thetab) odd_data_half <= odd_data;
  always @(posedge theta_late) odd_data_stage <= {odd_data_stage[3:0], odd_data_half};

  // Capture even edges on late theta
  always @(posedge theta_late) even_edge_stage <= {even_edge_stage[3:0], even_edge};

  // Capture odd edges on late thetab, shift on late theta
  always @(posedge thetab_late) odd_edge_half <= odd_edge;
  always @(posedge theta_late) odd_edge_stage <= {odd_edge_stage[3:0], odd_edge_half};

  // Load the words, stage 4 holds the oldest bit
  always @(posedge word_clock) begin
    for (int stage = 0; stage < 5; stage++) begin
      word_data[2 * stage] <= odd_data_stage[4 - stage];
      word_data[2 * stage + 1] <= even_data_stage[4 - stage];
      word_edge[2 * stage] <= odd_edge_stage[4 - stage];
      word_edge[2 * stage + 1] <= even_edge_stage[4 - stage];
    end
  end

endmodule
