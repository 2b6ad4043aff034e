# Fabric clock PLL on ASAP7

This is the clock multiplier for the fabric of a switch ASIC's network-on-chip. It is an integer-N charge-pump PLL
on the ASAP7 FinFET kit that multiplies a 250 MHz reference by N = 12 to 19, giving 3.0 to 4.75 GHz in 250 MHz
steps, from 0.7 V +-5% over -40 to 105 C. The phase detector is a sequential PFD whose reset pulses are cancelled on
UP and DN by XOR gates, with a designed skew that leaves equal minimum pulses on both outputs. The oscillator is a
three-stage current-starved ring with a 4-bit band bank, and the divider is a TSPC 4/5 prescaler with program and
swallow counters. The design is pre-layout, so every figure below is a schematic figure on the kit's predictive
models unless it says otherwise.

```
 ref 250 MHz --> PFD, reset pulses --upb/dn--> source-switched --> R, C1 || C2 --vctrl--> 3-stage starved ring --> inverter --> clk_out
                 cancelled by XOR             charge pump              |                 + 4-bit band bank        chain      (50 fF)
                       ^                       trim, force_up          |  preset <- vref        |
                       |                                               |  window comparators    |
                       +------ fb <----- counters P, S <----- TSPC 4/5 prescaler <--------------+
                                         pcnt (Gray) --> logic (rtl/)
 constant-gm bias --> pump reference, ring V-I, comparator tails, preset taps and window thresholds
```

## Results

The last whole run is a clean-clone `.ci/run` of commit a2ee050 with an empty HOME, on the schematic netlists, with
nothing else running on the machine. It exited 0 and ended SIGNOFF OPEN: spec passed 31 of its 39 items, and the
eight that failed are in `signoff/pending`. They are the logic's three OpenROAD flow rows, the bandwidth at ss
(12.03 MHz against 12), the bandwidth with the trim held across temperature and supply, the two seeded rows of the
bias's taps and the window's trips, and the ten transistor cycles against the model at ss. Only SIGNOFF PASS is signed
off, so this design is not. The stretch row `cold_start` is missed at every corner (5.10 to 5.32 us), model figures.

Every figure that the earlier clean-clone run of commit 46ed1b3 also gave is the same to its last printed digit. A later clean-clone run of commit 7d55f5e, which tidies bench code without changing a deck, gave every
row the same figure and ended SIGNOFF OPEN too, in 213.1 CPU minutes of bench CPU over 44 points, again with
nothing else running. The
new project row `range_low_hot_low_supply` comes from the crossing runs (below). The bias cell was resized for
matching before that run, and the bandwidth at ss moved from 7.56 MHz (clean-clone run of commit ff77e3b) to
12.03 MHz. At ss the bandwidth with the trim held from one temperature end to the other spans about
1.5 times, the whole width of the 8 to 12 MHz window, so the trim's step and small moves of the pump and ring gain
decide the row. The fix is the ring's gain over temperature, which the held rows also need.

| Row | Limit | Worst | Corner | Over the corners | Bench, source | Status |
|---|---|---|---|---|---|---|
| range_low | at most 3 GHz | 2.781 GHz | ff temp=105 | 1.586 to 2.781 | ring, schematic | met |
| range_high | at least 4.75 GHz | 5.088 GHz | ss temp=105 | 5.088 to 6.33 | ring, schematic | met |
| band_overlap | at least 30 % | 75.7 % | ss temp=105 | 75.7 to 92.22 | ring, schematic | met |
| band_hold | at least 0 mV | 57.6 mV | ff | 57.6 to 97.36 | hold, schematic | met |
| ramp_lock | at most 0 | 0 | tt | 0 to 0 | model, model | met |
| ramp_window | at least 0 mV | 21.24 mV | ff | 21.24 to 93.57 | model, model | met |
| lock_typical | at least 1 | 1 | tt |  | loop, schematic | met |
| lock | at least 1 | 1 | tt | 1 to 1 | loop, schematic | met |
| ref_spur | at most -35 dBc | -74.76 dBc | ff | -79.92 to -74.76 | loop, schematic | met |
| power | at most 12.5 mW | 2.112 mW | tt |  | loop, schematic | met |
| model_phase_step | at most 20 % | 17.25 % | ss | 3.609 to 17.25 | loop, schematic | met |
| model_freq_step | at most 20 % | 2.83 % | ss | 1.231 to 2.83 | loop, schematic | met |
| static_phase_error | at most 60 ps | 15.7 ps | ss | 11.25 to 15.7 | pfdcp, schematic | met |
| pfdcp_monotonic | at least 1 | 1 | tt | 1 to 1 | pfdcp, schematic | met |
| pfdcp_slope | at most 25 % | 12.05 % | ss | 6.481 to 12.05 | pfdcp, schematic | met |
| bandwidth | at least 8 and at most 12 MHz | 12.03 MHz | ss | 11.27 to 12.03 | model, model | pending |
| phase_margin | at least 55 deg | 56.41 deg | ff | 56.41 to 62.17 | model, model | met |
| jitter | at most 5 ps | 3.216 ps | tt | 3.053 to 3.216 | model, model | met |
| divider_speed | at least 1.1 | 6.169 | ss | 6.169 to 7.497 | div, schematic | met |
| bias_startup | at least 1 | 1 | tt | 1 to 1 | bias, schematic | met |
| window_trip | at most 25 mV | 8.349 mV | tt | 3.149 to 8.349 | win, schematic | met |
| logic_bench | at most 0 | 0 | tt |  | logic, RTL | met |
| logic_unreachable | at least 1 | 1 | tt |  | logic, RTL | met |
| logic_reset | at most 0 | 0 | tt |  | logic, RTL | met |
| logic_routing | at most 0 | not printed |  |  | flow, not built | pending |
| logic_setup | at least 0 ns | not printed |  |  | flow, not built | pending |
| logic_hold | at least 0 ns | not printed |  |  | flow, not built | pending |
| force_up (project) | at most 3 % | 0.4072 % | ss | 0.3112 to 0.4072 | pfdcp, schematic | met |
| band_hold_supply (project) | at least 0 mV | 90.3 mV | ff | 90.3 to 116.7 | hold, schematic | met |
| icpr_drift (project) | at most 5 % | 1.795 % | ff | 0.2862 to 1.795 | pfdcp, schematic | met |
| calibration_step (project) | at most 3 % | 0.3392 % | tt | 0.07482 to 0.3392 | cal, schematic | met |
| pump_reference_margin (project) | at least 60 deg | 68.29 deg | ff | 68.29 to 85.45 | bias, schematic | met |
| reference_mismatch (project) | at most 20 mV | 36.32 mV | tt | 31.25 to 36.32 | bias, schematic | pending |
| window_trip_mismatch (project) | at most 25 mV | 26.48 mV | tt | 21.47 to 26.48 | win, schematic | pending |
| model_ring_comparison (project) | at most 20 % | 40.63 % | ss | 3.439 to 40.63 | loop, schematic | pending |
| bandwidth_held (project) | at least 8 and at most 12 MHz | 14.48 MHz | ss | 12.56 to 14.48 | model, model | pending |
| phase_margin_held (project) | at least 55 deg | 55.12 deg | ff | 55.12 to 61.64 | model, model | met |
| ring_bias_start (project) | at most 0.1 % | 0.04932 % | ss | 0.01792 to 0.04932 | start, schematic | met |
| range_low_hot_low_supply (project) | at most 3 GHz | 2.88 GHz | ff temp=105 vdd=0.665 |  | ring, schematic | met |
| ref_spur_stretch (stretch) | at most -45 dBc | -74.76 dBc | ff | -79.92 to -74.76 | loop, schematic | met |
| cold_start (stretch) | at most 5 us | 5.316 us | tt | 5.104 to 5.316 | model, model | missed |

Rows marked (project) are the project's own rows in `signoff/pll.toml`. The seeded rows are the worst |mean -
nominal| + 3 sigma over seeds 1 to 24. Open rows stand in `signoff/pending` with their figures and reasons. Noise
figures are estimates from simulated sensitivities, not a noiseless run's jitter.

### Simulation cost

The bench CPU of that run (the sum of every point's `cpu_s`) was 214.8 CPU minutes over its 44 points, under the 240
CPU minutes that CI on two cores can afford. The machine ran nothing else during the run, and the `.ci/run` took
about 35 minutes on the 8 cores. Against the clean-clone run of commit 46ed1b3 (212.6 CPU minutes over 43 points),
the ring bench has one point more for `range_low_hot_low_supply` (about 45 CPU s), and the other benches moved by
a minute or less. The settling run is still the largest part, at about 1,000 CPU s a point. The `model` bench
counts once in the table, and the loop bench's own fit is inside its figure.

| Bench | Points | CPU minutes |
|---|---|---|
| bias | 3 | 5.4 |
| cal | 3 | 7.7 |
| div | 3 | 8.2 |
| hold | 3 | 6.4 |
| logic | 1 | 0.4 |
| loop | 3 | 74.4 |
| model | 3 | 15.1 |
| pfdcp | 6 | 54.3 |
| ring | 13 | 10.7 |
| start | 3 | 23.2 |
| win | 3 | 9.0 |
| all | 44 | 214.8 |

## Use

Two commands do all the set-up from a clean clone:

| Command | What it does |
|---|---|
| `make` | netlists the xschem cells and runs the closed loop at the typical corner (`loop` bench) |
| `make test` | unit tests of the project's own measurements, then `signoff run signoff/pll.toml`, then prints `signoff/pending` |
| `make logic` | builds and runs the logic bench and the reset test (`logic` bench), about 30 CPU seconds |

Other targets: `make lock-full` runs the whole loop on transistors at typical for 150 reference cycles (2 CPU hours),
`make model-full` runs the same lock and then the model from the same start and compares the two,
`make plots` redraws the plots in `doc/` from the settling run that `make` leaves (needs matplotlib),
`make noise-plot` runs the jitter estimate at typical and redraws `doc/phase_noise.png` (about 3 CPU minutes),
`make schematic-plot` exports the PFD schematic from xschem and redraws `doc/pfd_schematic.png` (needs matplotlib),
`make crossings` runs each block's shortest bench at the crossings outside CI (below),
`python3 doc/datasheet.py RUN_FOLDER RUN_NAME` writes `doc/datasheet.md` from a whole run's figures, and
`python3 bench/swaps.py build/swaps` repeats the loop at typical with blocks swapped from behavioural to transistors
one group at a time.

The project needs these tools, which come with the machine and which `.ci/run` checks for: ngspice 45 with OSDI,
xschem, the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. The logic bench and the model also need
Verilator 5 and Icarus Verilog 13, which come with the machine and which `.ci/run` checks for too. `signoff run` runs every bench at the
tt, ss and ff corners of the specification and holds each figure to its row. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which
`make test` prints.

## Core ports

`spice/pll_core.spice` wires the ten leaf cells. Digital pins are 0 or vdd, active high unless the name ends in
`b` or `_n`.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 0.7 V +-5% |
| ref | in | 250 MHz reference |
| clk_out | out | fabric clock, N times ref, into 50 fF |
| band3..band0 | in | ring band, 0 fastest and 15 slowest |
| trim4..trim0 | in | pump current, code 16 gives 15 uA, 0.43 to 2.15 times that over the codes (see `cp`) |
| cp_en | in | pump enable |
| force_up | in | holds UP on and DN off for the gain calibration, whatever the PFD does |
| preset_en, sel2..sel0 | in | the tap buffer holds vint at the tap that sel picks: 0.200, 0.275, 0.350, 0.425 or 0.500 V |
| vctrl_en | in | closes the switch from the tap buffer onto vctrl, with preset_en at start-up only; held low during gain calibration |
| rst_n | in | holds the counters in reset with fb low |
| bias_fast | in | closes the switch across the ring's bias filter resistor, so that the ring's fixed current starts with the bias. The logic holds it high from reset through the BIAS wait. Every bench deck but `start` ties it low. |
| p2..p0, s1..s0 | in | N = 4P + S, P = 3 or 4 (p2 alone selects 4), S = 0 to 3 |
| below, above | out | vint below 0.2 V or above 0.5 V, continuous-time |
| pcnt3..pcnt0 | out | Gray count of the prescaler output, for the logic's frequency counts |
| vctrl, vint | test | filter nodes, brought out for the benches only |

## Blocks

| Cell | Ports | Design |
|---|---|---|
| `pfd` | vdd vss ref fb up upb dn dnb | Static set-reset flip-flops with D high and an AND reset through a delay. The reset drives two symmetric XOR gates whose other inputs come through matching buffers, so the reset overlap is cancelled on UP and DN. The matching path is shorter than the reset path by a designed skew (29 ps at tt, 38 ps at ss), so UP and DN always carry equal minimum pulses and the transfer has gain through zero. |
| `cp` | vdd vss upb dn vctrl iref trim4..0 cp_en force_up | Source-switched pump with the switch at the source of each current device, low-Vt devices for headroom at 0.2 and 0.5 V, and replica switches that keep both sides at the same density. The 5 uA of iref enters a trim mirror of 336 nm devices whose load is a PMOS diode. The UP source (26 fins) copies that diode (8 fins), and a second copy of the same size feeds the DN reference, so the UP path has two mirrors and the DN path three. The trim has two segments that meet at code 16. Below it, fins are added on the output side of the trim mirror (12 fixed, 1, 2, 4 and 8 for trim0..3 while trim4 is low, and 16 for trim4), so code k gives (12 + k)/28 of code 16. From code 16 up, fins are taken off the diode side (13 fixed, and 1, 2, 4 and 8 that stay in unless trim4 and their bit are both high), so code k gives 28/(44 - k). Every fin group has a source switch of its own size, so the switch drops match. Transmission gates with a pull-up or pull-down decode the groups from the trim bits and their complements. iref rises about 40 mV towards code 31, and an slvt cascode whose gate sits on iref makes the output side's drains follow it. Those drains sit about 150 mV below the diode's, so the output runs about 5% short at code 16, which the 26 fins in place of 24 make up. |
| `lpf` | vctrl vint vss | R 8.6 kOhm in series with C1 11 pF, C2 0.44 pF across both, scaled by the corner. R was lowered from the plan's 12 kOhm because the ring's measured Kvco/f is about 1.25 /V, not 0.9. |
| `preset` | vdd vss vctrl vint vref preset_en vctrl_en | Two-stage tap buffer with n and p input pairs, so it works from the 0.2 V tap to the 0.5 V tap. It senses vint itself and drives it through a switch that lies inside its feedback, so the switch carries no error into the held level. A second switch from the buffer's output onto vctrl has its own enable, which the gain calibration keeps open. The buffer draws current only while preset_en is high, and its output then floats, so nothing leaks into vint. |
| `vco` | vdd vss vctrl vbn band3..0 out bias_fast | Three current-starved inverters with equal loads. A two-branch degenerated V-I converter plus a temperature-flat fixed current from the bias sets the starving current. Four graded switched capacitors per stage give 16 bands, with steps of at most 6% at tt and 8% at ss. For jitter the converter is 13 times and the stages twice the first cut, and the fixed current's gates take vbn through a 31 kHz low-pass (Rvbn 2.56 MOhm, Cvbn 2 pF). An slvt switch of 16 fins across Rvbn is closed while `bias_fast` is high, and Cvbn is small enough to charge through the bias's 5 uA vbn diode within the BIAS wait. |
| `presc` | vdd vss clk mc out | TSPC 4/5 prescaler; mc high divides by 5, sampled on the rising output edge. |
| `cnt` | vdd vss clk rst_n p2..0 s1..0 mc fb pcnt3..0 | Swallow and program counters of resettable flip-flops, fb from a flip-flop so it cannot glitch, and a 4-bit Gray counter of the prescaler output. |
| `obuf` | vdd vss in out | Four inverters tapered by 3 into 50 fF, 27 ps edges at 4.75 GHz. |
| `bias` | vdd vss ref iref vbn vbp sel2..0 vref vlo vhi | Weak-inversion constant-gm core with a start-up device, current following T/R, for the ring's converter and the comparator tails. Its PMOS copies carry 100 mV or more of source degeneration, so they match. A PTAT copy into a PMOS diode gives a temperature-flat level vx near 0.36 V, which an NMOS-input amplifier scales by 1.35 into vhi, and its ladder gives vlo. The preset buffer scales vlo into the taps. A second copy into R3b and an NMOS diode gives the pump reference's level vt (0.23 V), slightly CTAT so that it cancels the rise of the pump's mirrors with temperature. The pump reference holds vt on a node loaded by 52 kOhm and by 95 fF switched at the reference rate from non-overlapping phases of `ref`, so 44% of its current follows 1/R and 56% follows C. The split is uneven because the level itself moves against R by about 2%. iref is half of that current, 5 uA. |
| `win` | vdd vss vint vlo vhi vbn below above | Two continuous-time comparators with gate-only inputs on vint, 5 uA tails from vbn. |

The V-I converter of `vco` and the comparator tails take `vbn` from the bias, so `vco` and `win` have a `vbn` port
beyond the plan's port list.

### Pump trim law

The nominal law follows from the fin counts alone:

| Codes | Diode side | Output side | Current over code 16 |
|---|---|---|---|
| 0 to 16 | 28 fins | 12 + k fins | (12 + k)/28 |
| 16 to 31 | 44 - k fins | 28 fins | 28/(44 - k) |

Nominally code 0 gives 0.43 and code 31 gives 2.15 times code 16. The steps are 8.3% at code 0, 3.7% either side of
code 16 and 7.7% at code 31, and the steps from code 12 to 13 and from 19 to 20 are 4.2%. The measured currents below
are schematic figures from runs of the pump and the clocked bias alone, with force_up high into vctrl held by a
source, at commit 4e41264. Each run starts from the bias's operating point, waits 40 reference cycles at code 16, and
then counts the charge over five reference cycles at each code after two settling cycles. The bias supplies iref, so
the figures include its own output resistance. Code 16 is given in uA and the other codes as ratios to it.

| Code | tt, 0.2 V | tt, 0.35 V | tt, 0.5 V | ss, 0.35 V | ff, 0.35 V | Nominal |
|---|---|---|---|---|---|---|
| 0 | 0.450 | 0.446 | 0.445 | 0.459 | 0.445 | 0.429 |
| 8 | 0.727 | 0.726 | 0.725 | 0.730 | 0.725 | 0.714 |
| 16 | 15.27 uA | 14.90 uA | 14.35 uA | 15.30 uA | 15.09 uA | 1 |
| 24 | 1.376 | 1.379 | 1.378 | 1.367 | 1.382 | 1.400 |
| 31 | 2.072 | 2.079 | 2.067 | 2.030 | 2.091 | 2.154 |

At tt into 0.35 V the current rises at every code. Its steps are 7.7% at code 0, 3.5% either side of code 16 and 7.3%
at code 31, and the largest step between codes 12 and 20 is 4.0% (codes 19 to 20). The mirrors still compress a
little at the top, by 3.5% at code 31 at tt and 5.7% at ss, where the 0.665 V supply leaves the least headroom.

## Benches

Every bench is a command bench, `python3 bench/run.py NAME`, that writes plain ngspice decks around the cells that
signoff netlists for it, runs them on one thread each and prints its figures. The decks feed clocks through two
FinFET inverters and load each block with its next stage. Behavioural stand-ins live in `bench/behavioural.spice`
and appear only in the settling run of the loop bench and in `bench/swaps.py`.

The pieces that more than one bench puts into its decks are kept in `bench/decks.py`: the code pins and sources,
the start states and clamps, the bias copy whose switched capacitor is its averaged resistor, the band search and
ring fit, the whole-core deck, the PFD-pump fixture and bias clock, the divider drive, the model's step bench, the
lock test and the shared constants (FREF, TREF, N). The fitted model's loop arithmetic (`Fitted`, `loop_point`) is
in `bench/fitted.py`. No bench imports another. `model/fit.py` and `bench/noise.py` may be imported by a bench only
while they import no bench themselves, and `tests/test_bench_imports.py` checks this from the source.

| Bench | Cells | Figures |
|---|---|---|
| `ring` | vco, bias | cover_low_ghz, cover_high_ghz, overlap_min_pct at -40 and 105 C, local Kvco/f and its spread in bands 0 and 15 |
| `hold` | vco, bias | margin_mv (band chosen at one temperature end, checked at the other), supply_margin_mv (band chosen at one supply end, checked at the other) |
| `pfdcp` | pfd, cp, lpf, bias | static_error_ps over three control voltages, nominal and ten seeds, monotonic, slope_error_pct, force_up_error_pct, min_pulse_ps |
| `div` | presc, cnt, vco, bias | speed_ratio, ring_max_ghz, div_max_ghz, gray_ok |
| `bias` | bias | started, the preset taps, iref_ua, tap_error_mv, pump_ref_margin_deg, and tap_mismatch_mv, the worst tap or threshold at 3 sigma over seeds 1 to 24 |
| `win` | win, bias | trip_error_mv and the four trip points, and trip_mismatch_mv, the worst trip at 3 sigma over seeds 1 to 24 |
| `start` | vco, bias | vbnf_error_pct, the largest distance of vbnf from its operating point over the 64 ns after a cold start's BIAS wait (bias_fast high for the 96 cycles of the wait, then low), and the same for the ring's fixed current, vbn and iref |
| `cal` | preset, cp, lpf, bias | force_up_step_error_pct, the force_up step at the 0.275 V tap and code 8 over the gain calibration's count windows against the pump current times R, and step_mv, icp_ua, vint_shift_mv, tap_mv |
| `loop` | all ten | locked, spur_dbc, power_mw, the figures of its two runs and their comparisons with the model (below) |
| `model` | all ten | bw_mhz, pm_deg, model_locked and fit_error_pct of the real-number model fitted at the corner (see "Real-number model" in `doc/`) |

Each bench prints `cpu_s`, its CPU time with that of its simulations.

The bias and window benches repeat their levels with mismatch at seeds 1 to 24, and each prints, over its levels,
the largest distance of the seeds' mean from the nominal level plus 3 sample sigmas. The bias bench solves the
averaged copy of the cell at each preset code in a deck of its own, with the same seed and netlist order for the
five codes, so they share one draw (every device's threshold shift was the same in the code 0 and code 4 decks of
seed 3 at ss). Each seeded deck starts from a .nodeset of the nominal operating point at its code. The window bench
takes each seed's vlo, vhi and vbn from the bias's operating point with that seed, started from the nominal one, and
sweeps vint 50 mV either side of that vlo and vhi in 0.1 mV steps, rising and falling, with the same seed. A trip
outside its window fails the bench. A window that loses an operating point in the solver is swept again alone from
the nominal sweep's state at its first point, and then in 0.01 mV steps that step over at most five lost points, so
a trip that no sweep crosses fails the bench. The seeded part costs 8 to 14 CPU s a corner in the bias bench
and 153 to 234 CPU s in the window bench (commits 3b0bdeb and df2a1b8), because most trips end in gmin stepping
after the sweep's 1000 iterations. The points of the upper windows also need about 20 iterations each, against 2
near vlo, while the lower comparator's input device is off and its mirror node floats (about 4 with vlo moved to 0.7
V in a scratch run at tt). Both benches run at ss and -40 C (Crossings).

The ring bench runs each band as one deck of two rings, at 0.2 and 0.5 V, which is all that the range and overlap
rows read. Bands 0 and 15 run all five points as before, in a deck of the three slow rings and a deck of the two
fast ones, and Kvco/f at 0.35 V (the central difference over 0.275 to 0.425 V) and its spread come from those two
bands alone. Over the twelve points of the run of commit 9a26e88, the worst centre gain of all 16 bands lay within
0.2% of the worse of bands 0 and 15 (schematic). The spread scatters by about one point from band to band, so two bands read up
to 1.4 points below all 16.

The hold bench finds each control voltage by interpolating log frequency between adjacent points of the five
(0.2 to 0.5 V in 75 mV steps), so it runs only the points that its targets fall between. Each end first runs every
band alone at 0.35 V, fastest first, until a band is slower than the lowest target. Only the two bands whose centre
frequencies bracket a target can be chosen for it, because each band is slower than the one before it at every
control voltage. Those bands, and the chosen band at the other end, then run the neighbouring points until the
target lies between two adjacent points, or until the end segment is known where a band misses the target. The
margins are therefore those of whole curves. A deck that stops on a tiny step is run once more at a 2 ps largest
step, which a lone ring at ff, 0.665 V and -40 C needed.

The nominal PFD-pump sweep steps the phase error by 1 ps within +-30 ps and by 20 ps out to +-200 ps, at 0.2, 0.35
and 0.5 V, with two settling cycles after each change of level. The force_up cycles follow it in the same run. Each
seed looks only for its zero crossings, in one run that starts from the sample's own operating point and pauses after
every cycle to choose the next error from the charges so far. At 0.2 V the estimate is the line through the settling
cycle and one error 6 ps from the nominal zero, and at 0.35 and 0.5 V it is the nominal zero moved by the sample's
offsets at the levels before. Three errors 1 ps apart follow around the estimate (at 0.2 V after one more cycle at
zero error), and if those miss the crossing the search moves to their own estimate, three times at most. One settling cycle after each change of level is enough
there. In `signoff sim` runs of this bench on the schematic, against the two-run search of the clean-clone run of
commit 9a26e88, the seeded zeros moved by at most
0.08 ps at tt and 0.23 ps at ff (seed 2 at 0.5 V, where that run's own two fine runs gave charges 3.4 aC apart at the
same error), which is the size of the integration error in one cycle's charge.

The start bench powers the bias and ring up from 0 V in 10 ps with every node at 0 V, the ring in band 8 at the 0 V
control voltage of a cold start, and bias_fast driven through two FinFET inverters, high for the 96 cycles of the
BIAS wait and low after. The bench reads the wait from `rtl/pll_seq.sv`. The final values come from an operating point of the same cells with bias_fast low. The row
reads vbnf, the node that the switch and filter set and the figure that the review asked for. The ring's fixed
current, taken from the device currents, lies 2 to 3 times further off in share, because a drain current's share of
change is gm·V/I times that of its gate voltage. With bias_fast high, Cvbn and the bias's own 1 pF charge through
the bias's vbn diode, which at tt settles with about 36 ns after the bias core's overshoot of 2% near 80 ns. Once
bias_fast falls, vbnf holds what is left for Rvbn Cvbn (5.1 us).

| Point | vbnf error | Run |
|---|---|---|
| tt | 0.016% | clean-clone run of commit ff77e3b |
| ss | 0.029% | clean-clone run of commit ff77e3b |
| ff | 0.036% | clean-clone run of commit ff77e3b |
| ss, -40 C | 0.039% | `signoff sim` outside CI, cells and sequencer of commit c0b0dc0 |
| tt, R and C +20% | 0.026% | `signoff sim` outside CI, cells and sequencer of commit c0b0dc0 |
| ff, 105 C, 0.665 V | 0.022% | `signoff sim` outside CI, commit 75501e6, 64-cycle wait |
| tt, R and C -20% | 0.020% | `signoff sim` outside CI, commit 75501e6, 64-cycle wait |

These are schematic figures. With a 64-cycle wait two crossings missed the row (0.346% at ss and -40 C, 0.242% at
tt with R and C at +20%), because vbn itself was still settling from the bias core's overshoot, so the wait is now
96 cycles. The two crossings at the 64-cycle wait were not run again, since a longer wait only lets vbnf settle
further. Each corner costs 5 to 10.5 CPU minutes. The jitter estimate at tt (`bench/noise.py`) gave 2.514 ps for the
ring and 3.186 ps in all with the netlists of f70b1e9, against 2.561 and 3.222 ps at 7c984f1. The ring bench at tt
(commit 75501e6) moved by at most 0.03% of range and 0.14 points of overlap against a scratch run of the 10 kOhm,
32 pF filter. The bias bench, which has no `vco`, still starts at ss (started 1).

The cal bench follows the gain calibration itself, and it reads the schedule and the chord code from the
parameters of `rtl/pll_trim.sv`, so the two cannot drift apart. The bench fails if a parameter is missing or not a plain
number. The preset first holds vint at the 0.35 V tap, where the band search leaves it, with the pump off. It then
moves to the 0.275 V tap, the vctrl switch opens TAP_SETTLE (24) reference cycles later, and the pump-off window of
WINDOW (128) cycles starts FORCE_SETTLE (6) cycles after that. cp_en and force_up rise at its end at code CHORD_CODE
(8), and the force_up window starts FORCE_SETTLE cycles later. The step is the mean vctrl over the force_up window
less that over the pump-off window, against the pump current at the end of the force_up window times R.

At commit 0a6d7fa the step read 1.93% at tt, 4.26% at ss and 0.59% at ff, because the pump's first charge lifted vint
by up to 18 mV through the preset's switch and the output stage then held it 2.4 mV high at ss. The preset now has a
32-fin switch and an output stage three times as wide, with the logic's settle counts unchanged. The figures below
are schematic figures of the cal bench at commit 83936e5.

| Corner | Step error | Step | vint shift | CPU |
|---|---|---|---|---|
| tt | 0.33% | 103.8 mV | 0.34 mV | 118 s |
| ss | 0.02% | 120.3 mV | 0.19 mV | 108 s |
| ff | 0.17% | 86.9 mV | 0.14 mV | 142 s |
| ss, -40 C | 0.01% | 121.3 mV | 0.08 mV | 134 s |
| ff, 105 C, 0.665 V | 0.66% | 83.8 mV | 0.58 mV | 113 s |
| tt, R and C +20% | 0.08% | 125.0 mV | 0.15 mV | 125 s |
| tt, R and C -20% | 0.46% | 85.8 mV | 0.38 mV | 134 s |

At ss vint still sits 1.3 mV above its end over the pump-off window and 0.8 mV over the force_up window, and the
preset holds it 0.7 mV high under the pump, so the pump-off window's tail cancels most of the rest. Without that
cancellation the error at ss would be about 1.3%.

## Lock on transistors

The whole core holds 526 FinFETs. At tt it costs about 9 CPU seconds for each simulated nanosecond at the 2 ps step
that its decks need, so a lock from a preset takes well over an hour. CI therefore uses the two runs of the
specification at every corner, in the `loop` bench, at N = 19:

1. **Settling run.** The PFD, pump, filter, preset switch, comparators and bias are transistors. The ring and
   divider are replaced by a phase model (`bvcodiv` in `bench/behavioural.spice`) taken from the bench's own fit at
   that corner (`loop_fit` in `model/fit.py`, the `model` bench's block runs at the corner's temperature and supply
   only). The band is the slowest whose measured frequency at the 0.35 V tap reaches 4.75 GHz. f(vctrl) is a cubic
   fitted to the model's ring in that band over the 0.2 to 0.5 V window, and the delay is the fitted divider delay. The run starts at
   the 0.35 V tap with N = 18 and fb about 0.5 ns late. N steps to 19 through the stand-in's `s0` pin 0.1 ns after
   a reference edge that the model places (below), so the fb cycle that has just begun is the first to hold 19 ring
   cycles. The run counts as locked when each of the last 64 reference edges pairs with one fb edge within 60 ps and
   the error moves less than 10 ps over them. ngspice runs the deck in pipe mode and pauses every 8 reference
   cycles. Once this test first holds on edges after the step, the run goes on for 16 more cycles, the spur's window,
   and stops. It never runs past 400 cycles.
2. **Ten transistor cycles.** The whole `pll_core` starts at the fitted lock voltage. The bias, pump, preset,
   comparators and filter start from their clocked state at that voltage (the state run of the settling run, with
   the filter held there and the pump off, sampled 0.5 ns after a fall of the bias clock), and the ring's converter
   from its operating point. Under uic the FinFETs' internal nodes start at 0 V whatever the `.ic` says, and their
   first charge kicks the bias, so 100 Ohm bench clamps hold every node of the start state for the first
   nanosecond and then let go, before the counters are released at 4 ns. The core's bias is clocked by ref, so ref
   carries that state's clock (edges at 1.5 and 5.5 ns) until the first look for fb, and the pump stays off. The
   last of these edges sets UP, and fb's first edge then clears the PFD. ngspice runs the deck in pipe mode and
   pauses every 0.25 ns from 6 ns. At the pause after fb's first edge the bench places the reference from that edge
   and the ring's frequency since 3 ns, and alters the reference source: the pump comes on 0.6 ns after the pause,
   and eleven edges one period apart follow, which put fb 40 ps late at the middle of the first five cycles and
   40 ps early at the middle of the last five for a ring that keeps its frequency. The bias misses one charge of its
   switched capacitor between the clock's last edge and the first placed edge. The bench fails if fb's first edge
   comes less than 0.1 ns after the clock's last edge, since the PFD would then stay set. There is no separate pump-off run. Each
   cycle's error (fb minus ref) is set against the charge that the pump put into the filter over that cycle, C1
   times the change of vint plus C2 times that of vctrl, taken from a quarter period before its reference edge to a
   quarter period before the next. A cycle whose error is 20 ps or more is judged and must carry charge of the
   error's sign, and at least five cycles must be judged. Every fb period must also hold exactly 19 ring cycles.
   The cycles run with KLU, trtol=14 and chgtol=3e-17 and end 0.1 ns after the last reference edge, which moved
   the errors by at most 0.9 ps at tt and 1.4 ps at ff against the default options.

`locked` is 1 only when both runs pass. `spur_dbc` is the reference tone on vctrl over the last 16 cycles of a
settling run, taken through the fitted Kvco as narrow-band FM sidebands, and the row takes the worse of two runs.
With nominal devices the UP and DN pulses cancel, so the settling run is continued from its end state (its vctrl and
its phase error) for 48 cycles with the mismatch of the PFD-pump bench's seed 4, the seed whose zero moved furthest
from the nominal one at tt. The seeded spur is still falling after 48 cycles, since it follows the loop's slow tail
(about 24 cycles for R times C1), so the row's figure errs high. `power_mw` is the supply power over the last five
transistor cycles, with the output buffer driving 50 fF. At tt, where the power row is judged, the cycles run takes
a copy of the core with a 0 V source in each block's supply and prints each block's power (`power_vco_mw` and so
on), which must add up to the core's within 1%. In the run of commit a2ee050 the ring takes 1.82 of the 2.11 mW
and the output buffer 0.15 mW (the datasheet has every block).

| Corner | Band | Settling run: cycles, lock time, static error, vctrl | Transistor cycles: count, cycles judged late and early, correction | Spur | Power |
|---|---|---|---|---|---|
| tt | 0 | 265, 0.36 us, -5.6 ps, 0.329 V | 19 every cycle, 3 and 4, right sign | -79.9 dBc nominal, -74.3 dBc seed 4 | 2.10 mW |
| ss | 0 | 350, 0.54 us, -4.3 ps, 0.399 V | 19 every cycle, 3 and 5, right sign | -84.6 dBc nominal, -73.7 dBc seed 4 | 1.84 mW |
| ff | 2 | 217, 0.29 us, -5.3 ps, 0.338 V | 19 every cycle, 3 and 5, right sign | -74.8 dBc nominal, -73.3 dBc seed 4 | 2.70 mW |

These figures are from the clean-clone run of commit ff77e3b named under Results. The lock plot in `doc/` shows
the settling run at tt of the earlier clean-clone run of commit 3452952, on the schematic. The tuning plot beside it was drawn from the first cut's ring,
which has not changed since, at tt.

Before the start-up clamps, the error kept drifting earlier in the transistor cycles at tt and ff, by 12 to 21 ps a
cycle at tt and about 50 ps at ff, as if the ring ran faster with the pump running. Runs at ff showed no such path:
with the pump on or off the bias nodes agree within 10 uV and the ring alone within 0.01%. The drift was the bias
recovering from the uic kick, which also made the pump-off divider run read the ring 2.3% slow at tt and 3.7% slow
at ff. With the clamps that run's correction was under 1 mV and the drift was gone. The transistor cycles now place
their reference from fb's first edge in the same run, and there is no pump-off run.

The loop was first closed on behavioural blocks and then rerun at tt with blocks on transistors, using
`bench/swaps.py`. Its fitted ring is not moved onto the whole core's ring, so it settles about 18 mV lower than the
`loop` bench's settling run.

| Step | Transistor blocks | Run | Result |
|---|---|---|---|
| 1 | none | first cut, 300 cycles | locked, lock after 0.15 us, -1.2 ps static error |
| 2 | PFD | commit a025480, 300 cycles, Gear | locked, lock after 0.25 us, -3.7 ps static error, vctrl 0.364 V, 440 CPU s |
| 3 | PFD, pump, bias, preset, comparators | the `loop` bench | the settling run, in the table above |
| 4 | the ring as well, with a behavioural divider | commit 231d344, 150 cycles | locked, lock after 0.31 us, -1.9 ps static error, vctrl 0.364 V, 8,997 CPU s |
| 5 | everything | `make lock-full` | below |

Step 4 settles at the same vctrl as the whole transistor core below. The 18 mV difference from the settling run of
that time was the divider run's correction, made while the bias recovered from the uic kick.

`make lock-full` runs the whole core on transistors at tt from the 0.35 V tap, with the reference 0.25 ns ahead of
fb, for 150 reference cycles, and judges it as the settling run is judged. It takes its band and its model from
the loop bench's own fit (`loop_fit`, one ngspice run at a time), so the model can start from the same state, and
`make model-full` runs it and then the model (below). The run of commit 55ee6d3 chose band 0, where the core's
ring runs at 4.898 GHz at the tap. It locked after 0.332 us with a static error of -2.86 ps and a spur of
-75.3 dBc, and settled at vctrl 0.3275 V. The lock run took 5,259 CPU seconds and the whole target 5,461 (1.5 CPU
hours), on one core of a machine shared with other work. An earlier run (commit a025480), whose band was the one
nearest the target at the tap, settled at 0.364 V.

### Model against transistors

The model is compared with three transistor runs, which hold different blocks as transistors. In every one the
other side is `model/pll_core.sv` with the parameter file that the run's own fit writes (`loop_fit` in
`model/fit.py`, at the corner's temperature and supply), and the reference reaches the core through two FinFET
inverters.

| Comparison | Figure | Transistors | Fitted stand-ins | Where |
|---|---|---|---|---|
| Settling run | `phase_step_error_pct`, `freq_step_error_pct` | PFD, pump, filter, preset, comparators, bias | ring and divider (`bvcodiv`, from the same fit that the model reads) | `loop` bench, every corner |
| Ten transistor cycles | `cycles_model_error_pct` | the whole `pll_core`: PFD, pump, filter, preset, comparators, bias, ring, divider, output buffer | none | `loop` bench, every corner |
| Whole-transistor lock | `step_error_pct_same_frequency` | the whole `pll_core` | none | `make model-full`, tt only, outside CI |

Since the settling run's ring and divider come from the model's own fit, its two rows check only the PFD, pump,
filter, preset and bias. A ring gain halved in the parameter file moves both of its responses together. The ring's
and divider's transistors are compared with the model only in the ten cycles and the whole-transistor lock.

#### Settling run

The `loop` bench compares the model with the settling run on the response to the preset's phase error and to the
step of N. The model is `pll_core` with the parameter file that the bench's own fit writes, run in Icarus by
`model/step_tb.sv` with the same band, trim code 16 and 0.35 V tap. Its pump is enabled and its preset opened 4 ns
before its first reference edge, and N steps from 18 to 19 0.1 ns after the same reference edge as in the settling
run. A first run without a reference finds the model's first fb edge. The reference is then placed so that the first
phase error equals the settling run's within 0.1 ps, which takes one or two more runs because the pump speeds the
ring up before that edge.

Both responses are the phase error of each reference cycle (fb minus ref), with the edges paired in order from the
first of each. For each step we take the largest difference between the two responses from the step until the
transistors' error stays within 5% of its peak, as a share of that peak.

| Figure | Window |
|---|---|
| `phase_step_error_pct` | from the preset to the edge at which N steps |
| `freq_step_error_pct` | from the next edge to the end of the run |

The bench fails when the transistors' response does not stay within 5% of its peak for at least four cycles before
its window closes, when the model's response is shorter than the window, and on a cycle slip. The edge at which N
steps comes from a model run before the settling run, from the preset with fb 0.45 ns late and no step: the cycle
from which its error stays within 5% of its peak, times 1.25, plus 8 cycles, rounded up to whole pauses of 8 and
never before edge 64. A fixed edge 100 was too early at ss, where the transistors' response was still 6% of its
peak there.

The bias, pump, preset, comparators and filter start from their running state with the bias clocked, so that the
loop's reference can start two clock cycles later. A run of those cells alone, the pump off and the filter held at
the tap by bench clamps, gives the bias, pump and comparators after 40 clock cycles, sampled at the clock phase that
the settling run has at t = 0, and it fails if any node still moves 1 mV a cycle. The preset's own nodes come from
its operating point at that run's tap voltage, since the clamps push its buffer against them. Before this, the run
started from the bias's operating point with the switched capacitor's resistor in its place, and the kick as the
clock started threw the tap up by up to 30 mV. The preset's buffer follows a rise quickly but takes a fall back
slowly, so vint still stood 24 mV above the tap when the preset let go at tt, and the transistors' phase step ran
out to -2.15 ns against -1.56 ns in the model (27.6%).

| Corner | Step after edge | Phase step: transistors, model peak | phase_step_error_pct | Frequency step: transistors, model peak | freq_step_error_pct |
|---|---|---|---|---|---|
| tt | 96 | 1.64 ns, 1.58 ns | 3.8% | 1.00 ns, 1.02 ns | 1.8% |
| ss | 136 | 0.52 ns, 0.52 ns | 17.5% | 1.18 ns, 1.16 ns | 3.0% |
| ff | 64 | 1.32 ns, 1.29 ns | 3.0% | 1.02 ns, 1.04 ns | 1.4% |

These are from the clean-clone run of commit ff77e3b, on the schematic against the model. At ss the largest
phase error is the first, which both runs share, and the difference is largest on the swing that follows (-435 ps
in the transistors against -342 ps in the model in a `signoff sim` run of commit 5652889), where the transistors
pull about 12% harder each cycle. About
half of that is the preset buffer's 2 mV offset above the tap, which the model does not carry.

#### Ten transistor cycles

The `loop` bench runs the ten transistor cycles again on the model, in Icarus with `model/edges_tb.sv`, which reads
the reference edges from a file and starts both filter nodes at one voltage. The loop's state is the filter's two
voltages, the phase and the ring's frequency, and the model takes each of them from the transistor run:

- The filter's nodes start equal, as the transistor run's do, with the pump off until fb's first edge.
- The phase is set by fb's first edge. A model run with the pump off and no reference finds that edge, and every
  reference edge (the two of the bias clock, then the eleven placed edges) and the pump's enable come at the same
  time after it as in the transistor run. The model's bias is not clocked, so the first two serve only to leave its
  PFD cleared by fb's first edge, as the transistors' is.
- The ring's frequency is the one that the core's ring had before fb's first edge, from which the transistor run
  placed its reference. The model's filter therefore starts at the voltage where the fitted ring runs at that
  frequency, not at the fitted lock voltage.

The model is not started at the lock voltage because at one control voltage the fitted ring and the core's ring
differ by the fit's error (0.40% at tt), and over ten cycles a 0.1% frequency error alone moves the phase by 40 ps,
the size of the whole response. With the frequency matched, the figure holds the ring's gain, the pump, the filter
and the divide ratio, and the ring's absolute frequency is left to the `model` bench's `fit_error_pct`. A model
whose divider counts other than N fails the bench, because its fb period then lies more than 0.001% off N periods
of the core's ring. No comparison sees the divider's delay, which moves every fb edge alike, the first included.

`cycles_model_error_pct` is the largest difference between the model's and the transistors' per-cycle errors (fb
minus ref), as a share of the transistors' largest error. The bench writes both responses to
`cycles_responses.txt` and the transistor run's edges to `cycles_transistor.txt`, and
`python3 bench/cycles_model.py FOLDER [PARAMETER_FILE [N]]` runs the model side again from that folder in seconds.

| Corner | Transistor errors | Model errors | Model start | iref over the cycles | cycles_model_error_pct |
|---|---|---|---|---|---|
| tt | 62.2 to -62.2 ps | 61.4 to -68.9 ps | 0.3331 V (lock estimate 0.3301 V, core's ring +0.41%) | 286.9 to 289.2 mV | 10.8% |
| ss | 49.4 to -45.1 ps | 47.2 to -65.5 ps | 0.4021 V (lock estimate 0.3993 V, core's ring +0.26%) | 283.7 to 285.2 mV | 41.2% |
| ff | 83.3 to -85.4 ps | 83.1 to -87.3 ps | 0.3438 V (lock estimate 0.3394 V, core's ring +0.66%) | 289.2 to 292.6 mV | 2.8% |

These are schematic figures against the model, from `signoff sim` runs of the loop bench outside CI (tt at commit
87a0a27, ss and ff at 1aba9bd, the same bench). Before the cycles started from the clocked state, the same runs
read 19.3%, 50.0% and 13.0% (commits 55ee6d3 and 37c8f50), when iref rose by 20 to 30 mV over the first cycles.

At ss the model still corrects harder while fb is late. Its error falls 13 to 15 ps a cycle against 11 to 12 ps in
the transistors, and the gap of about 20 ps then holds while fb is early. The pump reference no longer accounts for
it. The core's pump puts 0.94 of the model's PFD-pump charge into the filter at 49 ps and 0.82 at 15 ps. The table
is taken at 0.35 V, and at the ss lock voltage (0.399 V) a scratch rerun of its deck gave 3 to 6% less UP charge
between 25 and 50 ps, so only part of the gap lies in the pump.

To check that the figure sees a wrong model, the model side was run again at tt on the record of the tt run above,
with the bench's parameter file edited in `build/` (`bench/cycles_model.py` with a parameter file):

| Model | cycles_model_error_pct |
|---|---|
| as fitted | 10.8% |
| pump current and PFD-pump charge table doubled | 30.2% |
| pump current and PFD-pump charge table halved | 22.7% |
| ring gain doubled (the period's slope in vctrl, the period at 0.35 V kept) | 29.9% |
| ring gain halved | 22.6% |
| divider delay doubled or halved | 10.9%, 10.8% |
| divider at N = 18 | fails, fb period 5.6% off |

#### Whole-transistor lock

`make model-full` runs `bench/lock_full.py` and then `bench/lock_full_model.py` on its folder, which runs the
model from the same start twice and writes the three responses (fb minus ref, each reference cycle) to
`responses.txt` there. Both model runs start with the pump on and the PFD idle, both filter nodes at one voltage,
and the reference as far ahead of the model's first fb edge (found with the pump off and no reference) as the
transistor run's was, each later edge at the transistor run's spacing. The first run starts where the fitted ring
runs at the core ring's frequency at the tap, for the reason given for the ten cycles, and is the comparison. The
second starts at the tap itself and carries the fit's frequency error. Each figure is `step_error_pct` over the
whole response, from the first cycle until the transistors' error stays within 5% of its peak (585 ps), as a
share of that peak.

| Run | Start | Lock time | Static error | vctrl | step_error_pct |
|---|---|---|---|---|---|
| transistors | 0.35 V, ring 4.898 GHz | 0.332 us | -2.86 ps | 0.3275 V | |
| model, same frequency | 0.3527 V | 0.328 us | -2.47 ps | 0.3300 V | 5.9% |
| model, same voltage | 0.35 V, ring 4.880 GHz | 0.324 us | -2.45 ps | 0.3300 V | 11.2% |

These are from one run at tt of commit 55ee6d3 (schematic against model), outside CI. The model's end voltage is
its filter's at the end of the run, and the transistors' the mean over the last 16 cycles.

## Jitter estimate

ngspice's devices are silent in transient, so the jitter is an estimate from simulated sensitivities, made by
`bench/noise.py`: the ring's impulse sensitivity from 30 charge kicks in one transient, `.noise` of every device at
the kicks' bias points, the pump's and the filter resistor's noise, all taken through the loop with its
half-period delay and integrated from 10 kHz to 125 MHz. `doc/noise.md` gives the method and every run. The `model`
bench calls it at the N of least bandwidth at its corner, with the pump trimmed by the logic.

The first cut's ring gave 10.5 ps at tt, nearly all from its V-I converter, whose noise is copied into every stage.
The scaled ring (1.9 mW at 4.75 GHz) gives these figures at N = 19 with the plan's loop, on the schematic:

| Corner | Ring | Filter R | Pump | Total | Run |
|---|---|---|---|---|---|
| tt | 2.56 ps | 1.27 ps | 0.26 ps | 2.87 ps | commit 1ad49b7, first-cut pump reference |
| ss | 2.78 ps | 1.15 ps | 0.27 ps | 3.02 ps | commit 1ad49b7, first-cut pump reference |
| ff | 2.54 ps | 1.21 ps | 0.24 ps | 2.82 ps | commit 1ad49b7, first-cut pump reference |
| tt | 2.56 ps | 1.27 ps | 1.70 ps | 3.33 ps | commit 5294c18, switched-capacitor pump reference |
| ss | 2.79 ps | 1.15 ps | 1.71 ps | 3.47 ps | commit 5294c18, switched-capacitor pump reference |
| ff | 2.55 ps | 1.21 ps | 1.00 ps | 3.00 ps | commit 5294c18, switched-capacitor pump reference |
| tt | 2.60 ps | 1.31 ps | 0.44 ps | 2.94 ps | commit 6e9be7a with C1 at 0.1 pF, compensated reference, resized bias |
| ss | 2.77 ps | 1.16 ps | 0.36 ps | 3.03 ps | commit 6e9be7a, compensated reference, resized bias |
| ff | 2.51 ps | 1.22 ps | 0.32 ps | 2.81 ps | commit 6e9be7a, compensated reference, resized bias |

The switched-capacitor pump reference, taken in `.noise` as the bias copy whose capacitor is the resistor that it
averages to, first put a peak near 30 MHz into the pump's output noise (80 pA/rtHz against a 3 pA/rtHz floor). It
came from the reference amplifier's loop, which had about 10 degrees of margin. With the amplifier compensated the
peak is gone and the pump's share is back under its 1.0 ps allocation. The ring's share is at or a little over its
2.5 ps allocation (`ring_jitter_share` in `signoff/pending`). The divider and PFD are not in the estimate.

The `model` bench prints the same split as figures (`jitter_ring_ps` and so on) at the N of least bandwidth at its
corner, with the logic's trim. In the clean-clone run of commit a2ee050 it gives 3.22, 3.16 and 3.05 ps at tt, ss
and ff, with the ring's share at 2.85, 2.88 and 2.76 ps, most of it the bias's noise on the fixed current
(2.05 to 2.25 ps). The datasheet has every share.

## Crossings

The three CI corners pair slow devices with heat, low supply and R and C at +20%, and fast devices with cold, high
supply and R and C at -20%. `make crossings` runs the shortest bench of every block once at the four crossings of
the specification's ranges that those pairs never reach, outside CI, and leaves every log and figure under
`build/crossings/`. It runs all four before it fails, and it fails on a run without figures or on a missed row. The
benches are `pfdcp` (pfd, cp, lpf), `ring` (vco), `div` (presc, cnt), `cal` (preset), `win`, `bias` and `model`
(obuf sits only in `model` and `loop`, and `model` also fits the ring and pump there). `--at temp=...` replaces
the ring rows' own pair of temperatures, so at the two temperature crossings the ring runs at that temperature only,
and at the passive crossings it runs at both. The doubled-wire rows run too.

The figures come from `make crossings` at commit 3d3d479 on the schematic netlists (52 minutes on 8 cores, 148 CPU
minutes in the points that printed figures). The model rows are model figures. The bias and window lines at ss and -40 C and
the model line at ss with R and C at -20% come from reruns after the three mends below (`signoff sim` of commits
cd2924f, 21518c1 and 6b8b2d3).

| Crossing | Bench | Rows |
|---|---|---|
| ss, -40 C, 0.665 V, R and C +20% | pfdcp | static error 11.44 ps, monotonic, slope 10.47%, force_up 0.24%, icpr_drift 0.29%, all met; doubled wire 12.97 ps and 11.18%, met |
| | ring | cover 1.586 to 5.258 GHz, overlap 80.7%, met; doubled wire 1.585 to 5.178 GHz, 81.7%, met |
| | div | speed ratio 6.58, met |
| | cal | calibration step 0.014%, met |
| | win | trip error 7.15 mV, met; trip mismatch 25.48 mV, missed (rerun, see below) |
| | bias | started, margin 78.0 deg, met; tap mismatch 35.3 mV, missed |
| | model | bandwidth 11.96 MHz, margin 62.2 deg, jitter 3.38 ps, ramp 0 drops and 94.4 mV, met; held bandwidth 14.06 MHz, missed; cold start 5.44 us (stretch), missed |
| ff, 105 C, 0.665 V, R and C -20% | pfdcp | 15.03 ps, monotonic, 7.64%, 1.15%, 1.46%, met; doubled wire 16.18 ps and 9.35%, met |
| | ring | cover 2.880 to 6.139 GHz, overlap 87.9%, met; doubled wire 2.876 to 6.074 GHz, 86.9%, met |
| | div | 7.03, met |
| | cal | 0.63%, met |
| | win | trip error 5.05 mV and trip mismatch 22.5 mV, met |
| | bias | started, 79.8 deg, met; tap mismatch 32.3 mV, missed |
| | model | bandwidth 8.68 MHz, 56.3 deg, jitter 3.37 ps, ramp 0 drops and 31.5 mV, met; held bandwidth 13.23 MHz, missed; cold start 5.10 us (stretch), missed |
| ss, 105 C, 0.665 V, R and C -20% | pfdcp | 15.34 ps, monotonic, 15.22%, 0.19%, 1.80%, met; doubled wire 17.0 ps and 17.64%, met |
| | ring | worst of both temperatures: cover 2.481 to 5.731 GHz, overlap 82.0%, met; doubled wire 2.478 to 5.648 GHz, 81.1%, met |
| | div | 5.42, met |
| | cal | 1.42%, met |
| | win | 11.45 mV and 23.6 mV, met |
| | bias | started, 83.3 deg, met; tap mismatch 31.7 mV, missed |
| | model | margin 55.4 deg, jitter 2.61 ps, ramp 0 drops and 103.6 mV, met; bandwidth 8.13 to 12.70 MHz, held bandwidth 7.02 to 15.36 MHz and held margin 53.1 deg, missed; cold start 5.14 us (stretch), missed |
| ff, -40 C, 0.735 V, R and C +20% | pfdcp | 11.50 ps, monotonic, 6.26%, 0.54%, 0.26%, met; doubled wire 11.88 ps and 6.43%, met |
| | ring | worst of both temperatures: cover 1.952 to 5.179 GHz, overlap 86.3%, met; doubled wire 1.951 to 5.125 GHz, 86.8%, met |
| | div | 8.0, met |
| | cal | 0.047%, met |
| | win | trip error 16.05 mV, met; trip mismatch 34.4 mV, missed |
| | bias | started, 68.2 deg, met; tap mismatch 44.4 mV, missed |
| | model | bandwidth 9.50 to 11.05 MHz, 62.7 deg, jitter 3.49 ps, ramp 0 drops and 57.6 mV, met; held bandwidth 7.93 MHz, missed; cold start 5.02 us (stretch), missed |

The pump current and the ring's coverage moved most in the first cut. The pump's large-signal current at the
default code into 0.35 V (`icp_ua` of the `pfdcp` bench, design value 15 uA) reads 14.92 uA at tt and stays within
-0.6% to +7.1% of the design value at the crossings:

| Crossing | Pump current | Doubled wire |
|---|---|---|
| ss, -40 C | 15.51 uA | 15.56 uA |
| ff, 105 C, 0.665 V | 14.99 uA | 15.02 uA |
| ss, R and C -20% | 16.01 uA | 16.07 uA |
| ff, R and C +20% | 14.91 uA | 14.91 uA |

The high end is ss with R at -20%, which costs that crossing's slope error (15.2%, 17.6% with doubled wire), still
within the 25% limit. The ring's low end lies nearest its limit at ff, 105 C and 0.665 V (2.880 GHz against 3 GHz),
so that point is kept as the project row `range_low_hot_low_supply` in CI (about 1 CPU minute). Its high end is
nearest at the CI corner ss and 105 C (5.088 GHz).

Every miss is a row already open in `signoff/pending`, and no cell changed. The held bandwidth and the bandwidth
at ss with R and C at -20% follow the ring's gain over temperature (`bandwidth_held`), the tap and trip mismatch
follow `reference_mismatch`, and `cold_start` is a stretch row. Three benches stopped in the solver and were
mended:
- The bias bench at ss and -40 C found no nominal operating point at code 3 from code 2's `.nodeset`. A nominal
  code that misses now settles by a 1 us transient from that guess, as a seed already does, and only the six
  outputs must settle, since the select logic's inner nodes drift on rshunt.
- The window bench at ss and -40 C lost operating points in 7 windows of 6 seeds, five of them a window's first
  point and one an upper trip that has no operating point in 0.1 or 0.01 mV steps, nor in a transient ramp. A lost
  window is now swept again alone from the nominal sweep's state at its first point, and then in 0.01 mV steps in
  pieces that step over at most five lost points. The figures elsewhere are unchanged, and the bench takes 305 CPU s
  there against 150 to 216 s at the other points.
- The model bench at ss with R and C at -20% stopped on its own check that the 0.5 V tap has settled, which moved
  0.101 mV over the last third of its 1 us run against 0.1 mV. The run is now 3 us, and the tt figures did not
  move.

The `hold`, `start` and `loop` benches were not run at the crossings.

## Datasheet and wire load

`doc/datasheet.md` gives the design, its ports and operating range, every row at its worst point, power by block,
jitter by source, the wire-load table and the plots. `doc/datasheet.py` writes it from `doc/datasheet.in.md` and
the figures of one whole run (`spec/values.csv` and `report.json` under `build/signoff/pll/`, and the `loop` and
`model` benches' logs). No analog block is drawn on ASAP7, so the ring and PFD-pump rows run again in CI with every
wire load doubled (0.3 fF against 0.15 fF), the ring's at both temperature ends of every corner and the PFD-pump's
at each corner's own point, as their rows give them. The datasheet lists each of those rows at both loads and the
change.

## Logic

The control logic is synthesisable SystemVerilog in `rtl/`, clocked by the 250 MHz reference alone. The divider's
4-bit Gray count `pcnt` and the comparator levels `below` and `above` pass through two-flop synchronisers, and the
Gray count is differenced every reference cycle into the number of prescaler edges in that cycle (at most seven at
the ring's top frequency, P in lock). Every frequency measurement is a sum of these steps over a window, so no
divider clock enters the logic. The reset is asserted asynchronously and released on the reference.

| Module | Function |
|---|---|
| `pll_sync` | Gray count and comparator synchronisers, prescaler edges per reference cycle |
| `pll_seq` | start-up sequence, count limits and failure flags, registered core controls |
| `pll_band_search` | binary band search at 0.35 V and band check at 0.2 and 0.5 V |
| `pll_trim` | gain calibration with `force_up` and the 5-bit pump trim |
| `pll_lock_detect` | lock and loss of lock from the count alone |
| `pll_window_mon` | live and sticky window flags |
| `pll_regs` | APB register block |
| `pll_logic` | the parts above, wired to the core's pins |
| `pll_top` | `pll_logic` wired to `pll_core` for simulation, left out under `SYNTHESIS` |

### Start-up sequence

A START write runs the sequence below from idle, and a RESTART write runs it again from any state. Nothing else
restarts it, so a loss of lock only clears `locked` and sets the lost-lock flag while the loop keeps running. N is
taken from the DIV register at START or RESTART, and the divider pins do not move in between. Every output to the
core comes from a flip-flop, so the divider reset in particular cannot glitch.

| State | Core controls | Leaves after | Failure |
|---|---|---|---|
| IDLE (0) | all off, divider in reset, `bias_fast` high | START | |
| BIAS (1) | all off, divider in reset, `bias_fast` high | 96 cycles | |
| PRESET (2) | `preset_en` and `vctrl_en` at the 0.35 V tap, divider running | 64 cycles | |
| SEARCH (3) | preset at the search and check taps, trial bands | band check, about 610 cycles | band check fails, or 1024 cycles |
| CALIBRATE (4) | `preset_en` at the 0.275 V tap, `vctrl_en` low, pump off, then `cp_en` and `force_up` at code 8, then the preset at the lock tap | trim chosen, about 330 cycles | no count step, or 512 cycles |
| CLOSE (5) | preset released, divider held in reset | 2 cycles | |
| ACQUIRE (6) | pump on | lock | 1024 cycles (timeout) |
| LOCKED (7) | pump on | RESTART | |
| FAILED (8) | pump off (`cp_en` low) | RESTART | |

A failure in SEARCH or CALIBRATE sets the calibration-failure flag and one in ACQUIRE the timeout flag. With the
band override set, SEARCH is skipped and the loop closes from the 0.275 V tap. With the trim override set, CALIBRATE is
skipped.

`bias_fast` is high from reset through IDLE and BIAS and low from PRESET on, so it is low whenever the band search
counts and whenever the loop runs. While it is high the ring's fixed current follows the bias at once. The filter
that keeps the bias's noise out of the ring (2.56 MOhm and 2 pF at the typical scales, 5.1 us) would otherwise
settle long after the 64-cycle BIAS wait. Like every other core control it comes from a flip-flop,
which reset sets.

### Band search and check

Each count is 64 reference cycles long, so the target is 64·P counts. The search sets the bits from the MSB at the
0.35 V tap, and a trial band whose count reaches the target keeps its bit. The result c runs at or above the target
at 0.35 V, and c + 1 runs below it. The check then counts c and its neighbour (c + 1, or 14 when c is 15) at the
0.2 and 0.5 V taps. A band's margin is the smaller of the target less its 0.2 V count and its 0.5 V count less the
target, and the band with the larger margin is kept. If that margin is below target/32 (about 3%), calibration
fails with the pump off. The guard covers the ±20 mV tap error, which is about 2.5% of frequency at a Kvco/f of
1.25 /V, and one count. The expected lock voltage is interpolated between the kept band's two counts, and the
preset holds vint and vctrl at the tap nearest below it for the last 24 cycles of calibration, so the loop closes
near its lock point.

### Gain calibration

vint is held at the 0.275 V tap with the vctrl switch open and the pump at code 8, so a `force_up` step on vctrl is
Icp·R at that code. The prescaler is counted over 128 cycles with the pump off and then over 128 cycles with
`force_up` on, each after six settling cycles. The difference is 128·P·Icp·R·K/f, where K is the ring's chord gain
over Icp·R above the tap. The pump's nominal trim law is in two segments, with code 16 the design current.

| Codes | Current over code 16 | Range | Step |
|---|---|---|---|
| 0 to 16 | (12 + k)/28 | 0.43 to 1 | 3.6% below code 16, 8.3% at code 0 |
| 16 to 31 | 28/(44 − k) | 1 to 2.15 | 3.6% above code 16, 7.7% at code 31 |

The logic predicts the difference at every code from the one measured at code 8 with this law, through a constant
table of the current at each half code (k − 1/2, for k = 0 to 32) over that at code 8, in 1/1024. It scans the half
codes from the bottom, one a cycle, and keeps the code below the first half code whose predicted difference reaches
the target, which is the nearest code. The product takes one 11 by 12 bit multiplier and no divider.

The chord lies below the lock region for every N, where the ring's gain moves less with temperature than at the
lock. This matters because at a held band and trim the loop's own gain moves by up to 31% between -40 and 105 C (ss,
N = 19), so a trim that follows the local gain at the lock would nearly square that drift across the two temperature
ends. The target is 18 counts per unit of P at code 16 (`TARGET_Q4` = 288), set with the model bench, and the steps
at code 8 are 42 to 62 counts for the fitted sets at N = 12 and 19. A gain outside the trim's range saturates the
code. If even the half code below code 0 predicts more than the target, code 0 is taken, and if even the half code
above code 31 predicts less, code 31. In both cases the TRIM_SAT flag is set and the sequence goes on to close the
loop, with the bandwidth off its target by the shortfall. Only a difference of zero or less fails calibration, with
the pump off. The GAIN register keeps the measured difference. At P = 3 one count in each window is up to 4.3% of
the step, more than the plan's 3% for count resolution.

### Lock detector

The detector uses counts only, and the window flags never gate lock.

- A running sum of (count − P) per reference cycle is zeroed at the start of each run of good 32-cycle windows,
  where a good window counts within one of P·32.
- Lock is gained after four good windows with the sum within one count. We check the sum every cycle, and a sum
  outside one count restarts the run.
- Once locked the sum runs on and is never zeroed. Lock drops when the sum leaves ±2 counts or a window misses
  by more than one, and acquisition then starts again.
- A loop that slips one reference cycle in 158 builds about 3 counts in 128 cycles, so it never gains lock.

`locked` is also dropped as soon as the loop is opened, so a restart never reads as locked.

### Window flags

`below` and `above` are the synchronised comparator levels. Their sticky copies are set by the level, cleared when
the loop closes (the CLOSE state) and by writing 1 to their FLAGS bits, and set again at once while the level is
still present. The preset from 0 V sets the sticky `below` at every cold start, and the close clears it. The flags
never move the band.

### Registers

The block is an APB3 slave on the reference clock with `pready` tied high and `pslverr` tied low. Addresses are
byte addresses of 32-bit registers, and unused bits read 0.

| Address | Register | Bits | Access | Reset | Function |
|---|---|---|---|---|---|
| 0x00 | CTRL | 0 START | W | 0 | runs the sequence from idle |
| | | 1 RESTART | W | 0 | runs the sequence again from any state |
| | | 4 BAND_OVR | RW | 0 | band from BAND_SET, search skipped |
| | | 5 TRIM_OVR | RW | 0 | trim from TRIM_SET, calibration skipped |
| 0x04 | DIV | 4:0 N | RW | 16 | divide ratio; a value outside 12 to 19 is refused, N is kept and N_REFUSED is set |
| | | 10:8 P, 13:12 S | R | 4, 0 | P and S of N (N = 4P + S) |
| 0x08 | BAND | 3:0 BAND | R | 8 | band driven to the core |
| | | 11:8 BAND_SET | RW | 8 | override band |
| 0x0C | TRIM | 4:0 TRIM | R | 16 | trim code driven to the core |
| | | 12:8 TRIM_SET | RW | 16 | override code |
| 0x10 | STATUS | 0 LOCKED, 1 BELOW, 2 ABOVE | R | 0 | live lock and window levels |
| | | 3 BUSY, 4 FAILED, 11:8 STATE | R | 0 | sequence running, failed, state number |
| | | 5 TRIM_SAT | R | 0 | the last gain calibration saturated its code, cleared when the next one starts |
| 0x14 | FLAGS | 0 LOCKED, 1 LOST_LOCK, 2 CAL_FAIL, 3 TIMEOUT | W1C | 0 | lock gained, lock lost, calibration failed, lock timeout |
| | | 4 N_REFUSED, 5 BELOW, 6 ABOVE | W1C | 0 | N write refused, window flags since the loop closed |
| | | 7 TRIM_SAT | W1C | 0 | a gain calibration saturated its code at 0 or 31 |
| 0x18 | GAIN | 10:0 | R | 0 | count difference of the last gain calibration, at code 8 |

### Logic bench

`make logic` is the command bench `logic` (no corners). It builds the closed-loop bench with Verilator and the reset
test with Icarus into `build/logic`, runs every case as its own Verilator run, and prints `failures` (failed checks,
with every crashed or unfinished run counted as one), `unreachable_flagged` (1 when every case of an unreachable N
ends in the calibration-failure flag, unlocked, with the pump off and within its cycle limit), `listed_misses`,
`reset_unknown_outputs` and `cpu_s`. A failed case stays in the list and is named in the output. A listed miss is a
case that must show a hazard which the model cannot show yet. It counts in `listed_misses` while it fails, and as a
failure once it passes, so that it leaves the list. The model reads `case.params` from the run's folder, and the
runner copies the case's parameter set there. We do this because Verilator compiles the model again for every
parameter file named in the source, at about a CPU minute each, while one build and 33 runs take about 27 CPU
seconds. The C++ is built at -O0 for the same reason.

Every parameter set under `tests/cases` whose name neither contains `hand` nor begins with `logic_` is taken as a
fitted set and gets a lock case at N = 12 and at N = 19. These are `model_tt`, `model_ss` and `model_ff` now. A set
whose name ends in `_rc_high` or `_rc_low` is a passive crossing, fitted or derived by hand, and gets the same two
cases at its corner's temperature and supply, which the runner takes from `_tt_`, `_ss_` or `_ff_` in the name.
These are `model_hand_ff_rc_high` (ff, R and C at +20%) and `model_hand_ss_rc_low` (ss, R and C at −20%) now,
derived from the corner sets as their comments say. The model bench's fitted sets for the same crossings will be
`model_ff_rc_high` and `model_ss_rc_low`.

Assertions run on every cycle of every case: `force_up` only with the pump enabled, the pump never running against
the preset except under `force_up`, the pump off while the divider is held in reset and after a failure, `locked`
only with the loop closed, the band fixed while the loop is closed, and no unknown output. A lock case must then
reach lock within 3000 cycles with no failure flag and clear window flags, hold vint inside 0.2 to 0.5 V, count N
ring cycles per reference cycle (within one over 100 cycles) and hold lock for 200 more cycles with no restart. Its
trim is checked against the gain that the bench measures itself, from the model's output edges over the two
calibration windows, read back to code 16 by the parameter set's own trim law. The code must lie within one of the
code nearest the target, the trimmed gain within 6% of the target, TRIM_SAT must stay clear, and the GAIN register
must lie within three counts of the bench's figure. A saturating case must instead end at its end code, which must
also be the bench's nearest code, with TRIM_SAT set in FLAGS and STATUS, and writing 1 to the flag must clear it
alone. The runner then takes each lock's band, trim and vint and computes the trimmed bandwidth with the loop
functions of `bench/fitted.py` (`loop_point`), at the case's temperature and supply. The fitted form's lock voltage
in that band must lie within 10 mV of vint, and the bandwidth must lie inside 8 to 12 MHz. The saturating cases are
not held to that window, since their gain lies outside the trim's range by design.

| Case | Set | What must happen |
|---|---|---|
| lock_n12_hand_tt, lock_n19_hand_tt | typical | lock at N = 12 and 19 from 0 V |
| lock_n19_hand_tt_105c_0v665, lock_n12_hand_tt_m40c_0v735 | typical | lock at the temperature and supply ends |
| cold_n19_fb_1ns to cold_n19_fb_3p5ns, cold_n17_fb_1p5ns | typical | lock from 0 V with the divider's release delayed, so fb starts at other phases (R6, F8) |
| restart_n12_to_n19 | typical | lock at 12, a new N that does not reach the pins before RESTART, lock again at 19 |
| timeout_band15_n19 | typical | band 15 forced at N = 19: timeout flag, never locked, pump off |
| slip_loop_band7_n19 | typical | band 7 forced at N = 19, so that the ring tops out with vctrl at the rail and the loop slips one reference cycle in 100 to 400: never locked, timeout (S2) |
| unreachable_n19_slow_ring | slow ring | calibration-failure flag, never locked, pump off (R7) |
| edge_outside_n18_slow_ring | slow ring | the same for a target that the band reaches only above 0.5 V |
| edge_guard_n17_slow_ring | slow ring | the same for a target 0.1% inside the window, under the drift guard |
| edge_inside_n16_slow_ring | slow ring | lock, with the target 6% inside band 0 |
| saturate_low_n19_gain_high | strong pump | trim saturates at code 0 with TRIM_SAT, then lock (G1) |
| saturate_high_n19_gain_low | weak pump | trim saturates at code 31 with TRIM_SAT, then lock (G1) |
| slow_start_n19_hand_tt | typical | `bias_fast` held low by the bench, so the ring's fixed current rises with 320 ns from time 0: no lock within 3000 cycles, or a lock later than 5 us (G5). A listed miss |
| lock_n12_, lock_n19_ and the set's name | each fitted set and crossing | lock at N = 12 and 19, trimmed bandwidth inside 8 to 12 MHz |
| slip_never_locks | count source | a count one reference cycle in 158 slow never locks and times out (S2) |
| slip_drops_lock | count source | lock on an exact count, then a loss of lock once it slips, with the loop left running |
| registers | count source | N outside 12 to 19 refused and flagged, W1C, P and S read-back, overrides |

The typical set is `model_hand_tt` and the slow ring is `model_hand_unreachable`, both hand-written. The strong and
weak pumps (`model_hand_gain_high` and `model_hand_gain_low`) are the typical set with the pump current and the
PFD-pump charge table at 2.5 and 0.35 times, which put the gain beyond code 0 and code 31 by the derivation in each
file. The count source replaces the model with a Gray counter of exact rate.

The reset test (`tb/reset_tb.sv`, Icarus) holds `pll_logic` in reset for six cycles with every input known and the
Gray count moving, then counts the output ports that hold an x or z bit eight cycles after release, while every
register is read, and 64 cycles later.

We checked that the bench catches these slips, each made in a copy of the RTL and then discarded: a sum that is not
zeroed while acquiring (three lock cases fail, as F8 predicts), a sum that is ignored (all three slip cases fail), no
drift guard (the guard case locks), a trim target twice too high (calibration fails in every lock case) and window
flags not cleared at loop close (every lock case fails its window check).

### Results

From the `logic` bench of the clean-clone run of commit ff77e3b named under Results, on the model with the fitted
sets of `tests/cases` (fitted on the two-segment pump), the hand-written sets and the hand-derived crossings.

| Figure | Row | Value |
|---|---|---|
| failures | at most 0 | 0 (37 cases) |
| unreachable_flagged | at least 1 | 1 |
| listed_misses | | 2 (slow_start_n19_hand_tt, lock_n12_model_ss_rc_low) |
| reset_unknown_outputs | at most 0 | 0 |
| cpu_s | | 27.0 |

| Case | Lock after start | Band | Trim (bench) | Flags | vint | Trimmed bandwidth |
|---|---|---|---|---|---|---|
| lock_n12_model_tt | 4.91 µs | 11 | 11 (12) | 01 | 0.364 V | 9.90 MHz |
| lock_n19_model_tt | 4.95 µs | 1 | 12 (12) | 01 | 0.371 V | 10.11 MHz |
| lock_n12_model_ss | 4.91 µs | 6 | 8 (8) | 01 | 0.364 V | 10.16 MHz |
| lock_n19_model_ss | 5.42 µs | 0 | 9 (10) | 01 | 0.410 V | 9.64 MHz |
| lock_n12_model_ff | 5.07 µs | 15 | 14 (14) | 01 | 0.271 V | 8.96 MHz |
| lock_n19_model_ff | 5.01 µs | 3 | 17 (17) | 01 | 0.346 V | 10.41 MHz |
| lock_n12_model_ff_rc_high | 4.92 µs | 8 | 9 (8) | 01 | 0.368 V | 11.09 MHz |
| lock_n19_model_ff_rc_high | 4.93 µs | 0 | 10 (10) | 01 | 0.409 V | 11.26 MHz |
| lock_n12_model_ss_rc_low | 4.92 µs | 14 | 22 (23) | 01 | 0.359 V | 9.45 MHz, listed miss |
| lock_n19_model_ss_rc_low | 4.94 µs | 2 | 23 (24) | 01 | 0.360 V | 9.65 MHz |
| lock_n12_model_hand_ff_rc_high | 4.94 µs | 15 | 4 (4) | 01 | 0.310 V | 8.06 MHz |
| lock_n19_model_hand_ff_rc_high | 4.98 µs | 3 | 5 (5) | 01 | 0.366 V | 9.07 MHz |
| lock_n12_model_hand_ss_rc_low | 4.92 µs | 6 | 24 (23) | 01 | 0.346 V | 11.39 MHz |
| lock_n19_model_hand_ss_rc_low | 4.90 µs | 0 | 25 (25) | 01 | 0.399 V | 10.45 MHz |
| lock_n12_hand_tt | 4.97 µs | 11 | 13 (13) | 01 | 0.358 V | 9.06 MHz |
| lock_n19_hand_tt | 4.95 µs | 1 | 12 (13) | 01 | 0.364 V | 8.67 MHz |
| lock_n19_hand_tt_105c_0v665 | 5.31 µs | 0 | 12 (12) | 01 | 0.347 V | 8.71 MHz |
| lock_n12_hand_tt_m40c_0v735 | 4.91 µs | 12 | 13 (13) | 01 | 0.366 V | 9.04 MHz |
| cold starts at N = 19 (fb 395 to 3271 ps after ref) | 4.88 to 4.99 µs | 1 | 12 (13) | 01 | 0.364 V | 8.67 MHz |
| cold_n17_fb_1p5ns | 5.34 µs | 3 | 13 (13) | 01 | 0.359 V | 9.06 MHz |
| restart_n12_to_n19 (relock) | 4.95 µs | 1 | 13 | 01 | 0.364 V | 9.04 MHz |
| edge_inside_n16_slow_ring | 4.94 µs | 0 | 21 (21) | 01 | 0.431 V | 8.79 MHz |
| saturate_low_n19_gain_high | 4.94 µs | 1 | 0 (0) | 81, cleared to 01 | 0.364 V | 10.98 MHz |
| saturate_high_n19_gain_low | 5.00 µs | 1 | 31 (31) | 81, cleared to 01 | 0.364 V | 7.63 MHz |
| slow_start_n19_hand_tt | 4.88 µs | 1 | 13 | 01 | 0.364 V | |

The flags are FLAGS in hex at lock (01 is LOCKED alone, 81 adds TRIM_SAT). The trimmed gain lies within 4.1% of
the target in every case that does not saturate, except the listed miss `lock_n12_model_ss_rc_low` at 6.3% under.
Its count step at code 8 is 30 at P = 3, which resolves 3.3%, and the trim's steps are 4.5% near code 22. The strong
pump reads a gain of 0.426 at code 16, so code 0 leaves the loop 1.30 times the target gain, and the weak pump
reads 0.054, so code 31 leaves it at 0.83 times. Both close the loop and lock. The failing cases end in the FAILED
state after 2.97 µs (band check, flags 24) and 4.65 µs (timeout, flags 48). The loop forced into band 7 slipped one
reference cycle in 148 and never locked, and on a slipping count the lock dropped 111 cycles after the slip began.
These are model figures. Every lock comes 4.88 µs or more after START, with the 96-cycle BIAS wait, and five exceed
the 5 µs of the stretch row.

The slow start shows what the model can show of G5. With `bias_fast` held low the ring's fixed current rises from
time 0 with the filter's own time constant, and the ring runs slow as the search begins. The band check then counts
both candidate bands again, so the search still lands in band 1 and locks at 4.88 µs with the hand-written set, whose
filter constant (320 ns) is that of the earlier 10 kOhm and 32 pF filter. The case stays a listed miss. The fitted
sets carry the 2 pF and 2.56 MOhm filter's constant (3.3 to 7.4 us at the corners). The hand-derived crossing sets
keep the corner's ring, although the ring's band capacitors and converter resistors also move with the scales,
and the fitted crossing sets stand beside them.

Yosys (`read_slang rtl/*.sv; synth -top pll_logic`) maps the logic to 2741 generic cells, 272 of them flip-flops,
with no latch. The trim table's multiplier accounts for most of the growth from 2294 cells.

One point is open. The calibration windows differ in `cp_en` as well as in `force_up`, since the pump must be off
while the first window counts. The fix of F10 asks for windows that differ only in `force_up`, which the core's pins
cannot give today, because with `cp_en` high and `force_up` low the PFD drives the pump.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells and the project's device symbols |
| `spice/` | `pll_core.spice`, the hand-written level above the cells |
| `rtl/` | the control logic in SystemVerilog |
| `tb/` | the logic bench, its runner and the reset test |
| `bench/` | bench scripts and decks; `behavioural.spice` holds the stand-ins used only in benches |
| `signoff/` | the sign-off configuration, the locked limits copy and the pending list |
| `doc/` | datasheet and its generator, design review, failure notes, noise notes and plots |
| `tests/` | unit tests of the project's measurements and bench code |
