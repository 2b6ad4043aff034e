// Cold start and temperature and supply ramp of the logic closed around the model, for the model bench.
`timescale 1ps/1fs

module model_tb;

  localparam real T_REF = 4000.0;            // ps
  localparam int  LOCK_LIMIT = 3000;         // reference cycles from START
  localparam real TEMP_LOW = -40.0;
  localparam real TEMP_HIGH = 105.0;
  localparam real VDD_LOW = 0.665;
  localparam real VDD_HIGH = 0.735;

  // RUN FROM THE COMMAND LINE
  int    divide = 16;
  real   temp_c = 25.0, vdd = 0.7;
  real   rate = 5.0;                         // C per us of model time
  real   supply_period = 4.0;                // us, one full supply triangle
  int    ramp = 0;
  int    cycle_limit = 40000;
  string trace_name = "trace.txt";

  initial begin
    if (!$value$plusargs("divide=%d", divide) || !$value$plusargs("temp=%f", temp_c)
        || !$value$plusargs("vdd=%f", vdd))
      $fatal(1, "model_tb: +divide=N, +temp=C and +vdd=V are required");
    void'($value$plusargs("ramp=%d", ramp));
    void'($value$plusargs("rate=%f", rate));
    void'($value$plusargs("supply_period=%f", supply_period));
    void'($value$plusargs("cycles=%d", cycle_limit));
    void'($value$plusargs("trace=%s", trace_name));
  end

  // DUT
  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready, pslverr, clk_out, locked, bias_fast;
  real         vctrl, vint;

  always #(T_REF / 2.0) ref_clk = ~ref_clk;

  pll_top #(.PARAMS("case.params")) top (
    .vdd     (vdd),
    .temp_c  (temp_c),
    .ref_clk (ref_clk),
    .rst_n   (rst_n),
    .psel    (psel),
    .penable (penable),
    .pwrite  (pwrite),
    .paddr   (paddr),
    .pwdata  (pwdata),
    .prdata  (prdata),
    .pready  (pready),
    .pslverr (pslverr),
    .clk_out (clk_out),
    .locked  (locked),
    .bias_fast (bias_fast),
    .vctrl   (vctrl),
    .vint    (vint)
  );

  `include "apb_tasks.svh"

  // VCTRL EXTREMES PER REFERENCE CYCLE
  // Sampled at every ring edge, so pump ripple inside a cycle is seen.
  real vctrl_low = 1e9, vctrl_high = -1e9;

  always @(posedge clk_out) begin
    if (vctrl < vctrl_low) vctrl_low = vctrl;
    if (vctrl > vctrl_high) vctrl_high = vctrl;
  end

  // TRACE
  // One line a reference cycle: time in ns, phase (0 start, 1 ramp), rst_n, locked, state, temperature, supply,
  // least and greatest vctrl over the cycle.
  int trace;
  int phase = 0;

  initial begin
    trace = $fopen(trace_name, "w");
    if (trace == 0) $fatal(1, "model_tb: cannot open %s", trace_name);
    $fdisplay(trace, "# time_ns phase rst_n locked state temp_c vdd vctrl_low vctrl_high");
  end

  always @(posedge ref_clk) begin
    if (vctrl_low > vctrl_high) begin
      vctrl_low = vctrl;
      vctrl_high = vctrl;
    end
    $fdisplay(trace, "%0.3f %0d %0d %0d %0d %0.4f %0.5f %0.6f %0.6f", $realtime / 1000.0, phase, rst_n, locked,
              top.u_logic.state_code, temp_c, vdd, vctrl_low, vctrl_high);
    vctrl_low = 1e9;
    vctrl_high = -1e9;
  end

  // RAMP
  // Temperature to the far end and back, with a dwell of one supply period at each end, while the supply runs a
  // triangle between its ends. Both are moved every reference cycle.
  task automatic run_ramp();
    real start_temp, far_temp, step_temp, step_vdd, dwell;
    int  direction, leg_cycles, dwell_cycles;
    start_temp = temp_c;
    far_temp = (start_temp < (TEMP_LOW + TEMP_HIGH) / 2.0) ? TEMP_HIGH : TEMP_LOW;
    step_temp = rate * T_REF * 1e-6 * (far_temp > start_temp ? 1.0 : -1.0);
    step_vdd = 2.0 * (VDD_HIGH - VDD_LOW) * T_REF * 1e-6 / supply_period;
    leg_cycles = int'((far_temp - start_temp) / step_temp);
    dwell_cycles = int'(supply_period * 1e6 / T_REF);
    direction = 1;
    phase = 1;
    for (int leg = 0; leg < 4; leg++) begin
      for (int i = 0; i < ((leg % 2) ? dwell_cycles : leg_cycles); i++) begin
        @(posedge ref_clk);
        if (leg == 0) temp_c += step_temp;
        if (leg == 2) temp_c -= step_temp;
        vdd += direction * step_vdd;
        if (vdd >= VDD_HIGH) begin
          vdd = VDD_HIGH;
          direction = -1;
        end else if (vdd <= VDD_LOW) begin
          vdd = VDD_LOW;
          direction = 1;
        end
      end
      if (leg == 0) temp_c = far_temp;
      if (leg == 2) temp_c = start_temp;
    end
  endtask

  // SEQUENCE
  logic [31:0] data;
  int          waited;
  int          band, trim, gain, flags;

  initial begin
    #(T_REF * 4.25);
    rst_n = 1'b1;
    repeat (2) @(posedge ref_clk);
    apb_write(8'h04, divide);
    apb_write(8'h00, 32'h1);

    waited = 0;
    while (!locked && top.u_logic.state_code != 4'd8 && waited < LOCK_LIMIT) begin
      @(posedge ref_clk);
      waited++;
    end
    apb_read(8'h08, data);
    band = data[3:0];
    apb_read(8'h0C, data);
    trim = data[4:0];
    apb_read(8'h18, data);
    gain = data[10:0];
    apb_read(8'h14, data);
    flags = data[7:0];
    $display("model_tb: divide %0d temp %0.1f vdd %0.3f state %0d locked %0d band %0d trim %0d gain %0d flags %02h",
             divide, temp_c, vdd, top.u_logic.state_code, locked, band, trim, gain, flags);

    if (ramp != 0) begin
      repeat (64) @(posedge ref_clk);
      run_ramp();
      repeat (64) @(posedge ref_clk);
    end
    phase = 2;
    @(posedge ref_clk);
    $fclose(trace);
    $display("model_tb: done");
    $finish;
  end

  // CYCLE LIMIT
  initial begin
    repeat (cycle_limit) @(posedge ref_clk);
    $display("model_tb: cycle limit of %0d reached", cycle_limit);
    $fclose(trace);
    $fatal(1, "model_tb: cycle limit");
  end

endmodule
