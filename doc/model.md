# Real-number model

The model is the SystemVerilog module `pll_core` in `model/pll_core.sv`. It carries the ports of the transistor
core, with the supply and junction temperature as real inputs, and runs in Icarus Verilog 13 (`-g2012`) and
Verilator 5 (`--binary --timing`) at a 1 ps time unit. Its parameters come from a text file fitted to the block
benches at one corner, so each corner has its own file.

## Ports

| Port | Type | Function |
|---|---|---|
| vdd | input real | supply in volts |
| temp_c | input real | junction temperature in C |
| ref_clk | input | 250 MHz reference |
| clk_out | output | the ring's output |
| vctrl, vint | output real | filter nodes, for benches only |
| band[3:0] | input | ring band, 0 fastest |
| bias_fast | input | bypasses the filter of the ring's fixed current, so it follows the bias at once |
| trim[4:0] | input | pump current, code 16 is the design current |
| cp_en | input | pump enable |
| force_up | input | UP on and DN off, whatever the PFD does (only with cp_en high) |
| preset_en | input | the tap buffer holds vint at the tap that sel picks |
| vctrl_en | input | a switch of its own pulls vctrl to the same tap |
| sel[2:0] | input | preset tap: 0 to 4 give 0.200 to 0.500 V, codes above 4 give the 0.500 V tap |
| rst_n | input | holds the program and swallow counters in reset with fb low |
| p[2:0], s[1:0] | input | N = 4P + S, p[2] alone selects P = 4 |
| below, above | output | vint below the low or above the high window threshold |
| pcnt[3:0] | output | Gray count of the prescaler's output edges |

The parameter file is named by the module parameter `PARAMS`. It is declared without a type, because Icarus 13
cannot bind a string-typed parameter to a parent's parameter.

## Blocks

- **Ring.** A phase accumulator whose rate is the fitted frequency at the present vctrl, band, temperature and
  supply. The phase is integrated at the midpoint of each step between events, and clk_out toggles at every half
  cycle. Outside the fitted vctrl span the frequency is held at the span's edge.
- **Ring start.** The fixed current's filter is empty at time 0, which stands for power-up. The frequency is
  multiplied by 1 - share·d(t), where d starts at 1 and decays with `ring_start_tau_ns` while bias_fast is low and
  with `ring_start_fast_tau_ns` while it is high. A bench that starts from a settled ring holds bias_fast high, and
  d is then below 1e-8 after 100 ns.
- **Divider.** Ring rising edges are counted into prescaler cycles of 4 or 5, with the modulus set by mc as the
  counter state gives it at the prescaler's output edge. The program counter steps through P states, fb is a flop
  of its last state and pcnt a Gray count of the output edges, both placed a fitted delay after the ring edge.
  While rst_n is low the counters, fb and pcnt are cleared and the prescaler runs on with mc high whenever S is
  not zero, as the `cnt` cell does.
- **PFD and pump.** A tri-state PFD turns the pump on at its first edge. At the second edge it tops the charge up
  to the measured charge per cycle for that phase error, interpolated in the table, over one reset pulse, which
  stands for the cell's equal minimum pulses. Errors beyond the table extend it at the pump current. The table
  and the current scale with the trim code and with the pump's own temperature law. The trim law has two
  segments, 1 + (k - 16)·low at and below code 16 and 1/(1 - (k - 16)·high) at and above it, both nominally 1/28.
  cp_en low turns the pump off, and force_up holds it on upward.
- **Filter.** R from vctrl to vint, C1 from vint and C2 from vctrl, solved exactly between events for a constant
  pump current. The preset buffer holds vint at the tap, and the vctrl switch is a resistor to the same tap. vctrl
  is held inside the rails, since the pump has no headroom beyond them.
- **Window.** below and above compare vint with the fitted thresholds at every step.

The model stops with `$fatal` when the file cannot be opened, when a line is not one name and one number, or when
a name is unknown, given twice or missing.

## Parameters

| Group | Names | Meaning |
|---|---|---|
| Ring | ring_fixed_0 to _3, ring_bit0_ps to ring_bit3_ps, ring_shape_1 to _3 | period in ps: a fixed part, cubic in x = vctrl - 0.35 V, plus the band code's bit weights times a cubic shape |
| | ring_temp_1, _v, _vv, _2 and ring_band_temp_1, _v, _vv, _2 | temperature factors of the fixed and band parts: (t1 + tv x + tvv x^2)(T - 25) + t2 (T - 25)^2 |
| | ring_supply_1, _v, _vv | supply factor of the whole period: (s1 + sv x + svv x^2)(vdd - 0.7) |
| | ring_vlow, ring_vhigh | fitted vctrl span |
| | ring_start_tau_ns, ring_start_fast_tau_ns | time constant of the fixed current's filter with bias_fast low and high |
| | ring_start_share | share of the frequency that the fixed current carries |
| PFD and pump | pfd_error_ps_00 to _12, pfd_charge_fc_00 to _12 | net charge per reference cycle against phase error (fb minus ref), at code 16 and 25 C |
| | pfd_reset_ps | narrowest UP or DN pulse at zero error |
| | pump_current_ua, pump_temp_1, pump_temp_2 | pump current at code 16 and 25 C and its temperature law |
| | pump_trim_low, pump_trim_high | relative step of the trim law a code below and a code above code 16 |
| Filter | filter_r_ohm, filter_c1_pf, filter_c2_pf | at the corner's scales |
| Preset and window | preset_tap_0 to _4, preset_switch_ohm, window_low, window_high | bias taps, vctrl switch, comparator thresholds |
| Divider | divider_delay_ps | ring edge to fb edge |

`tests/cases/model_tt.params`, `model_ss.params` and `model_ff.params` are generated by the model bench at each
corner, and `model_ff_rc_high.params` and `model_ss_rc_low.params` by the same bench at ff with R and C at +20% and
at ss with R and C at -20%, each copied from its run folder. The five were fitted on the schematic netlists of the
merge of the two-segment pump and the ring's new bias filter (the runs named under Results). `model_hand_tt.params`
is written by hand from the first cut's figures, and `model_hand_unreachable.params` is its failing case, a ring
that no band brings to N = 19. The hand-written sets carry the nominal trim law of 1/28 a step. The model rejects a
file that still holds the old one-step trim law (`pump_trim_step`). The logic bench's other hand-written sets are
described in the README.

## Fit

`model/fit.py` runs the block simulations at the bench's corner, two ngspice runs at a time. Each ring run steps
vctrl through 0.15, 0.25, 0.35, 0.45 and 0.55 V and counts the ring in each step, with the ring loaded by the
buffer and prescaler as in the core.

- Ring at the corner's temperature and supply: band 0, then the bands that the two bisections at the 0.35 V tap
  see on their way to 4.75 GHz and 3.0 GHz, and band 15 only when those bands leave a bit weight open.
- Ring at the other two of -40, 25 and 105 C in the bands of N = 19 and N = 12, and at the other supply ends
  (0.665 and 0.735 V) in the band of N = 19, at 0.15, 0.35 and 0.55 V only, since the temperature and supply
  terms are quadratic in vctrl.
- One held-out run in a band that the fit does not use, at 0.2, 0.3, 0.4 and 0.5 V. Its largest frequency error
  is printed as `fit_error_pct`.
- Pump current with force_up high into vctrl held at 0.35 V, as the gain calibration draws it. The run at the
  corner's temperature counts five reference cycles at code 16 and goes on to codes 8 and 24, two cycles after
  each change. The runs at the other two temperatures count code 16 alone. The temperature law is the quadratic
  through the three code-16 currents. The trim law's low segment comes from I(8)/I(16) and its high segment
  from I(24)/I(16). The loop bench's own fit counts code 16 alone and writes both as 0.
- Ring start from the `vco` netlist and the fitted ring. `ring_start_tau_ns` is Rvbn times Cvbn at the corner's
  scales. `ring_start_share` is 1 - 0.35·Kvco/f at the 0.35 V tap in the band of N = 19, which extrapolates the
  V-I converter linearly to zero current. `ring_start_fast_tau_ns` is a design value of 5 ns until a bench
  measures it, well inside the 37 ns that settles to 0.1% within the 64-cycle BIAS wait.
- PFD-pump charge per cycle at 13 phase errors with vctrl held at 0.35 V, after one cycle of lead-in and two at
  zero error.
- Bias taps and window thresholds from one short transient a preset code, the filter values from the `lpf`
  netlist and the divider delay from one prescaler and counter run at 4.75 GHz, which stops at the first pause
  after fb's edge.

Band 0 runs first with 1 ns per level at a 2 ps step. Every later run is sized from its periods. A ring follows a
vctrl step within its next cycle, so each level after the first waits one period and then counts over 2.2
periods, which always holds two rising edges. A band's period is taken as that of the nearest slower band already
measured, or as band 0's scaled by 1 + 1.4 code/15 where none is, and 10% is added for the other temperatures
and supplies. The largest time step is band 0's shortest period over 60. A window with fewer than two edges stops
the fit.

The bias cell's operating point with its clock stopped fails at -40 C at ss and ff, so every deck of the fit
starts from the bias state. An operating point of the unclocked copy (`bias_dc`, whose switched capacitor is the
resistor it averages to) with `rshunt=1e12` is taken at each temperature, as the first point of a one-step
transient because ngspice in batch mode runs an `.op` card twice. The ring runs use that copy with its state as
`.ic`, and so do the bias levels.

Each preset code's levels come from a 1 us transient of the unclocked copy, started from the state of code 2 as
`.ic`, with time steps of at most 2 ns. An operating point from that state as `.nodeset` failed gmin and source
stepping at the 0.425 V tap at ff with R and C at +20%. The transient settles within 0.1 mV in about 150 ns at the
slowest tap seen (0.5 V at ss) and then drifts by about 0.1 mV/us. A level that still moves by more than 0.1 mV
over the last third of the run stops the fit.

The pump runs use the clocked cell. From the bias state its pump reference rings for some 40 cycles towards its
clocked state, so the run at the corner's temperature counts from the 41st cycle. That run also samples the bias
and pump 1 ns before a clock edge at two points, at the end of the code-16 window and three cycles after
force_up falls at the end of the run. It fails if a bias node there still moves by more than 1 mV from the cycle
before. The pump's stacked logic nodes are left out of that check, because they drift by leakage.

- The runs at the other temperatures start from the first sample, moved by the change of the bias state between
  the two temperatures. They count from the 11th cycle, since at ss and -40 C the reference still rings by 0.3%
  at the 7th.
- The PFD-pump table starts from an operating point that holds the bias and pump at the second sample and the PFD
  at rest, in place of uic. Under uic the FinFETs' internal nodes start at 0 V, and that kick left the pump
  reference ringing for 50 ns and moved the table's first charges by 1%. In a scratch run at ff, 12 warm-up
  cycles in place of two moved no charge of the table by more than 0.05%.

Newton passes through a singular matrix on the way to the pump runs' operating point at -40 C, which gmin
stepping resolves, and the pump runs accept that warning alone.

The ring's form is fitted by damped Gauss-Newton on the log of the period. The vctrl switch is taken at its
design value of 1 kOhm, because no bench measures it. The window thresholds are the bias levels, without the
comparators' offset.

### Fit of the loop bench

The `loop` bench runs the model at its own corner, in the band of N = 19 and at code 16, so its fit (`loop_fit`)
runs only what those need, every run at the corner's temperature and supply:

- ring in band 0 at the five levels, then bands 1, 2 and so on at the 0.35 V tap alone, up to the first that
  runs below 4.75 GHz;
- a five-level run of the chosen band when it is not band 0;
- the pump run at the corner's temperature at code 16 alone, the PFD-pump table from its state, the bias levels
  and the divider delay, as above.

The band is the slowest one that reaches 4.75 GHz at the tap, as the logic's search finds it, or band 0 when none
does. We do not take the nearest band, because at tt band 1 is nearer by measurement (4.643 against 4.897 GHz in
the scratch runs of this fit), while the full fit's form, 0.4% low at the tap in band 0, puts band 0 nearer. The
slowest reaching band is the band that the full fit chose at tt, ss and ff in the clean-clone run of commit
9a26e88 (0, 0 and 2).

Its parameter file takes the band's ring as the fixed part of the form, a cubic fitted to the five levels, and
sets every bit weight, shape, temperature and supply term to zero. The pump current is the one measured at the
corner's temperature, with no temperature law and a trim step of zero. The model reads the file as it reads a
full one, but it holds only at that corner, in that band and at code 16, and the file's heading says so. Its
PFD-pump table starts from a pump run without the trim codes, so it is not exactly the full fit's. In scratch runs
of both fits at tt the two tables agreed within 0.05% at every error but +25 ps, where they differed by 0.6%. A file
built in this way from the form of `model_ss.params` or `model_ff.params` runs within 0.1% of that form over
0.2 to 0.5 V at the corner (within rounding for `model_tt.params`, whose corner is the form's centre).

In `signoff sim signoff/pll.toml loop --corner tt` at commit 0640b19 the loop's fit took 96.6 CPU s, against 448 s
for the full fit in the clean-clone run of commit 9a26e88. It chose band 0 and put the lock estimate at 0.3300 V
against 0.3307 V, and the model's errors against the transistors moved by less than 0.1 percentage point. In scratch
runs at tt on the loaded machine it took 88 and 109 CPU s, one either side of a full fit of 281 CPU s.

## Model bench

The `model` bench fits at its corner, writes the parameter file and reads it back with the model's checks. It
then closes the real logic around the model and takes every code from it.

### Logic runs

`tb/model_tb.sv` wraps `pll_top` (the logic of `rtl/` with the model as its core) and is built once by Verilator
per bench run, in the run folder, with the corner's file copied beside each run as `case.params`. Every run
releases reset, writes N and START over APB, and waits up to 3000 reference cycles for `locked` or the FAILED
state. The sequencer's band search, band check, gain calibration and lock detector all act as they do on
silicon. A one-line summary gives the state, band, trim code, GAIN count and flags, and a trace gives, for every
reference cycle, the phase of the run, `rst_n`, `locked`, the state, the temperature, the supply and the least
and greatest vctrl over the cycle, sampled at every ring edge.

| Run | Temperature | Supply | Gives |
|---|---|---|---|
| cold start and ramp, N = 12 to 19 | -40 C, then ramped | the corner's, then ramped | band and trim at -40 C, cold start, ramp figures |
| cold start, N = 12 to 19 | 105 C | the corner's | band and trim at 105 C, cold start |
| cold start, N = 12 to 19 (tt only) | 25 C | 0.7 V | band and trim for the noise estimate |
| cold start, N = 12 to 19 | -40 and 105 C | 0.665 and 0.735 V | band and trim at the four ends, for the held figures |

A run at the four ends that coincides with one above is not repeated, so ss (0.665 V) and ff (0.735 V) add 16
runs and tt adds 32.

After lock and 64 more cycles the ramp takes the temperature from -40 to 105 C at 5 C/us, holds it for 4 us,
brings it back at the same rate and holds it for 4 us more, while the supply runs a triangle between 0.665 and
0.735 V with a period of 4 us. Both move every reference cycle and the band and trim stay as the logic set them.
The ramp ends 64 cycles after the return, about 80 us after reset in all, and the run is limited by cycles.

A die's junction moves a few degrees per millisecond at most, so the ramp runs about a thousand times faster than
any real one to bound the run time. It still moves the ring by under 10 MHz/us at 4.75 GHz, and a type II loop
of 10 MHz follows that within a few ps of phase, far inside the lock detector's two counts, so the loop tracks the
ramp as it would a real one. The supply's 35 mV/us is likewise slow for the loop.

### Figures

The loop at each temperature end is the PFD-pump gain (the table's slope over plus and minus 5 ps, at the trim
code and temperature), the filter and Kvco from the fitted curve at the lock voltage, with the PFD's half-period
sampling delay. Bandwidth is the closed-loop -3 dB point of the output-to-reference phase transfer, and phase
margin is taken at the open loop's crossover. Each N gives four loops at the corner's supply: the band and trim
that the logic chose at either temperature end, run at either end. The held figures do the same over the four ends
of temperature and supply, so each N gives 16 loops. The ring's lock voltage and Kvco then come from the fitted
curve at the run end's temperature and supply. The model's pump has no supply term, so the pump current moves with
temperature alone.

| Figure | Meaning |
|---|---|
| bw_mhz | the bandwidth, over N and both temperature ends, that lies worst against the 8 to 12 MHz row |
| bw_low_mhz, bw_high_mhz | lowest and highest bandwidth |
| pm_deg | least phase margin |
| bw_held_mhz | the bandwidth, over N and every pair of trim end and run end among the four ends of temperature and supply, that lies worst against the 8 to 12 MHz row |
| bw_held_low_mhz, bw_held_high_mhz | lowest and highest held bandwidth |
| pm_held_deg | least held phase margin |
| jitter_ps, jitter_n | integrated jitter from 10 kHz to 125 MHz at the corner's temperature, and its N |
| ramp_lock_drops | falls of `locked` over every ramp, a ramp that starts unlocked counting as one |
| ramp_margin_mv | least distance of vctrl inside 0.2 to 0.5 V over every ramp, negative outside |
| cold_start_us | longest time from reset release to the first cycle with `locked` high, over every run at the corner's supply |
| model_locked | 1 when the model with the fitted file locks at N = 19 in Icarus from the 0.35 V preset |
| fit_error_pct | largest frequency error of the fitted ring in the held-out band |
| fit_cpu_s, logic_cpu_s, noise_cpu_s, smoke_cpu_s | CPU of the fit, the harness build and runs, the noise estimate and the Icarus run |

The jitter is the estimate of `bench/noise.py` from simulated sensitivities (charge kicks for the ring's impulse
sensitivity, `.noise` at the cycle's bias points, pump and resistor noise), applied to the fitted loop. It is not
a noise simulation. It is made once, at the N whose loop has the least bandwidth at the corner's temperature with
the logic's band and trim there, because the ring's share grows as the bandwidth falls. Its pump current is the
model's trimmed current at that code and temperature.

A run at the corner's supply that does not lock stops the bench, since no band, trim or cold start can then be
read, and the bench names every run that did not lock. A run at another supply end that does not lock, or a band
that does not reach its N inside the fitted span at another end, leaves the held figures unprinted, so their rows
fail as not measured while the others stand. The bench notes each held loop and the pair of ends that gave each
held figure, and the longest cold start over every run with the supply ends included.

## Results

Each row is one run of `signoff sim signoff/pll.toml model --corner CORNER` on the schematic netlists of commit
05be252, and every figure is a model figure. The parameter files in `tests/cases/` come from these runs.

One later run at ff, after the pump reference's and the noise estimate's next changes were merged, gave 9.82 to
12.66 MHz, 57.6 deg, a jitter estimate of 3.07 ps at N = 12, no ramp falls, a ramp margin of 20.9 mV, a cold start
of 4.97 us and 625 CPU s (fit 367, logic 57, noise 199). Its parameter file is not committed.

| Corner | Bandwidth (MHz) | Least margin | Jitter estimate | Ramp falls | Ramp margin | Cold start | Held-out error |
|---|---|---|---|---|---|---|---|
| tt | 10.97 to 14.66 | 61.5 deg | 3.45 ps at N = 19 | 0 | 111.3 mV | 5.28 us | 0.45% |
| ss | 11.05 to 20.76 | 55.3 deg | 3.52 ps at N = 16 | 0 | 89.1 mV | 5.09 us | 0.38% |
| ff | 9.86 to 11.24 | 57.7 deg | not measured | 0 | 36.7 mV | 4.97 us | 0.76% |

| Corner | Fit CPU s | Logic CPU s | Noise CPU s | Icarus CPU s | Bench CPU s |
|---|---|---|---|---|---|
| tt | 248 | 57 | 146 | 2 | 454 |
| ss | 274 | 58 | 155 | 1 | 489 |
| ff | 387 | 58 | 232 | 1 | 680 |

The fitted pump current at code 16 moves by 6% (tt), 4% (ss) and 9% (ff) from -40 to 105 C, and the trim step at
code 16 reads 2.9%, 2.6% and 3.0%.

The bandwidth row fails at tt and ss, always where the logic trimmed at 105 C and the loop runs at -40 C. At
105 C the count step of the gain calibration at code 16 is 15 to 25% smaller than at -40 C, while the loop gain
at the lock point changes by less than 10%. The force_up step (about 150 mV) reaches from the tap into the bend of
the tuning curve, which is stronger when hot, so the chord underestimates the local gain and the trim is set too
high. At ss and 105 C the step at N = 12, 17, 18 and 19 falls to 47 to 62 counts and the logic picks codes 26 to
29, which gives 19.6 to 20.8 MHz at -40 C. The loop trimmed at -40 C also runs at 11 to 12 MHz at tt and ss, because
the PFD-pump table's slope near zero is steeper than the force_up current that the calibration measures.

The jitter estimate at ff stops on the bias operating point of its own decks at -40 C, so `jitter_ps` is not
printed there. The ramp holds lock at every corner and N, and its least margin is at ff and N = 12, in band 15
near 0.2 V when hot. Cold start exceeds the 5 us of the stretch row at ss (N = 16, 105 C) and at tt (N = 18, 25 C).

The bench's CPU exceeds 480 s a corner at ss and ff. The fit alone takes 270 to 390 s, most of it in 13 to 15
ring runs, and at ff the failed noise estimate spent 232 s before it stopped.

The logic's trim law takes the gain at code k as (k + 17)/33 of the gain at code 16, while the pump follows
1/(1 - (k - 16)/30). Far from code 16 they part, and the logic bench's `edge_inside_n16_slow_ring` now fails its
trim check (code 28 against 25, trimmed gain 1.15 of target) on the hand-written set, whose step of 3% now reads
under the fin law.

The logic bench (`signoff sim signoff/pll.toml logic --corner tt`) on these files and the hand-written sets gives
2 failures, both in `edge_inside_n16_slow_ring` as above, with `unreachable_flagged` 1 and
`reset_unknown_outputs` 0. The six lock cases of the fitted sets pass, locking 4.73 to 4.87 us after START.

### Held across supply and temperature

These runs are `signoff sim signoff/pll.toml model --corner CORNER` at commit be9fbad on the schematic netlists,
the passive crossings with `--at res_scale=X --at cap_scale=X`. Every figure is a model figure.
`tests/cases/model_ff_rc_high.params` and `model_ss_rc_low.params` come from the two crossing runs.

| Run | Bandwidth | Margin | Held bandwidth | Held margin | Cold start | Bench CPU s |
|---|---|---|---|---|---|---|
| tt | 9.04 to 11.01 MHz | 62.1 deg | 8.04 to 12.63 MHz | 61.7 deg | 5.24 us | 304 |
| ss | 8.03 to 11.91 MHz | 62.2 deg | not printed | not printed | 5.28 us | 238 |
| ff | 8.67 to 10.81 MHz | 56.3 deg | not printed | not printed | 4.98 us | 347 |
| ss, R and C -20% | 7.75 to 11.60 MHz | 54.7 deg | 6.14 to 14.30 MHz | 50.6 deg | 5.02 us | 320 |
| ff, R and C +20% | stopped | stopped | stopped | stopped | | 170 (fit) |

The fit ran to the end in every run, and the noise estimate in every run that reached it. The runs that stopped
short did so in the logic:

- At ss the gain calibration fails at -40 C and 0.735 V for N = 14, 15 and 16 (the code falls below 0), so the
  held figures are not printed. The same loops over the five N that lock at all four ends, computed from the run's
  notes and parameter file, span 6.90 to 14.40 MHz.
- At ff the band check fails at 105 C and 0.665 V for N = 12, because band 15 of the fitted ring reaches only
  2.92 GHz at the 0.2 V tap there, 2.6% under 3 GHz against a guard of 3.1%. Over N = 13 to 19, computed in the same
  way, the held loops span 8.90 to 11.80 MHz with 56.6 deg. A scratch ring run at that point gives 2.898 GHz, which
  passes the guard by 0.3%, so the model's 0.8% error there decides it. The ring bench runs range_low at 0.735 V
  alone.
- At ff with R and C at +20% the calibration fails at N = 17, 105 C and 0.735 V, a run at the corner's supply, so
  the bench stops. The other runs trim at codes 0 to 8 (finding G1).

At tt and in the ss crossing the held bandwidth is highest where the trim is set hot at the low supply and the
loop runs cold at the high supply, and lowest the other way round.

| Run | Held bandwidth | N | Trimmed at | Run at | Kvco/f at the lock point |
|---|---|---|---|---|---|
| tt | 12.63 MHz | 17 | 105 C, 0.665 V | -40 C, 0.735 V | 1.200 to 1.546 /V |
| tt | 8.04 MHz | 15 | -40 C, 0.735 V | 105 C, 0.665 V | 1.547 to 1.216 /V |
| ss, R and C -20% | 14.30 MHz | 13 | 105 C, 0.665 V | -40 C, 0.735 V | 0.907 to 1.471 /V |
| ss, R and C -20% | 6.14 MHz | 19 | -40 C, 0.735 V | 105 C, 0.665 V | 1.450 to 0.793 /V |

The cause is the ring's gain. Kvco/f of the fitted ring at 0.35 V in the band of N = 19 is given below. It rises
15 to 25% from 0.665 to 0.735 V at either temperature and falls 2 to 23% from -40 to 105 C, while the pump moves
by 3% at most over temperature. The calibration follows the chord from the 0.275 V tap at the end where it runs,
so the loop carries the whole change from that end to the other. In the ss crossing the worst pair's Kvco/f at the
lock point goes from 1.450 to 0.793 /V (0.55 times), since band 3 locks at 0.410 V when hot, in the bend of the
curve.

| Run | -40 C, 0.665 V | -40 C, 0.735 V | 105 C, 0.665 V | 105 C, 0.735 V | Highest over lowest |
|---|---|---|---|---|---|
| tt | 1.320 /V | 1.533 /V | 1.168 /V | 1.382 /V | 1.31 |
| ss | 1.221 /V | 1.429 /V | 1.049 /V | 1.257 /V | 1.36 |
| ff | 1.327 /V | 1.524 /V | 1.211 /V | 1.408 /V | 1.26 |
| ss, R and C -20% | 1.245 /V | 1.481 /V | 0.962 /V | 1.198 /V | 1.54 |
| ff, R and C +20% | 1.181 /V | 1.360 /V | 1.151 /V | 1.330 /V | 1.18 |

The fitted ring understates this spread. Scratch ring runs at tt and ss at the four ends (the fit's own ring decks
at 0.25, 0.35 and 0.45 V, in bands 0 and 10 at tt and 0 and 6 at ss, which the fit takes for N = 19 and 12, outside
any bench) give a chord Kvco/f over 0.25 to 0.45 V in band 0 of 0.97 to 1.44 /V at tt (1.49 times) against 1.08
to 1.46 /V from the fitted form (1.36 times), and of 0.96 to 1.44 /V at ss (1.50 times) against 0.99 to 1.38 /V
(1.40 times). The fitted chord is 10 to 12% off at one temperature end, where the fit samples three levels only
(105 C at tt, already at 0.7 V, and -40 C at 0.665 V at ss), and the supply ends move the error by up to 7%. The
two bands agree within 2.5%, so more bands would not help. Five levels at the other temperatures and the supply
ends at both temperature ends would, for about five more ring runs a corner. The held figures above are therefore
optimistic.

The logic runs, the new cold starts included, took 40 to 49 CPU s a corner. The longest cold start over every run
is 5.29 us at tt (N = 13, -40 C, 0.735 V).

The start decks of the fit (the bias state at -40, 25 and 105 C and the five taps) and of the noise estimate (the
ring's and the bias noise deck's operating points, the pump deck's and the pulse run's bias state) were run on
their own at all 48 crossings of tt, ss and ff, -40 and 105 C, 0.665 and 0.735 V and res_scale and cap_scale at
0.8 or 1.2, by a scratch script at commit be9fbad, and every one started.
