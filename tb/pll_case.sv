`timescale 1ps/1fs

module pll_case (
  input  logic       ref_clk,
  input  string      name,
  input  int         kind,
  input  int         divide,       // N of the case
  input  real        fb_delay,     // ps added to the divider's reset release
  input  int         band_set,     // band forced in the timeout case
  input  int         saturate,     // end code that the trim must saturate at, or -1
  input  bit         with_model,   // the core pins below are a model; otherwise a count source drives pcnt
  input  string      params,       // the model's parameter set

  // CORE
  output logic [3:0] band,
  output logic [4:0] trim,
  output logic       bias_fast,
  output logic       cp_en,
  output logic       force_up,
  output logic       preset_en,
  output logic       vctrl_en,
  output logic [2:0] sel,
  output logic       core_rst_n,
  output logic [2:0] p,
  output logic [1:0] s,
  input  logic       clk_out,
  input  real        vctrl,
  input  real        vint,
  input  logic       below,
  input  logic       above,
  input  logic [3:0] core_pcnt,
  input  logic       fb,

  // RESULT
  output bit         done,
  output int         failures,
  output bit         flagged       // ended in the calibration-failure flag, unlocked and with the pump off
);

  import logic_tb_pkg::*;

  // DUT
  logic        rst_n = 1'b0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready, pslverr;
  logic [3:0]  pcnt;
  logic        div_rst_n, locked;

  pll_logic dut (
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
    .below     (below & with_model),
    .above     (above & with_model),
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

  // FB PHASE
  // Delaying the divider's release moves the phase at which fb starts against the reference.
  initial core_rst_n = 1'b0;
  always @(div_rst_n) core_rst_n <= #(fb_delay) div_rst_n;

  // COUNT SOURCE
  real        edge_period = 1000.0;   // ps between prescaler edges
  logic [3:0] source_count = '0;

  initial begin
    #(T_REF / 2.0 + 300.0);
    while (!with_model) begin
      #(edge_period);
      source_count = source_count + 4'd1;
    end
  end

  assign pcnt = with_model ? core_pcnt : source_count ^ (source_count >> 1);

  // CHECKS
  initial begin
    done     = 1'b0;
    failures = 0;
    flagged  = 1'b0;
  end

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("logic: %s: FAIL %s at %0.3f us", name, what, $realtime * 1e-6);
    end
  endtask

  // ASSERTIONS
  // Outputs are registered one cycle behind the sequencer, so state-based rules look one cycle back.
  logic [3:0] state_last = '0;
  logic       run_lock_last = 1'b0;
  logic [3:0] band_last = '0;
  bit         ever_locked = 1'b0;

  always @(posedge ref_clk) begin
    if (rst_n) begin
      assert (!force_up || cp_en) else check(0, "force_up without the pump enabled");
      assert (!(cp_en && preset_en) || force_up) else check(0, "pump running against the preset");
      assert (div_rst_n || !cp_en) else check(0, "pump running with the divider in reset");
      assert (!(state_last == STATE_FAILED && dut.state_code == STATE_FAILED) || !cp_en)
        else check(0, "pump left on after a failure");
      assert (!locked || dut.run_lock) else check(0, "lock outside the closed loop");
      assert (!(run_lock_last && dut.run_lock) || band == band_last) else check(0, "band moved with the loop closed");
      if ($isunknown({band, trim, cp_en, force_up, preset_en, vctrl_en, sel, div_rst_n, p, s, locked}))
        check(0, "unknown output");
    end
    state_last    <= dut.state_code;
    run_lock_last <= dut.run_lock;
    band_last     <= band;
    if (locked)
      ever_locked <= 1'b1;
  end

  `include "apb_tasks.svh"

  task automatic cycles(input int count);
    repeat (count) @(posedge ref_clk);
  endtask

  // RING EDGES
  int  ring_edges = 0;
  real ring_edge_time = 0.0;

  always @(posedge clk_out) begin
    ring_edges++;
    ring_edge_time = $realtime;
  end

  // GAIN SEEN BY THE BENCH
  // The ring's own frequency is taken over each calibration window, from the core's edges rather than the count.
  real        off_frequency = 0.0, on_frequency = 0.0;
  int         held_cycles = 0, mark_edges = 0;
  real        mark_time = 0.0;
  logic [1:0] window = 2'd0;   // 1 pump off, 2 force_up

  always @(posedge ref_clk) begin
    logic [1:0] current;
    if (preset_en && !vctrl_en && !cp_en)
      current = 2'd1;
    else if (preset_en && !vctrl_en && force_up)
      current = 2'd2;
    else
      current = 2'd0;
    held_cycles = (current == window) ? held_cycles + 1 : 0;
    window = current;

    if (window != 2'd0 && held_cycles == 8) begin
      mark_edges = ring_edges;
      mark_time  = ring_edge_time;
    end else if (window != 2'd0 && held_cycles > 8 && ring_edges > mark_edges) begin
      if (window == 2'd1)
        off_frequency = (ring_edges - mark_edges) / (ring_edge_time - mark_time) * 1e12;
      else
        on_frequency = (ring_edges - mark_edges) / (ring_edge_time - mark_time) * 1e12;
    end
  end

  // MODEL TRIM LAW
  // A missing name reads as -1, which no trim law holds.
  function automatic real parameter_of(input string path, input string wanted);
    int    fd;
    string line, name;
    real   value;
    fd = $fopen(path, "r");
    if (fd == 0)
      return -1.0;
    while ($fgets(line, fd) > 0) begin
      if ($sscanf(line, "%s %f", name, value) == 2 && name == wanted) begin
        $fclose(fd);
        return value;
      end
    end
    $fclose(fd);
    return -1.0;
  endfunction

  real trim_low = -1.0, trim_high = -1.0;

  function automatic real trim_gain(input int code);
    if (code <= 16)
      return 1.0 + trim_low * (code - 16);
    return 1.0 / (1.0 - trim_high * (code - 16));
  endfunction

  // FIRST FB EDGE AFTER THE LOOP CLOSES
  real fb_phase = -1.0;
  real ref_rise = 0.0;

  always @(posedge ref_clk) ref_rise = $realtime;

  always @(posedge fb)
    if (dut.run_lock && fb_phase < 0.0)
      fb_phase = $realtime - ref_rise;

  // STEPS
  logic [31:0] data;
  int          refused [4] = '{11, 20, 0, 31};
  real         start_time, lock_time;
  int          limit;

  task automatic reset_dut();
    rst_n = 1'b0;
    cycles(4);
    @(negedge ref_clk);
    rst_n = 1'b1;
    cycles(4);
  endtask

  task automatic wait_lock_or_fail(input int most);
    limit = 0;
    while (!locked && dut.state_code != STATE_FAILED && limit < most) begin
      @(posedge ref_clk);
      limit++;
    end
  endtask

  task automatic cold_start(input int divide);
    apb_write(DIV, divide);
    apb_read(DIV, data);
    check(data[4:0] == divide, $sformatf("N read back as %0d, written %0d", data[4:0], divide));
    apb_write(CTRL, 32'h1);
    start_time = $realtime;
  endtask

  // Ring edges over a whole number of reference cycles must be N per cycle.
  task automatic check_frequency(input int divide);
    int first, count;
    @(posedge ref_clk);
    first = ring_edges;
    cycles(100);
    count = ring_edges - first;
    check(count >= divide * 100 - 1 && count <= divide * 100 + 1,
          $sformatf("%0d ring cycles in 100 reference cycles, N = %0d", count, divide));
  endtask

  task automatic check_lock(input int divide);
    check(locked, $sformatf("no lock at N = %0d after %0d cycles (state %0d)", divide, limit, dut.state_code));
    if (!locked)
      return;
    lock_time = $realtime;
    apb_read(FLAGS, data);
    check(!data[FLAG_CAL_FAIL] && !data[FLAG_TIMEOUT], "failure flag with lock");
    check(data[FLAG_LOCKED], "lock flag not set");
    check(!data[FLAG_BELOW] && !data[FLAG_ABOVE], "window flag set in lock");
    check(vint > 0.2 && vint < 0.5, $sformatf("vint %0.3f V outside the window in lock", vint));
    cycles(64);
    check_frequency(divide);
    cycles(200);
    check(locked && dut.state_code == STATE_LOCKED, "lock not held");
    apb_read(FLAGS, data);
    check(!data[FLAG_LOST_LOCK], "lock lost while holding");
  endtask

  // Trim code against the gain that the bench measured on the ring itself, read back by the parameter set's
  // own trim law. A saturating case must end at its code with the flag, and its gain is off target by design.
  task automatic check_trim(input int divide);
    real gain, trimmed, best, error, count;
    int  expected, pulse, chosen;
    trim_low  = parameter_of(params, "pump_trim_low");
    trim_high = parameter_of(params, "pump_trim_high");
    check(trim_low > 0.0 && trim_high > 0.0, "pump_trim_low or pump_trim_high missing from the parameter set");
    check(off_frequency > 0.0 && on_frequency > 0.0, "calibration windows not seen");
    if (trim_low <= 0.0 || trim_high <= 0.0 || off_frequency <= 0.0 || on_frequency <= 0.0)
      return;
    gain = (on_frequency - off_frequency) / (divide * F_REF) / trim_gain(CHORD_CODE);
    best = 1e9;
    expected = 0;
    for (int code = 0; code < 32; code++) begin
      error = gain * trim_gain(code) - GAIN_TARGET;
      error = error < 0.0 ? -error : error;
      if (error < best) begin
        best     = error;
        expected = code;
      end
    end
    chosen  = trim;
    trimmed = gain * trim_gain(chosen) / GAIN_TARGET;
    pulse   = divide / 4;
    check(chosen >= expected - 1 && chosen <= expected + 1,
          $sformatf("trim %0d, expected %0d from a gain of %0.4f at code 16", trim, expected, gain));
    apb_read(FLAGS, data);
    if (saturate < 0) begin
      check(trimmed > 0.94 && trimmed < 1.06, $sformatf("trimmed gain %0.3f of target", trimmed));
      check(!data[FLAG_TRIM_SAT], "trim saturated");
    end else begin
      check(chosen == saturate && expected == saturate,
            $sformatf("trim %0d (bench %0d), must saturate at %0d", trim, expected, saturate));
      check(data[FLAG_TRIM_SAT], "trim saturation not flagged");
      apb_write(FLAGS, 32'h1 << FLAG_TRIM_SAT);
      apb_read(FLAGS, data);
      check(!data[FLAG_TRIM_SAT] && data[FLAG_LOCKED], "trim saturation flag not cleared alone");
      apb_read(STATUS, data);
      check(data[STATUS_TRIM_SAT], "trim saturation not in STATUS");
    end
    apb_read(GAIN, data);
    count = (on_frequency - off_frequency) / (divide * F_REF) * 128 * pulse;
    check(data[10:0] >= count - 3 && data[10:0] <= count + 3,
          $sformatf("gain count %0d, bench %0.1f", data[10:0], count));
    $display("logic: %s: gain %0.4f at code 16, count %0d, trim %0d (bench %0d), trimmed %0.3f",
             name, gain, data[10:0], trim, expected, trimmed);
  endtask

  // The runner takes the loop's bandwidth from this line.
  task automatic report_loop(input int divide);
    apb_read(FLAGS, data);
    $display("logic: %s: loop divide %0d band %0d trim %0d vint %0.5f flags %02h", name, divide, band, trim, vint,
             data[7:0]);
  endtask

  // SCENARIOS
  initial begin
    reset_dut();

    case (kind)
      LOCK: begin
        cold_start(divide);
        cycles(8);
        apb_read(FLAGS, data);
        check(data[FLAG_BELOW], "below not flagged with vint at 0 V");
        wait_lock_or_fail(3000);
        check_lock(divide);
        if (locked) begin
          check_trim(divide);
          report_loop(divide);
          $display("logic: %s: lock %0.2f us after start, band %0d, trim %0d, vctrl %0.3f V, first fb %0.0f ps after ref",
                   name, (lock_time - start_time) * 1e-6, band, trim, vctrl, fb_phase);
        end
      end

      RESTART: begin
        cold_start(12);
        wait_lock_or_fail(3000);
        check_lock(12);
        apb_write(DIV, divide);
        cycles(4);
        check(p == 3'd3 && s == 2'd0, "divider pins moved before the restart");
        apb_write(CTRL, 32'h2);
        start_time = $realtime;
        cycles(4);
        check(!locked, "lock held through a restart");
        wait_lock_or_fail(3000);
        check_lock(divide);
        if (locked) begin
          report_loop(divide);
          $display("logic: %s: relock %0.2f us after restart, band %0d, trim %0d",
                   name, (lock_time - start_time) * 1e-6, band, trim);
        end
      end

      UNREACHABLE: begin
        cold_start(divide);
        wait_lock_or_fail(4000);
        cycles(4);
        apb_read(FLAGS, data);
        check(dut.state_code == STATE_FAILED, $sformatf("no failure after %0d cycles (state %0d)", limit,
                                                        dut.state_code));
        check(data[FLAG_CAL_FAIL], "calibration-failure flag not set");
        check(!ever_locked, "lock asserted");
        check(!cp_en && !force_up, "pump left on");
        flagged = dut.state_code == STATE_FAILED && data[FLAG_CAL_FAIL] && !ever_locked && !cp_en;
        $display("logic: %s: ended in state %0d after %0.2f us, flags %02h", name, dut.state_code,
                 ($realtime - start_time) * 1e-6, data[7:0]);
      end

      TIMEOUT: begin
        apb_write(DIV, divide);
        apb_write(BAND, {20'd0, band_set[3:0], 8'd0});
        apb_write(TRIM, {19'd0, 5'd16, 8'd0});
        apb_write(CTRL, 32'h31);
        start_time = $realtime;
        wait_lock_or_fail(4000);
        cycles(4);
        apb_read(FLAGS, data);
        check(dut.state_code == STATE_FAILED, "no timeout");
        check(data[FLAG_TIMEOUT] && !data[FLAG_CAL_FAIL], "timeout flag not set alone");
        check(!ever_locked, "lock asserted");
        check(!cp_en, "pump left on");
        $display("logic: %s: ended in state %0d after %0.2f us, flags %02h, vctrl %0.3f V", name,
                 dut.state_code, ($realtime - start_time) * 1e-6, data[7:0], vctrl);
      end

      // With vctrl at the rail the ring tops out just below the target, as in S2.
      SLIP_LOOP: begin
        int  first, count;
        real interval;
        apb_write(DIV, divide);
        apb_write(BAND, {20'd0, band_set[3:0], 8'd0});
        apb_write(TRIM, {19'd0, 5'd16, 8'd0});
        apb_write(CTRL, 32'h31);
        start_time = $realtime;
        while (dut.state_code != STATE_ACQUIRE && $realtime - start_time < 2000 * T_REF)
          @(posedge ref_clk);
        cycles(300);
        first = ring_edges;
        cycles(500);
        count    = ring_edges - first;
        interval = count < 500 * divide ? 500.0 * divide / (500.0 * divide - count) : 0.0;
        check(interval > 100.0 && interval < 400.0,
              $sformatf("the loop slips one reference cycle in %0.0f, not a slow slip", interval));
        wait_lock_or_fail(4000);
        cycles(4);
        apb_read(FLAGS, data);
        check(!ever_locked, "lock asserted on a slipping loop");
        check(dut.state_code == STATE_FAILED && data[FLAG_TIMEOUT], "no timeout on a slipping loop");
        check(!cp_en, "pump left on");
        $display("logic: %s: slips one reference cycle in %0.0f, vctrl %0.3f V, ended in state %0d", name, interval,
                 vctrl, dut.state_code);
      end

      // A count one reference cycle in 158 slow reads within one of P*32 in every window.
      SLIP_NEVER: begin
        edge_period = 1000.0 * 158.0 / 157.0;
        apb_write(DIV, 16);
        apb_write(CTRL, 32'h31);
        start_time = $realtime;
        wait_lock_or_fail(4000);
        cycles(4);
        apb_read(FLAGS, data);
        check(!ever_locked, "lock asserted on a slipping count");
        check(data[FLAG_TIMEOUT], "no timeout on a slipping count");
      end

      SLIP_DROP: begin
        edge_period = 1000.0;
        apb_write(DIV, 16);
        apb_write(CTRL, 32'h31);
        wait_lock_or_fail(1000);
        check(locked, "no lock on an exact count");
        cycles(300);
        check(locked, "lock not held on an exact count");
        edge_period = 1000.0 * 158.0 / 157.0;
        limit = 0;
        while (locked && limit < 600) begin
          @(posedge ref_clk);
          limit++;
        end
        check(!locked, "lock held on a slipping count");
        apb_read(FLAGS, data);
        check(data[FLAG_LOST_LOCK], "lost-lock flag not set");
        check(dut.state_code == STATE_LOCKED && cp_en, "sequencer left the closed loop on its own");
        $display("logic: %s: lock dropped %0d cycles into the slip", name, limit);
      end

      REGISTERS: begin
        apb_read(DIV, data);
        check(data[4:0] == 5'd16 && data[10:8] == 3'd4 && data[13:12] == 2'd0, "DIV reset value");
        foreach (refused[i]) begin
          apb_write(DIV, refused[i]);
          apb_read(DIV, data);
          check(data[4:0] == 5'd16, $sformatf("N = %0d taken", refused[i]));
          apb_read(FLAGS, data);
          check(data[FLAG_N_REFUSED], $sformatf("N = %0d not flagged", refused[i]));
          apb_write(FLAGS, 32'h1 << FLAG_N_REFUSED);
          apb_read(FLAGS, data);
          check(!data[FLAG_N_REFUSED], "N-refused flag not cleared");
        end
        apb_write(DIV, 12);
        apb_read(DIV, data);
        check(data[4:0] == 5'd12 && data[10:8] == 3'd3 && data[13:12] == 2'd0, "N = 12 not taken as P 3, S 0");
        apb_write(DIV, 19);
        apb_read(DIV, data);
        check(data[4:0] == 5'd19 && data[10:8] == 3'd4 && data[13:12] == 2'd3, "N = 19 not taken as P 4, S 3");
        apb_read(FLAGS, data);
        check(!data[FLAG_N_REFUSED], "N in range flagged");
        apb_write(BAND, 32'h0500);
        apb_write(TRIM, 32'h0900);
        apb_write(CTRL, 32'h30);
        cycles(2);
        apb_read(BAND, data);
        check(data[3:0] == 4'd5 && data[11:8] == 4'd5 && band == 4'd5, "band override");
        apb_read(TRIM, data);
        check(data[4:0] == 5'd9 && data[12:8] == 5'd9 && trim == 5'd9, "trim override");
        apb_write(CTRL, 32'h0);
        cycles(2);
        check(band == 4'd8 && trim == 5'd16, "band and trim after the override is removed");
        apb_read(STATUS, data);
        check(data[11:8] == 4'd0 && !data[3] && !data[0], "STATUS after reset");
        check(pready && !pslverr, "APB response");
      end

      // The hazard shows as no lock, or a lock later than the 5 us of the cold-start row.
      SLOW_START: begin
        real waited;
        cold_start(divide);
        wait_lock_or_fail(3000);
        waited = ($realtime - start_time) * 1e-6;
        apb_read(FLAGS, data);
        check(!locked || waited > 5.0, $sformatf("the ring's slow start did not stop or delay the lock (band %0d, lock %0.2f us)",
                                                 band, waited));
        $display("logic: %s: state %0d, locked %0d after %0.2f us, band %0d, trim %0d, flags %02h, vint %0.3f V",
                 name, dut.state_code, locked, waited, band, trim, data[7:0], vint);
      end

      default: check(0, "unknown case kind");
    endcase

    if (failures == 0)
      $display("logic: %s: PASS", name);
    done = 1'b1;
  end

endmodule
