`timescale 1ps/1ps

module reset_tb;

  localparam real T_REF = 4000.0;

  logic        clk = 1'b0, rst_n = 1'b0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [3:0]  gray = '0;
  logic        below = 1'b1, above = 1'b0;
  logic [31:0] prdata;
  logic        pready, pslverr, cp_en, force_up, preset_en, vctrl_en, div_rst_n, locked, bias_fast;
  logic [3:0]  band;
  logic [4:0]  trim;
  logic [2:0]  sel, p;
  logic [1:0]  s;

  pll_logic dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .psel      (psel),
    .penable   (penable),
    .pwrite    (pwrite),
    .paddr     (paddr),
    .pwdata    (pwdata),
    .prdata    (prdata),
    .pready    (pready),
    .pslverr   (pslverr),
    .pcnt      (gray),
    .below     (below),
    .above     (above),
    .band      (band),
    .trim      (trim),
    .bias_fast (bias_fast),
    .cp_en     (cp_en),
    .force_up  (force_up),
    .preset_en (preset_en),
    .vctrl_en  (vctrl_en),
    .sel       (sel),
    .div_rst_n (div_rst_n),
    .p         (p),
    .s         (s),
    .locked    (locked)
  );

  always #(T_REF / 2.0) clk = ~clk;

  // The count keeps moving through reset, as the divider's does.
  logic [3:0] binary = '0;

  always #(1013) begin
    binary = binary + 4'd1;
    gray   = binary ^ (binary >> 1);
  end

  // UNKNOWN OUTPUTS
  string unknown [$];

  task automatic mark(input string name, input logic [31:0] value, input string when);
    if ($isunknown(value)) begin
      foreach (unknown[i])
        if (unknown[i] == name)
          return;
      unknown.push_back(name);
      $display("reset: %s is unknown %s", name, when);
    end
  endtask

  task automatic look(input string when);
    mark("prdata", prdata, when);
    mark("pready", pready, when);
    mark("pslverr", pslverr, when);
    mark("band", band, when);
    mark("trim", trim, when);
    mark("bias_fast", bias_fast, when);
    mark("cp_en", cp_en, when);
    mark("force_up", force_up, when);
    mark("preset_en", preset_en, when);
    mark("vctrl_en", vctrl_en, when);
    mark("sel", sel, when);
    mark("div_rst_n", div_rst_n, when);
    mark("p", p, when);
    mark("s", s, when);
    mark("locked", locked, when);
  endtask

  initial begin
    repeat (6) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    repeat (8) @(posedge clk);
    #1 look("after reset");

    // every register read once
    for (int address = 0; address <= 8'h18; address += 4) begin
      @(negedge clk);
      psel  = 1'b1;
      paddr = 8'(address);
      @(negedge clk);
      penable = 1'b1;
      #1 look($sformatf("reading %02h", address));
      @(negedge clk);
      psel    = 1'b0;
      penable = 1'b0;
    end

    repeat (64) @(posedge clk);
    #1 look("64 cycles after reset");

    $display("reset_unknown_outputs = %0d", unknown.size());
    $finish;
  end

endmodule
