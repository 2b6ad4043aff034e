// Lock detector on the prescaler count alone.
module pll_lock_detect #(
  parameter int WINDOW = 32,   // reference cycles per window
  parameter int RUNS   = 4     // good windows needed to gain lock
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic [2:0] p_value,
  input  logic [3:0] step,
  output logic       locked
);

  logic held;   // lock as registered, dropped combinationally with run so a restart never reads locked

  logic        [4:0] cycle;
  logic        [8:0] total;
  logic        [8:0] total_next;
  logic        [2:0] good_runs;
  logic signed [7:0] phase;      // running sum of (count - P), in prescaler edges
  logic signed [7:0] phase_next;
  logic signed [8:0] phase_wide;
  logic signed [9:0] window_error;
  logic              window_end, window_good;

  // RUNNING SUM
  assign phase_wide = 9'(phase) + $signed({5'd0, step}) - $signed({6'd0, p_value});

  always_comb begin
    if (phase_wide > 9'sd127)
      phase_next = 8'sd127;
    else if (phase_wide < -9'sd127)
      phase_next = -8'sd127;
    else
      phase_next = phase_wide[7:0];
  end

  // WINDOW COUNT
  assign total_next   = total + {5'd0, step};
  assign window_end   = cycle == 5'(WINDOW - 1);
  assign window_error = $signed({1'b0, total_next}) - $signed(10'(WINDOW) * {7'd0, p_value});
  assign window_good  = window_error >= -10'sd1 && window_error <= 10'sd1;

  // ACQUIRE AND TRACK
  // A restart clears the sum and the window together, so a run never starts on a partial window.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle     <= '0;
      total     <= '0;
      phase     <= '0;
      good_runs <= '0;
      held      <= 1'b0;
    end else if (!run) begin
      cycle     <= '0;
      total     <= '0;
      phase     <= '0;
      good_runs <= '0;
      held      <= 1'b0;
    end else if (!held) begin
      if (phase_next > 8'sd1 || phase_next < -8'sd1 || (window_end && !window_good)) begin
        cycle     <= '0;
        total     <= '0;
        phase     <= '0;
        good_runs <= '0;
      end else if (window_end) begin
        cycle <= '0;
        total <= '0;
        phase <= phase_next;
        if (good_runs == 3'(RUNS - 1)) begin
          good_runs <= '0;
          held      <= 1'b1;
        end else begin
          good_runs <= good_runs + 3'd1;
        end
      end else begin
        cycle <= cycle + 5'd1;
        total <= total_next;
        phase <= phase_next;
      end
    end else begin
      // Once locked the sum is never cleared, so a slow slip still shows.
      if (phase_next > 8'sd2 || phase_next < -8'sd2 || (window_end && !window_good)) begin
        cycle  <= '0;
        total  <= '0;
        phase  <= '0;
        held   <= 1'b0;
      end else begin
        cycle <= window_end ? 5'd0 : cycle + 5'd1;
        total <= window_end ? 9'd0 : total_next;
        phase <= phase_next;
      end
    end
  end

  assign locked = held & run;

endmodule
