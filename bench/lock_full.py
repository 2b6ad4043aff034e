"""Whole-loop lock on transistors at the typical corner, outside signoff."""

import os
import resource
import sys
import time
from pathlib import Path

import loop
import measure
import sim

PHASE_ERROR = 0.25e-9
CYCLES = 150  # about 1.5 CPU hours at 9 CPU s per simulated ns


def typical(folder):
    """The tt corner as signoff sets it up: models, temperature, parameters and the cells' netlists."""
    folder.mkdir(parents=True, exist_ok=True)
    root = os.environ["PDK_ROOT"]
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {root}/asap7/models/osdi/bsimcmg.osdi\n")
    header = folder / "header.spice"
    header.write_text(f".include {root}/asap7/models/ngspice/7nm_TT.pm\n.option seed=1\n.temp 25\n.param vdd=0.7\n"
                      ".param res_scale=1.0\n.param cap_scale=1.0\n.param wire_cap=0.15e-15\n.param vth_sigma=0.015\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join((sim.ROOT / "build" / "netlist" / f"{cell}.spice").read_text()
                               for cell in ("pfd", "cp", "lpf", "preset", "vco", "presc", "cnt", "obuf", "bias", "win")))
    return sim.Corner("tt", "tt", 25.0, 0.7, folder, header, netlist, None,
                      {"res_scale": 1.0, "cap_scale": 1.0, "wire_cap": 0.15e-15, "vth_sigma": 0.015})


def main(folder):
    """Band and fit as in the loop bench, then the whole core from the 0.35 V tap with the reference 0.25 ns
    ahead, for CYCLES reference cycles."""
    point = typical(Path(folder).resolve())
    start = time.time()
    band, _ = loop.choose_band(point, loop.N * loop.FREF)
    coefficients, _, _ = loop.fit(point, band)
    state = loop.start_state(point, band, loop.PRESET_TAP, "xcore.", ("xbias", "xcp", "xpreset", "xwin", "xvco", "xpfd"))
    first, _, _, _ = loop.divider(point, band, state)
    edge = first - loop.DRIVER_DELAY - PHASE_ERROR
    stop = edge + CYCLES * loop.TREF
    source = f"pulse(0 {{vdd}} {edge} 15p 15p {loop.TREF / 2 - 15e-12} {loop.TREF})"
    body = loop.core_deck(band, loop.RELEASE, source, stop, state)
    table, seconds = sim.simulate(point, "lock_full", body, ["v(ref)", "v(xcore.fb)", "v(vctrl)", "v(vint)", "i(vdd)"],
                                  includes=loop.CORE_INCLUDES)
    table["v(fb)"] = table.pop("v(xcore.fb)")
    found = loop.judge_settle(table, point.vdd, coefficients)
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
