// The PLL control logic wired to the core's pins.

// The core is the real-number model, so synthesis skips this wrapper and takes pll_logic alone.
`ifndef SYNTHESIS

module pll_top #(
  parameter PARAMS = "pll_core.params"   // model parameter set, for simulation
) (
  input  real         vdd,
  input  real         temp_c,
  input  logic        ref_clk,
  input  logic        rst_n,

  // APB
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  output logic        clk_out,
  output logic        locked,
  output logic        bias_fast,      // the logic's drive to the core
  output real         vctrl,
  output real         vint
);

  logic [3:0] band, pcnt;
  logic [4:0] trim;
  logic [2:0] sel, p;
  logic [1:0] s;
  logic       cp_en, force_up, preset_en, vctrl_en, div_rst_n, below, above;

  pll_logic u_logic (
    .clk       (ref_clk),
    .rst_n     (rst_n),
    .psel      (psel),
    .penable   (penable),
    .pwrite    (pwrite),
    .paddr     (paddr),
    .pwdata    (pwdata),
    .prdata    (prdata),
    .pready    (pready),
    .pslverr   (pslverr),
    .pcnt      (pcnt),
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

  pll_core #(.PARAMS(PARAMS)) u_core (
    .vdd       (vdd),
    .temp_c    (temp_c),
    .ref_clk   (ref_clk),
    .clk_out   (clk_out),
    .vctrl     (vctrl),
    .vint      (vint),
    .band      (band),
    .bias_fast (bias_fast),
    .trim      (trim),
    .cp_en     (cp_en),
    .force_up  (force_up),
    .preset_en (preset_en),
    .vctrl_en  (vctrl_en),
    .sel       (sel),
    .rst_n     (div_rst_n),
    .p         (p),
    .s         (s),
    .below     (below),
    .above     (above),
    .pcnt      (pcnt)
  );

endmodule

`endif
