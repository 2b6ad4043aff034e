# Fabric clock PLL on ASAP7: datasheet

The PLL multiplies a 250 MHz reference by N = 12 to 19 and gives the fabric clock of a switch ASIC's network-on-chip,
3.0 to 4.75 GHz in 250 MHz steps, into a 50 fF load. It is an integer-N charge-pump loop on the ASAP7 FinFET kit: a
sequential PFD whose reset pulses are cancelled on UP and DN, a source-switched pump with a 5-bit current trim, a
second-order passive filter, a three-stage current-starved ring with 16 bands, a TSPC 4/5 prescaler with program and
swallow counters, and a constant-gm bias that also gives the preset taps and the window thresholds. The logic in
`rtl/` starts the loop, searches the band, trims the pump for bandwidth and watches lock and the control window.

The design is pre-layout. Every figure below is a schematic figure on the kit's predictive models, or a model figure
where the table says so, and the noise figures are estimates from simulated sensitivities and device noise. The
tables of rows, power, jitter and wire load come from @RUN@, through `doc/datasheet.py`.

## Operating range

| Parameter | Range |
|---|---|
| Reference | 250 MHz, CMOS levels |
| Divide ratio N | 12 to 19 (N = 4P + S, P = 3 or 4, S = 0 to 3) |
| Output | 3.0 to 4.75 GHz into 50 fF |
| Supply | 0.665 to 0.735 V (0.7 V +-5%) |
| Junction temperature | -40 to 105 C |
| Passives | resistors and capacitors +-20% with the corner |
| Corners judged in CI | tt 25 C 0.7 V; ss 105 C 0.665 V, R and C +20%; ff -40 C 0.735 V, R and C -20% |

## Ports

Digital pins swing 0 to vdd and are active high unless the name ends in `b` or `_n`.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 0.7 V +-5% |
| ref | in | 250 MHz reference |
| clk_out | out | N times ref, into 50 fF |
| band3..band0 | in | ring band, 0 fastest and 15 slowest |
| trim4..trim0 | in | pump current, code 16 gives 15 uA, 0.43 to 2.15 times that over the codes |
| cp_en | in | pump enable |
| force_up | in | holds UP on and DN off for the gain calibration |
| preset_en, sel2..sel0 | in | holds vint at the tap that sel picks: 0.200, 0.275, 0.350, 0.425 or 0.500 V |
| vctrl_en | in | joins the tap buffer to vctrl at start-up |
| rst_n | in | holds the counters in reset with fb low |
| bias_fast | in | bypasses the ring's bias filter during the BIAS wait |
| p2..p0, s1..s0 | in | divide ratio |
| below, above | out | vint below 0.2 V or above 0.5 V |
| pcnt3..pcnt0 | out | Gray count of the prescaler output, for the logic's frequency counts |
| vctrl, vint | test | filter nodes, left open in use |

## Performance

These are the specification's binding rows, each at its worst point over the corners and the points that the row
names (temperature ends, supply ends). The status is the run's own verdict, and an open row stands in
`signoff/pending` with its reason.

@BINDING_ROWS@

The project's own rows and the stretch rows:

@OTHER_ROWS@

## Power by block

The cycles run of the `loop` bench at tt reads the supply of each block through its own 0 V source, over the last
five of its ten locked reference cycles at N = 19 (4.75 GHz). The output buffer drives the 50 fF load, and the
logic is outside the core.

@POWER@

## Jitter by source

The `model` bench estimates the jitter from 10 kHz to 125 MHz at the N of least bandwidth at each corner, with the
pump trimmed by the logic (figures in ps rms). The ring's share is split into its devices' white noise, their flicker
noise and the bias's noise on the ring's fixed current. `doc/noise.md` gives the method. The divider and the PFD are
not in the estimate.

@JITTER@

## Wire load

No analog block is drawn on ASAP7, so the sensitivity to wiring stands in for the layout step. Every local net of
the cells carries 0.15 fF in the corners, and the ring and PFD-pump benches run again with 0.3 fF on every such net.
The table gives each of their rows at both loads at every point of the run and the change.

@WIRE_LOAD@

@DOUBLED_MISSES@ Doubling the wire load lowers the ring's top frequency by 1.0 to 1.5% and its bottom by about
0.1%, since the band capacitors outweigh the wiring in the slow bands, and moves the least overlap by about 1%
either way. In the PFD-pump it adds 0.4 to 1.8 ps of static error and 0.6 to 2.2 points of slope error, most at ss.
The rows nearest their limits at doubled load are range_high (5.011 GHz at ss and 105 C, against 4.75 GHz) and the
slope (14.3% at ss, against 25%).

## Crossings

`make crossings` runs the shortest bench of every block at the four crossings of the specification's ranges that
the CI corners never reach (commit 3d3d479, schematic; the README gives every figure). Every PFD-pump row is met
there at both wire loads, and the pump's current at the default code into 0.35 V (design value 15 uA, 14.92 uA at
tt) stays within -0.6% to +7.1% of its design value:

| Crossing | Pump current | Slope error | Static error | Ring cover, GHz |
|---|---|---|---|---|
| ss, -40 C, 0.665 V, R and C +20% | 15.51 uA | 10.47% | 11.44 ps | 1.586 to 5.258 |
| ff, 105 C, 0.665 V, R and C -20% | 14.99 uA | 7.64% | 15.03 ps | 2.880 to 6.139 |
| ss, 105 C, 0.665 V, R and C -20% | 16.01 uA | 15.22% | 15.34 ps | 2.481 to 5.731 |
| ff, -40 C, 0.735 V, R and C +20% | 14.91 uA | 6.26% | 11.50 ps | 1.952 to 5.179 |

The ring's low end lies nearest its limit at ff, 105 C and 0.665 V, which CI keeps as the project row
`range_low_hot_low_supply`.

## Plots

Tuning curves of the 16 bands at tt, from ring decks of the schematic at commit 4479c8c (`doc/plots.py`):

![tuning curves](tuning.png)

Lock from the preset band and control voltage at tt, from the settling run of the `loop` bench in @RUN@:

![lock transient](lock.png)

Output phase noise by source at tt, an estimate of `bench/noise.py` at commit 6e9be7a with the bias's C1 at 0.1 pF:

![phase noise by source](phase_noise.png)

The PFD's schematic, with the reset path and the cancelling XOR gates:

![PFD schematic](pfd_schematic.png)

`doc/datasheet.py` writes this file from `doc/datasheet.in.md` and the figures of the run named above, so changes go into those two.
