// Ring held at the 0.35 V tap from power-up, counted over fixed windows.
`timescale 1ps/1fs

module start_tb;
  parameter PARAMETER_FILE = "model_hand_tt.params";
  parameter real FAST_UNTIL = 0.0;   // ps, bias_fast high from time 0 until then

  localparam real SPAN = 50000.0;   // ps

  real vdd = 0.7, temp_c = 25.0, vctrl, vint;
  logic ref_clk = 1'b0;
  logic clk_out, below, above;
  logic [3:0] band = 4'd1;
  logic [4:0] trim = 5'd16;
  logic cp_en = 1'b0, force_up = 1'b0, preset_en = 1'b1, vctrl_en = 1'b1, rst_n = 1'b0;
  logic [2:0] sel = 3'd2;
  logic [2:0] p = 3'd4;
  logic [1:0] s = 2'd3;
  logic [3:0] pcnt;
  logic bias_fast = FAST_UNTIL > 0.0;

  pll_core #(.PARAMS(PARAMETER_FILE)) dut (.*);

  initial if (FAST_UNTIL > 0.0) #(FAST_UNTIL) bias_fast = 1'b0;

  int edges = 0;
  always @(posedge clk_out) edges++;

  task automatic count_from(input real from);
    int first;
    #(from - $realtime);
    first = edges;
    #(SPAN);
    $display("start: window %0.0f ps frequency %0.6e", from, (edges - first) / SPAN * 1e12);
  endtask

  initial begin
    count_from(50000.0);
    count_from(300000.0);
    count_from(600000.0);
    count_from(3000000.0);
    $finish;
  end
endmodule
