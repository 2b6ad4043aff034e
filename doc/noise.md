# Jitter estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so we estimate the PLL's random
jitter from simulated sensitivities and device noise. Every jitter and phase noise figure in this note is such an
estimate, made on the schematic. None of them is the jitter of a noiseless run.

`bench/noise.py` holds the estimate. Its entry `estimate(point, loop)` takes a corner and the loop's parameters
(`icp_a`, `r_ohm`, `c1_f`, `c2_f`, `kvco_hz_per_v`, `n`, `fref_hz`, `band`, `vctrl_v`). It returns the rms jitter
from 10 kHz to 125 MHz, the share of each source and the output phase noise by source, and it writes the curves
to `phase_noise.dat` in the corner's folder. `sources` runs the simulations and `combine` applies them to a loop,
so one set of runs can serve several loops (for example before and after trim).

## Method

The ring follows the impulse sensitivity function (ISF) method of "A General Theory of Phase Noise in Electrical
Oscillators" (Hajimiri and Lee, IEEE Journal of Solid-State Circuits, 1998), in particular its sections on the
ISF and on the upconversion of 1/f noise.

- **ISF.** The ring runs in its band at the lock voltage, loaded by the output buffer and the prescaler as in the
  loop bench. A short free run gives the period and one clean cycle. One transient then puts 20 kicks of 0.3 fC
  (2 ps wide) into r1, spaced 3 1/20 periods apart, so that they step once through the cycle. The phase step of
  each kick comes from a line fitted to the r2 edges on both sides of it, with a step between them. The result is
  the phase advance per injected charge (rad/C), which is the ISF divided by the node's charge swing.
- **Stage noise.** At the phase of each kick, r1, r2, r3, both starving lines (vbpr, vbnr) and vbn are held at
  their values in the running cycle, and `.noise` with the sparse solver gives the noise current of every device
  into r1. White noise enters as the cycle mean of the squared ISF times the noise density. Flicker noise enters as
  the squared cycle mean of the ISF times the noise amplitude, device by device, so that a pull-up and a
  pull-down that conduct in opposite halves of the cycle do not cancel. The three stages carry equal loads, so
  the ring's figure is three times that of stage 1.
- **Converter and bias noise.** The starving lines move every stage together, so their noise is frequency noise
  through Kvco. `.noise` refers the noise of vbpr and of vbnr to vctrl. Each line is taken to carry half of the
  control gain, and their correlation comes from the noise of their difference.
- **Pump.** `.noise` of the pump with UP and DN both on and its output held at the lock voltage gives its output
  current noise. In lock both are on only for the narrowest pulse of the PFD, which a short run of the PFD-pump
  fixture measures with ref and fb together. That run starts its edges at 21 ns, because the pulse is set by the
  PFD and does not wait for the pump current to settle. The white part is scaled by that duty and the flicker part
  by its square.
- **Filter resistor.** 4kTR at the corner's temperature, in series with R.
- **Loop.** Type II, third order, with the PFD's half-period sampling delay in the open loop. The ring's own phase
  noise is high-passed, and the pump and resistor noise are low-passed to the output. The integral is exact for
  a power law between grid points.

Held ring nodes give the operating point more than one solution. Gmin stepping reached false ones with tens of
amperes through a stage, so the stage decks use source stepping, with vbn as a source at its value in the run in
place of the bias cell, and start each free node of the ring at its value in the run. The bias-line deck needs the
bias cell, where source stepping fails at ff, so it keeps gmin stepping. Every held deck fails on a held source
that carries more than 20 mA.

`.noise` factors its complex matrix in the pivot order that the operating point before it left, and ngspice reorders
only on a zero pivot. In the model bench at ss (the clean-clone run of commit f13e2b4) that order gave the devices
on b1 in one stage deck a noise current into r1 of about 17 uA/rtHz, two million times that of the decks beside it,
and the ring a share of 9.6e5 ps. Every noise deck therefore sets `pivrel=0.1`. We reran the stage decks of that run
at ss and tt with r1 moved by up to 2 mV either way, 540 decks in all. The default pivots gave two such decks and
`pivrel=0.1` none, and every other deck's noise agreed to a part in ten million. Two checks stop a figure of that
kind:

- The white noise current into r1 of each stage deck must stay under four times the shot noise (2qI) of all the
  current that the deck's sources carry. Sound decks give 0.04 to 0.09 of it.
- The output phase must integrate to less than a radian rms, since the phase model is linear.

Not included: the divider, the PFD's own delay noise, the output buffer, the reference and the supply. The kit's
model cards carry no noise parameters, so the device noise is the BSIM-CMG default, and the flicker figures in
particular are only as good as those defaults.

The estimate runs the free and kicked transients of the ring, 20 small noise decks for the stage, one deck of three
analyses for the bias lines, one for the pump and one short PFD run. In the model bench it cost 107 to 112 CPU
seconds at ss and 130 at tt on a loaded machine, against 145 to 160 with 30 kicks and the PFD run from 161 ns. With
20 kicks in place of 30 the total moved by -0.35% at ss and -0.49% at tt, and the PFD run from 21 ns gave the
narrowest pulse within 0.1% of the run from 161 ns for a quarter of its CPU.

## Results

The runs used `python3 bench/noise.py CORNER FOLDER` on the schematic netlists. It finds the band and the lock
voltage at N = 19 as the loop bench does (bisection at the 0.35 V tap, then a cubic fit over five control points)
and takes Kvco from the fit at the lock voltage. The loop is the plan's (Icp 15 uA, R 8.6 kOhm, C1 11 pF,
C2 0.44 pF) with R and C at the corner's spread. The trimmed columns bring Icp R Kvco/f to the plan's centre
(15 uA, 8.6 kOhm, 1.25 /V), as the gain calibration would, and scale the pump's noise with its current.

Before scaling (the first cut's `vco`, as at commit c2ce1c6):

| Corner | Band, lock | Kvco/f | Bandwidth | Ring (white, flicker, bias lines) | R | Pump | Total | Trimmed total, ring | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1, 0.365 V | 1.30 /V | 10.3 MHz | 10.42 (2.13, 0.20, 10.20) ps | 1.26 ps | 0.26 ps | 10.50 ps | 10.77, 10.69 ps | 93 s |
| ss | 0, 0.405 V | 0.85 /V | 7.9 MHz | 9.56 (2.69, 0.27, 9.17) ps | 1.13 ps | 0.26 ps | 9.63 ps | 8.57, 8.50 ps | 66 s |
| ff | 3, 0.351 V | 1.50 /V | 9.8 MHz | 12.17 (1.91, 0.17, 12.01) ps | 1.20 ps | 0.24 ps | 12.23 ps | 11.92, 11.86 ps | 94 s |

After scaling (the `vco` of commit 1ad49b7, estimate code of commit d0c2017):

| Corner | Band, lock | Kvco/f | Bandwidth | Ring (white, flicker, bias lines) | R | Pump | Total | Trimmed total, ring | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1, 0.370 V | 1.31 /V | 10.4 MHz | 2.56 (1.61, 0.15, 1.98) ps | 1.27 ps | 0.26 ps | 2.87 ps | 2.94, 2.62 ps | 88 s |
| ss | 0, 0.402 V | 0.88 /V | 8.1 MHz | 2.78 (1.99, 0.19, 1.93) ps | 1.15 ps | 0.27 ps | 3.02 ps | 2.80, 2.58 ps | 83 s |
| ff | 3, 0.359 V | 1.52 /V | 10.0 MHz | 2.54 (1.42, 0.12, 2.11) ps | 1.21 ps | 0.24 ps | 2.82 ps | 2.78, 2.50 ps | 79 s |

The worst total is 3.02 ps at ss with the plan's loop and 2.94 ps at tt after trim, against the specification's
5 ps. The ring's share is 2.50 to 2.78 ps, at or a little over its 2.5 ps allocation.

With the switched-capacitor pump reference merged (the bias copy whose capacitor is the resistor that it averages
to stands in for it in `.noise`), the ring and resistor shares are unchanged but the pump's output noise peaks near
30 MHz, at 80 pA/rtHz against a floor of 3 pA/rtHz. Whether the peak belongs to the reference or to that copy is not
found yet.

Runs at commit 5294c18, after the merge of the switched-capacitor pump reference:

| Corner | Bandwidth | Ring | R | Pump | Total | Trimmed total, pump | CPU |
|---|---|---|---|---|---|---|---|
| tt | 10.4 MHz | 2.56 ps | 1.27 ps | 1.70 ps | 3.33 ps | 3.36, 1.65 ps | 126 s |
| ss | 8.1 MHz | 2.79 ps | 1.15 ps | 1.71 ps | 3.47 ps | 3.36, 1.85 ps | 111 s |
| ff | 10.0 MHz | 2.55 ps | 1.21 ps | 1.00 ps | 3.00 ps | 2.96, 1.02 ps | 128 s |

The worst total is 3.47 ps at ss, still inside the specification's 5 ps, but the pump's share is over its 1.0 ps
allocation at tt and ss, and the sum of squares with the divider and PFD allowance is about 3.6 ps at ss against
the budget's 3.3 ps. A later run at tt on commit 9049afb, after a second merge of the pump reference, gave 3.20 ps
(ring 2.53, R 1.27, pump 1.49 ps) in 178 CPU seconds.

With the pump reference's amplifier compensated (Rz and Cz from its output to ground) the 30 MHz peak is gone, and
the pump's share is at about 0.4 ps, inside its 1.0 ps allocation. The runs below also hold the bias cell resized
for matching. The ring's share is still at or a little over its 2.5 ps allocation, where the bias's noise on the
converter's fixed current (ring_bias_ps, about 2.0 ps) is the largest part.

Runs of `bench/noise.py` at commit 6e9be7a (ss, ff) and at tt with the bias's C1 at 0.1 pF (the commit after it):

| Corner | Bandwidth | Ring | R | Pump | Total | Trimmed total, pump | CPU |
|---|---|---|---|---|---|---|---|
| tt | 11.1 MHz | 2.60 ps | 1.31 ps | 0.44 ps | 2.94 ps | 3.09, 0.42 ps | 62 s |
| ss | 8.2 MHz | 2.77 ps | 1.16 ps | 0.36 ps | 3.03 ps | 2.82, 0.37 ps | 64 s |
| ff | 10.2 MHz | 2.51 ps | 1.22 ps | 0.32 ps | 2.81 ps | 2.79, 0.32 ps | 71 s |

`doc/phase_noise.png` shows the output phase noise by source at tt, from the `phase_noise.dat` of that tt run.

## Ring scaling

In the first cut the V-I converter, not the ring's stages, set the jitter. The converter's current is copied six
times into every stage, so its white noise and the bias cell's noise on vbn reach all three stages together as
frequency noise, and Kvco is about 6 GHz/V. The stages' own noise gave about 2 ps.

We changed the ring as follows:

- The converter (V-I branches, fixed current, subtraction path and mirrors) is 13 times the first cut, with the
  degeneration resistors at 1/13 (1.23 kOhm).
- The stages, dummy buffers and band switches are twice the first cut, and the starving devices are 144 fins
  against 156 in the diodes, so each stage carries 12/13 of the converter's current, twice its first-cut value.
- The band cells are 1.9 times the first cut, not twice. The 0.15 fF wire on each switch node did not scale, and
  with twice the cells the steps grew by about 0.4 points at ss.
- The gates of the fixed current copies take vbn through 10 kOhm and 32 pF (0.5 MHz). Scaling alone left 7.9 ps
  at tt from the bias cell's noise on vbn, which does not fall as the converter grows. The filter later became
  2.56 MOhm and 2 pF (31 kHz) for the cold start, with the same R C^2, which sets Rvbn's own noise above the corner.

Every ratio of current to capacitance is kept, so the tuning curves stay as they were. The `vco` cell draws
1.89 mW at tt and 4.75 GHz (0.41 mW before), inside the plan's 2.0 mW ring allocation.

The scaled ring was rerun on its benches at commit 1ad49b7 (`signoff sim signoff/pll.toml BENCH --corner C`):

| Bench | Corner | Figures | CPU |
|---|---|---|---|
| `ring` | ss, -40 C | cover 1.595 to 5.272 GHz, overlap 80.5%, Kvco/f 1.42 /V | 180 s |
| `ring` | ss, 105 C | cover 1.722 to 5.075 GHz, overlap 75.9%, Kvco/f 1.05 /V | 134 s |
| `ring` | ss, 2x wire | cover to 5.191 GHz (-40 C) and 4.999 GHz (105 C), overlap 76.9% or more | 327 s |
| `hold` | ss | margin 97.9 mV, supply margin 102.3 mV | 214 s |
| `div` | ss | speed ratio 6.17, ring top 5.19 GHz, divider top 32.0 GHz | 213 s |
| `loop` | tt | locked, spur -94.1 dBc, power 2.15 mW (0.67 mW before) | 1,076 s |
| `ring` | ff, both ends and 2x wire, after the merge (commit 5294c18) | cover 2.649 to 6.371 GHz (-40 C) and 2.787 to 6.212 GHz (105 C), overlap 89.98% or more | 637 s |

The largest band step at ss is 8.4% at -40 C and 7.7% at 105 C, against 8.2% and 7.9% for the first cut in runs of
its top bands. Both miss the plan's 7%, as the first cut did. The slowest band at ff and 105 C starts at
2.787 GHz (2.776 GHz before).

The ring's share stays near 2.5 ps. What remains is mostly the white noise of the fixed current copies and the
mirrors, which falls only with more current. With the first-cut pump reference the pump's share was far under its
1.0 ps allocation, so with the plan's 1.0 ps for the divider and PFD the sum of squares stayed under the 3.3 ps of
the budget. The switched-capacitor reference changes that (see Results).

Note that vbnf settles with a 0.32 us time constant after the bias starts, about 1.7 us to 0.5%. The sequencer's
bias wait must cover that before the band search counts, which adds about 1.5 us to a cold start.

## Use

`make noise-plot` runs the estimate at tt into `build/noise/tt` and draws `doc/phase_noise.png` from its
`phase_noise.dat`. The model bench calls `estimate` with its own fitted loop, at the N of least bandwidth at the
corner's temperature, and prints the total as `jitter_ps`. A failed estimate leaves `jitter_ps` unprinted, so the
jitter row fails as not measured.

The model bench at commit 66191d5 (`signoff sim signoff/pll.toml model --corner C`) gave these estimates, on the
schematic:

| Corner | N, band, trim | Bandwidth | Ring | R | Pump | Total | CPU |
|---|---|---|---|---|---|---|---|
| ss | 15, 2, 16 | 11.61 MHz | 2.87 ps | 1.32 ps | 1.52 ps | 3.51 ps | 107 to 112 s |
| tt | 15, 5, 14 | 11.36 MHz | 2.64 ps | 1.33 ps | 1.48 ps | 3.31 ps | 130 s |
