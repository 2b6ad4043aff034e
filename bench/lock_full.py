"""Whole-loop lock on transistors at the typical corner, outside signoff."""

import resource
import sys
import time
from pathlib import Path

import decks
import measure
import sim


def main(folder):
    """Band and fit as in the loop bench, then the whole core from the 0.35 V tap with the reference
    FULL_PHASE_ERROR ahead, for FULL_CYCLES reference cycles."""
    point = decks.typical(Path(folder).resolve())
    start = time.time()
    band, _ = decks.choose_band(point, decks.N * decks.FREF)
    coefficients, _, _ = decks.fit(point, band)
    state = decks.start_state(point, band, decks.PRESET_TAP, "xcore.", ("xbias", "xcp", "xpreset", "xwin", "xvco", "xpfd"))
    first, _, _, _ = decks.divider(point, band, state)
    edge = first - decks.DRIVER_DELAY - decks.FULL_PHASE_ERROR
    stop = edge + decks.FULL_CYCLES * decks.TREF
    source = f"pulse(0 {{vdd}} {edge} 15p 15p {decks.TREF / 2 - 15e-12} {decks.TREF})"
    body = decks.core_deck(band, decks.RELEASE, source, stop, state)
    table, seconds = sim.simulate(point, "lock_full", body, ["v(ref)", "v(xcore.fb)", "v(vctrl)", "v(vint)", "i(vdd)"],
                                  includes=decks.CORE_INCLUDES)
    table["v(fb)"] = table.pop("v(xcore.fb)")
    found = decks.judge_settle(table, point.vdd, coefficients)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"band = {band}")
    for name in ("locked", "lock_time_us", "phase_error_ps", "vctrl_v", "spur_dbc"):
        print(f"{name} = {found[name]:.6g}")
    print(f"lock_run_cpu_s = {seconds:.1f}")
    print(f"total_cpu_s = {children.ru_utime + children.ru_stime:.1f}")
    print(f"wall_s = {time.time() - start:.1f}")
    return 0 if found["locked"] else 1


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: lock_full.py FOLDER", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1]))
    except (sim.SimulationError, measure.MeasureError) as error:
        print(f"lock-full failed: {error}", file=sys.stderr)
        sys.exit(1)
