// h1 threshold search
module h1_search #(
  parameter int SETTLE_CYCLES = 8
) (
  input  logic              logic_clock,
  input  logic              logic_reset_n,
  input  logic              start,
  input  logic [7:0]        dwell_cycles,
  input  logic              errors,
  input  logic signed [5:0] even_plus,
  input  logic signed [5:0] even_minus,
  input  logic signed [5:0] odd_plus,
  input  logic signed [5:0] odd_minus,
  output logic              busy,
  output logic              done,
  output logic              fault,
  output logic              unbounded,
  output logic              upper_reach,
  output logic              lower_reach,
  output logic signed [5:0] h1,
  output logic signed [5:0] upper,
  output logic signed [5:0] lower
);

  logic       downward;
  logic       settling;
  logic [7:0] cycle_count;

  // Next code outward, and whether it or any slicer's trim would leave -31 to 31
  logic signed [6:0] next_h1;
  logic              next_out_of_reach;

  function automatic logic reach(input logic signed [5:0] offset, input logic signed [6:0] shift);
    logic signed [7:0] value;
    value = 8'(offset) + 8'(shift);
    return (value > 8'sd31) || (value < -8'sd31);
  endfunction

  assign next_h1 = downward ? 7'(h1) - 7'sd1 : 7'(h1) + 7'sd1;
  // The h1 code itself ends at +-31, so that a side never steps to a code that the 6-bit register wraps
  assign next_out_of_reach = (next_h1 > 7'sd31) || (next_h1 < -7'sd31) ||
                             reach(even_plus, next_h1) || reach(odd_plus, next_h1) ||
                             reach(even_minus, -next_h1) || reach(odd_minus, -next_h1);

  always_ff @(posedge logic_clock or negedge logic_reset_n) begin
    if (!logic_reset_n) begin
      busy        <= 1'b0;
      done        <= 1'b0;
      fault       <= 1'b0;
      unbounded   <= 1'b0;
      upper_reach <= 1'b0;
      lower_reach <= 1'b0;
      h1          <= '0;
      upper       <= '0;
      lower       <= '0;
      downward    <= 1'b0;
      settling    <= 1'b1;
      cycle_count <= '0;
    end else if (start) begin
      busy        <= 1'b1;
      done        <= 1'b0;
      fault       <= 1'b0;
      unbounded   <= 1'b0;
      upper_reach <= 1'b0;
      lower_reach <= 1'b0;
      h1          <= '0;
      upper       <= '0;
      lower       <= '0;
      downward    <= 1'b0;
      settling    <= 1'b1;
      cycle_count <= '0;
    end else if (busy) begin
      if (settling) begin
        // Let the checker see only bits sliced at this code
        if (cycle_count == 8'(SETTLE_CYCLES - 1)) begin
          settling    <= 1'b0;
          cycle_count <= '0;
        end else begin
          cycle_count <= cycle_count + 8'd1;
        end
      end else if ((cycle_count != dwell_cycles - 8'd1) && !errors) begin
        // A code with errors ends its dwell on the first word in error: at a code past the eye's edge most
        // decisions are wrong, and a whole dwell of them walked the CDR off the data at ff
        cycle_count <= cycle_count + 8'd1;
      end else begin
        cycle_count <= '0;
        settling    <= 1'b1;
        if (!errors && !next_out_of_reach) begin
          // Step outward from a clean code
          h1 <= 6'(next_h1);
        end else begin
          // Mark the side at this code: the first code with errors, or the last code within reach, and flag
          // a side that ended on the DAC's reach
          if (!downward) begin
            upper       <= h1;
            upper_reach <= !errors;
            downward    <= 1'b1;
            h1          <= -6'sd1;
            if (errors && (h1 == 6'sd0)) begin
              fault <= 1'b1;
              busy  <= 1'b0;
              done  <= 1'b1;
              h1    <= '0;
            end
          end else begin
            lower       <= h1;
            lower_reach <= !errors;
            h1          <= 6'((7'(upper) + 7'(h1)) >>> 1);
            // neither side saw errors, so the middle says nothing about h1
            unbounded   <= upper_reach && !errors;
            busy        <= 1'b0;
            done        <= 1'b1;
          end
        end
      end
    end
  end

endmodule
