"""The loop at tt closed on behavioural blocks, then with blocks swapped for transistors one group at a time:
python3 bench/swaps.py FOLDER [STEP ...]. The last step, every block on transistors, is bench/lock_full.py."""

import sys
from pathlib import Path

import decks
import measure
import sim

# a step with the transistor ring needs the 2 ps step and takes hours, so every step runs 150 cycles
CYCLES = 150

# block: (transistor instance, behavioural instance)
BLOCKS = {
    "pfd": ("xpfd vdd 0 ref fb up upb dn dnb pfd", "xpfd vdd 0 ref fb up upb dn dnb bpfd"),
    "cp": ("xbias vdd 0 ref iref vbn vbp sel2 sel1 sel0 vref vlo vhi bias\n"
           "xcp vdd 0 upb dn vctrl iref trim4 trim3 trim2 trim1 trim0 cp_en force_up cp\n"
           "xpreset vdd 0 vctrl vint vref preset_en vctrl_en preset\n"
           "xwin vdd 0 vint vlo vhi vbn below above win",
           "xcp vdd 0 upb dn vctrl iref trim4 trim3 trim2 trim1 trim0 cp_en force_up bcp"),
    "vco": ("xvco vdd 0 vctrl vbn band3 band2 band1 band0 osc 0 vco\nxobuf vdd 0 osc clk_out obuf\nCload clk_out 0 50f\n"
            "xdiv vdd 0 osc fb bdiv n={n}", None),
}
STEPS = {
    1: {"pfd": False, "cp": False, "vco": None},
    2: {"pfd": True, "cp": False, "vco": None},
    3: {"pfd": True, "cp": True, "vco": None},
    4: {"pfd": True, "cp": True, "vco": True},
}


def deck(band, coefficients, delay, chosen, state):
    start = decks.WARMUP + 4e-9
    c0, c1, c2, c3 = coefficients
    lines = [BLOCKS[name][0 if transistor else 1] for name, transistor in chosen.items() if transistor is not None]
    if chosen["vco"] is None:
        lines.append(f"xosc vdd 0 vctrl en p2 p1 p0 s1 s0 fb bvcodiv c0={c0} c1={c1} c2={c2} c3={c3} td={delay}")
        lines.append(f"ven en 0 pwl(0 0 {start - 0.5e-9} 0 {start - 0.49e-9} {{vdd}})")
    control = decks.levels(band, decks.release())
    body = f"""
vdd vdd 0 {{vdd}}
vdrv vdrv 0 {{vdd}}
vrefin refin 0 pulse(0 {{vdd}} {start} 15p 15p {decks.TREF / 2 - 15e-12} {decks.TREF})
xrefdrv vdrv 0 refin ref clkdrv
{decks.sources(control)}
xlpf vctrl vint 0 lpf
{chr(10).join(lines).replace("{n}", str(decks.N))}
.ic v(vint)={decks.PRESET_TAP} v(vctrl)={decks.PRESET_TAP}{' v(xosc.phi)=-0.25' if chosen['vco'] is None else ''}
{state}
.options method=gear
.tran 10p {start + CYCLES * decks.TREF} 0 {'2p' if chosen['vco'] else '10p'} uic
"""
    return body


def state(point, band, chosen):
    """Starting state of the transistor blocks of a step."""
    present = ["xpfd"] * bool(chosen["pfd"]) + ["xbias", "xcp", "xpreset", "xwin"] * bool(chosen["cp"])
    present += ["xvco"] * bool(chosen["vco"])
    return decks.start_state(point, band, decks.PRESET_TAP, "", tuple(present))


def main(folder, steps):
    point = decks.typical(Path(folder).resolve())
    band, _ = decks.choose_band(point, decks.N * decks.FREF)
    coefficients, frequencies, _ = decks.fit(point, band)
    vlock = measure.control_for(decks.FIT_POINTS, frequencies, decks.N * decks.FREF)
    _, delay, _, _ = decks.divider(point, band, decks.start_state(point, band, vlock, "xcore.", tuple(decks.ANALOG) + ("xpfd",)))

    for step in steps:
        table, seconds = sim.simulate(point, f"step{step}", deck(band, coefficients, delay, STEPS[step], state(point, band, STEPS[step])),
                                      ["v(ref)", "v(fb)", "v(vctrl)", "v(vint)"],
                                      includes=[sim.ROOT / "bench" / "behavioural.spice", sim.ROOT / "bench" / "drivers.spice"])
        found = decks.judge_settle(table, point.vdd, coefficients)
        transistors = ", ".join(name for name, transistor in STEPS[step].items() if transistor) or "none"
        print(f"step {step} (transistors: {transistors}): locked {found['locked']}, lock time {found['lock_time_us']:.3f} us, "
              f"phase error {found['phase_error_ps']:.1f} ps, vctrl {found['vctrl_v']:.4f} V, cpu {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    if len(sys.argv) < 2:
        print("usage: swaps.py FOLDER [STEP ...]", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1], [int(step) for step in sys.argv[2:]] or sorted(STEPS)))
    except (sim.SimulationError, measure.MeasureError) as error:
        print(f"swaps failed: {error}", file=sys.stderr)
        sys.exit(1)
