// Offset calibration
module offset_calibration #(
  parameter int SETTLE_CYCLES = 5,
  parameter int WATCH_PARK = 8
) (
  input  logic              logic_clock,
  input  logic              logic_reset_n,
  input  logic              start,
  input  logic [7:0]        vote_cycles,
  input  logic [19:0]       logic_pair_data,
  input  logic [19:0]       logic_pair_edge,
  output logic              busy,
  output logic              done,
  output logic              force_value,
  output logic              parked,
  output logic [5:0]        fault,
  output logic [7:0]        repeats,
  output logic signed [5:0] even_plus,
  output logic signed [5:0] even_minus,
  output logic signed [5:0] odd_plus,
  output logic signed [5:0] odd_minus,
  output logic signed [5:0] even_edge,
  output logic signed [5:0] odd_edge
);

  // Slicer groups, searched in this order
  localparam logic [1:0] GROUP_EDGE  = 2'd0;
  localparam logic [1:0] GROUP_PLUS  = 2'd1;
  localparam logic [1:0] GROUP_MINUS = 2'd2;

  logic [1:0]  group;
  logic [2:0]  bit_index;
  logic [5:0]  even_result;
  logic [5:0]  odd_result;
  logic [5:0]  even_trial;
  logic [5:0]  odd_trial;
  logic [7:0]  cycle_count;
  logic        voting;
  logic [11:0] even_ones;
  logic [11:0] odd_ones;
  logic [11:0] sample_count;
  logic        disturbed;
  logic [9:0]  watch_last;
  logic        watch_valid;
  logic        comparing;
  logic [11:0] even_kept_ones;
  logic [11:0] odd_kept_ones;

  // Offset binary u = value + 32, so the trial value is u - 32
  function automatic logic signed [5:0] trim(input logic [5:0] offset_binary);
    logic signed [6:0] value;
    value = $signed({1'b0, offset_binary}) - 7'sd32;
    if (value < -7'sd31)
      value = -7'sd31;
    return 6'(value);
  endfunction

  // The last step tries the code above the search's result
  assign even_trial = comparing ? ((even_result == 6'd63) ? even_result : even_result + 6'd1)
                                : (even_result | (6'd1 << bit_index));
  assign odd_trial  = comparing ? ((odd_result == 6'd63) ? odd_result : odd_result + 6'd1)
                                : (odd_result | (6'd1 << bit_index));

  // Samples of the searched slicers and of the watch
  // Word bits with odd index come from the even slicers, those with even index from the odd slicers.
  logic [9:0] even_samples;
  logic [9:0] odd_samples;
  logic [9:0] watch_samples;
  logic [3:0] even_count;
  logic [3:0] odd_count;
  logic       watch_toggled;

  always_comb begin
    for (int k = 0; k < 10; k++) begin
      even_samples[k] = (group == GROUP_EDGE) ? logic_pair_edge[2 * k + 1] : logic_pair_data[2 * k + 1];
      odd_samples[k]  = (group == GROUP_EDGE) ? logic_pair_edge[2 * k]     : logic_pair_data[2 * k];
      // the parked even edge slicer, or both parked +h1 slicers while the edge slicers are searched
      watch_samples[k] = (group == GROUP_EDGE) ? logic_pair_data[k] : logic_pair_edge[2 * k + 1];
    end
    even_count = '0;
    odd_count  = '0;
    for (int k = 0; k < 10; k++) begin
      even_count = even_count + 4'(even_samples[k]);
      odd_count  = odd_count + 4'(odd_samples[k]);
    end
  end

  // Compare each watch sample with the previous one of the same slicer
  always_comb begin
    watch_toggled = 1'b0;
    if (group == GROUP_EDGE) begin
      for (int k = 2; k < 10; k++)
        watch_toggled = watch_toggled | (watch_samples[k] ^ watch_samples[k - 2]);
      watch_toggled = watch_toggled | (watch_valid & ((watch_samples[0] ^ watch_last[8]) | (watch_samples[1] ^ watch_last[9])));
    end else begin
      for (int k = 1; k < 10; k++)
        watch_toggled = watch_toggled | (watch_samples[k] ^ watch_samples[k - 1]);
      watch_toggled = watch_toggled | (watch_valid & (watch_samples[0] ^ watch_last[9]));
    end
  end

  // Step end and its decisions
  logic       step_end;
  logic       step_disturbed;
  logic       even_keep;
  logic       odd_keep;
  logic [5:0] even_final;
  logic [5:0] odd_final;
  logic       even_full;
  logic       odd_full;
  logic [11:0] samples_voted;
  logic [11:0] even_step_ones;
  logic [11:0] odd_step_ones;
  logic       even_next_nearer;
  logic       odd_next_nearer;
  logic [5:0] even_chosen;
  logic [5:0] odd_chosen;

  // Distance of a vote's ones from half its samples, in half samples
  function automatic logic [12:0] from_half(input logic [11:0] ones, input logic [11:0] samples);
    logic [12:0] twice;
    twice = {ones, 1'b0};
    return (twice > 13'(samples)) ? twice - 13'(samples) : 13'(samples) - twice;
  endfunction

  assign step_end       = busy && voting && (cycle_count == vote_cycles - 8'd1);
  assign step_disturbed = disturbed || watch_toggled;
  // keep the trial bit while the slicer still decides 1 at zero input
  assign even_keep      = 13'(even_ones + 12'(even_count)) * 2 > 13'(sample_count + 12'd10);
  assign odd_keep       = 13'(odd_ones + 12'(odd_count)) * 2 > 13'(sample_count + 12'd10);
  assign even_final     = even_keep ? even_trial : even_result;
  assign odd_final      = odd_keep ? odd_trial : odd_result;
  // every step gave the same decision, so the trip point lies beyond the DAC's reach
  assign even_full      = (even_result == 6'd63) || (even_result == 6'd0);
  assign odd_full       = (odd_result == 6'd63) || (odd_result == 6'd0);

  // Keep the code above the result where its share of ones lies nearer one half
  // A search that reached either end keeps its result, and a tie keeps the result too.
  assign samples_voted    = sample_count + 12'd10;
  assign even_step_ones   = even_ones + 12'(even_count);
  assign odd_step_ones    = odd_ones + 12'(odd_count);
  assign even_next_nearer = !even_full && (from_half(even_step_ones, samples_voted)
                                           < from_half(even_kept_ones, samples_voted));
  assign odd_next_nearer  = !odd_full && (from_half(odd_step_ones, samples_voted)
                                          < from_half(odd_kept_ones, samples_voted));
  assign even_chosen      = even_next_nearer ? even_trial : even_result;
  assign odd_chosen       = odd_next_nearer ? odd_trial : odd_result;
  assign force_value    = (group != GROUP_MINUS);
  assign parked         = busy && (group != GROUP_EDGE);

  // Search sequence
  always_ff @(posedge logic_clock or negedge logic_reset_n) begin
    if (!logic_reset_n) begin
      busy         <= 1'b0;
      done         <= 1'b0;
      group        <= GROUP_EDGE;
      bit_index    <= 3'd5;
      even_result  <= '0;
      odd_result   <= '0;
      cycle_count  <= '0;
      voting       <= 1'b0;
      even_ones    <= '0;
      odd_ones     <= '0;
      sample_count <= '0;
      disturbed    <= 1'b0;
      watch_last   <= '0;
      watch_valid  <= 1'b0;
      comparing    <= 1'b0;
      even_kept_ones <= '0;
      odd_kept_ones  <= '0;
      fault        <= '0;
      repeats      <= '0;
      even_plus    <= '0;
      even_minus   <= '0;
      odd_plus     <= '0;
      odd_minus    <= '0;
      even_edge    <= '0;
      odd_edge     <= '0;
    end else if (start) begin
      busy         <= 1'b1;
      done         <= 1'b0;
      group        <= GROUP_EDGE;
      bit_index    <= 3'd5;
      even_result  <= '0;
      odd_result   <= '0;
      cycle_count  <= '0;
      voting       <= 1'b0;
      even_ones    <= '0;
      odd_ones     <= '0;
      sample_count <= '0;
      disturbed    <= 1'b0;
      watch_valid  <= 1'b0;
      comparing    <= 1'b0;
      even_kept_ones <= '0;
      odd_kept_ones  <= '0;
      fault        <= '0;
      repeats      <= '0;
      even_plus    <= 6'(WATCH_PARK);
      odd_plus     <= 6'(WATCH_PARK);
      even_minus   <= '0;
      odd_minus    <= '0;
      even_edge    <= '0;
      odd_edge     <= '0;
    end else if (busy) begin
      // Apply the trial codes of the searched pair
      case (group)
        GROUP_EDGE: begin
          even_edge <= trim(even_trial);
          odd_edge  <= trim(odd_trial);
        end
        GROUP_PLUS: begin
          even_plus <= trim(even_trial);
          odd_plus  <= trim(odd_trial);
        end
        default: begin
          even_minus <= trim(even_trial);
          odd_minus  <= trim(odd_trial);
        end
      endcase

      // Let the codes reach the words, then vote
      if (!voting) begin
        if (cycle_count == 8'(SETTLE_CYCLES - 1)) begin
          cycle_count <= '0;
          voting      <= 1'b1;
          watch_valid <= 1'b0;
        end else begin
          cycle_count <= cycle_count + 8'd1;
        end
      end else if (!step_end) begin
        even_ones    <= even_ones + 12'(even_count);
        odd_ones     <= odd_ones + 12'(odd_count);
        sample_count <= sample_count + 12'd10;
        watch_last   <= watch_samples;
        watch_valid  <= 1'b1;
        disturbed    <= step_disturbed;
        cycle_count  <= cycle_count + 8'd1;
      end else begin
        cycle_count  <= '0;
        voting       <= 1'b0;
        even_ones    <= '0;
        odd_ones     <= '0;
        sample_count <= '0;
        disturbed    <= 1'b0;

        if (step_disturbed) begin
          // Repeat a step that the watch saw disturbed
          repeats <= (repeats == 8'hff) ? repeats : repeats + 8'd1;
        end else if (!comparing) begin
          // Step to the next bit, and after the last one to the code above the result
          even_result <= even_final;
          odd_result  <= odd_final;
          if (even_keep)
            even_kept_ones <= even_step_ones;
          if (odd_keep)
            odd_kept_ones <= odd_step_ones;
          if (bit_index != 3'd0)
            bit_index <= bit_index - 3'd1;
          else
            comparing <= 1'b1;
        end else begin
          // Close the group
          even_result    <= '0;
          odd_result     <= '0;
          even_kept_ones <= '0;
          odd_kept_ones  <= '0;
          comparing      <= 1'b0;
          bit_index      <= 3'd5;
          group          <= group + 2'd1;
          case (group)
            GROUP_EDGE: begin
              even_edge <= trim(even_chosen);
              odd_edge  <= trim(odd_chosen);
              fault[4]  <= even_full;
              fault[5]  <= odd_full;
              even_plus <= '0;
              odd_plus  <= '0;
            end
            GROUP_PLUS: begin
              even_plus <= trim(even_chosen);
              odd_plus  <= trim(odd_chosen);
              fault[0]  <= even_full;
              fault[2]  <= odd_full;
            end
            default: begin
              even_minus <= trim(even_chosen);
              odd_minus  <= trim(odd_chosen);
              fault[1]   <= even_full;
              fault[3]   <= odd_full;
              group      <= GROUP_EDGE;
              busy       <= 1'b0;
              done       <= 1'b1;
            end
          endcase
        end
      end
    end
  end

`ifndef SYNTHESIS
  // Simulation checks
  always @(posedge logic_clock) begin
    if (logic_reset_n) begin
      assert (even_plus != -6'sd32 && even_minus != -6'sd32 && odd_plus != -6'sd32 &&
              odd_minus != -6'sd32 && even_edge != -6'sd32 && odd_edge != -6'sd32)
        else $error("offset_calibration: trim value outside -31 to 31");
    end
  end
`endif

endmodule
