// Model from the preset with a phase error, then a step of N, printing every ref and fb edge.
`timescale 1ps/1fs

module step_tb;
  parameter PARAMETER_FILE = "model_tt.params";
  parameter int BAND = 1;
  parameter int TRIM = 16;
  parameter int SEL = 2;
  parameter int P = 4;
  parameter int S_BEFORE = 2;
  parameter int S_AFTER = 3;
  parameter real TEMP = 25.0;
  parameter real VDD = 0.7;
  parameter real RELEASE = 40000.0;     // ps, rst_n rises
  parameter real OPEN = 40000.0;        // ps, preset opened and pump enabled
  parameter real REF_START = 0.0;       // ps, first reference edge; none when zero
  parameter real STEP_AT = 0.0;         // ps, s changes to S_AFTER; never when zero
  parameter real STOP = 60000.0;        // ps

  localparam real TREF = 4000.0;  // ps

  real vdd, temp_c, vctrl, vint;
  logic ref_clk = 1'b0;
  logic clk_out, below, above;
  logic [3:0] band = BAND[3:0];
  logic [4:0] trim = TRIM[4:0];
  logic cp_en = 1'b0, force_up = 1'b0, preset_en = 1'b1, vctrl_en = 1'b1, rst_n = 1'b0;
  logic [2:0] sel = SEL[2:0];
  logic [2:0] p = P[2:0];
  logic [1:0] s = S_BEFORE[1:0];
  logic [3:0] pcnt;
  logic bias_fast = 1'b1;  // the transistor decks start with the ring's bias settled

  pll_core #(.PARAMS(PARAMETER_FILE)) dut (.*);

  // REFERENCE

  initial begin
    vdd = VDD;
    temp_c = TEMP;
    if (REF_START > 0.0) begin
      #(REF_START);
      forever begin
        ref_clk = 1'b1;
        #(TREF / 2.0) ref_clk = 1'b0;
        #(TREF / 2.0);
      end
    end
  end

  // EDGES

  always @(posedge ref_clk) $display("ref %0.4f", $realtime);
  always @(posedge dut.fb) $display("fb %0.4f", $realtime);

  // SEQUENCE

  initial #(RELEASE) rst_n = 1'b1;

  initial begin
    #(OPEN);
    preset_en = 1'b0;
    vctrl_en = 1'b0;
    cp_en = 1'b1;
  end

  initial if (STEP_AT > 0.0) #(STEP_AT) s = S_AFTER[1:0];

  initial begin
    #(STOP);
    $display("vctrl %0.6f vint %0.6f", vctrl, vint);
    $display("step: done");
    $finish;
  end
endmodule
