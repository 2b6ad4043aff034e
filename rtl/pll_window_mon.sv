// Live and sticky copies of the control-voltage window comparators.
module pll_window_mon (
  input  logic clk,
  input  logic rst_n,
  input  logic below_in,       // already synchronised
  input  logic above_in,
  input  logic loop_close,     // clears both sticky copies
  input  logic clear_below,    // software write-1-to-clear
  input  logic clear_above,
  output logic below,
  output logic above,
  output logic below_sticky,
  output logic above_sticky
);

  assign below = below_in;
  assign above = above_in;

  // STICKY COPIES
  // A level that is still present wins over a clear, so the flag comes straight back.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      below_sticky <= 1'b0;
      above_sticky <= 1'b0;
    end else begin
      below_sticky <= below_in | (below_sticky & ~(loop_close | clear_below));
      above_sticky <= above_in | (above_sticky & ~(loop_close | clear_above));
    end
  end

endmodule
