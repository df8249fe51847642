// Far end

`timescale 1ps / 1fs

module far_end #(
  parameter logic [6:0] SEED = 7'h5B
) (
  input  int   pattern,
  input  real  ppm,
  input  real  start_ps,
  input  real  stop_ps,
  output int   line_count,
  output int   line_symbol,
  output real  line_launch_ps,
  output logic line_bit
);
  import model_parameters::*;

  logic [6:0] state;
  real next_launch;
  logic feedback;

  // Delay the later launches
  // The launch already waited for keeps its instant, so the benches call this only while the line is idle.
  task automatic delay_launches(real delay_ps);
    next_launch = next_launch + delay_ps;
  endtask

  initial begin
    line_count = 0;
    line_symbol = 0;
    line_launch_ps = 0.0;
    line_bit = 0;
    state = SEED;
    load();
    next_launch = launch_ps;

    // Launch one symbol a far-end UI, idle outside start to stop
    forever begin
      #(next_launch - $realtime);
      if (pattern == PATTERN_IDLE || $realtime < start_ps || $realtime >= stop_ps) begin
        line_symbol = 0;
      end else begin
        if (pattern == PATTERN_PRBS7) begin
          feedback = state[6] ^ state[5];
          state = {state[5:0], feedback};
          line_bit = feedback;
        end else begin
          line_bit = !line_bit;
        end
        line_symbol = line_bit ? 1 : -1;
      end
      line_launch_ps = next_launch;
      line_count = line_count + 1;
      next_launch = next_launch + UI_PS / (1.0 + ppm * 1e-6);
    end
  end

endmodule
