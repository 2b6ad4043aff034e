# Fabric clock PLL on ASAP7: datasheet

The PLL multiplies a 250 MHz reference by N = 12 to 19 and gives the fabric clock of a switch ASIC's network-on-chip,
3.0 to 4.75 GHz in 250 MHz steps, into a 50 fF load. It is an integer-N charge-pump loop on the ASAP7 FinFET kit: a
sequential PFD whose reset pulses are cancelled on UP and DN, a source-switched pump with a 5-bit current trim, a
second-order passive filter, a three-stage current-starved ring with 16 bands, a TSPC 4/5 prescaler with program and
swallow counters, and a constant-gm bias that also gives the preset taps and the window thresholds. The logic in
`rtl/` starts the loop, searches the band, trims the pump for bandwidth and watches lock and the control window.

The design is pre-layout. Every figure below is a schematic figure on the kit's predictive models, or a model figure
where the table says so, and the noise figures are estimates from simulated sensitivities and device noise. The
tables of rows, power, jitter and wire load come from the clean-clone `.ci/run` of commit a2ee050 (nothing else running on the machine), through `doc/datasheet.py`.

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

| Row | Limit | Worst | Where | Bench | Source | Status |
|---|---|---|---|---|---|---|
| range_low | at most 3 GHz | 2.781 GHz | ff temp=105 | ring | schematic | met |
| range_high | at least 4.75 GHz | 5.088 GHz | ss temp=105 | ring | schematic | met |
| band_overlap | at least 30 % | 75.7 % | ss temp=105 | ring | schematic | met |
| band_hold | at least 0 mV | 57.6 mV | ff | hold | schematic | met |
| ramp_lock | at most 0 | 0 | tt | model | model | met |
| ramp_window | at least 0 mV | 21.24 mV | ff | model | model | met |
| lock_typical | at least 1 | 1 | tt | loop | schematic | met |
| lock | at least 1 | 1 | tt | loop | schematic | met |
| ref_spur | at most -35 dBc | -74.76 dBc | ff | loop | schematic | met |
| power | at most 12.5 mW | 2.112 mW | tt | loop | schematic | met |
| model_phase_step | at most 20 % | 17.25 % | ss | loop | schematic | met |
| model_freq_step | at most 20 % | 2.83 % | ss | loop | schematic | met |
| static_phase_error | at most 60 ps | 15.7 ps | ss | pfdcp | schematic | met |
| pfdcp_monotonic | at least 1 | 1 | tt | pfdcp | schematic | met |
| pfdcp_slope | at most 25 % | 12.05 % | ss | pfdcp | schematic | met |
| bandwidth | at least 8 and at most 12 MHz | 12.03 MHz | ss | model | model | open |
| phase_margin | at least 55 deg | 56.41 deg | ff | model | model | met |
| jitter | at most 5 ps | 3.216 ps | tt | model | model | met |
| divider_speed | at least 1.1 | 6.169 | ss | div | schematic | met |
| bias_startup | at least 1 | 1 | tt | bias | schematic | met |
| window_trip | at most 25 mV | 8.349 mV | tt | win | schematic | met |
| logic_bench | at most 0 | 0 | tt | logic | RTL | met |
| logic_unreachable | at least 1 | 1 | tt | logic | RTL | met |
| logic_reset | at most 0 | 0 | tt | logic | RTL | met |
| logic_routing | at most 0 | not measured |  | flow | layout | open |
| logic_setup | at least 0 ns | not measured |  | flow | layout | open |
| logic_hold | at least 0 ns | not measured |  | flow | layout | open |

The project's own rows and the stretch rows:

| Row | Limit | Worst | Where | Bench | Source | Status |
|---|---|---|---|---|---|---|
| ref_spur_stretch | at most -45 dBc | -74.76 dBc | ff | loop | schematic | met (stretch) |
| cold_start | at most 5 us | 5.316 us | tt | model | model | missed (stretch) |
| force_up | at most 3 % | 0.4072 % | ss | pfdcp | schematic | met |
| band_hold_supply | at least 0 mV | 90.3 mV | ff | hold | schematic | met |
| icpr_drift | at most 5 % | 1.795 % | ff | pfdcp | schematic | met |
| calibration_step | at most 3 % | 0.3392 % | tt | cal | schematic | met |
| pump_reference_margin | at least 60 deg | 68.29 deg | ff | bias | schematic | met |
| reference_mismatch | at most 20 mV | 36.32 mV | tt | bias | schematic | open |
| window_trip_mismatch | at most 25 mV | 26.48 mV | tt | win | schematic | open |
| model_ring_comparison | at most 20 % | 40.63 % | ss | loop | schematic | open |
| bandwidth_held | at least 8 and at most 12 MHz | 14.48 MHz | ss | model | model | open |
| phase_margin_held | at least 55 deg | 55.12 deg | ff | model | model | met |
| ring_bias_start | at most 0.1 % | 0.04932 % | ss | start | schematic | met |
| range_low_hot_low_supply | at most 3 GHz | 2.88 GHz | ff temp=105 vdd=0.665 | ring | schematic | met |

## Power by block

The cycles run of the `loop` bench at tt reads the supply of each block through its own 0 V source, over the last
five of its ten locked reference cycles at N = 19 (4.75 GHz). The output buffer drives the 50 fF load, and the
logic is outside the core.

| Block | Power, mW | Share |
|---|---|---|
| bias | 0.0811 | 3.8% |
| pfd | 0.0030 | 0.1% |
| cp | 0.0137 | 0.6% |
| preset | 0.0123 | 0.6% |
| win | 0.0169 | 0.8% |
| vco | 1.8159 | 86.0% |
| obuf | 0.1484 | 7.0% |
| presc | 0.0119 | 0.6% |
| cnt | 0.0092 | 0.4% |
| core | 2.1124 | 100% |

## Jitter by source

The `model` bench estimates the jitter from 10 kHz to 125 MHz at the N of least bandwidth at each corner, with the
pump trimmed by the logic (figures in ps rms). The ring's share is split into its devices' white noise, their flicker
noise and the bias's noise on the ring's fixed current. `doc/noise.md` gives the method. The divider and the PFD are
not in the estimate.

| Corner | N | ring | pump | resistor | ring, white | ring, flicker | ring, bias | Total |
|---|---|---|---|---|---|---|---|---|
| tt | 19 | 2.85 | 0.45 | 1.42 | 1.77 | 0.16 | 2.23 | 3.22 |
| ss | 19 | 2.88 | 0.40 | 1.26 | 2.01 | 0.20 | 2.05 | 3.16 |
| ff | 12 | 2.76 | 0.35 | 1.25 | 1.60 | 0.14 | 2.25 | 3.05 |

## Wire load

No analog block is drawn on ASAP7, so the sensitivity to wiring stands in for the layout step. Every local net of
the cells carries 0.15 fF in the corners, and the ring and PFD-pump benches run again with 0.3 fF on every such net.
The table gives each of their rows at both loads at every point of the run and the change.

| Row | Where | 0.15 fF | 0.3 fF | Change | Change, % |
|---|---|---|---|---|---|
| range_low | tt temp=-40 | 2.063 GHz | 2.061 GHz | -0.00179 | -0.09 |
| range_low | tt temp=105 | 2.226 GHz | 2.224 GHz | -0.00218 | -0.10 |
| range_low | ss temp=-40 | 1.586 GHz | 1.585 GHz | -0.00126 | -0.08 |
| range_low | ss temp=105 | 1.732 GHz | 1.731 GHz | -0.00172 | -0.10 |
| range_low | ff temp=-40 | 2.615 GHz | 2.613 GHz | -0.00173 | -0.07 |
| range_low | ff temp=105 | 2.781 GHz | 2.779 GHz | -0.00248 | -0.09 |
| range_high | tt temp=-40 | 5.856 GHz | 5.783 GHz | -0.0732 | -1.25 |
| range_high | tt temp=105 | 5.705 GHz | 5.633 GHz | -0.0712 | -1.25 |
| range_high | ss temp=-40 | 5.258 GHz | 5.178 GHz | -0.08 | -1.52 |
| range_high | ss temp=105 | 5.088 GHz | 5.011 GHz | -0.0764 | -1.50 |
| range_high | ff temp=-40 | 6.33 GHz | 6.266 GHz | -0.0643 | -1.02 |
| range_high | ff temp=105 | 6.204 GHz | 6.144 GHz | -0.0598 | -0.96 |
| band_overlap | tt temp=-40 | 87.52 % | 87.98 % | +0.457 | +0.52 |
| band_overlap | tt temp=105 | 85.18 % | 85.09 % | -0.088 | -0.10 |
| band_overlap | ss temp=-40 | 80.7 % | 81.68 % | +0.98 | +1.21 |
| band_overlap | ss temp=105 | 75.7 % | 76.6 % | +0.903 | +1.19 |
| band_overlap | ff temp=-40 | 92.22 % | 91.56 % | -0.669 | -0.73 |
| band_overlap | ff temp=105 | 90.74 % | 90.01 % | -0.73 | -0.80 |
| static_phase_error | tt | 12.33 ps | 13.35 ps | +1.02 | +8.26 |
| static_phase_error | ss | 15.7 ps | 17.49 ps | +1.8 | +11.45 |
| static_phase_error | ff | 11.25 ps | 11.69 ps | +0.435 | +3.87 |
| pfdcp_monotonic | tt | 1  | 1  | +0 | +0.00 |
| pfdcp_monotonic | ss | 1  | 1  | +0 | +0.00 |
| pfdcp_monotonic | ff | 1  | 1  | +0 | +0.00 |
| pfdcp_slope | tt | 6.93 % | 7.487 % | +0.558 | +8.05 |
| pfdcp_slope | ss | 12.05 % | 14.26 % | +2.2 | +18.28 |
| pfdcp_slope | ff | 6.481 % | 8.328 % | +1.85 | +28.50 |

Every row is met at the doubled load. Doubling the wire load lowers the ring's top frequency by 1.0 to 1.5% and its bottom by about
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

Lock from the preset band and control voltage at tt, from the settling run of the `loop` bench in the clean-clone `.ci/run` of commit a2ee050 (nothing else running on the machine):

![lock transient](lock.png)

Output phase noise by source at tt, an estimate of `bench/noise.py` at commit 6e9be7a with the bias's C1 at 0.1 pF:

![phase noise by source](phase_noise.png)

The PFD's schematic, with the reset path and the cancelling XOR gates:

![PFD schematic](pfd_schematic.png)

`doc/datasheet.py` writes this file from `doc/datasheet.in.md` and the figures of the run named above, so changes go into those two.
