// Model from a set filter voltage, with the reference edges read from a file, printing every ref and fb edge.
`timescale 1ps/1fs

module edges_tb;
  parameter PARAMETER_FILE = "model_tt.params";
  parameter EDGE_FILE = "";             // reference edges in ps, one a line, rising in time; none when empty
  parameter int BAND = 0;
  parameter int TRIM = 16;
  parameter int P = 4;
  parameter int S = 3;
  parameter real TEMP = 25.0;
  parameter real VDD = 0.7;
  parameter real VSTART = 0.35;         // V, vctrl and vint at the start
  parameter real RELEASE = 20000.0;     // ps, rst_n rises
  parameter real PUMP_ON = 0.0;         // ps, cp_en rises; on from the start when zero
  parameter real STOP = 60000.0;        // ps

  localparam real TREF = 4000.0;  // ps
  localparam int MOST_EDGES = 4096;

  real vdd, temp_c, vctrl, vint;
  logic ref_clk = 1'b0;
  logic clk_out, below, above;
  logic [3:0] band = BAND[3:0];
  logic [4:0] trim = TRIM[4:0];
  logic cp_en = (PUMP_ON <= 0.0);
  logic force_up = 1'b0, preset_en = 1'b0, vctrl_en = 1'b0, rst_n = 1'b0;
  logic [2:0] sel = 3'd2;
  logic [2:0] p = P[2:0];
  logic [1:0] s = S[1:0];
  logic [3:0] pcnt;
  logic bias_fast = 1'b1;

  pll_core #(.PARAMS(PARAMETER_FILE)) dut (.*);

  // STATE
  // The transistor decks start with the filter, the bias and the ring's converter at their operating point, so
  // the filter is set once the model has read its parameters, and the ring's start transient is dropped.

  initial begin
    vdd = VDD;
    temp_c = TEMP;
    #1;
    dut.advance();
    dut.vc = VSTART;
    dut.vi = VSTART;
    dut.vctrl = VSTART;
    dut.vint = VSTART;
    dut.start_missing = 0.0;
  end

  // REFERENCE

  real edges [0:MOST_EDGES-1];
  int count = 0;

  initial begin
    int fd, code;
    real value, fall;
    if (EDGE_FILE != "") begin
      fd = $fopen(EDGE_FILE, "r");
      if (fd == 0) $fatal(1, "edges_tb: cannot open %s", EDGE_FILE);
      while (!$feof(fd)) begin
        code = $fscanf(fd, "%f\n", value);
        if (code != 1) $fatal(1, "edges_tb: %s line %0d is not a number", EDGE_FILE, count + 1);
        if (count == MOST_EDGES) $fatal(1, "edges_tb: %s holds more than %0d edges", EDGE_FILE, MOST_EDGES);
        if (value <= 2.0 || (count > 0 && value <= edges[count-1]))
          $fatal(1, "edges_tb: %s line %0d does not rise in time after 2 ps", EDGE_FILE, count + 1);
        edges[count] = value;
        count++;
      end
      $fclose(fd);
      for (int i = 0; i < count; i++) begin
        #(edges[i] - $realtime) ref_clk = 1'b1;
        fall = (i + 1 < count && edges[i+1] - edges[i] < TREF) ? (edges[i+1] - edges[i]) / 2.0 : TREF / 2.0;
        #(fall) ref_clk = 1'b0;
      end
    end
  end

  // EDGES

  always @(posedge ref_clk) $display("ref %0.4f", $realtime);
  always @(posedge dut.fb) $display("fb %0.4f", $realtime);

  // SEQUENCE

  initial #(RELEASE) rst_n = 1'b1;

  initial if (PUMP_ON > 0.0) #(PUMP_ON) cp_en = 1'b1;

  initial begin
    #(STOP);
    $display("vctrl %0.6f vint %0.6f", vctrl, vint);
    $display("step: done");
    $finish;
  end
endmodule
