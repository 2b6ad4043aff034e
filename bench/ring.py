import numpy as np

import loop
import measure
import sim

WINDOW = (0.2, 0.5)
CONTROLS = (0.2, 0.275, 0.35, 0.425, 0.5)
CENTRE = 0.35
DESIGN_GAIN = 0.9  # Kvco/f, 1/V
BANDS = tuple(range(16))
SPAN = (3.0e9, 4.75e9)
TARGETS = tuple(range(12, 20))
REFERENCE = 250e6
COLD, HOT = -40.0, 105.0
LOW_SUPPLY, HIGH_SUPPLY = 0.665, 0.735

START = 0.3e-9  # the ring is started by .ic and the bias comes from the operating point
EDGES = 3
FIRST_GUESS = 3e9  # sets the stop time of band 0; each later band starts from the one before
TRIES = 3
# Each band runs as two decks, so that the slow rings step only at the time points of slow rings. The pair took about
# a quarter less CPU than one deck of all five.
GROUPS = {"slow": (0, 1, 2), "fast": (3, 4)}


# MEASUREMENTS

def local_gains(controls, frequencies):
    """Kvco/f between adjacent control points, in 1/V, at the midpoints."""
    v, f = np.asarray(controls, float), np.asarray(frequencies, float)
    if v.ndim != 1 or v.shape != f.shape or v.size < 2:
        raise measure.MeasureError("a tuning curve needs two points or more")
    if np.any(np.diff(v) <= 0):
        raise measure.MeasureError("control points must rise")
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise measure.MeasureError("frequencies must be positive numbers")
    return (v[1:] + v[:-1]) / 2, np.diff(np.log(f)) / np.diff(v)


def gain_at(controls, frequencies, control):
    """Kvco/f at a control point from its two neighbours (a central difference of log f)."""
    v, f = np.asarray(controls, float), np.asarray(frequencies, float)
    local_gains(v, f)
    inside = np.nonzero((v > control - 1e-9) & (v < control + 1e-9))[0]
    if inside.size != 1 or inside[0] in (0, v.size - 1):
        raise measure.MeasureError(f"{control} V is not an inner control point")
    i = inside[0]
    return float((np.log(f[i + 1]) - np.log(f[i - 1])) / (v[i + 1] - v[i - 1]))


def gain_spread_pct(controls, frequencies):
    """Largest deviation of the local Kvco/f from its mean over the curve, in percent of the mean."""
    _, gains = local_gains(controls, frequencies)
    mean = gains.mean()
    if mean <= 0:
        raise measure.MeasureError("the tuning curve does not rise")
    return float(np.max(np.abs(gains / mean - 1)) * 100)


def control_at(controls, frequencies, target):
    """Control voltage for target on a rising tuning curve, interpolated in log frequency. Outside the curve
    the end segment is extended, so a target that the band misses still gets a voltage (outside the window)."""
    v, f = np.asarray(controls, float), np.asarray(frequencies, float)
    _, gains = local_gains(v, f)
    if np.any(gains <= 0):
        raise measure.MeasureError("tuning curve does not rise")
    if target <= 0 or not np.isfinite(target):
        raise measure.MeasureError("target must be a positive frequency")
    inside = measure.control_for(v, np.log(f), np.log(target))
    if inside is not None:
        return inside
    if target < f[0]:
        return float(v[0] + np.log(target / f[0]) / gains[0])
    return float(v[-1] + np.log(target / f[-1]) / gains[-1])


def band_choice(curves, target, centre=CENTRE):
    """The band whose control voltage for target lies nearest centre, and that voltage."""
    if not curves:
        raise measure.MeasureError("no band")
    picks = [(abs(control_at(v, f, target) - centre), band, control_at(v, f, target)) for band, (v, f) in curves.items()]
    _, band, control = min(picks)
    return band, control


def window_margin(control, window=WINDOW):
    """Distance of a control voltage inside the window, in mV; negative outside."""
    return min(control - window[0], window[1] - control) * 1000


def hold_margin(chosen, held, targets, window=WINDOW):
    """Least window margin, in mV, when each target takes the band chosen on the curves CHOSEN and is found
    again in that band on the curves HELD. A target that no band reaches at the first end counts too."""
    if not targets:
        raise measure.MeasureError("no target")
    worst, where = np.inf, None
    for target in targets:
        band, first = band_choice(chosen, target)
        if band not in held:
            raise measure.MeasureError(f"band {band} has no curve at the other end")
        second = control_at(*held[band], target)
        margin = min(window_margin(first, window), window_margin(second, window))
        if margin < worst:
            worst, where = margin, (target, band, first, second)
    return float(worst), where


def worst_gain(gains, design=DESIGN_GAIN):
    """The gain farthest from the design value."""
    gains = np.asarray(gains, float)
    if gains.size == 0 or not np.all(np.isfinite(gains)):
        raise measure.MeasureError("no gain to judge")
    return float(gains[np.argmax(np.abs(gains - design))])


# SIMULATION

def body(band, vdd, analysis, points, guess=""):
    """One band at the control points POINTS (indices into CONTROLS): a VCO per point, one shared bias, and the next
    stages as loads. ANALYSIS is the .tran line and GUESS a .nodeset card."""
    lines = ["Vdd vdd 0 {vdd}", "Vload load 0 {vdd}",
             "Xbias vdd 0 0 iref vbn vbp 0 0 0 vref vlo vhi bias",
             "Npump iref iref 0 0 nmos_lvt nfin=2 l=42n"]
    for bit in range(4):
        level = "{vdd}" if band >> bit & 1 else "0"
        lines += [f"Vband{bit} code{bit} 0 {level}", f"Rband{bit} code{bit} band{bit} 1k"]
    for i in points:
        lines += [f"Vring{i} ring{i} 0 {{vdd}}",
                  f"Vc{i} drive{i} 0 {CONTROLS[i]}",
                  f"Rc{i} drive{i} vctrl{i} {{12k*res_scale}}",
                  f"Cc{i} vctrl{i} 0 {{0.44p*cap_scale}}",
                  f"Xvco{i} ring{i} 0 vctrl{i} vbn band3 band2 band1 band0 out{i} vco",
                  f"Npp{i} clkb{i} out{i} load load pmos_slvt nfin=2 l=21n",
                  f"Npn{i} clkb{i} out{i} 0 0 nmos_slvt nfin=2 l=21n",
                  f"Nbp{i} bufb{i} out{i} load load pmos_rvt nfin=2 l=21n",
                  f"Nbn{i} bufb{i} out{i} 0 0 nmos_rvt nfin=2 l=21n",
                  f"Cpl{i} clkb{i} 0 {{wire_cap}}",
                  f"Cbl{i} bufb{i} 0 {{wire_cap}}",
                  f".ic v(xvco{i}.r1)=0 v(xvco{i}.r2)={vdd}"]  # a balanced ring can rest at its metastable point
    lines += [guess, ".options method=trap rshunt=1e12", analysis]
    return "\n".join(lines)


def free_nodes(netlist, points):
    """Nodes of a band deck that no source, band code or kick holds."""
    nodes = ["iref", "vbn", "vbp", "vref", "vlo", "vhi"]
    nodes += [f"xbias.{node}" for node in loop.inner_nodes(netlist, "bias")]
    for i in points:
        nodes += [f"vctrl{i}", f"out{i}", f"clkb{i}", f"bufb{i}"]
        nodes += [f"xvco{i}.{node}" for node in loop.inner_nodes(netlist, "vco") if node not in ("r1", "r2")]
    return nodes


def nodeset_card(state, nodes):
    """.nodeset card of NODES at their volts in STATE, eight to a line."""
    words = [f"v({node})={state[node]:.6g}" for node in nodes]
    return "\n".join(("+ " if first else ".nodeset ") + " ".join(words[first:first + 8])
                     for first in range(0, len(words), 8))


def bias_guess(point, vdd, temp, tag):
    """.nodeset card of the bias nodes at the operating point of the bias alone."""
    state, _ = loop.bias_state(point, f"{tag}_bias", temp=temp, vdd=vdd)
    return ".nodeset " + " ".join(pair for pair in state.split()[1:] if not pair.startswith("v(vdd)="))


def start_state(point, vdd, temp, tag):
    """Volts of every free node at the start of band 0's transient, {node: volts}. Every band deck takes them as its
    .nodeset and finds its operating point in a few Newton steps."""
    # On their own the band decks reached an operating point only by gmin stepping, a fifth to a third of their CPU.
    # At ss and -40 C the bias finds no operating point of its own, even with the shunt, so the bias-only operating
    # point guides this run. A plain .op leaves out the kick's .ic, so the state is the first point of a one-step
    # transient.
    points = range(len(CONTROLS))
    nodes = free_nodes(point.netlist, points)
    table, _ = sim.simulate(point, f"{tag}_op", body(0, vdd, ".tran 3p 3p 0 3p", points,
                                                      bias_guess(point, vdd, temp, tag)),
                            [f"v({node})" for node in nodes], temp=temp, vdd=vdd)
    return {node: table[f"v({node})"][0] for node in nodes}


def run_band(point, band, vdd, temp, stop, tag, state):
    """Frequencies of one band at every control point from runs to STOP, and the ring's supply power at the last
    point, or None when a point has too few edges."""
    frequencies, power, last = np.zeros(len(CONTROLS)), None, len(CONTROLS) - 1
    for name, points in GROUPS.items():
        probes = [f"v(out{i})" for i in points] + [f"i(vring{last})"] * (last in points)
        guess = nodeset_card(state, free_nodes(point.netlist, points))
        deck = body(band, vdd, f".tran 3p {stop:.4g} 0 3p", points, guess)
        table, _ = sim.simulate(point, f"{tag}_b{band:02d}_{name}", deck, probes, temp=temp, vdd=vdd)
        try:
            frequencies[list(points)] = [measure.frequency(table["time"], table[f"v(out{i})"], vdd / 2, START, EDGES)
                                         for i in points]
        except measure.MeasureError:
            return None
        if last in points:
            power = measure.mean_power(table["time"], table[f"i(vring{last})"], vdd, START, table["time"][-1])
    return frequencies, power


def sweep_band(point, band, vdd, temp, guess, tag, state):
    """Frequencies of one band at every control point, and the ring's supply power at the last. GUESS is a frequency
    at or below the band's slowest, and STATE comes from start_state."""
    stop = START + (EDGES + 0.2) / guess
    for _ in range(TRIES):
        found = run_band(point, band, vdd, temp, stop, tag, state)
        if found is not None:
            return found
        stop *= 2
    raise measure.MeasureError(f"band {band} at {temp} C, {vdd} V: too few edges in {TRIES} runs")


def sweep(point, vdd, temp, tag, floor=None, state=None):
    """Tuning curves {band: (controls, frequencies)} from the fastest band down, and the highest ring power.
    With a floor the sweep ends at the first band that stays below it, since every later band is slower."""
    curves, guess, power = {}, FIRST_GUESS, 0.0
    state = state or start_state(point, vdd, temp, tag)
    for band in BANDS:
        frequencies, watts = sweep_band(point, band, vdd, temp, guess, tag, state)
        curves[band] = (np.array(CONTROLS), frequencies)
        sim.note(f"{tag} band {band:2d}: " + " ".join(f"{f / 1e9:.3f}" for f in frequencies) + " GHz")
        guess = 0.95 * frequencies.min()  # the next band is at most about 6% slower; a miss reruns longer
        power = max(power, watts)
        if floor is not None and frequencies.max() < floor:
            break
    return curves, power


# BENCHES

def ring(point):
    curves, power = sweep(point, point.vdd, point.temp, "ring")
    edges = {band: (f[0], f[-1]) for band, (_, f) in curves.items()}
    low, high = measure.coverage(edges)
    sim.figure("cover_low_ghz", low / 1e9)
    sim.figure("cover_high_ghz", high / 1e9)
    sim.figure("overlap_min_pct", measure.overlap_min_pct(edges, SPAN))
    sim.figure("kvco_per_f", worst_gain([gain_at(v, f, CENTRE) for v, f in curves.values()]))
    sim.figure("kvco_spread_pct", max(gain_spread_pct(v, f) for v, f in curves.values()))
    sim.figure("power_mw", power * 1e3)


def hold_ends(point, ends, targets, swept):
    """Hold margins both ways between two ends, each given as (supply, temperature, tag). SWEPT maps (supply,
    temperature) to the curves and start state of an end already swept in this run, since at ss the low supply end
    is the hot end and at ff the high supply end is the cold end."""
    floor = min(targets)
    for vdd, temp, tag in ends:
        if (vdd, temp) in swept:
            sim.note(f"{tag}: the same point as {swept[(vdd, temp)][2]}, whose curves it takes")
            continue
        state = start_state(point, vdd, temp, tag)
        swept[(vdd, temp)] = (sweep(point, vdd, temp, tag, floor, state)[0], state, tag)
    curves = [swept[(vdd, temp)][0] for vdd, temp, _ in ends]
    for index in (0, 1):
        chosen, held = curves[index], curves[1 - index]
        vdd, temp, tag = ends[1 - index]
        for target in targets:
            band, _ = band_choice(chosen, target)
            if band not in held:
                slowest = held[max(held)][1].min()
                held[band] = (np.array(CONTROLS), sweep_band(point, band, vdd, temp, 0.8 * slowest, tag,
                                                             swept[(vdd, temp)][1])[0])
    margins = [hold_margin(curves[0], curves[1], targets), hold_margin(curves[1], curves[0], targets)]
    for (margin, where), (first, second) in zip(margins, ((ends[0], ends[1]), (ends[1], ends[0]))):
        target, band, start, end = where
        sim.note(f"hold {first[2]} to {second[2]}: {margin:.1f} mV, worst at {target / 1e9:.2f} GHz in band {band}, "
                 f"{start:.3f} V then {end:.3f} V")
    return min(margin for margin, _ in margins)


def hold(point):
    targets = [n * REFERENCE for n in TARGETS]
    swept = {}
    sim.figure("margin_mv", hold_ends(point, [(point.vdd, COLD, "cold"), (point.vdd, HOT, "hot")], targets, swept))
    sim.figure("supply_margin_mv", hold_ends(point, [(HIGH_SUPPLY, point.temp, "high"), (LOW_SUPPLY, point.temp, "low")],
                                             targets, swept))


def main(point, name):
    if name == "ring":
        ring(point)
    elif name == "hold":
        hold(point)
    else:
        raise measure.MeasureError(f"ring.py serves ring and hold, not {name}")
