// Gain calibration alone, fed a count step that the command line sets.
`timescale 1ps/1ps

module trim_tb;

  localparam real T_REF = 4000.0;
  localparam int  BASE = 4;   // prescaler edges a cycle with the pump off

  int  difference = 0, p = 4;
  logic       clk = 1'b0, rst_n = 1'b0, run = 1'b0;
  logic [2:0] p_value;
  logic [3:0] step;
  logic [2:0] sel;
  logic       vctrl_en, cp_en, force_up, saturated, done, fail;
  logic [4:0] code;
  logic [10:0] gain_count;

  pll_trim u_trim (
    .clk        (clk),
    .rst_n      (rst_n),
    .run        (run),
    .p_value    (p_value),
    .tap        (3'd2),
    .step       (step),
    .sel        (sel),
    .vctrl_en   (vctrl_en),
    .cp_en      (cp_en),
    .force_up   (force_up),
    .code       (code),
    .gain_count (gain_count),
    .saturated  (saturated),
    .done       (done),
    .fail       (fail)
  );

  always #(T_REF / 2.0) clk = ~clk;

  // STEP SOURCE
  // With force_up high the edges run DIFFERENCE/128 a cycle faster, spread evenly, so any 128 cycles hold
  // DIFFERENCE more edges within one. A negative difference runs slower.
  int forced = 0;

  always @(posedge clk) begin
    forced <= force_up ? forced + 1 : 0;
    step   <= 4'(BASE + (force_up ? ((forced + 1) * difference) / 128 - (forced * difference) / 128 : 0));
  end

  initial begin
    if (!$value$plusargs("difference=%d", difference) || !$value$plusargs("p=%d", p))
      $fatal(1, "trim_tb: +difference=COUNTS and +p=P are required");
    p_value = 3'(p);
    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    run = 1'b1;
    repeat (600) begin
      @(posedge clk);
      if (done || fail)
        break;
    end
    $display("trim: done %0d fail %0d code %0d saturated %0d gain %0d", done, fail, code, saturated, gain_count);
    $finish;
  end

endmodule
