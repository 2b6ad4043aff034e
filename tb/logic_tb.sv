`timescale 1ps/1fs

module logic_tb;
  import logic_tb_pkg::*;

  localparam int CYCLE_LIMIT = 8000;   // about 32 us, far beyond any case

  // CASE FROM THE COMMAND LINE
  string name = "unnamed", kind_name = "";
  int    kind = -1, divide = 16, band_set = 0, saturate = -1, bias_slow = 0;
  real   fb_delay = 0.0, vdd = 0.7, temp_c = 25.0;
  bit    with_model;

  initial begin
    if (!$value$plusargs("case=%s", name) || !$value$plusargs("kind=%s", kind_name))
      $fatal(1, "logic_tb: +case=NAME and +kind=KIND are required");
    case (kind_name)
      "lock":        kind = LOCK;
      "unreachable": kind = UNREACHABLE;
      "timeout":     kind = TIMEOUT;
      "slip_never":  kind = SLIP_NEVER;
      "slip_drop":   kind = SLIP_DROP;
      "registers":   kind = REGISTERS;
      "restart":     kind = RESTART;
      "slip_loop":   kind = SLIP_LOOP;
      "slow_start":  kind = SLOW_START;
      default:       $fatal(1, "logic_tb: unknown case kind %s", kind_name);
    endcase
    void'($value$plusargs("divide=%d", divide));
    void'($value$plusargs("band=%d", band_set));
    void'($value$plusargs("fb_delay=%f", fb_delay));
    void'($value$plusargs("vdd=%f", vdd));
    void'($value$plusargs("temp=%f", temp_c));
    void'($value$plusargs("saturate=%d", saturate));
    void'($value$plusargs("bias_slow=%d", bias_slow));
  end

  assign with_model = kind != SLIP_NEVER && kind != SLIP_DROP && kind != REGISTERS;

  // CLOSED LOOP
  // The model reads case.params from the run folder, so one build serves every parameter set.
  logic ref_clk = 1'b0;

  always #(T_REF / 2.0) ref_clk = ~ref_clk;

  real        vctrl, vint;
  logic [3:0] band, pcnt;
  logic [4:0] trim;
  logic [2:0] sel, p;
  logic [1:0] s;
  logic       cp_en, force_up, preset_en, vctrl_en, core_rst_n, clk_out, below, above, bias_fast;
  bit         done, flagged;
  int         failures;

  pll_core #(.PARAMS("case.params")) core (
    .vdd       (vdd),
    .temp_c    (temp_c),
    .ref_clk   (ref_clk),
    .clk_out   (clk_out),
    .vctrl     (vctrl),
    .vint      (vint),
    .band      (band),
    .bias_fast (bias_fast && bias_slow == 0),   // the slow-start case holds the bypass off
    .trim      (trim),
    .cp_en     (cp_en),
    .force_up  (force_up),
    .preset_en (preset_en),
    .vctrl_en  (vctrl_en),
    .sel       (sel),
    .rst_n     (core_rst_n),
    .p         (p),
    .s         (s),
    .below     (below),
    .above     (above),
    .pcnt      (pcnt)
  );

  pll_case scenario (
    .ref_clk    (ref_clk),
    .name       (name),
    .kind       (kind),
    .divide     (divide),
    .fb_delay   (fb_delay),
    .band_set   (band_set),
    .saturate   (saturate),
    .with_model (with_model),
    .params     ("case.params"),
    .band       (band),
    .trim       (trim),
    .bias_fast  (bias_fast),
    .cp_en      (cp_en),
    .force_up   (force_up),
    .preset_en  (preset_en),
    .vctrl_en   (vctrl_en),
    .sel        (sel),
    .core_rst_n (core_rst_n),
    .p          (p),
    .s          (s),
    .clk_out    (clk_out),
    .vctrl      (vctrl),
    .vint       (vint),
    .below      (below),
    .above      (above),
    .core_pcnt  (pcnt),
    .fb         (core.fb),
    .done       (done),
    .failures   (failures),
    .flagged    (flagged)
  );

  // RESULT
  initial begin
    int cycles_run = 0;
    while (!done && cycles_run < CYCLE_LIMIT) begin
      @(posedge ref_clk);
      cycles_run++;
    end
    if (!done)
      $display("logic: %s: FAIL still running after %0d cycles", name, CYCLE_LIMIT);
    $display("case_failures = %0d", failures + !done);
    $display("case_flagged = %0d", flagged);
    $finish;
  end

endmodule
