// Closed loop around the model at fixed codes, settling from the 0.35 V preset.
`timescale 1ps/1fs

module smoke_tb;
  parameter PARAMETER_FILE = "model_hand_tt.params";
  parameter int BAND = 1;
  parameter int P = 4;
  parameter int S = 3;
  parameter real TEMP = 25.0;
  parameter real VDD = 0.7;

  localparam real TREF = 4000.0;  // ps
  localparam int CYCLES = 400;
  localparam int JUDGED = 64;
  localparam real TOLERANCE = 60.0;  // ps

  real vdd, temp_c, vctrl, vint;
  logic ref_clk = 1'b0;
  logic clk_out, below, above;
  logic [3:0] band = BAND[3:0];
  logic [4:0] trim = 5'd16;
  logic cp_en = 1'b0, force_up = 1'b0, preset_en = 1'b1, vctrl_en = 1'b1, rst_n = 1'b0;
  logic [2:0] sel = 3'd2;
  logic [2:0] p = P[2:0];
  logic [1:0] s = S[1:0];
  logic [3:0] pcnt;
  logic bias_fast = 1'b1;  // the transistor decks start with the ring's bias settled

  pll_core #(.PARAMS(PARAMETER_FILE)) dut (.*);

  // REFERENCE

  initial begin
    vdd = VDD;
    temp_c = TEMP;
    forever begin
      #(TREF / 2.0) ref_clk = 1'b1;
      #(TREF / 2.0) ref_clk = 1'b0;
    end
  end

  // PHASE ERROR PER CYCLE
  // fb minus ref, taken at each fb edge against the nearest reference edge

  real ref_time, error, worst, errors [$];
  int fb_edges = 0, ring_edges = 0, counted [$];

  always @(posedge ref_clk) ref_time = $realtime;
  always @(posedge clk_out) ring_edges++;
  always @(posedge dut.fb) begin
    error = $realtime - ref_time;
    if (error > TREF / 2.0) error -= TREF;
    errors.push_back(error);
    counted.push_back(ring_edges);
    ring_edges = 0;
    fb_edges++;
  end

  // SEQUENCE

  initial begin
    #(20 * TREF + 500.0);
    preset_en = 1'b0;
    vctrl_en = 1'b0;
    cp_en = 1'b1;
    rst_n = 1'b1;
    #(CYCLES * TREF);

    worst = 0.0;
    for (int i = errors.size() - JUDGED; i < errors.size(); i++) begin
      if ((errors[i] < 0 ? -errors[i] : errors[i]) > worst) worst = errors[i] < 0 ? -errors[i] : errors[i];
      if (counted[i] != 4 * P + S) $fatal(1, "smoke: fb cycle %0d holds %0d ring cycles", i, counted[i]);
    end
    $display("smoke: fb edges %0d, worst error over the last %0d %0.2f ps, last %0.2f ps, vctrl %0.4f V, vint %0.4f V",
             fb_edges, JUDGED, worst, errors[errors.size() - 1], vctrl, vint);
    if (fb_edges < CYCLES - 10) $fatal(1, "smoke: only %0d fb edges", fb_edges);
    if (worst > TOLERANCE) $fatal(1, "smoke: not locked");
    if (below || above) $fatal(1, "smoke: vint left the window");
    $display("smoke: PASS");
    $finish;
  end
endmodule
