// PLL control logic in the reference clock domain.
module pll_logic (
  input  logic        clk,            // reference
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

  // CORE
  input  logic [3:0]  pcnt,           // Gray, asynchronous
  input  logic        below,          // asynchronous
  input  logic        above,          // asynchronous
  output logic [3:0]  band,
  output logic [4:0]  trim,
  output logic        bias_fast,
  output logic        cp_en,
  output logic        force_up,
  output logic        preset_en,
  output logic        vctrl_en,
  output logic [2:0]  sel,
  output logic        div_rst_n,
  output logic [2:0]  p,
  output logic [1:0]  s,
  output logic        locked
);

  // RESET SYNCHRONISER
  logic [1:0] reset_chain;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_chain <= '0;
    else
      reset_chain <= {reset_chain[0], 1'b1};
  end

  assign reset_n = reset_chain[1];

  // SYNCHRONISERS
  logic [3:0] step;
  logic       below_sync, above_sync;

  pll_sync u_sync (
    .clk      (clk),
    .rst_n    (reset_n),
    .pcnt     (pcnt),
    .below_in (below),
    .above_in (above),
    .step     (step),
    .below    (below_sync),
    .above    (above_sync)
  );

  // REGISTERS
  logic        start, restart, band_override, trim_override;
  logic [4:0]  n_value, trim_set, trim_code;
  logic [3:0]  band_set, search_band, state_code;
  logic [10:0] gain_count;
  logic        busy, failed, loop_close, cal_fail_event, timeout_event;
  logic        trim_saturated, trim_saturated_last, trim_sat_event;
  logic        lock_event, lost_lock_event, locked_last, run_lock;
  logic        below_live, above_live, below_sticky, above_sticky, clear_below, clear_above;

  pll_regs u_regs (
    .clk             (clk),
    .rst_n           (reset_n),
    .psel            (psel),
    .penable         (penable),
    .pwrite          (pwrite),
    .paddr           (paddr),
    .pwdata          (pwdata),
    .prdata          (prdata),
    .pready          (pready),
    .pslverr         (pslverr),
    .start           (start),
    .restart         (restart),
    .n_value         (n_value),
    .band_override   (band_override),
    .band_set        (band_set),
    .trim_override   (trim_override),
    .trim_set        (trim_set),
    .band            (band),
    .trim            (trim),
    .gain_count      (gain_count),
    .trim_saturated  (trim_saturated),
    .state           (state_code),
    .busy            (busy),
    .failed          (failed),
    .locked          (locked),
    .below           (below_live),
    .above           (above_live),
    .below_sticky    (below_sticky),
    .above_sticky    (above_sticky),
    .lock_event      (lock_event),
    .lost_lock_event (lost_lock_event),
    .cal_fail_event  (cal_fail_event),
    .timeout_event   (timeout_event),
    .trim_sat_event  (trim_sat_event),
    .clear_below     (clear_below),
    .clear_above     (clear_above)
  );

  // SEQUENCER
  logic       run_search, run_trim, search_done, search_fail, trim_done, trim_fail;
  logic       trim_vctrl_en, trim_cp_en, trim_force_up;
  logic [2:0] search_sel, search_tap, trim_sel, trim_tap;

  pll_seq u_seq (
    .clk            (clk),
    .rst_n          (reset_n),
    .start          (start),
    .restart        (restart),
    .n_value        (n_value),
    .band_override  (band_override),
    .trim_override  (trim_override),
    .search_done    (search_done),
    .search_fail    (search_fail),
    .search_sel     (search_sel),
    .search_tap     (search_tap),
    .trim_done      (trim_done),
    .trim_fail      (trim_fail),
    .trim_sel       (trim_sel),
    .trim_vctrl_en  (trim_vctrl_en),
    .trim_cp_en     (trim_cp_en),
    .trim_force_up  (trim_force_up),
    .locked         (locked),
    .run_search     (run_search),
    .run_trim       (run_trim),
    .run_lock       (run_lock),
    .trim_tap       (trim_tap),
    .bias_fast      (bias_fast),
    .cp_en          (cp_en),
    .force_up       (force_up),
    .preset_en      (preset_en),
    .vctrl_en       (vctrl_en),
    .sel            (sel),
    .div_rst_n      (div_rst_n),
    .p_value        (p),
    .s_value        (s),
    .state_code     (state_code),
    .busy           (busy),
    .failed         (failed),
    .loop_close     (loop_close),
    .cal_fail_event (cal_fail_event),
    .timeout_event  (timeout_event)
  );

  // BAND SEARCH
  pll_band_search u_band_search (
    .clk      (clk),
    .rst_n    (reset_n),
    .run      (run_search),
    .p_value  (p),
    .step     (step),
    .band     (search_band),
    .sel      (search_sel),
    .lock_tap (search_tap),
    .done     (search_done),
    .fail     (search_fail)
  );

  // GAIN CALIBRATION
  pll_trim u_trim (
    .clk        (clk),
    .rst_n      (reset_n),
    .run        (run_trim),
    .p_value    (p),
    .tap        (trim_tap),
    .step       (step),
    .sel        (trim_sel),
    .vctrl_en   (trim_vctrl_en),
    .cp_en      (trim_cp_en),
    .force_up   (trim_force_up),
    .code       (trim_code),
    .gain_count (gain_count),
    .saturated  (trim_saturated),
    .done       (trim_done),
    .fail       (trim_fail)
  );

  // LOCK DETECT
  pll_lock_detect u_lock_detect (
    .clk     (clk),
    .rst_n   (reset_n),
    .run     (run_lock),
    .p_value (p),
    .step    (step),
    .locked  (locked)
  );

  // FLAG EDGES
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      trim_saturated_last <= 1'b0;
      locked_last         <= 1'b0;
    end else begin
      trim_saturated_last <= trim_saturated;
      locked_last         <= locked;
    end
  end

  assign trim_sat_event  = trim_saturated & ~trim_saturated_last;
  assign lock_event      = locked & ~locked_last;
  assign lost_lock_event = ~locked & locked_last & run_lock;

  // WINDOW FLAGS
  pll_window_mon u_window_mon (
    .clk          (clk),
    .rst_n        (reset_n),
    .below_in     (below_sync),
    .above_in     (above_sync),
    .loop_close   (loop_close),
    .clear_below  (clear_below),
    .clear_above  (clear_above),
    .below        (below_live),
    .above        (above_live),
    .below_sticky (below_sticky),
    .above_sticky (above_sticky)
  );

  // BAND AND TRIM
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      band <= 4'd8;
      trim <= 5'd16;
    end else begin
      band <= band_override ? band_set : search_band;
      trim <= trim_override ? trim_set : trim_code;
    end
  end

endmodule
