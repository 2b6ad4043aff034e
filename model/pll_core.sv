// Real-number model of the PLL core, with parameters fitted to the transistor block benches.
`timescale 1ps/1fs

module pll_core #(
  parameter PARAMS = "pll_core.params"  // untyped: Icarus 13 cannot bind a string-typed parameter to a parent parameter
) (
  input  real        vdd,       // V
  input  real        temp_c,    // junction, C
  input  logic       ref_clk,
  output logic       clk_out,
  output real        vctrl,
  output real        vint,
  input  logic [3:0] band,
  input  logic       bias_fast,  // bypasses the ring's fixed-current filter
  input  logic [4:0] trim,
  input  logic       cp_en,
  input  logic       force_up,
  input  logic       preset_en,
  input  logic       vctrl_en,
  input  logic [2:0] sel,
  input  logic       rst_n,
  input  logic [2:0] p,
  input  logic [1:0] s,
  output logic       below,
  output logic       above,
  output logic [3:0] pcnt
);

  localparam int PFD_POINTS = 13;
  localparam int SCALARS = 45;
  localparam int COUNT = SCALARS + 2 * PFD_POINTS;
  localparam real VCENTRE = 0.35;  // expansion point of the ring polynomials
  localparam real TCENTRE = 25.0;
  localparam real VDDCENTRE = 0.7;

  // PARAMETER FILE

  string names [0:COUNT-1];
  real   values [0:COUNT-1];
  bit    seen [0:COUNT-1];

  function automatic int name_index(string name);
    for (int i = 0; i < COUNT; i++)
      if (names[i] == name) return i;
    return -1;
  endfunction

  function automatic bit is_number(string text);
    byte c;
    if (text.len() == 0) return 0;
    for (int i = 0; i < text.len(); i++) begin
      c = text[i];
      if (!((c >= "0" && c <= "9") || c == "." || c == "-" || c == "+" || c == "e" || c == "E")) return 0;
    end
    return 1;
  endfunction

  function automatic real value_of(string name);
    int index = name_index(name);
    return values[index];
  endfunction

  task automatic list_names();
    string scalar [0:SCALARS-1] = '{
      "ring_fixed_0", "ring_fixed_1", "ring_fixed_2", "ring_fixed_3",
      "ring_bit0_ps", "ring_bit1_ps", "ring_bit2_ps", "ring_bit3_ps", "ring_shape_1", "ring_shape_2", "ring_shape_3",
      "ring_temp_1", "ring_temp_v", "ring_temp_vv", "ring_temp_2",
      "ring_band_temp_1", "ring_band_temp_v", "ring_band_temp_vv", "ring_band_temp_2",
      "ring_supply_1", "ring_supply_v", "ring_supply_vv",
      "ring_vlow", "ring_vhigh", "ring_start_tau_ns", "ring_start_fast_tau_ns", "ring_start_share",
      "pfd_reset_ps", "pump_current_ua", "pump_trim_low", "pump_trim_high", "pump_temp_1", "pump_temp_2",
      "filter_r_ohm", "filter_c1_pf", "filter_c2_pf",
      "preset_tap_0", "preset_tap_1", "preset_tap_2", "preset_tap_3", "preset_tap_4", "preset_switch_ohm",
      "window_low", "window_high", "divider_delay_ps"};
    for (int i = 0; i < SCALARS; i++) names[i] = scalar[i];
    for (int i = 0; i < PFD_POINTS; i++) begin
      names[SCALARS + i] = $sformatf("pfd_error_ps_%02d", i);
      names[SCALARS + PFD_POINTS + i] = $sformatf("pfd_charge_fc_%02d", i);
    end
  endtask

  task automatic read_parameters();
    int fd, index, tokens, number;
    string line, token, name, text;
    byte c;
    real value;

    list_names();
    for (int i = 0; i < COUNT; i++) seen[i] = 0;
    fd = $fopen(PARAMS, "r");
    if (fd == 0) $fatal(1, "pll_core: cannot open parameter file %s", PARAMS);
    number = 0;
    while ($fgets(line, fd) > 0) begin
      number++;

      // words before any comment
      tokens = 0;
      token = "";
      name = "";
      text = "";
      for (int i = 0; i <= line.len(); i++) begin
        c = (i < line.len()) ? line[i] : 8'h0a;
        if (c == "#" || c == " " || c == 8'h09 || c == 8'h0a || c == 8'h0d) begin
          if (token.len() > 0) begin
            if (tokens == 0) name = token;
            else text = token;
            tokens++;
            token = "";
          end
          if (c == "#") break;
        end else begin
          token = {token, string'(c)};
        end
      end
      if (tokens == 0) continue;
      if (tokens != 2 || !is_number(text) || $sscanf(text, "%g", value) != 1)
        $fatal(1, "pll_core: %s line %0d is not one name and one number", PARAMS, number);

      index = name_index(name);
      if (index < 0) $fatal(1, "pll_core: %s line %0d: unknown parameter %s", PARAMS, number, name);
      if (seen[index]) $fatal(1, "pll_core: %s line %0d: %s is given twice", PARAMS, number, name);
      seen[index] = 1;
      values[index] = value;
    end
    $fclose(fd);

    for (int i = 0; i < COUNT; i++)
      if (!seen[i]) $fatal(1, "pll_core: %s lacks parameter %s", PARAMS, names[i]);
  endtask

  // FITTED VALUES

  real ring_fixed [0:3];      // ps, ps/V, ps/V^2, ps/V^3
  real ring_bit [0:3];        // ps of period added by each band bit at the centre
  real ring_shape [1:3];      // band part against vctrl
  real ring_temp [0:2];       // linear temperature term of the fixed part, 1/C, against vctrl
  real ring_temp_2;           // 1/C^2
  real ring_band_temp [0:2];  // the same for the band part
  real ring_band_temp_2;
  real ring_supply [0:2];     // supply term, 1/V, against vctrl
  real ring_vlow, ring_vhigh;
  real ring_start_tau, ring_start_fast_tau;  // ps, fixed-current filter with bias_fast low and high
  real ring_start_share;                     // share of the frequency that the fixed current carries
  real pfd_error [0:PFD_POINTS-1];   // ps
  real pfd_charge [0:PFD_POINTS-1];  // C
  real pfd_reset;                    // ps
  real pump_current;                  // A at code 16 and 25 C
  real pump_trim_low, pump_trim_high; // relative step a code below and above code 16
  real pump_temp_1, pump_temp_2;       // 1/C, 1/C^2
  real filter_r, filter_c1, filter_c2;
  real preset_tap [0:4];
  real preset_switch;
  real window_low, window_high;
  real divider_delay;                // ps

  task automatic unpack_parameters();
    for (int i = 0; i < 4; i++) ring_fixed[i] = value_of($sformatf("ring_fixed_%0d", i));
    for (int i = 0; i < 4; i++) ring_bit[i] = value_of($sformatf("ring_bit%0d_ps", i));
    for (int i = 1; i < 4; i++) ring_shape[i] = value_of($sformatf("ring_shape_%0d", i));
    ring_temp[0] = value_of("ring_temp_1");
    ring_temp[1] = value_of("ring_temp_v");
    ring_temp[2] = value_of("ring_temp_vv");
    ring_temp_2 = value_of("ring_temp_2");
    ring_band_temp[0] = value_of("ring_band_temp_1");
    ring_band_temp[1] = value_of("ring_band_temp_v");
    ring_band_temp[2] = value_of("ring_band_temp_vv");
    ring_band_temp_2 = value_of("ring_band_temp_2");
    ring_supply[0] = value_of("ring_supply_1");
    ring_supply[1] = value_of("ring_supply_v");
    ring_supply[2] = value_of("ring_supply_vv");
    ring_vlow = value_of("ring_vlow");
    ring_vhigh = value_of("ring_vhigh");
    ring_start_tau = value_of("ring_start_tau_ns") * 1e3;
    ring_start_fast_tau = value_of("ring_start_fast_tau_ns") * 1e3;
    ring_start_share = value_of("ring_start_share");
    for (int i = 0; i < PFD_POINTS; i++) begin
      pfd_error[i] = value_of($sformatf("pfd_error_ps_%02d", i));
      pfd_charge[i] = value_of($sformatf("pfd_charge_fc_%02d", i)) * 1e-15;
      if (i > 0 && pfd_error[i] <= pfd_error[i-1])
        $fatal(1, "pll_core: %s: pfd_error_ps must rise strictly with the point number", PARAMS);
    end
    pfd_reset = value_of("pfd_reset_ps");
    pump_current = value_of("pump_current_ua") * 1e-6;
    pump_trim_low = value_of("pump_trim_low");
    pump_trim_high = value_of("pump_trim_high");
    pump_temp_1 = value_of("pump_temp_1");
    pump_temp_2 = value_of("pump_temp_2");
    filter_r = value_of("filter_r_ohm");
    filter_c1 = value_of("filter_c1_pf") * 1e-12;
    filter_c2 = value_of("filter_c2_pf") * 1e-12;
    for (int i = 0; i < 5; i++) preset_tap[i] = value_of($sformatf("preset_tap_%0d", i));
    preset_switch = value_of("preset_switch_ohm");
    window_low = value_of("window_low");
    window_high = value_of("window_high");
    divider_delay = value_of("divider_delay_ps");
    if (filter_r <= 0 || filter_c1 <= 0 || filter_c2 <= 0 || preset_switch <= 0 || pump_current <= 0
        || pump_trim_low < 0 || pump_trim_low * 16.0 >= 1.0 || pump_trim_high < 0 || pump_trim_high * 15.0 >= 1.0
        || pfd_reset <= 0 || ring_vhigh <= ring_vlow || divider_delay < 0)
      $fatal(1, "pll_core: %s: a filter value, the pump current or trim law, the reset pulse or the ring's span is out of range",
             PARAMS);
    if (ring_start_tau <= 0 || ring_start_fast_tau <= 0 || ring_start_share < 0 || ring_start_share >= 1.0)
      $fatal(1, "pll_core: %s: a ring start time constant or the fixed share is out of range", PARAMS);
  endtask

  // RING

  function automatic real ring_period(real v);
    real x, dt, dv, fixed, banded;
    x = ((v < ring_vlow) ? ring_vlow : (v > ring_vhigh) ? ring_vhigh : v) - VCENTRE;
    dt = temp_c - TCENTRE;
    dv = vdd - VDDCENTRE;
    fixed = (ring_fixed[0] + x * (ring_fixed[1] + x * (ring_fixed[2] + x * ring_fixed[3])))
          * (1.0 + (ring_temp[0] + x * (ring_temp[1] + x * ring_temp[2])) * dt + ring_temp_2 * dt * dt);
    banded = 0.0;
    for (int i = 0; i < 4; i++)
      if (band[i]) banded += ring_bit[i];
    banded *= (1.0 + x * (ring_shape[1] + x * (ring_shape[2] + x * ring_shape[3])))
            * (1.0 + (ring_band_temp[0] + x * (ring_band_temp[1] + x * ring_band_temp[2])) * dt
               + ring_band_temp_2 * dt * dt);
    return (fixed + banded) * (1.0 + (ring_supply[0] + x * (ring_supply[1] + x * ring_supply[2])) * dv);
  endfunction

  // cycles per ps
  function automatic real ring_rate(real v);
    real period = ring_period(v);
    if (period < 1.0) $fatal(1, "pll_core: ring period of %g ps at %g V is outside the fit", period, v);
    return 1.0 / period;
  endfunction

  // RING START
  // The fixed current's filter starts empty at power-up (time 0) and charges with its own time constant, or
  // with the bypass's while bias_fast is high. The frequency lacks the fixed share times what is still missing.

  real start_missing;      // share of the fixed current still missing at the state's time
  bit  start_fast;         // bias_fast since the state's time

  function automatic real start_tau();
    return start_fast ? ring_start_fast_tau : ring_start_tau;
  endfunction

  // frequency factor DT ps after the state's time
  function automatic real start_factor(real dt);
    return 1.0 - ring_start_share * start_missing * $exp(-dt / start_tau());
  endfunction

  // FILTER
  // R from vctrl to vint, C1 from vint to ground, C2 from vctrl. The preset buffer senses vint and holds it at
  // the tap, and the vctrl switch is a resistor to the same tap.

  real vc, vi;             // filter state
  real pump;               // A into vctrl
  bit  held, switched;     // preset buffer on, vctrl switch closed
  real tap;
  real last;               // ps, time of the state

  function automatic real tap_voltage();
    return preset_tap[(sel > 3'd4) ? 4 : sel];
  endfunction

  // state after DT ps with the present current and switches; returns vctrl and vint through the arguments
  task automatic filter_after(input real dt, output real vc_next, output real vi_next);
    real t, g, gs, total, tau, settled, charge, gap, trace, det, root, l1, l2, e1, e2, u1, u2, a11, a12, a21, a22;
    t = dt * 1e-12;
    g = 1.0 / filter_r;
    gs = switched ? 1.0 / preset_switch : 0.0;

    if (held) begin
      vi_next = tap;
      settled = tap + pump / (g + gs);
      vc_next = settled + (vc - settled) * $exp(-t * (g + gs) / filter_c2);
    end else if (!switched) begin
      // total charge follows the pump, the difference across R relaxes
      total = filter_c1 + filter_c2;
      tau = filter_r * filter_c1 * filter_c2 / total;
      charge = filter_c1 * vi + filter_c2 * vc + pump * t;
      settled = pump * filter_r * filter_c1 / total;
      gap = settled + (vc - vi - settled) * $exp(-t / tau);
      vi_next = (charge - filter_c2 * gap) / total;
      vc_next = vi_next + gap;
    end else begin
      // both nodes settle to tap + pump/gs along two real modes
      a11 = -(g + gs) / filter_c2;
      a12 = g / filter_c2;
      a21 = g / filter_c1;
      a22 = -g / filter_c1;
      trace = a11 + a22;
      det = a11 * a22 - a12 * a21;
      root = $sqrt(trace * trace / 4.0 - det);
      l1 = trace / 2.0 + root;
      l2 = trace / 2.0 - root;
      settled = tap + pump / gs;
      u1 = vc - settled;
      u2 = vi - settled;
      e1 = $exp(l1 * t);
      e2 = $exp(l2 * t);
      vc_next = settled + (e1 * ((a11 - l2) * u1 + a12 * u2) - e2 * ((a11 - l1) * u1 + a12 * u2)) / (l1 - l2);
      vi_next = settled + (e1 * (a21 * u1 + (a22 - l2) * u2) - e2 * (a21 * u1 + (a22 - l1) * u2)) / (l1 - l2);
    end
  endtask

  // STATE UPDATE
  // Every process calls advance before it changes the pump, the switches or the ring, so the ring's phase and
  // the filter always move under the conditions that held since the last call.

  bit  ready;              // parameters read
  real phase;              // ring cycles since time 0
  real next_edge;          // phase of the next clk_out transition

  task automatic advance();
    real now, dt, vc_mid, vi_mid, vc_next, vi_next;
    now = $realtime;
    dt = now - last;
    if (dt <= 0.0) return;
    filter_after(dt / 2.0, vc_mid, vi_mid);
    phase += ring_rate(vc_mid) * start_factor(dt / 2.0) * dt;
    filter_after(dt, vc_next, vi_next);
    start_missing *= $exp(-dt / start_tau());

    // the pump has no headroom beyond the rails
    if (vc_next > vdd) vc_next = vdd;
    if (vc_next < 0.0) vc_next = 0.0;
    vc = vc_next;
    vi = vi_next;
    last = now;
    vctrl = vc;
    vint = vi;
    below = vi < window_low;
    above = vi > window_high;
  endtask

  // PUMP

  real pfd_current;        // A, what the PFD asks of the pump

  // Below code 16 the trim adds fins on the mirror's output side, so the current rises linearly with the code.
  // Above it the trim takes fins off the diode side, so the current goes as one over the remaining fins.
  function automatic real trimmed_current();
    real dt = temp_c - TCENTRE;
    real offset = $itor(trim) - 16.0;
    real gain = (offset <= 0.0) ? 1.0 + pump_trim_low * offset : 1.0 / (1.0 - pump_trim_high * offset);
    return pump_current * gain * (1.0 + pump_temp_1 * dt + pump_temp_2 * dt * dt);
  endfunction

  task automatic set_pump();
    if (!cp_en) pump = 0.0;
    else if (force_up) pump = trimmed_current();
    else pump = pfd_current;
  endtask

  task automatic set_switches();
    held = preset_en;
    switched = vctrl_en;
    tap = tap_voltage();
    if (held) vi = tap;
  endtask

  // PHASE DETECTOR
  // The PFD turns the pump on at its first edge. At the second it tops the charge up to the measured charge per
  // cycle for that error over a reset pulse, which stands for the equal UP and DN pulses of the cell.

  typedef enum logic [1:0] {IDLE, UP, DOWN} pfd_state_t;
  pfd_state_t pfd_state;
  real first_edge;         // ps
  event reset_pulse;
  logic fb;

  // net charge of one cycle at ERROR ps (fb minus ref), at trim code 16 and 25 C
  function automatic real table_charge(real error);
    int last_point = PFD_POINTS - 1;
    real slope;
    if (error <= pfd_error[0]) return pfd_charge[0] + pump_current * (error - pfd_error[0]) * 1e-12;
    if (error >= pfd_error[last_point])
      return pfd_charge[last_point] + pump_current * (error - pfd_error[last_point]) * 1e-12;
    for (int i = 1; i < PFD_POINTS; i++)
      if (error <= pfd_error[i]) begin
        slope = (pfd_charge[i] - pfd_charge[i-1]) / (pfd_error[i] - pfd_error[i-1]);
        return pfd_charge[i-1] + slope * (error - pfd_error[i-1]);
      end
    return pfd_charge[last_point];
  endfunction

  task automatic pfd_edge(input bit from_ref);
    real now, error, delivered, scale;
    advance();
    now = $realtime;
    scale = trimmed_current() / pump_current;
    case (pfd_state)
      IDLE: begin
        pfd_state = from_ref ? UP : DOWN;
        first_edge = now;
        pfd_current = from_ref ? trimmed_current() : -trimmed_current();
      end
      UP: if (!from_ref) begin
        error = now - first_edge;
        delivered = pfd_current * error * 1e-12;
        pfd_current = (table_charge(error) * scale - delivered) / (pfd_reset * 1e-12);
        pfd_state = IDLE;
        -> reset_pulse;
      end
      DOWN: if (from_ref) begin
        error = first_edge - now;
        delivered = pfd_current * (now - first_edge) * 1e-12;
        pfd_current = (table_charge(error) * scale - delivered) / (pfd_reset * 1e-12);
        pfd_state = IDLE;
        -> reset_pulse;
      end
      default: ;
    endcase
    set_pump();
  endtask

  always @(posedge ref_clk) if (ready) pfd_edge(1'b1);
  always @(posedge fb) if (ready) pfd_edge(1'b0);

  always @(reset_pulse) begin
    #(pfd_reset);
    advance();
    if (pfd_state == IDLE) pfd_current = 0.0;
    set_pump();
  end

  always @(cp_en or force_up or trim) if (ready) begin
    advance();
    set_pump();
  end

  always @(bias_fast) if (ready) begin
    advance();
    start_fast = bias_fast === 1'b1;
  end

  always @(preset_en or vctrl_en or sel) if (ready) begin
    advance();
    set_switches();
    vctrl = vc;
    vint = vi;
    below = vi < window_low;
    above = vi > window_high;
  end

  // OSCILLATOR
  // The ring's phase is integrated at the midpoint of each step. An edge found short after another process moved
  // the filter waits for the rest, and one within 2 fs is given at once, since a shorter delay rounds to zero.

  task automatic oscillate();
    real wait_ps, vc_mid, vi_mid;
    forever begin
      advance();
      wait_ps = (next_edge - phase) / (ring_rate(vc) * start_factor(0.0));
      if (wait_ps > 0.002) begin
        filter_after(wait_ps / 2.0, vc_mid, vi_mid);
        wait_ps = (next_edge - phase) / (ring_rate(vc_mid) * start_factor(wait_ps / 2.0));
        #(wait_ps);
      end else begin
        clk_out = ~clk_out;
        next_edge += 0.5;
        if (clk_out) prescaler_input();
      end
    end
  endtask

  // DIVIDER
  // The 4/5 prescaler divides by 5 while mc is high, sampled at its output edge. The program counter (c, P
  // states) and the swallow logic give mc high for S of the P output cycles, so N = 4P + S. fb is a flop of the
  // counter's last state, and pcnt a Gray count of the prescaler's output edges. rst_n clears the counters, fb and
  // pcnt, and the prescaler runs on with mc high whenever S is not zero.

  int   ring_count;        // ring cycles into the prescaler's present cycle
  int   modulus;           // 4 or 5
  logic [1:0] c;           // program counter
  logic [3:0] gray_count;  // binary count behind pcnt
  logic fb_next;
  logic [3:0] pcnt_next;
  event divider_output;

  function automatic logic swallow(logic [1:0] state);
    return (!state[1] && s[1]) || (state == 2'b00 && s[0]) || (!state[0] && s[0] && s[1]);
  endfunction

  function automatic logic [1:0] count_next(logic [1:0] state);
    if (p[2]) return state + 2'd1;
    return (state == 2'd2) ? 2'd0 : state + 2'd1;
  endfunction

  function automatic logic last_state(logic [1:0] state);
    return p[2] ? (state == 2'd3) : (state == 2'd2);
  endfunction

  task automatic prescaler_input();
    ring_count++;
    if (ring_count < modulus) return;
    ring_count = 0;
    modulus = swallow(c) ? 5 : 4;
    if (rst_n) begin
      fb_next = last_state(c);
      c = count_next(c);
      gray_count = gray_count + 4'd1;
      pcnt_next = gray_count ^ (gray_count >> 1);
      -> divider_output;
    end
  endtask

  always @(divider_output) begin
    #(divider_delay);
    if (rst_n) begin
      fb = fb_next;
      pcnt = pcnt_next;
    end
  end

  always @(negedge rst_n) begin
    c = 2'd0;
    gray_count = 4'd0;
    fb = 1'b0;
    pcnt = 4'd0;
  end

  // START

  initial begin
    read_parameters();
    unpack_parameters();
    last = 0.0;
    phase = 0.0;
    start_missing = 1.0;
    start_fast = bias_fast === 1'b1;
    next_edge = 0.5;
    clk_out = 1'b0;
    ring_count = 0;
    modulus = 4;
    c = 2'd0;
    gray_count = 4'd0;
    fb = 1'b0;
    pcnt = 4'd0;
    pfd_state = IDLE;
    pfd_current = 0.0;
    vc = 0.0;
    vi = 0.0;
    set_switches();
    set_pump();
    vctrl = vc;
    vint = vi;
    below = vi < window_low;
    above = vi > window_high;
    ready = 1'b1;
    oscillate();
  end

endmodule
