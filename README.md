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
                                         pcnt (Gray) --> logic (not built yet)
 constant-gm bias --> pump reference, ring V-I, comparator tails, preset taps and window thresholds
```

## Results

RESULTS

## Use

Two commands do all the set-up from a clean clone:

| Command | What it does |
|---|---|
| `make` | netlists the xschem cells and runs the closed loop at the typical corner (`loop` bench) |
| `make test` | unit tests of the project's own measurements, then `signoff run signoff/pll.toml`, then prints `signoff/pending` |

Other targets: `make lock-full` runs the whole loop on transistors at typical until it settles (about an hour of CPU
time), `make plots` redraws the plots in `doc/` (needs matplotlib), and `python3 bench/swaps.py build/swaps` repeats
the loop at typical with blocks swapped from behavioural to transistors one group at a time.

The project needs these tools, which come with the machine and which `.ci/run` checks for: ngspice 45 with OSDI,
xschem, the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. `signoff run` runs every bench at the
tt, ss and ff corners of the specification and holds each figure to its row. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which
`make test` prints.

PORTS

BLOCKS

LOCK

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells and the project's device symbols |
| `spice/` | `pll_core.spice`, the hand-written level above the cells |
| `bench/` | bench scripts and decks; `behavioural.spice` holds the stand-ins used only in benches |
| `signoff/` | the sign-off configuration, the locked limits copy and the pending list |
| `doc/` | design review, failure notes and plots |
| `tests/` | unit tests of the measurements; `cases/`, `fixtures/` and `faults/` are still empty |
