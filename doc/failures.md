# Design failures

Each entry is a failure met during the first cut, with its cause and the fix. All were seen in schematic
simulations.

## Simulation set-up

- **PFD runs stopped on a tiny time step.** The settling run and the PFD-pump sweep aborted with "Timestep too
  small" at the first reference edge. ngspice's default charge tolerance (1e-14 C) is far above the charge on a
  FinFET node, so its step control misjudged the PFD's edges. Every deck now sets `chgtol=1e-17`.
- **The settling run still stopped above a 2 ps step with trapezoidal integration.** The fault always named the
  reference driver's inner node. The settling run uses Gear integration with a 10 ps maximum step, and the
  transistor decks keep trapezoidal integration with a 2 ps step.
- **Every seed drew the same mismatch sample.** The corner header sets `.option seed=1`, ngspice keeps the first seed
  that it reads, and it draws `agauss` while it reads the netlist, so a seed set later in the control block had no
  effect. Seeded decks now include a copy of the header with their own seed (bench/sim.py).
- **The PFD started half-way.** Its reset loop has a metastable operating point with the flops at about 0.38 V. The
  decks skip the operating point and start the flops cleared.
- **No operating point at ff.** Nodes between two off FinFETs had no path to ground, since the compiled device model
  adds no gmin. The operating points that the benches need use `rshunt=1e12`.
- **The ring ran 15% fast in the first transistor cycles.** The whole core started from zero, and the bias took about
  80 ns to reach its working point while the ring's fixed current was still wrong. At ff the pump's mirrors also
  pulled the bias down for tens of nanoseconds. The transistor runs now start every analog cell at an operating point
  of those cells alone, with the ring kicked and the pump off, and only the divider and PFD start from zero.
- **The window bench's DC sweep stopped at a trip.** After the pump reference's compensation went in, the sweep
  stopped with "trouble with node xbias.vn" near the lower trip at tt and ff (clean-clone CI of 57ca552), and at
  -40 C near both trips. The bias core sat in the same Newton solve as the comparator's trip. The bench now takes
  the bias's taps and tail bias from an operating point of the bias alone (the comparator's gates draw no current
  at DC) and sweeps the comparator with them as sources, with `rshunt=1e12` and 1000 iterations a point. It runs at
  all twelve corner, temperature and supply ends and at both passive ends (signoff sim, outside CI), at about a
  quarter of the CPU.
- **The seeded window sweeps lose an operating point or a trip at about one seed in 24.** Each seed sweeps vint 50 mV
  either side of its own vlo and vhi, rising and falling. Most trips end in gmin stepping after the sweep's 1000
  iterations, and while vint is far above vlo the lower comparator's input device is off and its mirror node floats,
  so operating points found from scratch there are fragile. Which seed fails moves with the last digit of a window's
  end: seed 6 failed at its lower trip at ff with the ends written to 1 uV, and passed with them written to 0.1 uV.
  Whole ramps from 0.1 and 0.6 V, as in the nominal sweep, cost as much and failed at the upper trip of seed 23 at
  ff, so the windows stay. With `itl2=100` the windows ran three times as fast at tt, but seed 10's lower trip then
  failed. A seed whose deck failed was then swept once more on a grid moved by half a step, but at ss and -40 C
  seed 9 failed on both grids (`make crossings` at 3d3d479), so that crossing gave no window figures.
- **At ss and -40 C the seeded window sweeps lost first points and trips.** Seven windows of six seeds lost a point
  there. Five were a window's first point, which ngspice finds from scratch for every `dc` command (seeds 3, 6, 9
  and 23), and two were lower trips (seeds 11 and 17). The comparator has a single operating point at each vint, so
  only the solver's path is changed. A window that loses a point is swept again alone from a `.nodeset` of the
  comparators' nodes at the nearest point of the nominal sweep in the same direction, which ran every first point
  and one lost trip. A window lost again is swept in 0.01 mV steps, in pieces that step over each point without an
  operating point (five at most) and start afresh one step on. Seeds 11 and 17 ran in the fine steps without a gap.
  Seed 23's upper falling trip has no operating point in 0.1 or 0.01 mV steps, and a 20 us transient ramp across it
  stopped there with "timestep too small" too, so its pieces step over one point and read 495.49 mV, against
  495.48 mV on the rising sweep. Seed 9's upper falling trip read the same from scratch and from the nominal state,
  and 0.015 mV apart in 0.1 and 0.01 mV steps. The bench now gives figures at this crossing (schematic, commit
  21518c1, `signoff sim signoff/pll.toml win --corner ss --at temp=-40`): trip error 7.15 mV and trip mismatch
  25.48 mV, in 305 CPU s, of which the seeds' own decks take about 250 s and the windows swept again about 43 s. At
  tt, ss, ff and ff with R and C at +20% its figures are unchanged, in 150 to 210 CPU s.
- **Seeded bias operating points failed at ss and -40 C.** From scratch, seed 8 found no operating point in both the
  bias bench's averaged copy and the window bench's bias. The nominal averaged copy at code 3 failed there too, even
  from the bias state that the other benches use, but converged from its own operating point at code 2. One .nodeset
  of that bias state for all five codes made seed 9 fail at ff, so each code now has its own deck, which starts from
  the nominal operating point at that code, and the seeded part fell from 35 to 46 CPU s a corner to about 8 to 14.
  Seed 8 still fails at code 2 at ss and -40 C, although a 3 us transient of the same seeded copy from 0 V settles to
  a normal working point (vref 0.357 V, iref 4.79 uA), so this is the solver and not the design.
- **The bias bench stopped at ss and -40 C on the nominal operating point at code 3** (`make crossings` at commit
  3d3d479). gmin and source stepping failed from code 2's `.nodeset`. A nominal code that misses now settles by a
  1 us transient from its guess, as a seed already does. Only the six outputs must settle there, because the select
  logic's inner nodes between off devices drift on rshunt (1.6 mV on `nor`). The bench runs there from commit
  cd2924f, and at tt it takes the old path and gives the same figures.

## Bias and reference

- **No operating point at ff for one preset code.** A node between two series pass switches floated. The pair was
  replaced by one switch driven by a NOR gate.
- **vref overshot 60 mV and took 364 ns into the filter capacitor.** The class-A output stage slewed and recovered
  slowly. A class-AB pull-up and 0.5 pF of compensation settle it in 80 ns at tt and 166 ns at ss.
- **The fast-hot crossing put the taps 29 mV low.** The reference had been balanced over the three CI corners only.
  It was rebalanced for zero temperature coefficient, and all five points now lie within 12.7 mV.
- **Reference mismatch.** Over 20 seeds at tt the first cut gave an iref sigma of 31% and a vhi sigma of 77 mV,
  because the PMOS mirrors ran in weak inversion. Longer, wider mirrors bring them to 7.7% and 36 mV. The vhi figure
  is still over the 20 mV budget and stays listed in `signoff/pending`. The seeded row on the bias bench (seeds 1 to
  24, operating points of the averaged copy) gives vhi sigmas of 39.3 mV at tt, 36.0 mV at ss and 42.0 mV at ff, and
  every tap's sigma is 7 to 9% of its level, so the error is in the common reference level. One-sigma shifts of each
  device alone at tt add up to 35.4 mV on vhi in root sum of squares, led by the core's PMOS mirror N4 (23 mV), its
  copy N12 (16 mV), the core's N1 (14 mV) and N3 (8 mV). The threshold amplifier's pair and mirror (Na2 to Na5) add 5
  to 8 mV each. The fix is matching in the core and its copy first (schematic, commit adbe8d4, `signoff sim` and
  scratch operating points outside CI).
- **The pump reference's loop had 13 deg of margin at ff.** Its amplifier (Nv1 to Nv5) drives vo, which reaches vx2
  through Nv8, Nv9 and Nv6, and both vo (its output resistance against about 35 fF) and vx2 (20 pF) integrate above a
  few hundred kHz. In an ac run of the averaged copy, broken at Nv3's gate, the loop crossed over at 25.7 MHz with
  30 deg at tt, 38 MHz with 13 deg at ff and 13.6 MHz with 61 deg at ss. Started from the averaged copy's operating
  point, the clocked cell's iref rang with a period of about seven reference cycles and took 43 cycles at ff and 21 at
  tt to settle to 0.1%, and the pump's output noise at tt peaked at 44 pA/rtHz near 30 MHz against a 3.4 pA/rtHz
  floor. Rz (300 kOhm) and Cz (1 pF) in series from vo to ground now put a zero near 0.5 MHz, so vo is resistive at
  crossover and vx2's 20 pF stays the switched capacitor's filter. The operating point is unchanged. The loop now
  crosses over at 5.2 MHz with 85 deg at ss, 11.0 MHz with 78 deg at tt and 20.9 MHz with 67 deg at ff, with 66.7 to
  83.2 deg at the six crossings, and iref settles to 0.1% in 5 cycles at ff, 11 at tt and 20 at ss. The pump's noise
  near 30 MHz fell to 9 to 11 pA/rtHz, and its share of the jitter estimate to 0.44 ps at tt (0.94 ps before), 0.39 ps
  at ss and 0.36 ps at ff. Above crossover the noise of vt (N12 and R3b) now reaches iref through Rz with a flat gain
  up to about 100 MHz, which leaves 12 to 14 pA/rtHz from 56 to 100 MHz (17 pA/rtHz at tt before). The loop bench's
  state run is cut from 40 to 24 cycles. From a cold start the amplifier still saturates while vx2 charges, and the
  charge left on Cz then decays through the compensation's pole-zero pair, so the bias bench's start at ss (clock held
  low) is 0.46 us against 0.35 us before, with iref still 3.6% high at 0.7 us. A 4 pF Cz gave 0.41 us, too little for
  four times the area, so Cz stays 1 pF. Schematic figures of commit f814f9e, and of 814b9c9 for the figures before:
  margins from `signoff sim` of the bias bench, the rest from scratch transients of the clocked cell and
  `bench/noise.py` runs, all outside CI.

- **Reference mismatch, attempt 1: a larger, degenerated core (G6).** The core went to two 256-fin halves for N1 and
  for N2, the PMOS copies to degenerated cells of 128 and 256 fins with 150 mV across the resistor (N3 four of them),
  and both amplifiers to 256-fin pairs with degenerated loads. Over 24 seeds at tt (scratch operating points of the
  averaged copy) the vhi sigma fell from 39.3 to 7.9 mV and the worst level, |mean - nominal| + 3 sigma, from 122.9 to
  30.1 mV (0.5 V tap). The systematic error stayed. The averaged copy gave vhi 541 mV at ss, 105 C, 0.665 V with R and
  C at -20%, and 469 mV at ff, 105 C, 0.735 V with R and C at +20%. The cause is the CTAT diode N13. In this kit an
  NMOS's gate voltage in weak inversion moves by +12 and -12 mV from tt to ss and ff, and by n VT ln 1.25 (6 mV) when
  R moves 20%, and the gain of 1.93 from vx to vhi doubles both. Schematic of commit 8a61e2b.
- **Reference mismatch, attempt 2: a PMOS diode for the window level (G6).** A PMOS diode in weak inversion moves by
  about 5 mV between the process corners for a slope of -0.8 mV/K, where an NMOS moves 12 mV for -0.6 mV/K. So the
  window level vx now comes from its own copy (N14) into R3x and a PMOS diode (N15), sits near 0.36 V when flat with
  temperature, and needs a gain of only 1.35 to vhi. The scaling amplifier takes an NMOS pair for that input. N12, R3b
  and N13 now give only vt, tuned to the first cut's level and slope. N2 went to four 256-fin quarters (16 times N1's
  density, 75 mV on R1), and every copy carries at least 100 mV of degeneration, with the lower-density cells dropping
  more so that their ratios hold. The preset buffer's pair went to 336 nm, its loads to 128 fins at 1344 nm (the
  density of Nb6) and its pull-up Nb7 to 84 nm, because at 105 C its gain fell and the 0.5 V tap sat about 4 mV off.
  At the 48 crossings the bias bench now gives tap_error_mv of 19.7 mV at worst (ff, -40 C, 0.665 V, R at +20%, vhi
  480.3 mV) and 19.3 mV at ss, 105 C, 0.735 V, R at -20% (vhi 518.9 mV), with every start met. Over 24 seeds at tt the
  vhi sigma is 5.4 mV and the 0.5 V tap's 8.5 mV, so the worst level reads 36.3 mV (0.5 V tap, mean -10.8 mV). It
  reads 40.8 mV at ss, 105 C, 0.735 V with R and C at -20% and 44.4 mV at ff, -40 C, 0.665 V with R and C at +20%,
  where seed 7 of 24 found no operating point. The spread that is left has four parts at vhi: R through the diode's
  current (+9 and -7 mV), process (+6 and -4 mV), supply (up to 8 mV at ss and 105 C), and mismatch, where the core's pairs,
  the copies, the diode and the amplifier's pair give 1.2 to 2.3 mV each and the preset buffer's offset, times 2.5 at
  the 0.5 V tap, 5 mV. The 20 mV budget would need the nominal spread and the 3-sigma mismatch each near 10 mV, which
  this structure does not reach at a few hundred fins a device. Schematic of commit ba9eca5, `signoff sim` of the bias
  bench at the crossings (outside CI) and scratch seeded operating points.
- **A seeded operating point of the resized cell diverged at ff.** In the clean-clone run of commit 5919209 seed 7
  at code 3 ended in NaN node voltages at ff, after gmin, source stepping and the transient operating point all
  failed, so the bias bench stopped. A seed whose operating point the solver misses now settles instead: a 1 us
  transient of the same seeded copy from the nominal state, whose levels must move less than 0.1 mV over its last
  tenth. For seed 7 at code 3 it gave vlo and vhi within 1 uV of that seed's operating points at the other codes.
- **The resized core started past the BIAS wait.** With ten 256-fin PMOS gates on vp behind the degenerated diode
  N4, the 0.5 pF kick-back capacitor C1 made vp settle with about 60 ns, and vbn overshot by 12% at 100 ns. The start
  bench at tt read a vbnf error of 0.20% against the 0.1% of row ring_bias_start (`signoff sim` of commit 6e9be7a).
  C1 is now 0.1 pF. Scratch transients of the bias alone with 2 pF on vbn then put vbn within 0.011% of its final
  value at the end of the 384 ns wait at tt, ss and ff and at ss and ff at the other temperature ends, with no
  overshoot beyond 4.4%.

## Oscillator

- **The first cut drifted 40% with temperature at 0.2 V.** Its fixed current was a copy of the PTAT bias current.
  The fixed current is now an slvt copy less an lvt copy, which is nearly flat.
- **Four binary cells could not cover the corner spread at 7% steps.** The spread of frequency over corners and
  temperature was 2.1 times, about the whole range that a 4-bit graded bank gives at 7% steps. Larger inverters and
  a two-branch V-I converter cut the spread to 1.52 times.
- **Kvco/f fell when hot.** The inverters' own delay grew 16% from -40 to 105 C. The stages are now 64 fins, so
  the starving current sets the delay.
- **A PMOS level shifter in the V-I converter ran out of headroom at 0.7 V** and was dropped.
- **Doubled wire load moved the top band by 8%.** The cell was scaled up three times, which brings it to 2 to 3.5%.
- **The measured Kvco/f is about 1.25 /V, not the plan's 0.9.** With the plan's filter the loop would cross over
  at 8.7 MHz and reach 15 MHz of bandwidth before trim. R was lowered from 12 to 8.6 kOhm, which recentres the loop at
  9.8 MHz and 62 degrees for the measured gain (hand calculation of the loop with the half-period delay).

- **The ring's jitter came from its V-I converter.** The first cut's ring gave 10.4 ps at tt in the jitter estimate,
  10.2 ps of it from the bias lines, because the converter's current is copied into every stage and Kvco is about
  6 GHz/V. Scaling the converter 13 times and the stages twice left 7.9 ps from the bias cell's noise on vbn. A
  0.5 MHz low-pass on the fixed-current gates brings the ring to about 2.5 ps, at 1.9 mW.
- **Doubling the band cells raised the top band step at ss by about 0.4 points,** because the switch node's wire
  capacitance does not scale. The cells are 1.9 times the first cut, which keeps the first cut's steps.
- **A held ring's `.noise` operating point was false.** Gmin stepping ended with -5e7 A through a stage node. The
  stage decks use source stepping, a `.nodeset` from the run and vbn as a fixed source, and every held source is
  checked against 20 mA.
- **The jitter estimate at ss gave a ring share of 9.6e5 ps.** In one stage deck of the model bench's estimate, the
  devices on b1 gave 17 uA/rtHz into r1, two million times the decks beside it. `.noise` factors its complex matrix
  in the pivot order left by the operating point before it and reorders only on a zero pivot, and at that bias point
  the order was inaccurate. Every noise deck now sets `pivrel=0.1`. The estimate fails on a stage deck whose white
  noise into r1 is more than four times the shot noise of its sources' current, and on an output phase of a radian
  rms.
- **At ff the scaled ring with the switched-capacitor bias ran out of Newton steps** in the loop bench's fit deck.
  Every deck allows 500 iterations for its first operating point.
- **The ring's bias filter held back the whole bias at a cold start.** Cvbn (32 pF) hangs on the bias's vbn
  through Rvbn, and vbn comes from a 5 uA diode of 87 uS at tt. With bias_fast low, the `start` bench at tt ends the
  64-cycle BIAS wait with vbn 37% low, iref under 1 uA and vbnf 66% low, where the bias alone has settled by 200 ns.
  The bias_fast switch across Rvbn halves the vbnf error (33% at tt), but the charge must still come through the
  bias's vbn branch, whose time constant with Cvbn is about 0.38 us. The row `ring_bias_start` stayed open. In a
  scratch deck (not committed), a vbn leg of its own for the ring in the bias, 16 times its vbn branch, left vbnf
  0.37% high at the end of the wait at tt and freed the shared vbn. Its gate load on vp slowed the bias core,
  though, so iref was still 9% off, and a leg of 32 times was worse (vbnf 0.97%). That leg needs a sizing of its
  own in the bias cell, with less gate area on vp.
- **A smaller Cvbn at the same 0.5 MHz made the ring noisier.** With bias_fast high, Cvbn charges through the
  bias's vbn diode (about 11.5 kOhm at tt) together with the bias's own 1 pF on vbn, so the filter's capacitor sets
  the start and its resistor does not. We tried three filters on edited copies of the netlists (start bench, and
  `bench/noise.py` at tt, against 2.561 ps for the ring and 3.222 ps in all at 7c984f1):

  | Rvbn, Cvbn | vbnf at tt | vbnf at ss | ring, total jitter at tt |
  |---|---|---|---|
  | 80 kOhm, 4 pF | 0.41% | not run | not run |
  | 160 kOhm, 2 pF | 0.046% | 0.025% | 3.439 ps, 3.957 ps |
  | 640 kOhm, 0.5 pF | 0.095% | not run | not run |

  At 4 pF vbn itself was still 0.40% off, settling with 57 ns. At 0.5 pF most of the error came after bias_fast
  fell, from the switch's charge on the small capacitor. The 2 pF filter met the row but the ring's bias share rose
  from 1.98 to 3.04 ps, because above the corner Rvbn's own noise on vbnf goes as 1/(R C^2) and so grows with R at
  a fixed corner. The filter is now 2.56 MOhm and 2 pF, which keeps R C^2 and moves the corner to 31 kHz, where the
  loop removes the resistor's low-frequency noise. It gives 2.514 ps for the ring and 3.186 ps in all at tt.
- **The start bench's operating point failed at ss and -40 C behind the 2.56 MOhm Rvbn.** Gmin and source stepping
  both failed at the bias core's nodes, where 10 kOhm, 160 kOhm and 1 MOhm converged from the same guess. The guess
  now sets vbnf at vbn as well.
- **At two crossings vbnf still ends the BIAS wait off by more than 0.1%.** It reads 0.35% at ss and -40 C and
  0.24% at tt with R and C at +20%. The bias core overshoots vbn by about 2% (near 130 ns at ss and -40 C), and with
  Cvbn on it vbn comes back with about 60 ns there, against 36 ns at tt. Once bias_fast falls, vbnf holds its error
  for Rvbn Cvbn (5.1 us). With the start bench's wait set to 96 cycles in a scratch copy (the logic unchanged), the
  two crossings read 0.039% and 0.026%. A 96-cycle BIAS wait in the logic would close them at a cost of 128 ns of
  cold start. Neither crossing is among the row's corners, and both stay open.
- **The start bench stopped on a tiny step at the bias core's diode node** with trapezoidal integration, at 10 ps
  and at 5 ps, at tt with the sparse solver and at ff with KLU. It runs with Gear and KLU at 5 ps, which at tt gave
  the same vbnf error as trapezoidal integration to 1e-4 of a percent.
- **Kvco/f moved 1.4 times between the supply and temperature ends (G2).** The trim is set once, so Kvco/f at the
  lock point should stay within 1.15 between any two of the four ends (-40 and 105 C, 0.665 and 0.735 V). We ran
  scratch copies of the ring bench's band deck with the bias cell and took Kvco/f at 0.35 V from the central
  difference over +-25 mV. On the cell of commit 4edeb06 (schematic, bands 0 and 15) they gave these.

  | Corner | -40 C, 0.665 V | -40 C, 0.735 V | 105 C, 0.665 V | 105 C, 0.735 V | Largest ratio |
  |---|---|---|---|---|---|
  | tt | 1.40, 1.44 | 1.49, 1.51 | 1.06, 1.08 | 1.22, 1.24 | 1.40 |
  | ss | 1.41, 1.46 | 1.51, 1.54 | 1.05, 1.08 | 1.21, 1.24 | 1.43 |
  | ff | 1.39, 1.43 | 1.49, 1.51 | 1.07, 1.09 | 1.23, 1.24 | 1.39 |

  We split the gain into the converter's gm/I, from a dc sweep of vctrl, and the share of the period that the
  starving current sets (d ln f / d ln I), from the ring fed by an ideal current in a scratch deck. At tt the
  converter's gm/I was 1.89, 1.87, 1.59 and 1.63 /V at the four ends in the order above. It fell 16% when hot,
  because the V-I branches' current rose 35% while their gm fell 10%, and it held with supply. The stages' share was
  0.74, 0.80, 0.68 and 0.77, so the stages carried the whole supply term and a third of the temperature term. At low
  supply and when hot the starving devices leave saturation earlier in each swing and the inverters' own delay is a
  larger part of the period. Note that at a fixed current the period also grows with the swing, so part of the supply
  term stays whatever the stage. These stage changes were tried on the ideal current (tt, band 0).

  | Stage change | Share at the four ends | Largest ratio |
  |---|---|---|
  | as drawn | 0.74, 0.80, 0.68, 0.77 | 1.19 |
  | starving devices and diodes at 84n | 0.70, 0.78, 0.62, 0.72 | 1.26 |
  | starving devices and diodes at twice the fins | 0.76, 0.82, 0.73, 0.82 | 1.13 |
  | inverters at twice the fins | 0.81, 0.89, 0.81, 0.90 | 1.11 |
  | inverters at 21n | 0.79, 0.87, 0.78, 0.87 | 1.12 |
  | starving devices at 1.44 times the fins, inverters at 21n, 0.72 of the current | 0.87, 0.97, 0.91, 0.99 | 1.14 |

- **Attempt 1, low-density stages and a supply-following fixed current.** The stages took the last row above. The
  converter went to 0.56 times (87 fins, 2.2k) to keep Kvco/f near 1.25 /V at the lower current. The fixed current
  became an slvt copy of vbnf (36 fins) and an lvt device with its gate on vdd (17 fins at 168n), less an lvt copy of
  vbnf (28 fins). The vdd-gated current rises about 22% over the supply step and falls when hot, so the total current
  follows the stages' supply term and the converter's gm/I no longer falls hot. The fin counts came from a fit of the
  converter's dc currents at the four ends, and the diodes went to 231 fins to centre the bands between the range
  limits. The largest ratio over the four ends was 1.025 and 1.031 at tt, 1.052 and 1.060 at ss and 1.036 and 1.035
  at ff (bands 0 and 15). The gain held, but the cell drew about 2.0 mA at 4.75 GHz (with 225-fin diodes) against
  2.71 mA, and the jitter estimate at tt (`bench/noise.py tt`) rose from 3.21 to 3.84 ps, with the ring's white share
  from 1.58 to 2.24 ps and its bias lines from 1.98 to 2.53 ps. Not landed.
- **Attempt 2, the same cell at 1.8 times.** Every device and band cell was scaled 1.8 times and the degeneration
  went to 1.22k, with the diodes at 420 fins. The jitter estimate at tt fell to 3.07 ps (diodes at 416 fins), and
  the largest ratio stayed at or below 1.06. The band steps were larger than before (7.3% at tt, 10.3% at ss, against
  5.9% and 8%), because minimum-length inverters load each stage less, so the band cells weigh more. The worst overlap
  was 74.5% (ss, -40 C) against 76.0%, and the supply hold margin at ss was 64.7 mV against 86.6 mV at worst before.
  The limiting target was 4.75 GHz in band 0 at ss, 105 C and 0.735 V, which sat at 0.435 V. The model bench at ss
  met every row (bandwidth 8.77 to 11.32 MHz, 62.6 deg, jitter 4.07 ps against 3.68 ps, cold start 4.90 us). At ff it
  missed two, 7.59 MHz of bandwidth and 54.4 deg (both met before). At N = 12 and -40 C the target lies in band 15 at
  0.280 V, low in the window where the gain is below that of the calibration's chord, and the trim set at 105 C then
  leaves the loop gain short. Not landed. The cell is at commit d2139d4.
- **Attempt 3, Kvco/f raised to about 1.35 /V.** The converter went to 1.12 times (176 fins, 1.09k), and the fixed
  current was fitted again at the same total (slvt 63 fins, vdd-gated 32 fins, subtracted 60 fins). Each band then
  spans more, so the worst targets sit nearer the centre. The diodes are 416 fins, which balances the supply hold
  margins at ss (4.75 GHz in band 0) and ff (3.0 GHz in band 15). Kvco/f at the four ends, bands 0 and 15,
  scratch decks as above:

  | Corner | -40 C, 0.665 V | -40 C, 0.735 V | 105 C, 0.665 V | 105 C, 0.735 V | Largest ratio |
  |---|---|---|---|---|---|
  | tt | 1.38, 1.39 | 1.34, 1.34 | 1.39, 1.38 | 1.36, 1.35 | 1.035, 1.035 |
  | ss | 1.44, 1.46 | 1.40, 1.40 | 1.40, 1.42 | 1.38, 1.38 | 1.045, 1.053 |
  | ff | 1.34, 1.35 | 1.31, 1.30 | 1.37, 1.36 | 1.34, 1.33 | 1.046, 1.044 |

  The rows that the ring and hold benches give (`signoff sim signoff/pll.toml ring` and `hold` at each corner, on
  this cell), against the clean-clone run of commit 1253797.

  | Row | Before | Attempt 3 |
  |---|---|---|
  | range_low | 2.787 GHz (ff, 105 C) | 2.773 GHz (ff, -40 C) |
  | range_high | 5.074 GHz (ss, 105 C) | 5.238 GHz (ss, 105 C) |
  | band_overlap | 76.01% (ss, 105 C) | 77.54% (ss, -40 C) |
  | range_low_2x | 2.784 GHz | 2.772 GHz |
  | range_high_2x | 5.0 GHz | 5.189 GHz |
  | band_overlap_2x | 76.83% | 78.18% |
  | band_hold | 56.23 mV (ff) | 76.69 mV (ff) |
  | band_hold_supply | 86.59 mV (ff) | 76.69 mV (ff) |

  The supply hold margin is 9.9 mV smaller, because the frequency rises slightly with supply and falls when hot,
  which widens the spread between the fast cold end at ff and the slow hot end at ss. The cell drew 3.73 mA at 4.75
  GHz at tt (band 1, scratch deck) against 2.71 mA, about 0.7 mW more. The jitter estimate at tt (`bench/noise.py
  tt`, untrimmed) was 3.11 ps against 3.21 ps on the cell of 4edeb06, with the ring's share at 2.32 ps against 2.54
  ps. At ss the trimmed estimate was worse, 4.00 ps against 3.39 ps. The ring's share was 2.72 ps against 2.59 ps,
  but the ring kept its gain at the ss lock point (Kvco/f 1.28 /V at 0.42 V, against 0.88 /V at 0.40 V), so the trim
  set the pump to 12.2 uA instead of 17.8 uA and the pump's share rose from 1.92 to 2.49 ps. The model bench then
  failed at ss, because the logic found no trim code at N = 17 and 105 C (code 0 was still too strong, so calibration
  failed). At ff it missed bandwidth and phase margin as attempt 2 did (7.66 MHz, 54.5 deg). Not landed. The cell is
  at commit 8a64c38.
- **No attempt landed, so the cell stays as in commit 4edeb06.** Every attempt holds Kvco/f at 0.35 V within 1.06
  over the four ends, but the gain calibration and the band plan were set for the old curve. The trim spans 0.68 to
  1.78 of the code-16 current around the old ring, whose gain at the ss lock point was 0.88 /V, and the faster cold
  end at ff puts the lock point for N = 12 low in band 15. A ring with this gain needs the calibration target
  (`TARGET_Q4`) and the pump's centre current set again, and bands that put 3.0 GHz nearer the centre at ff and -40
  C. These lie outside the cell, so the rows that hold the trim across supply stay pending with the figures of the
  first note.

- **Attempt 3 on the two-segment pump trim is a no-go.** With the ring of commit 8a64c38, its bias_fast switch and
  the pump of `cptrim`, the calibration no longer runs out of codes, and every logic run of the model bench at tt,
  ss, ff and the two passive crossings locks without TRIM_SAT. The bandwidth and phase margin rows, met on main,
  fail at ff (7.81 to 12.31 MHz, 54.8 deg), and no `TARGET_Q4` between 270 and 304 meets them (replayed offline from the runs' GAIN counts). N = 12 locks cold at 0.276 V in band 15, in the low bend of the
  curve, where Kvco/f is 1.11 /V against 1.43 /V hot, so the loop trimmed hot runs cold at 7.81 MHz. With R and C
  at +20% at ff, the band chosen hot for N = 13 locks cold at 0.234 V and the loop falls to 5.92 MHz. The ring's
  gain now holds over supply and temperature, and what is left is the lock point of a held band moving along the
  curve with temperature. The fix is a band plan that keeps every lock point at ff above the bend (3.0 GHz nearer
  the centre of band 15 at -40 C), which lies in the cell. The target stays at 288. The other rows hold. The
  model bench gives a jitter estimate of 3.15, 3.88 and 2.49 ps at tt, ss and ff, no ramp fall and a ramp margin of
  72.4 mV at worst (ss). The loop bench at tt (`signoff sim signoff/pll.toml loop --corner tt`, the ring of commit 8a64c38 with its
  bias_fast switch, trim held at code 16) locks, with a spur of -73.7 dBc, 2.78 mW against 2.11 mW on main, and
  model step errors of 3.5% (phase) and 1.7% (frequency). The loop bench was not run at ss or ff.
- **The jitter estimate stopped at ss with a target of 286.** The least bandwidth at 105 C moved to N = 16, and
  that stage deck's operating point carried -6.45e6 A through vdd, a false solution that the estimate rejects.
  Open, since 288 does not reach that bias point.

- **The ring's fixed-current bias missed 0.1% at two crossings after a 64-cycle BIAS wait.** With the 2 pF filter,
  vbnf read 0.35% at ss and -40 C and 0.24% at tt with R and C at +20%, because vbn itself was still settling from
  the bias core's 2% overshoot. The wait is now 96 cycles, which adds 128 ns to a cold start. The start bench reads
  the wait from the sequencer and gave 0.016% at tt, 0.039% at ss and -40 C and 0.026% at tt with R and C at +20%
  (`signoff sim` runs outside CI, schematic).

## PFD and pump

- **A skew of about 15 ps at ss left the gain near zero 1.6 times the large-error gain.** The XOR and output stages
  compress pulses shorter than about 35 ps at ss, so the slope error was 31% there. The reset path was lengthened
  to a skew of 29 ps at tt and 38 ps at ss. A trial with 12 ps of skew produced no pulses at all, the dead zone of R3.
- **Gates between the PFD and the pump switches distorted the pulses.** NAND and NOR gating for cp_en and force_up
  shortened DN by 7 ps, about 12 ps of static error. They were replaced by pass gates with static overrides.
- **2-fin XORs and output stages gave runt pulses** of about 0.5 V. They are now 4 fins.
- **Charge on the pump's source nodes decays over nanoseconds,** so the pump has some memory from cycle to cycle.
  This is not fixed. The sweep steps the error slowly, so it adds little to the measured transfer.

- **The pump current followed T/R.** It read 11.7 uA at tt and -40 C and 19.3 uA at 105 C, hidden at the CI corners
  by their pairing of temperature with resistor spread. The pump reference is now a temperature-flat level held
  across a resistor and a capacitor switched at the reference rate, and stays within 2% of 15 uA at the crossings.
- **Icp*R drifted 6.3% at tt and 8.8% at ff over temperature** with a flat reference level, because the pump's four
  mirrors rise with temperature. The mirrors are longer and the level is taken from an 80% tap of the PTAT
  resistor, so it falls slightly and cancels the rise.
- **The trim pins floated.** The instance lines carried `{vdd}` as a node, which ngspice reads as a new node name,
  so every code read as 0 (10.2 uA). The pins are tied to the vdd node.
- **The reference OTA's systematic offset grew to about 4 mV at 105 C.** The pass device is now driven through an
  NMOS at the load mirror's density and a PMOS diode.
- **Switched-capacitor switches of 2 fins left the capacitor 2.7% short of full charge** in each phase. They are
  8-fin devices now.
- **A 41 ns lead-in was too short for the clocked reference.** After the uic kick the pump current stayed near zero
  for 30 ns, and a seed failed its monotonic check. The PFD-pump lead-in became 161 ns, and the seeded runs use the
  bias copy whose capacitor is the resistor that it averages to, with its clock held.
- **The 161 ns lead-in left the bias unsettled at ss and at -40 C.** After the uic kick, the clocked pump reference
  was still decaying at ss and 105 C (0.9% high 40 cycles in) and rang by 1.5% at ff and -40 C. The seeded runs at
  ss and ff still carried their start in their zeros (0.35 ps at ss, 2 ps at ff), and so did the force_up and
  Icp*R drift figures of the run of commit f13e2b4. Every PFD-pump run now starts from the operating point of the
  bias and pump, held by clamps for the first nanosecond, and a seeded run takes its own sample's operating point
  from a deck with the same devices in the same order, since ngspice draws the mismatch in netlist order. The
  clocked runs count from the 21st bias clock cycle, by which time the pump current is within 0.2% at every corner.
- **The pump reference rings at ff and -40 C.** Started from the operating point of its unclocked copy, its loop
  rings with a period of about seven reference cycles and halves its swing every seven, so iref still moves 4 mV a
  cycle after 20 cycles. It causes no row to fail. Fixed by compensation (see Bias and reference).
- **The preset buffer was too slow for the calibration step.** With 2 pF compensation and about 2.5 uA it had not
  settled when read (6.6% at tt, 8.6% at ss). It has 6 pF and about 8 uA, and the step is read 450 ns after force_up.
- **At the logic's own timing the calibration step misses 3% at ss.** The `cal` bench read the step at the 0.35 V
  tap and code 16, 450 ns after force_up, while the logic counts at the 0.275 V tap and code 8 from 24 ns after
  force_up. Following the logic's windows, the step is 1.93% high at tt, 4.26% at ss and 0.59% at ff. At ss the
  buffer is still 11 mV above its settled level when the pump-off window opens, the pump's first charge lifts vint
  by up to 18 mV after force_up rises, and the buffer then holds vint 2.4 mV high under the pump's 11.7 uA. vint is
  thus 5.5 mV higher over the force_up window than over the pump-off window, and the count step carries it.
- **Longer settling waits alone left the calibration step near 3% at ss.** With the vctrl switch opened 48 cycles
  after the move and the force_up window started 24 cycles after force_up, a scratch run at ss read 2.90%. Since the
  logic waits out each settle count twice, this would have added 84 reference cycles (0.34 us) to the cold start. The
  lift had not decayed by then, and the 2.4 mV held under the pump is not a settling error at all. The lift comes from
  the 8-fin switch between the buffer and vint, whose resistance the pump's current crosses before the loop can
  answer. The held error comes from the output stage, whose standing current must grow by the pump's 11.7 uA. Scratch
  runs at ss with the logic's own timing changed one part each, as listed below.

  | Change to the preset | Step error at ss |
  |---|---|
  | none | 4.26% |
  | half the bias resistor, both stages at twice the current | 5.10% |
  | 32-fin switch | 2.47% |
  | output stage twice as wide | 2.28% |
  | 32-fin switch, output stage twice as wide | 0.58% |
  | 32-fin switch, output stage three times as wide | 0.02% |

  Halving the bias resistor made it worse, because the first stage lost gain. The preset now has the 32-fin switch
  and the output stage three times as wide (No1 48 fins, No2 96 fins at 48 times the bias mirror), and the logic's
  settle counts are unchanged, so the cold start takes no longer. The cal bench now takes its schedule from the
  parameters in `rtl/pll_trim.sv`. At ss vint still sits 1.3 mV above its end over the pump-off window and 0.8 mV
  over the force_up window, and 0.7 mV is held under the pump, so the tails cancel in part. Without the
  cancellation the error would be about 1.3%. The README gives the cal bench's figures at every corner and
  crossing.
- **The trim range did not cover the gain spread.** Fins taken off the diode side of the input mirror (46 minus the
  code, against 30 out) gave 0.68 to 1.78 times code 16, which left the gain calibration without a code at ff with R
  and C at +20%. The trim now has two segments that meet at code 16, fins added on the output side below it and taken
  off the diode side above it, for 0.43 to 2.15 times code 16 from the same five pins.
- **The new law compressed at the top through the old mirror chain.** With only the trim groups changed, code 31 gave
  1.90 times code 16 against the 2.15 of the fins, and code 0 gave 0.46 against 0.43 (static runs at tt with 5 uA
  forced into iref). Every mirror was saturated. The loss came from their output resistance, because in each stage the
  copy's drain falls with the current while its diode's gate rises (pt fell 70 mV and iref rose 37 mV from code 16 to
  code 31), and each of the four mirrors on the UP path lost 1.8 to 4.3%. Wider and longer mirrors did not cure it.
  The kit's FinFETs change about 3% per 100 mV of drain voltage at every length from 42 to 672 nm, and four times the
  fins reached only 2.01 while code 16 moved by up to 11%. The UP source now copies the PMOS diode that loads the trim
  mirror, which takes two mirrors out of the UP path, and an slvt cascode on iref makes the output side's drains
  follow iref. Code 31 is 2.08 times code 16 at tt and 2.03 at ss, where the bias's own output resistance and the
  0.665 V supply take the rest.
- **The seeded starts at ff found no operating point.** Two causes were found. With NAND and NOR decode gates, some
  stacked nodes sat between two off devices at most codes, and static runs at ff and -40 C failed at 9 of the 32 codes
  with the whole matrix at NaN. The enables now come from transmission gates with a pull-up or pull-down, which leave
  no node floating. The PFD-pump bench's seeded start still failed on seed 1 at ff, at both wire loads, because of an
  slvt cascode stacked on the diode side of the trim mirror. That cascode was dropped and only the output side keeps
  one. Its drains then sit about 150 mV below the diode's and the output runs about 5% short at code 16, so the UP
  source and the DN copy are 26 fins over an 8-fin reference in place of 24. The seeded start converges at tt, ss and
  ff for seeds 1 to 10 at both wire loads.

- **The two-segment trim cost the bandwidth row at ss.** With the trim held from one temperature end to the other,
  the trimmed bandwidth at ss spans 1.50 times, the whole 8 to 12 MHz window, so the trim's step decides the row.
  The old fin law had steps of about 2.9% near code 10, where ss lands, and gave 8.03 MHz. The new lower segment adds
  one fin a code, so its steps are 1/(12 + k), 4.5% at code 10, and the worst loop fell to 7.56 MHz in the clean-clone
  run of commit ff77e3b (model figure). A replay of the model bench's logic runs over targets of 280 to 310 found none
  that meets both ends at ss. A finer lower segment would narrow the range that G1 needs, so the row stays open
  until the ring's gain moves less with temperature.

## Divider

- **fb glitched to 21% of the supply during its low phase.** The counter's clock edge was slow (15 ps), so the
  output stage of a flip-flop pulled before its middle stage had fallen. A stronger middle-stage pull-down and a larger
  clock buffer keep it below 0.033 V at every corner.
- **A false miss at 19 GHz.** The fb delay equalled a whole number of input periods, so an fb edge sat 0.01 ps from
  a clock edge and the count was ambiguous. The bench counts with every fb edge moved half a period away from the
  clock edges.
- **No operating point at ss and -40 C.** The prescaler's dynamic nodes float while the clock is low. Divider runs
  start from zero with the counters in reset.

## Loop bench

- **The ten transistor cycles failed their correction check at ff.** The reference edges were placed from a run of
  the same start with the pump off, and at ff the ring runs about 1.2% faster once the pump and PFD are running, so
  fb drifted 50 ps earlier every cycle and the half of the run meant to have fb late never formed. The count was
  right and the pump corrected with the right sign, but the check wanted vint to rise over the first five cycles.
  Each cycle's charge into the filter is now judged against that cycle's own error, and the placement run is gone.
  The ring's shift itself is not found yet.
- **With the placement run gone, every transistor cycle at tt had fb early.** The reference was placed from the
  divider run at the uncorrected lock estimate, 2.3% slow, and since the ring runs from t = 0 the first fb edge of
  the corrected run came about 290 ps earlier. Only the pump-down direction was judged. The edge is now scaled by
  the ratio of the two frequencies.
- **The ring ran 2.5% slower in the whole core than in the fit's deck at tt,** so the first transistor cycles drifted
  by 100 ps a cycle. The bench now measures the ring in the whole core with the pump off, moves the fitted curve onto
  it and corrects the lock estimate once.
- **The div bench measured the ring's top frequency during the bias's start-up** and found 4.0 GHz at tt and no
  oscillation at ss. It now starts the bias at its operating point.

- **The ring seemed to run 1 to 2% fast once the pump and PFD ran.** Under uic the FinFETs' internal nodes start at
  0 V whatever the .ic card says. The charge that they took on the first step threw the bias's vp 17 mV high at ff,
  and the constant-gm core took tens of nanoseconds to recover. The pump-off divider run measured the ring during
  that recovery (3.7% slow at ff, 2.3% at tt), so the lock estimate moved 25 mV and 18 mV too high, and the
  transistor cycles then saw the ring speed up. The pump's load and switching move neither the bias nor the ring.
  The start state is now held by clamps for the first nanosecond.

- **The model fit gave a 32 uA pump at tt after the new pump reference came in.** Its PFD runs started the bias from
  zero under uic, and at ff the charge table was not monotonic. The fit's PFD runs start from the bias state now.
- **The settling run's phase error ran out to -2.16 ns at tt.** The bias was clocked by the loop's own reference,
  which starts with the loop, and the switched-capacitor pump reference dipped for about 45 ns, so the DN side was
  off over edges 2 to 6. The bias is clocked by its own copy of the reference, 12 cycles ahead of the loop.
- **Twelve clock cycles still left vint 24 mV above the tap when the preset let go at tt.** The bias started from the
  operating point of its unclocked copy, 48 mV low on iref, and as the clock took over, the tap rose by up to 30 mV
  for some 15 ns. The preset's buffer followed it up and brought vint back down only slowly, so the transistors'
  phase step ran out to -2.15 ns against -1.56 ns in the model (27.6%). The settling runs now start from the
  running state of the clocked cells, with the preset's nodes from its own operating point, and vint holds at the
  tap plus the buffer's 2 mV offset from the first nanosecond.
- **At ss the transistors' response to the preset had not settled by the step of N at edge 100,** so the
  comparison failed and the whole loop bench at ss gave no figure. A model run before the settling run now places
  the step.
- **The frequency step made the settling run about 115 cycles longer,** since the lock test must hold again after
  the step. At tt the loop bench went from about 1,360 to 2,900 CPU s on a loaded machine, which breaks the CI
  budget. Not fixed yet.
- **The supply meters stopped the cycles run at ss and ff.** For power by block, the cycles run took a copy of the
  core with a 0 V source in each block's supply, with those supply nodes in its `.ic` card in place of vdd (under KLU
  an `.ic` needs a matrix entry at its node, and vdd then joins only sources). It ran at tt, but the clean-clone run
  of commit 4505dfd stopped on a timestep too small in the PFD and pump, at 10.7 ps at ff and 7.8 ns at ss. The same
  ff deck with the plain core runs. The meters now stay at tt, where the power row is judged, and the ss and ff
  decks are the plain ones again.

## Simulation cost

- **One whole sign-off run spent 400 to 600 CPU minutes,** past what CI can run on two cores in its 120 minutes.
  Each of the ten seeds of the PFD-pump bench swept 61 errors at three levels, the settling run always ran 300
  cycles, the band was found by running all 16 bands, and the divider was run a second time to place the reference.
  Seeds now bracket the nominal zero and step 1 ps around their own estimate (about 40 CPU s a seed against 200),
  the settling run stops 16 cycles after its lock test first holds, the band is found by bisection and the divider
  runs once.
- **The swap step with the transistor ring would have taken about five hours** for its 300 cycles at the 2 ps step.
  Every swap step now runs 150 cycles, as `make lock-full` does.
- **The ring and hold benches spent 135 to 250 CPU s a point and over 700 s at tt.** Every band deck found its own
  operating point by gmin stepping after 500 failed direct Newton steps, which took a fifth to a third of its CPU.
  Its five rings also stepped on one time grid, so the slow rings took the fast rings' time points. Each end now
  runs one operating point of band 0, and its node voltages start every band deck as a .nodeset. Each band runs as
  a deck of the three slow rings and a deck of the two fast ones, and the hold bench sweeps a point once where two
  ends are the same point. Frequencies moved by at most 0.06% and the hold margins by 0.1 mV.
- **The ring and hold benches still spent 145 to 198 CPU s a point and 331 to 726 s** in the clean-clone run of
  commit 9a26e88. Every band ran five rings, and the hold bench ran whole curves of every band at each end, while
  the rows read only 0.2 and 0.5 V and the segments that the targets fall in. Bands 1 to 14 now run the window ends
  as one deck of two rings, and bands 0 and 15 keep their whole curves for the gain figures. The hold bench runs
  every band at 0.35 V, then only the neighbouring points of the two bands that bracket each target and of the
  chosen band at the other end. In `signoff sim` the ring bench took 63 to 91 CPU s a point and the hold bench
  131, 241 and 210 s at ss, tt and ff, with range and overlap within 0.07% and the margins within 0.3 mV.
- **Deck grouping moves a ring frequency by up to 0.1% at the 3 ps step.** At ss and 105 C, band 0 at 0.2 V reads
  3.8483 GHz beside the 0.275 and 0.35 V rings, 3.8497 GHz beside the 0.5 V ring and 3.8504 GHz at a 1 ps step, and
  the ss overlap moved from 75.98 to 75.88%. Bands 0 and 15 keep their slow and fast decks, so the range figures
  and that overlap stay as before.
- **A lone ring stopped on a tiny step** at ff, 0.665 V and -40 C (band 5 at 0.35 V, trouble at the bias core's
  node `vn`). The same deck passed at a 2.5 or 2 ps largest step, with reltol 5e-4 or with rshunt 1e11, so a ring
  deck that stops this way reruns once at 2 ps.
- **The band frequencies are measured before the ring has fully settled.** The window runs from 0.3 ns to about
  1.4 ns after the kick. A 5 ns run of band 0 at ss and 105 C settles 0.3% lower, and starting the window 50 ps
  later moves frequencies by up to 0.19%. Not changed, since a longer run would cost the CPU that the budget lacks.
- **Cutting the PFD-pump lead-ins saved 11%, not the hoped-for half.** A counted cycle costs 700 to 800 Newton
  iterations at its edges, and an idle lead-in runs at the 100 ps step, so the lead-in was a quarter of a seeded
  run's CPU.
- **A charge tolerance of 1e-16 cut the settling run's CPU by a quarter** at tt and ss with its phase errors within
  0.4 ps, but stopped on a tiny step at ff and moved the seeded PFD-pump zeros by up to 0.44 ps at tt. 1e-15 stopped
  at tt. Every deck keeps 1e-17. A 15 ps largest step in the settling run saved 9% and 20 ps stopped at the first
  reference edge, so it keeps 10 ps, and a 3 ps step in the transistor cycles saved 4%, so they keep 2 ps.
- **The PFD-pump bench came down to only 0.87 of its CPU at equal load.** Its nominal sweep, over half of it, cannot
  change its time steps without moving its figures, because each cycle's charge carries a few aC of integration
  error that changes with the step pattern. Letting fb fall with the reference saved 8% of a cycle's time points
  but moved slope_error_pct at tt from 6.89 to 6.27% and seeded zeros by up to 0.22 ps. trtol=14 or reltol=2e-3 cut
  a cycle's time points by a quarter, and trtol=14 moved seed 2's zeros by up to 0.36 ps. A 200 ps largest step,
  40 ps source edges and B-source stimuli without breakpoints each stopped on a tiny step at tt. None is used.
  Each seed now searches in one paused run (14 cycles against 21 in two runs), and force_up follows the nominal
  sweep in its run.
- **Corners added by alter got no breakpoint.** ngspice sets a PWL source's next breakpoint only when a time point
  lands on one of its corners, so the first paused seeded run stepped into an fb edge and stopped on a tiny step.
  Every cycle now has a flat corner just after its pause, and each alter keeps it.
- **The ten transistor cycles cost 650 to 830 CPU s a point.** Device evaluation took 91% of the run at 4.1 Newton
  iterations a step, the truncation error rejected 15% of the steps at the ring's edges, and the run went on 2 ns
  past the last reference edge. The cycles now run with KLU, trtol=14 and chgtol=3e-17 and stop 0.1 ns after the
  last edge, which brings the iterations to 73% and the rejected steps to 1.3%. The errors moved by at most 0.9 ps
  at tt and 1.4 ps at ff, and the ring in the core by 0.01%. A 3 ps step on top moved the errors by up to 2.9 ps and
  left one cycle unjudged, so the step stays 2 ps.
- **The ring's band nodes start at 0 V and slow the ring through the transistor cycles.** The ring pumps them to
  about 0.2 V by 8 ns, still rising, so its period grows by 0.13% between 2 and 7 ns. The counters are still
  released at 4 ns, because an earlier window reads the ring up to 0.07% faster. Starting those nodes at their
  running level would save about 3 ns of the run. Not done yet.
- **A largest step above 10 ps stops the settling run at fb's first edge.** At 25, 50 and 100 ps a step that spans
  the PFD's switching fails Newton, and every retry fails as well, down to the smallest step. A 2 kOhm output or a
  Norton form of the behavioural edge, rshunt, itl4, KLU, vntol, gmin and maxord=1 changed nothing, and a softer
  edge only moved the stop to fb's second edge. A source that holds the step down around the edges ran 24 cycles at
  100 ps but saved only 9% of the Newton iterations and moved the errors by 0.38 ps, because the quiet parts of a
  cycle take only about a third of them. At 50 ps it stopped at cycle 42. The step stays 10 ps.
- **trtol=14 saved 18% of the settling run's iterations** but moved its phase errors by 0.8 ps within 24 cycles, so
  it is not used.
- **The seeded spur is still falling after 48 cycles.** It follows the loop's slow tail (about 24 cycles for
  R times C1). At tt it reads -79.1 dBc after 40 cycles and -82.4 dBc after 48, so the row's figure errs high and
  the run keeps 48 cycles.
- **The seeded run started from the nominal run's end state gave a spur 2.4 dB lower** (-84.9 dBc at tt and
  -76.9 dBc at ss, against -82.4 and -74.5 dBc from its 40-cycle state run). The state run is kept.

## Model

- **The loop bench's own fit chose a different band from the full fit at tt.** Band 1 measures 4.643 GHz at the
  0.35 V tap and band 0 4.897 GHz, and the full fit, 0.4% low at the tap, put band 0 nearer 4.75 GHz. The nearest
  band depends on fit error when the target falls between two bands, so the loop bench takes the slowest band that
  reaches the target, as the logic's search does (bands 0, 0 and 2 at tt, ss and ff).
- **The PFD-pump table moved by up to 0.86% at ff** once it started from the pump run's clocked state. The older
  start from the unclocked bias state still carried the kick's ringing. From the new start, 12 warm-up cycles in
  place of 2 move no charge by more than 0.05%. The lowest bandwidth at ff went from 8.696 to 8.669 MHz.
- **The fit of the ring through three control levels missed by 2.1% between them.** A quadratic in vctrl through
  0.15, 0.35 and 0.55 V cannot follow the converter's bend. Five levels and cubic terms bring the largest fitted
  error to 0.9 to 1.4%.
- **One temperature factor for the whole period misfit by 1.4%,** because the band capacitors and the stages' own
  delay move differently with temperature. The band part has temperature terms of its own.
- **The ring fit failed at ss in band 15.** A 1 ns hold held only one edge of a 620 ps period. Each hold is now
  sized from band 0's measured period.
- **Icarus 13 could not bind a string-typed parameter to a parent's parameter.** `PARAMS` is declared untyped.
- **The unreachable case drove the model's vctrl to 1.48 V,** since nothing limited the filter. vctrl is held inside
  the rails, as the pump has no headroom beyond them.

- **The bandwidth trimmed hot came out high when cold.** The force_up chord from the lock tap reached into the bend
  of the tuning curve when hot, so the count step fell 15 to 35% while the loop gain fell 10 to 31%, and the trim
  landed at codes 23 to 25 at ss (17.4 MHz at -40 C). The bigger cause is that the ring's gain at a held band moves
  by up to 31% over temperature (ss, N = 19), so any trim that follows the local gain roughly squares that drift
  across the two ends. The step is now taken from the 0.275 V tap at code 8 for every N, where the ring's gain moves
  less with temperature, and the target is 18 counts per unit of P. The model bench gives 8.05 to 11.93 MHz over
  the corners, with 0.05 MHz to spare at ss. A pump current that rises about 10% from -40 to 105 C would cut the
  worst drift to about 17% and is the sturdier fix.
- **The PFD-pump gain near zero is steeper than the pump current** by 1.09 (ff) to 1.15 (ss). The chip cannot
  measure this, and the target absorbs the mean. The 3% or so left over is part of the spread above.
- **A code-24 chord from the 0.2 V tap held the bandwidth best (8.25 to 11.7 MHz), but it moved the trim up to 17
  codes on the fin law.** The model's pump laws (2.6 to 3.0% a step at code 16) then put the trim two codes off in
  10 to 14 logic-bench cases, so the chord is taken at code 8, close to where the trim lands.
- **`pll_trim` scanned the codes with a linear law,** gain(k) = (k + 17)/33 of gain(16), while the pump's
  fin-switched mirror gives 30/(46 - k). At code 28 the trimmed gain came out 1.15 of target in the logic bench's
  slow-ring case. The scan now uses the pump's own law.
- **The bias found no operating point at -40 C at ss and ff** with its clock stopped and no shunt, and five copies in
  one deck failed at ff. The fit takes one operating point per temperature of the unclocked copy with `rshunt`, and
  every deck starts from it. The ring and hold benches' decks failed the same way at ss and -40 C in a whole run and
  now carry `rshunt` too.
- **The fit stopped at ff with R and C at +20%.** The operating point of the 0.425 V tap, from the code-2 bias
  state as `.nodeset`, failed gmin and source stepping. Each tap now settles in a transient from that state held
  as `.ic`. A first run of 150 ns left the 0.5 V tap at ss still moving by 0.25 mV, which the settling check
  caught, so the run is 1 us with a 2 ns step.
- **The jitter estimate's ring deck found no operating point at ss and -40 C,** the bias with its clock stopped
  failing every stepping method. The ring and bias noise decks now carry `rshunt` and start the bias from the
  unclocked copy's state as `.nodeset`. The estimate at ss did not move (3.678 ps).
- **The held bandwidth leaves 8 to 12 MHz at tt and in the ss crossing (6.14 to 14.30 MHz there).** The ring's
  Kvco/f moves by 1.18 to 1.54 times over the four ends of temperature and supply, and a trim set at one end
  carries that change to the other. Open: the ring's gain must move less with supply and temperature.
- **The gain calibration runs out of codes at the supply ends.** At ss, -40 C and 0.735 V (N = 14 to 16) and at ff
  with R and C at +20%, 105 C and 0.735 V (N = 17), the code falls below 0 and the logic fails calibration. Open
  (finding G1).
- **The band check fails at ff, 105 C and 0.665 V for N = 12** in the fitted model, band 15 reaching only 2.92 GHz
  at the 0.2 V tap. A scratch ring run there gives 2.898 GHz, 3.4% under 3 GHz against the guard's 3.1%, so the
  transistor ring passes by 0.3% and the model, 0.8% fast at that point, fails. Open: the ring bench judges
  range_low at 0.735 V alone, and the fit's other-temperature runs need more levels.
- **The model started at the fitted lock voltage would miss the ten transistor cycles by its frequency alone.** At
  tt the core's ring runs 0.40% faster at 0.330 V than the fitted ring, which moves fb by about 16 ps a cycle against
  errors of 40 ps. The model now starts where its ring runs at the core's measured frequency (0.333 V at tt).
- **The ten transistor cycles ran with the pump reference still settling, so the model missed them at ss (50.0%
  against 20).** The core's bias is clocked by ref, and the cycles started it from the unclocked state of
  `bias_at_dc`, some 60 mV off the running state on the switched capacitor's node. In scratch reruns with iref
  probed, iref went from 266 mV at the first cycle to 297 mV at the fifth at tt and from 268 to 287 mV over the
  first six at ss, and the core's pump put 0.62 to 0.86 of the fitted PFD-pump table's charge into the filter over
  the first cycles. Fix: the cycles start the bias, pump, preset, comparators and filter from their clocked state
  at the lock voltage (`clocked_state` under `xcore.`), with the ring's converter at its operating point.
- **The clocked start alone still starved the pump reference, because ref was silent until fb's first edge.** With
  no bias clock for about 10 ns the switched capacitor delivered no charge, and iref fell from 289.7 mV in the
  state to 280.1 mV at tt before the pump came on (from 286.1 to 279.0 mV at ss), recovering over the ten cycles.
  The figure read 13.0% at tt (scratch run) and 42.7% at ss (`signoff sim` at commit ee7c94f). Fix: ref carries
  the state's bias clock (edges at 1.5 and 5.5 ns) until the first look for fb, whose first edge then clears the
  PFD, so no separate clearing edge is needed. iref now stays within 4 mV of the state at every corner (286.9 to
  289.2 mV at tt, 283.7 to 285.2 mV at ss), and the figure reads 10.8% at tt and 2.8% at ff.
- **The ten transistor cycles still miss the model at ss (41.2% against 20) with the pump reference settled.** The
  model corrects harder while fb is late, 13 to 15 ps a cycle against 11 to 12 ps in the transistors, and the gap
  of about 20 ps then holds while fb is early. The core's pump now puts 0.94 to 0.82 of the model's PFD-pump table
  into the filter over the late cycles, falling with the error. The table is taken at 0.35 V, and a scratch rerun
  of the table's deck at the ss lock voltage (0.399 V) gave 3 to 6% less UP charge and 4 to 9% more DN charge
  between 25 and 50 ps. That accounts for part of the gap only. Open: the rest lies between the pump's charge and
  the fb edge (the core ring's gain at 0.40 V, 105 C and 0.665 V against the fit is the next suspect).
- **The fit's tap runs ended before the 0.5 V tap settled at ss with R and C at -20%** (`make crossings` at commit
  3d3d479). The tap settles on a tail of about 0.9 us and moved 0.101 mV over the last third of the 1 us run, against
  the fit's own 0.1 mV check, so the model bench stopped there. The runs are now 3 us with the check unchanged, and
  the tt figures did not move (commit 6b8b2d3).

## Logic

- **Lock read high for one cycle after a restart.** The lock detector's registered output cleared a cycle after the
  loop opened. Lock is now the registered state and the closed-loop state together. The bench assertion "lock
  outside the closed loop" found it.
- **The logic bench cost 141 CPU s to build,** because Verilator specialises the model for every parameter-file
  name in the source. One build reads `case.params`, each case copies its set into its own folder, and the C++ is
  compiled at -O0. The bench now takes about 28 CPU s.
- **Verilator 5.046 stops with an internal error on `int'(trim)` inside a task,** so the value is assigned to an
  int first. **Icarus 13 reports false unknowns from `assert (!$isunknown(...))`,** so the reset test uses a plain
  `if`.

- **The bench's trim check failed at code 0 although the code was right.** It compared the 5-bit unsigned `trim`
  with `expected - 1`, so at an expected code of 0 the comparison ran unsigned and -1 became large. No case had
  landed at code 0 before the saturation cases. The code is now assigned to an int before the comparison.
- **Icarus 13 does not take unpacked array parameters,** so the ring-start bench (`model/start_tb.sv`) counts its
  windows through a task called once for each.
