// Synchronisers for the divider's Gray count and the window comparators.
module pll_sync (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] pcnt,        // Gray, asynchronous to clk
  input  logic       below_in,
  input  logic       above_in,
  output logic [3:0] step,        // prescaler edges in the last reference cycle
  output logic       below,
  output logic       above
);

  logic [3:0] gray_meta, gray_sync;
  logic [1:0] level_meta, level_sync;
  logic [3:0] count, count_last;
  logic [1:0] fill;               // cycles since reset, until the pipeline holds real counts

  // TWO-STAGE SYNCHRONISERS
  // Only one bit of a Gray word is in flight at an edge, so a late sample is off by one step at most.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta  <= '0;
      gray_sync  <= '0;
      level_meta <= '0;
      level_sync <= '0;
    end else begin
      gray_meta  <= pcnt;
      gray_sync  <= gray_meta;
      level_meta <= {above_in, below_in};
      level_sync <= level_meta;
    end
  end

  // GRAY TO BINARY
  assign count = gray_sync ^ (gray_sync >> 1) ^ (gray_sync >> 2) ^ (gray_sync >> 3);

  // EDGES PER CYCLE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count_last <= '0;
      fill       <= '0;
      step       <= '0;
    end else begin
      count_last <= count;
      if (fill != 2'd3)
        fill <= fill + 2'd1;
      step <= (fill == 2'd3) ? count - count_last : 4'd0;
    end
  end

  assign below = level_sync[0];
  assign above = level_sync[1];

endmodule
