import re

import numpy as np

import decks
import measure
import sim

LOW, HIGH = 0.2, 0.5  # thresholds of below and above
BOTTOM, TOP = 0.1, 0.6  # ramp ends
STEP = 0.1e-3  # sweep step, V
SEEDS = range(1, 25)  # mismatch samples
REACH = 0.05  # seeded sweeps run this far either side of the seed's own threshold
TRIPS = ("below_rising", "below_falling", "above_rising", "above_falling")
FINE = STEP / 10  # step of a lost window's last sweep
BRIDGES = 5  # lost points that the last sweep may step over
LOAD_NODES = ("xload_below.out", "xload_above.out")

# lines that a DC sweep's lost operating point leaves in the log, and nothing else
ABORTED_SWEEP = re.compile(r"^(Error: Transient op failed, timestep too small|Error: The operating point could not be "
                           r"simulated successfully\.|\s*Any of the following steps may fail\.!|doAnalyses: DC: .*|"
                           r"dc simulation\(s\) aborted|Error: no such vector v\(vint\)|Warning: singular matrix:.*|"
                           r"Error: incomplete or empty netlist|\s*or no \"\.plot\", \"\.print\", or \"\.fourier\" "
                           r"lines in batch mode;|no simulations run!)$", re.M)

LOADS = """
.subckt gate in vdd
Nload_p out in vdd vdd pmos_lvt nfin=2 l=21n
Nload_n out in 0 0 nmos_lvt nfin=2 l=21n
Cout out 0 {wire_cap}
.ends gate
Xload_below below vdd gate
Xload_above above vdd gate
"""


# MEASUREMENTS

def trip_levels(t, vin, out, edge, start, stop):
    """Input level at every crossing of OUT through half its swing, on the given edge, from START to STOP."""
    t, vin = measure._waveform(t, vin)
    t_out, out = measure._waveform(t, out)
    if not np.array_equal(t, t_out):
        raise measure.MeasureError("input and output are on different time points")
    if not t[0] <= start < stop <= t[-1]:
        raise measure.MeasureError("trip window outside the waveform")
    swing = out.max() - out.min()
    if swing <= 0:
        raise measure.MeasureError("the output never moves")
    middle = out.min() + swing / 2
    times = measure.crossings(t, out, middle, edge, start)
    times = times[times <= stop]
    if not times.size:
        raise measure.MeasureError(f"no {edge} of the output from {start:g} to {stop:g} s")
    return np.interp(times, t, vin)


def trip_error(trips, nominal):
    """Largest distance of any trip level from its nominal threshold; trips maps a name to levels."""
    if not trips or set(trips) != set(nominal):
        raise measure.MeasureError("trip points and thresholds do not name the same crossings")
    worst = 0.0
    for name, levels in trips.items():
        levels = np.asarray(levels, float)
        if not levels.size or not np.all(np.isfinite(levels)):
            raise measure.MeasureError(f"{name}: no trip level")
        worst = max(worst, float(np.max(np.abs(levels - nominal[name]))))
    return worst


def sweep_trip(table, output, edge):
    """Trip level of OUTPUT ('below' or 'above') on EDGE in one sweep's table, and how many trips the sweep holds.
    Where it holds more than one, the one farthest from the output's threshold is taken."""
    if output not in ("below", "above") or "v(vint)" not in table or f"v({output})" not in table:
        raise measure.MeasureError(f"the sweep lacks v(vint) or v({output})")
    order = np.arange(np.size(table["v(vint)"]), dtype=float)  # sweep index stands in for time
    found = trip_levels(order, table["v(vint)"], table[f"v({output})"], edge, order[0], order[-1])
    threshold = LOW if output == "below" else HIGH
    return float(found[np.argmax(np.abs(found - threshold))]), int(found.size)


def covers(table, first, last):
    """Whether a sweep's TABLE runs the whole way from FIRST to LAST. An aborted DC sweep still writes the points
    that it reached, so a table counts only when it reaches both ends."""
    if "v-sweep" not in table:
        raise measure.MeasureError("the sweep lacks its sweep values")
    swept = np.asarray(table["v-sweep"], float)
    if swept.ndim != 1 or swept.size < 2 or not np.all(np.isfinite(swept)):
        raise measure.MeasureError("the sweep values are not a list of numbers")
    direction = np.sign(last - first)
    return bool(direction and np.all(np.diff(swept) * direction > 0)
                and abs(swept[0] - first) < STEP / 10 and abs(swept[-1] - last) < STEP / 10)


def lost_points_only(log):
    """Whether every error in an ngspice LOG comes from a DC sweep that lost an operating point."""
    if not ABORTED_SWEEP.search(log):
        return False
    return not sim.FAILURE.search(ABORTED_SWEEP.sub("", log))


def lost_point(log):
    """The swept level at which the first DC sweep of an ngspice LOG lost its operating point."""
    found = re.search(r"^doAnalyses: DC: .*; +vramp = ([-+0-9.e]+):", log, re.M)
    if not found:
        raise measure.MeasureError("the log names no point where a sweep stopped")
    return float(found[1])


def nearest_state(table, level, nodes):
    """.nodeset card of NODES at the point of a sweep's TABLE where vint lies nearest LEVEL."""
    probes = ["v(vint)"] + [f"v({node})" for node in nodes]
    missing = [probe for probe in probes if probe not in table]
    if missing or not nodes:
        raise measure.MeasureError(f"the sweep lacks {', '.join(missing) or 'nodes'}")
    columns = [np.asarray(table[probe], float) for probe in probes]
    if len({column.shape for column in columns}) != 1 or columns[0].ndim != 1 or columns[0].size < 2:
        raise measure.MeasureError("the sweep's columns are not equal lists")
    columns = np.array(columns)
    if not np.all(np.isfinite(columns)):
        raise measure.MeasureError("the sweep holds a value that is not a number")
    vint = columns[0]
    if not vint.min() <= level <= vint.max():
        raise measure.MeasureError(f"{level * 1e3:.1f} mV is outside the sweep")
    index = int(np.argmin(np.abs(vint - level)))
    return ".nodeset " + " ".join(f"{probe}={column[index]:.9g}" for probe, column in zip(probes[1:], columns[1:]))


# BENCH

BIAS = """
Vdd vdd 0 {vdd}
Xbias vdd 0 0 iref vbn vbp sel2 sel1 sel0 vref vlo vhi bias
Rsel2 sel2 0 1k
Rsel1 sel1 0 1k
Rsel0 sel0 0 1k
Npump iref iref 0 0 nmos_lvt nfin=2 l=42n
Rvref vref vref_load 1.5k
Cvref vref_load 0 {11p*cap_scale}
"""


def bias_levels(point, seed=None, guess=""):
    """The bias's taps and the comparator's tail bias at the bias's operating point, and a .nodeset card of that
    point. The comparator's gates draw no current at DC, so these are the levels that it sees all through the sweep.
    With the bias core in the sweep's own solve, the Newton steps at a trip stopped on 'trouble with node xbias.vn'
    at tt, ff and ss at -40 C once the pump reference's compensation was in, so the sweep takes them as sources.
    SEED draws a mismatch sample, and GUESS is a .nodeset card to start from."""
    nodes = decks.bias_probes(point.netlist)
    body = BIAS + f".options rshunt=1e12\n{guess}\n.op\n"
    name = "win_bias" if seed is None else f"win_bias_seed{seed}"
    table, _ = sim.simulate(point, name, body, nodes, seed=seed)
    return {node: float(table[f"v({node})"][0]) for node in ("vlo", "vhi", "vbn")}, decks.nodeset_card(table, nodes)


def sweep(point, name, first, last, levels, nodes):
    """Slow ramp of the source from FIRST to LAST, swept in DC, with the bias's LEVELS (bias_levels). Every point
    starts from the one before, so hysteresis would show as on a real ramp. A transient ramp with steps long enough
    to cover microseconds stops at the first trip with 'timestep too small' on the kit models, so the bench uses
    the DC limit. The table also holds NODES, the states that start the seeded sweeps that fail."""
    step = STEP if last > first else -STEP
    body = f"""
Vdd vdd 0 {{vdd}}
Vlo vlo 0 {levels['vlo']:.9g}
Vhi vhi 0 {levels['vhi']:.9g}
Vbn vbn 0 {levels['vbn']:.9g}
Vramp ramp 0 {first}
Rsource ramp vint {{12k*res_scale}}
Cfilter vint 0 {{11p*cap_scale}}
Xwin vdd 0 vint vlo vhi vbn below above win
{LOADS}
* The default limit of 50 iterations a point gives up at the trip and falls back on gmin and source
* stepping; 1000 lets the continuation cross the trip. The compiled model adds no gmin, so the comparator's
* high-gain nodes get one from rshunt: without it the up sweep stopped at the lower trip at -40 C and 0.665 V.
.option itl2=1000 rshunt=1e12
.dc Vramp {first} {last} {step:g}
"""
    probes = ["v(vint)", "v(below)", "v(above)", "v(vlo)", "v(vhi)"] + [f"v({node})" for node in nodes]
    table, _ = sim.simulate(point, name, body, list(dict.fromkeys(probes)))
    return table


def window_plan(levels):
    """The four windows, REACH either side of vlo and vhi of LEVELS, rising then falling, as
    {trip: (first, last, output, edge)}."""
    return {"below_rising": (levels["vlo"] - REACH, levels["vlo"] + REACH, "below", "fall"),
            "above_rising": (levels["vhi"] - REACH, levels["vhi"] + REACH, "above", "rise"),
            "above_falling": (levels["vhi"] + REACH, levels["vhi"] - REACH, "above", "fall"),
            "below_falling": (levels["vlo"] + REACH, levels["vlo"] - REACH, "below", "rise")}


def window_sweeps(point, name, seed, levels, windows, guess="", step=STEP):
    """DC sweeps of vint over WINDOWS (window_plan) in STEP in one deck with mismatch sample SEED, the bias's LEVELS
    and the .nodeset card GUESS. Returns the tables of the windows that swept from end to end. A sweep that loses
    an operating point is left out, and any other error in the log fails the deck."""
    sweeps = []
    for key, (first, last, _, _) in windows.items():
        sweeps += [f"dc Vramp {first:.7f} {last:.7f} {step if last > first else -step:g}", f"wrdata {name}_{key}.dat v(vint) v(below) v(above)"]
    settings = "\n".join(sim.WRDATA_SETTINGS)
    body = f"""
Vdd vdd 0 {{vdd}}
Vlo vlo 0 {levels['vlo']:.9g}
Vhi vhi 0 {levels['vhi']:.9g}
Vbn vbn 0 {levels['vbn']:.9g}
Vramp ramp 0 0
Rsource ramp vint {{12k*res_scale}}
Cfilter vint 0 {{11p*cap_scale}}
Xwin vdd 0 vint vlo vhi vbn below above win
{LOADS}
* the nominal sweep's options
.option itl2=1000 rshunt=1e12
{guess}
.control
{settings}
{chr(10).join(sweeps)}
.endc
"""
    path = sim.deck(point, name, body, None, seed=seed)
    for key in windows:
        point.folder.joinpath(f"{name}_{key}.dat").unlink(missing_ok=True)
    try:
        sim.run(path)
    except sim.SimulationError:
        if not lost_points_only(path.with_suffix(".log").read_text(errors="replace")):
            raise
    tables = {}
    for key, (first, last, _, _) in windows.items():
        data = point.folder / f"{name}_{key}.dat"
        if data.exists():
            table = sim.read(data)
            if covers(table, first, last):
                tables[key] = table
    return tables


def bridged_sweep(point, name, seed, levels, window, states, nodes, step):
    """The sweep of WINDOW in STEP, stepping over each point where it loses the operating point, BRIDGES of them at
    most. Each piece starts from the nominal state (STATES, a nominal sweep of NODES) at its first point. Returns
    the pieces joined, with gaps of at most BRIDGES + 1 steps."""
    first, last, output, edge = window
    direction = 1.0 if last > first else -1.0
    pieces, start = [], first
    for bridge in range(BRIDGES + 1):
        label = f"{name}{bridge}"
        found = window_sweeps(point, label, seed, levels, {"part": (start, last, output, edge)},
                              nearest_state(states, start, nodes), step)
        if "part" in found:
            pieces.append(found["part"])
            return {probe: np.concatenate([table[probe] for table in pieces]) for probe in pieces[0]}
        lost = lost_point(point.folder.joinpath(f"{label}.log").read_text(errors="replace"))
        lost = first + direction * step * round((lost - first) * direction / step)
        if not 0 <= (lost - start) * direction < (last - start) * direction:
            raise sim.SimulationError(f"{label}: lost a point outside its sweep")
        if (lost - start) * direction > 1.5 * step:
            kept = window_sweeps(point, f"{label}_kept", seed, levels,
                                 {"part": (start, lost - direction * step, output, edge)},
                                 nearest_state(states, start, nodes), step)
            if "part" not in kept:
                raise sim.SimulationError(f"{label}: the sweep up to its lost point did not run again")
            pieces.append(kept["part"])
        start = lost + direction * step
    raise sim.SimulationError(f"{name}: more than {BRIDGES} lost points")


def seeded_trips(point, seed, guess, nominal, nodes):
    """The four trip levels with mismatch sample SEED in both the bias and the comparators. The bias's operating
    point starts from GUESS, a .nodeset card. NOMINAL holds the nominal rising and falling sweeps with the states of
    NODES. A trip that is not inside its window fails the bench."""
    levels, _ = bias_levels(point, seed, guess)
    windows = window_plan(levels)
    tables = window_sweeps(point, f"win_seed{seed}", seed, levels, windows)

    # At ss and -40 C about one seed in four loses a window. Most often it is the first point, which each
    # dc command finds from scratch while one comparator's input pair is off, and such a window is swept again alone
    # from the nominal sweep's state at its first point. A window that loses its trip on that grid as well is swept
    # in steps ten times finer, which crossed it where gmin stepping failed. The comparator has a single operating
    # point at each vint, so the start and the step change only the solver's path.
    for key in [key for key in windows if key not in tables]:
        first, last, output, edge = windows[key]
        states = nominal["rising" if last > first else "falling"]
        sim.note(f"seed {seed}, {key}: swept again from the nominal state at {first * 1e3:.2f} mV")
        found = window_sweeps(point, f"win_seed{seed}_{key}_again", seed, levels, {key: windows[key]},
                              nearest_state(states, first, nodes))
        if key in found:
            tables[key] = found[key]
            continue

        # Seed 23's upper falling trip at ss and -40 C has no operating point on either grid, in DC or in a
        # transient ramp, although the rising sweep crosses it. The trip is then read across a gap of a few fine
        # steps, well inside the seed's own grid.
        sim.note(f"seed {seed}, {key}: swept in {FINE * 1e3:g} mV steps, over any point that it loses")
        tables[key] = bridged_sweep(point, f"win_seed{seed}_{key}_fine", seed, levels, windows[key], states, nodes,
                                    FINE)

    trips = {}
    for key, (first, last, output, edge) in windows.items():
        try:
            trips[key], count = sweep_trip(tables[key], output, edge)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"seed {seed}, {key}: no trip from {first * 1e3:.1f} to {last * 1e3:.1f} mV "
                                       f"({error})") from None
        if count > 1:
            sim.note(f"seed {seed}, {key}: {count} trips, the one farthest from its threshold taken")
    return trips


def main(point, name):
    levels, guess = bias_levels(point)
    nodes = [f"xwin.{node}" for node in decks.inner_nodes(point.netlist, "win")] + ["below", "above", *LOAD_NODES]
    up = sweep(point, "win_up", BOTTOM, TOP, levels, nodes)
    down = sweep(point, "win_down", TOP, BOTTOM, levels, nodes)
    trips = {}
    for label, table, below_edge, above_edge in (("rising", up, "fall", "rise"), ("falling", down, "rise", "fall")):
        vint = table["v(vint)"]
        order = np.arange(vint.size) * 1.0  # sweep index stands in for time
        trips[f"below_{label}"] = trip_levels(order, vint, table["v(below)"], below_edge, order[0], order[-1])
        trips[f"above_{label}"] = trip_levels(order, vint, table["v(above)"], above_edge, order[0], order[-1])
    nominal = {key: LOW if key.startswith("below") else HIGH for key in trips}
    for key, levels in trips.items():
        sim.note(f"{key}: {', '.join(f'{level * 1e3:.2f}' for level in levels)} mV")
    sim.note(f"vlo {up['v(vlo)'][0] * 1e3:.1f} mV, vhi {up['v(vhi)'][0] * 1e3:.1f} mV")
    for key in ("below_rising", "below_falling", "above_rising", "above_falling"):
        sim.figure(f"trip_{key}_mv", trips[key][0] * 1e3)
    sim.figure("trip_error_mv", trip_error(trips, nominal) * 1e3)

    # Seed 8 found no bias operating point from scratch at ss and -40 C, so every seed starts from the nominal one.
    before = sim.children_cpu()
    samples = {key: [] for key in TRIPS}
    for seed in SEEDS:
        for key, level in seeded_trips(point, seed, guess, {"rising": up, "falling": down}, nodes).items():
            samples[key].append(level)
    thresholds = {key: LOW if key.startswith("below") else HIGH for key in TRIPS}
    worst, trip, spread = measure.seeded_spread(samples, thresholds)
    sim.note(f"mismatch over seeds {SEEDS.start} to {SEEDS.stop - 1}, mean and sigma in mV: "
             + ", ".join(f"{key} {mean * 1e3:.1f} {sigma * 1e3:.2f}" for key, (mean, sigma) in spread.items()))
    sim.note(f"worst trip at 3 sigma: {trip}")
    sim.figure("trip_mismatch_mv", worst * 1e3)
    sim.figure("mismatch_cpu_s", sim.children_cpu() - before)
