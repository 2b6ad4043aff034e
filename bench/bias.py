import math
import re

import numpy as np

import decks
import measure
import sim

TAPS = {0: 0.200, 1: 0.275, 2: 0.350, 3: 0.425, 4: 0.500, 5: 0.350, 6: 0.350, 7: 0.350}  # sel2..0 to volts
VLO, VHI = 0.200, 0.500
TOLERANCE = 0.020  # taps and thresholds, over corners
IREF_BAND = 0.10  # share of the settled value
IREF_LEAST = 1e-6  # below this the operating point is the dead state
SEQUENCE = [0, 4, 1, 3, 2, 5, 6, 7]  # the 0.2 to 0.5 V step comes first, for the settling figure
FIRST = 1.0e-6  # first code, covering start-up
HOLD = 0.4e-6  # every later code
RAMP = 1.0e-6
SNAP = 10e-12
SETTLE_BAND = 0.005
HELD = 0.9
MAX_STEP = 0.1e-9  # longer steps end in "timestep too small" on the kit models
EDGE = 20e-9
DEAD_CHECK = 3e-9  # the held core carries no current yet here

# pump reference loop
LOOP_DEVICE = "Nv3"  # the amplifier's input pair device on vx2
LOOP_NODE = "vx2"
LOOP_SWEEP = ".ac dec 20 1 10g"
LOOP_PROBES = [f"{part}(v(xbias.{node}))" for node in (LOOP_NODE, f"{LOOP_NODE}_loop") for part in ("real", "imag")]
START_PHASE = 45.0  # most that the loop gain's phase may sit off 0 at the sweep's start

# mismatch
SEEDS = range(1, 25)
PRESETS = {0: "tap_200", 1: "tap_275", 2: "tap_350", 3: "tap_425", 4: "tap_500"}
LEVELS = {**{name: TAPS[code] for code, name in PRESETS.items()}, "vlo": VLO, "vhi": VHI}
SETTLE_RUN = 1e-6  # a seed whose operating point the solver misses settles from the nominal state instead
SETTLE_DRIFT = 0.1e-3  # most that a level may move over the run's last tenth

LOADS = """
Npump iref_load iref_load 0 0 nmos_lvt nfin=2 l=42n
Nmirror_n vdd vbn 0 0 nmos_lvt nfin=2 l=42n
Nmirror_p 0 vbp vdd vdd pmos_lvt nfin=2 l=42n
Ngate_lo vdd vlo 0 0 nmos_lvt nfin=32 l=42n
Ngate_hi vdd vhi 0 0 nmos_lvt nfin=32 l=42n
Rswitch vref vint {1.5k}
Cfilter vint 0 {11p*cap_scale}
"""


# MEASUREMENTS

def sample(t, v, time):
    """Value of v at TIME by linear interpolation; TIME must lie inside the waveform."""
    t, v = measure._waveform(t, v)
    if not t[0] <= time <= t[-1]:
        raise measure.MeasureError(f"time {time:g} s lies outside the waveform")
    return float(np.interp(time, t, v))


def settle_time(t, v, start, stop, band):
    """Time from START until v stays within BAND of its value at STOP. It must then hold there for at least
    the last tenth of the window, or it has not settled."""
    t, v = measure._waveform(t, v)
    if band <= 0 or not t[0] <= start < stop <= t[-1]:
        raise measure.MeasureError("settling window outside the waveform, or no band")
    final = sample(t, v, stop)
    inside = (t >= start) & (t <= stop)
    outside = np.nonzero(inside & (np.abs(v - final) > band))[0]
    if not outside.size:
        return 0.0
    settled = float(t[outside[-1] + 1] - start)
    if settled > HELD * (stop - start):
        raise measure.MeasureError("v does not hold inside the band over the last tenth of the window")
    return settled


def worst_error(measured, nominal):
    """Largest distance of measured values from their nominal ones, over matching keys."""
    if not measured or set(measured) != set(nominal):
        raise measure.MeasureError("measured and nominal values do not name the same taps")
    values = [abs(measured[key] - nominal[key]) for key in measured]
    if not all(np.isfinite(values)):
        raise measure.MeasureError("a tap value is not a number")
    return float(max(values))


def within(value, settled, share):
    if settled <= 0:
        raise measure.MeasureError("the settled value must be positive")
    return abs(value - settled) <= share * settled


def loop_margin(frequency, gain):
    """Phase margin (deg) and crossover (Hz) of a loop gain sampled at rising frequencies, as complex values whose
    phase starts near 0, so negative feedback. Every crossing of unity counts, and the least margin is returned
    with its frequency."""
    f, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    if f.ndim != 1 or f.shape != gain.shape or f.size < 3:
        raise measure.MeasureError("frequency and loop gain must be equal 1-D arrays of three points or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(gain))) or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise measure.MeasureError("frequencies must be positive and rising, and every value a number")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise measure.MeasureError("the loop gain is zero at a frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1:
        raise measure.MeasureError(f"the loop gain is {magnitude[0]:.3g} at {f[0]:.3g} Hz, so it has no crossover")
    if abs(phase[0]) > START_PHASE:
        raise measure.MeasureError(f"the loop gain's phase is {phase[0]:.1f} deg at {f[0]:.3g} Hz: positive feedback "
                                   "or the ratio taken the wrong way round")
    if magnitude[-1] >= 1:
        raise measure.MeasureError(f"the loop gain is still {magnitude[-1]:.3g} at {f[-1]:.3g} Hz")

    level, spot = np.log(magnitude), np.log(f)
    found = []
    for index in np.nonzero((level[:-1] >= 0) != (level[1:] >= 0))[0]:
        share = level[index] / (level[index] - level[index + 1])
        crossing = math.exp(spot[index] + share * (spot[index + 1] - spot[index]))
        found.append((180 + phase[index] + share * (phase[index + 1] - phase[index]), crossing))
    margin, crossing = min(found)
    return float(margin), float(crossing)


def open_loop(cell, device=LOOP_DEVICE, node=LOOP_NODE):
    """The subcircuit text CELL with DEVICE's gate taken off NODE onto NODE_loop, and a source Vloop from NODE to
    NODE_loop that carries the ac test voltage."""
    pattern = re.compile(rf"(?m)^({device} \S+ )(\S+)( .*)$")
    found = pattern.findall(cell)
    if len(found) != 1 or found[0][1] != node:
        raise sim.SimulationError(f"no single device {device} with its gate on {node} in the cell")
    cell = pattern.sub(rf"\g<1>{node}_loop\g<3>", cell)
    ends = cell.rfind("\n.ends")
    if ends < 0:
        raise sim.SimulationError("the cell has no .ends")
    return f"{cell[:ends]}\nVloop {node}_loop {node} dc 0 ac 1{cell[ends:]}"


def loop_gain(table, node=LOOP_NODE):
    """Frequencies and the loop gain, minus the returned voltage over the injected one, from the ac run's table."""
    missing = [probe for probe in LOOP_PROBES if probe not in table] + ["frequency"] * ("frequency" not in table)
    if missing:
        raise measure.MeasureError(f"the loop run lacks {', '.join(missing)}")
    returned = table[f"real(v(xbias.{node}))"] + 1j * table[f"imag(v(xbias.{node}))"]
    injected = table[f"real(v(xbias.{node}_loop))"] + 1j * table[f"imag(v(xbias.{node}_loop))"]
    if np.any(injected == 0):
        raise measure.MeasureError("the injected voltage is zero at a frequency")
    return table["frequency"], -returned / injected


# BENCH

def select_sources(start, sequence=SEQUENCE):
    """PWL sources for sel2..sel0 that step through the codes of SEQUENCE, each bit through 1 kOhm."""
    times = [0.0] + [start + FIRST + HOLD * index for index in range(len(sequence) - 1)]
    lines = []
    for bit, name in ((2, "sel2"), (1, "sel1"), (0, "sel0")):
        points = []
        for index, (time, code) in enumerate(zip(times, sequence)):
            level = "{vdd}" if code >> bit & 1 else "0"
            if index:
                previous = "{vdd}" if sequence[index - 1] >> bit & 1 else "0"
                points.append(f"{time:.4g} {previous}")
                points.append(f"{time + EDGE:.4g} {level}")
            else:
                points.append(f"0 {level}")
        lines.append(f"V{name} {name}_source 0 pwl({' '.join(points)})")
        lines.append(f"R{name} {name}_source {name} 1k")
    return "\n".join(lines), times


def run(point, mode):
    """One start-up transient: 'cold' (supply on, every node at 0 V), 'ramp' (1 us supply ramp) or 'dead'
    (supply on, the core held in its zero-current state, which only the start-up circuit can leave)."""
    start = RAMP if mode == "ramp" else 0.0
    sequence = SEQUENCE if mode != "dead" else SEQUENCE[:1]
    sources, times = select_sources(start, sequence)
    # A supply that is simply on at t = 0 under uic fails on the first step, so it rises in 10 ps instead,
    # far faster than any node of the cell can follow.
    supply = "pwl(0 0 {:.4g} {{vdd}})".format(RAMP if mode == "ramp" else SNAP)
    held = ".ic v(xbias.vp)={vdd} v(xbias.vn)=0 v(vbp)={vdd} v(vbn)=0" if mode == "dead" else ""
    stop = times[-1] + (HOLD if len(sequence) > 1 else FIRST)
    body = f"""
Vdd vdd 0 {supply}
* the bias clock is held low, so iref carries only the resistor half of the pump reference
Xbias vdd 0 0 iref vbn vbp sel2 sel1 sel0 vref vlo vhi bias
Viref iref iref_load 0
{sources}
{LOADS}
{held}
.tran 1n {stop:.4g} 0 {MAX_STEP:g} uic
"""
    table, _ = sim.simulate(point, f"bias_{mode}", body, ["i(viref)", "v(vref)", "v(vlo)", "v(vhi)", "v(vint)"])
    t = table["time"]
    ends = [time - 1e-9 for time in times[1:]] + [stop - 1e-9]
    taps = {code: sample(t, table["v(vint)"], end) for code, end in zip(sequence, ends)}
    return t, table, ends, taps


def settled_current(point):
    body = """
Vdd vdd 0 {vdd}
Xbias vdd 0 0 iref vbn vbp 0 0 0 vref vlo vhi bias
Viref iref iref_load 0
""" + LOADS + ".op\n"
    table, _ = sim.simulate(point, "bias_op", body, ["i(viref)"])
    return float(table["i(viref)"][0])


def pump_loop(point):
    """Phase margin (deg) and crossover (Hz) of the pump reference's amplifier loop, broken at its input on vx2 in
    the averaged copy of the cell, whose switched capacitor is the resistor that it averages to."""
    body = f"""
.options rshunt=1e12
Vdd vdd 0 {{vdd}}
{open_loop(decks.bias_at_dc(point.netlist))}
Xbias vdd 0 0 iref vbn vbp 0 0 0 vref vlo vhi bias_dc
Viref iref iref_load 0
{LOADS}
{LOOP_SWEEP}
"""
    table, _ = sim.simulate(point, "bias_loop", body, LOOP_PROBES)
    return loop_margin(*loop_gain(table))


def preset_point(point, name, code, probes, seed=None, guess="", analysis=".op"):
    """PROBES at the operating point of the averaged copy of the cell at preset CODE, with mismatch sample SEED
    (none by default), starting from GUESS, a .nodeset card, or over the transient ANALYSIS. Returns (table, CPU
    seconds)."""
    selects = "\n".join(f"Vsel{bit} sel{bit}_source 0 {'{vdd}' if code >> bit & 1 else '0'}\n"
                        f"Rsel{bit} sel{bit}_source sel{bit} 1k" for bit in (2, 1, 0))
    body = f"""
.options rshunt=1e12
Vdd vdd 0 {{vdd}}
{decks.bias_at_dc(point.netlist)}
Xbias vdd 0 0 iref vbn vbp sel2 sel1 sel0 vref vlo vhi bias_dc
Viref iref iref_load 0
{selects}
{LOADS}
{guess}
{analysis}
"""
    return sim.simulate(point, name, body, probes, seed=seed)


def settled_levels(table, probes, share=0.1, drift=SETTLE_DRIFT):
    """Each probe's last value in a transient TABLE; fails unless every probe moved less than DRIFT over the last
    SHARE of the run."""
    t = np.asarray(table["time"], float)
    if t.size < 2 or not np.all(np.diff(t) > 0):
        raise measure.MeasureError("the settling run has no rising time points")
    since = t[-1] - share * (t[-1] - t[0])
    found = {}
    for probe in probes:
        if probe not in table:
            raise measure.MeasureError(f"the settling run lacks {probe}")
        v = np.asarray(table[probe], float)
        if not np.all(np.isfinite(v)):
            raise measure.MeasureError(f"{probe} is not a number in the settling run")
        tail = v[t >= since]
        if tail.max() - tail.min() >= drift:
            raise measure.MeasureError(f"{probe} still moves {(tail.max() - tail.min()) * 1e3:.3f} mV over the "
                                       f"last {share:.0%} of the settling run")
        found[probe] = float(v[-1])
    return found


def seeded_point(point, name, code, probes, seed, guess):
    """PROBES of the averaged copy at CODE with sample SEED, at its operating point from GUESS, or where the
    solver finds none there (seed 7 at ff), at the end of a transient of SETTLE_RUN from the nominal state GUESS
    taken as the initial condition. Returns ({probe: value}, CPU seconds)."""
    try:
        table, seconds = preset_point(point, name, code, probes, seed, guess)
        return {probe: float(table[probe][0]) for probe in probes}, seconds
    except sim.SimulationError as missed:
        sim.note(f"{name}: {missed}; settled by a transient from the nominal state")
    start = guess.replace(".nodeset ", ".ic ", 1) + " v(vdd)={vdd}"
    analysis = f".options method=gear\n.tran 1n {SETTLE_RUN:g} 0 {MAX_STEP:g} uic"
    table, seconds = preset_point(point, f"{name}_settled", code, probes, seed, start, analysis)
    found = settled_levels(table, [probe for probe in probes if probe.startswith("v(")])
    found.update({probe: float(table[probe][-1]) for probe in probes if probe not in found})
    return found, seconds


def nominal_guess(point, code, nodes, guess):
    """.nodeset card of the NODES at the nominal operating point of the averaged copy at CODE, found from GUESS, or
    where the solver finds none there, at the end of a transient of SETTLE_RUN from GUESS."""
    name = f"bias_nominal_code{code}"
    try:
        return decks.nodeset_card(preset_point(point, name, code, nodes, guess=guess)[0], nodes)
    except sim.SimulationError as missed:
        sim.note(f"{name}: {missed}; settled by a transient from the guess")
    # Only the outputs must settle. The select logic's inner nodes between off devices drift on rshunt, and the
    # operating point does not depend on their start.
    start = guess.replace(".nodeset ", ".ic ", 1) + " v(vdd)={vdd}"
    analysis = f".options method=gear\n.tran 1n {SETTLE_RUN:g} 0 {MAX_STEP:g} uic"
    table, _ = preset_point(point, f"{name}_settled", code, nodes, None, start, analysis)
    settled_levels(table, [f"v({net})" for net in decks.BIAS_NETS])
    return decks.nodeset_card(table, nodes, -1)


def seeded_levels(point, seed, guesses):
    """vref at each preset code, and vlo and vhi, with mismatch sample SEED, each code from its own deck that starts
    from that code's nominal operating point (GUESSES). The decks differ only in their select sources and .nodeset
    cards, so they draw the same sample. An operating point in the dead state fails."""
    levels, spent = {}, 0.0
    for code, name in PRESETS.items():
        probes = ["v(vref)", "v(vlo)", "v(vhi)", "i(viref)"]
        found, seconds = seeded_point(point, f"bias_seed{seed}_code{code}", code, probes, seed, guesses[code])
        spent += seconds
        if found["i(viref)"] < IREF_LEAST:
            raise measure.MeasureError(f"seed {seed}, code {code}: iref {found['i(viref)']:.3g} A, the dead state")
        levels[name] = found["v(vref)"]
        if code == 0:
            levels["vlo"], levels["vhi"] = found["v(vlo)"], found["v(vhi)"]
    return levels, spent


def mismatch(point):
    """Worst level error at 3 sigma over the seeds (V), with its level's name, the spread of every level and the
    CPU seconds. A seed whose operating point fails stops the bench."""
    # At ss and -40 C seed 8 found no operating point from scratch, nor did the nominal copy at code 3 from the
    # other benches' bias state. Code 2 starts from that state, the other nominal codes from code 2, and each seed
    # from its nominal code. A nominal code that still misses (code 3 at ss, -40 C with R and C at +20%) settles
    # by a transient from its guess, as a seed does.
    before = sim.children_cpu()
    nodes = decks.bias_probes(point.netlist)
    start = decks.bias_guess(point, None, None, "bias_nominal")
    middle = nominal_guess(point, 2, nodes, start)
    guesses = {code: nominal_guess(point, code, nodes, middle) for code in PRESETS if code != 2}
    guesses[2] = middle
    spent = sim.children_cpu() - before
    samples = {name: [] for name in LEVELS}
    for seed in SEEDS:
        levels, seconds = seeded_levels(point, seed, guesses)
        spent += seconds
        for name, value in levels.items():
            samples[name].append(value)
    worst, level, spread = measure.seeded_spread(samples, LEVELS)
    return worst, level, spread, spent


def main(point, name):
    settled = settled_current(point)
    if settled < IREF_LEAST:
        sim.note(f"the operating point carries {settled:.3g} A: dead state")
    started = settled >= IREF_LEAST
    worst = 0.0
    results = {}
    for mode in ("cold", "ramp", "dead"):
        t, table, ends, taps = run(point, mode)
        checks = [sample(t, table["i(viref)"], end) for end in ends]
        if mode == "dead" and abs(sample(t, table["i(viref)"], DEAD_CHECK)) > IREF_BAND * settled:
            raise measure.MeasureError("the dead-state run did not begin without current; check the .ic node names")
        current_ok = settled >= IREF_LEAST and all(within(value, settled, IREF_BAND) for value in checks)
        error = worst_error(taps, {code: TAPS[code] for code in taps})
        thresholds = worst_error({"lo": sample(t, table["v(vlo)"], ends[-1]), "hi": sample(t, table["v(vhi)"], ends[-1])},
                                 {"lo": VLO, "hi": VHI})
        worst = max(worst, error)
        ok = current_ok and error <= TOLERANCE and thresholds <= TOLERANCE
        sim.note(f"{mode}: iref {', '.join(f'{value * 1e6:.3f}' for value in checks)} uA against {settled * 1e6:.3f} uA, "
                 f"tap error {error * 1e3:.1f} mV, threshold error {thresholds * 1e3:.1f} mV, {'ok' if ok else 'NOT STARTED'}")
        started = started and ok
        results[mode] = (t, table, taps)

    t, table, taps = results["cold"]
    for code, label in ((0, "200"), (1, "275"), (2, "350"), (3, "425"), (4, "500")):
        sim.figure(f"vref_{label}_mv", taps[code] * 1e3)
    sim.figure("iref_ua", sample(t, table["i(viref)"], t[-1]) * 1e6)
    sim.figure("vlo_mv", sample(t, table["v(vlo)"], t[-1]) * 1e3)
    sim.figure("vhi_mv", sample(t, table["v(vhi)"], t[-1]) * 1e3)
    sim.figure("tap_error_mv", worst * 1e3)
    sim.figure("start_us", settle_time(t, table["i(viref)"], float(t[0]), FIRST - 1e-9, IREF_BAND * settled) * 1e6)
    sim.figure("vref_settle_us", settle_time(t, table["v(vint)"], FIRST, FIRST + HOLD - 1e-9, SETTLE_BAND) * 1e6)
    sim.figure("started", int(started))

    margin, crossing = pump_loop(point)
    sim.note(f"pump reference loop, averaged copy: crossover {crossing / 1e6:.2f} MHz, margin {margin:.1f} deg")
    sim.figure("pump_ref_margin_deg", margin)
    sim.figure("pump_ref_crossover_mhz", crossing / 1e6)

    worst, level, spread, spent = mismatch(point)
    sim.note(f"mismatch over seeds {SEEDS.start} to {SEEDS.stop - 1}, mean and sigma in mV: "
             + ", ".join(f"{key} {mean * 1e3:.1f} {sigma * 1e3:.2f}" for key, (mean, sigma) in spread.items()))
    sim.note(f"worst level at 3 sigma: {level}")
    sim.figure("tap_mismatch_mv", worst * 1e3)
    sim.figure("mismatch_cpu_s", spent)
