from dataclasses import dataclass, field

import numpy as np

import decks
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
SLOW_RATIO = 0.82  # f(0.2 V) / f(0.35 V), 0.81 to 0.85 over the corners
TRIES = 3
# A whole curve runs as two decks, so that the slow rings step only at the time points of slow rings. The pair took
# about a quarter less CPU than one deck of all five.
GROUPS = {"slow": (0, 1, 2), "fast": (3, 4)}
ENDS = {"ends": (0, len(CONTROLS) - 1)}
SAMPLED = (0, 15)  # bands with a whole curve for the gain figures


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
                  f"Xvco{i} ring{i} 0 vctrl{i} vbn band3 band2 band1 band0 out{i} 0 vco",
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
    nodes += [f"xbias.{node}" for node in decks.inner_nodes(netlist, "bias")]
    for i in points:
        nodes += [f"vctrl{i}", f"out{i}", f"clkb{i}", f"bufb{i}"]
        nodes += [f"xvco{i}.{node}" for node in decks.inner_nodes(netlist, "vco") if node not in ("r1", "r2")]
    return nodes


def nodeset_card(state, nodes):
    """.nodeset card of NODES at their volts in STATE, eight to a line."""
    words = [f"v({node})={state[node]:.6g}" for node in nodes]
    return "\n".join(("+ " if first else ".nodeset ") + " ".join(words[first:first + 8])
                     for first in range(0, len(words), 8))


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
                                                      decks.bias_guess(point, vdd, temp, tag)),
                            [f"v({node})" for node in nodes], temp=temp, vdd=vdd)
    return {node: table[f"v({node})"][0] for node in nodes}


def run_band(point, band, vdd, temp, stop, tag, state, groups):
    """Frequencies {control index: frequency} of one band from a deck to STOP for each group of GROUPS, and the
    ring's supply power at the last control point when a group holds it, or None when a point has too few edges."""
    frequencies, power, last = {}, None, len(CONTROLS) - 1
    for name, points in groups.items():
        probes = [f"v(out{i})" for i in points] + [f"i(vring{last})"] * (last in points)
        guess = nodeset_card(state, free_nodes(point.netlist, points))
        deck = body(band, vdd, f".tran 3p {stop:.4g} 0 3p", points, guess)
        try:
            table, _ = sim.simulate(point, f"{tag}_b{band:02d}_{name}", deck, probes, temp=temp, vdd=vdd)
        except sim.SimulationError as error:
            # A deck that stops on a tiny step reruns once at a 2 ps largest step. A lone ring at ff, 0.665 V and
            # -40 C stopped so at the bias core's diode node, and passed at 2 ps.
            if "timestep too small" not in str(error).lower():
                raise
            deck = body(band, vdd, f".tran 2p {stop:.4g} 0 2p", points, guess)
            table, _ = sim.simulate(point, f"{tag}_b{band:02d}_{name}_fine", deck, probes, temp=temp, vdd=vdd)
        try:
            frequencies.update({i: measure.frequency(table["time"], table[f"v(out{i})"], vdd / 2, START, EDGES)
                                for i in points})
        except measure.MeasureError:
            return None
        if last in points:
            power = measure.mean_power(table["time"], table[f"i(vring{last})"], vdd, START, table["time"][-1])
    return frequencies, power


def sweep_band(point, band, vdd, temp, guess, tag, state, groups=GROUPS):
    """Frequencies of one band at the control points of GROUPS, and the ring's supply power at the last. GUESS is a
    frequency at or below the band's slowest, and STATE comes from start_state."""
    stop = START + (EDGES + 0.2) / guess
    for _ in range(TRIES):
        found = run_band(point, band, vdd, temp, stop, tag, state, groups)
        if found is not None:
            return found
        stop *= 2
    raise measure.MeasureError(f"band {band} at {temp} C, {vdd} V: too few edges in {TRIES} runs")


def curve(found):
    """(controls, frequencies) of the control points in FOUND, {control index: frequency}."""
    points = sorted(found)
    return np.array(CONTROLS)[points], np.array([found[i] for i in points])


def band_note(tag, band, found):
    controls, frequencies = curve(found)
    return (f"{tag} band {band:2d}: " + " ".join(f"{f / 1e9:.3f}" for f in frequencies) + " GHz at "
            + " ".join(f"{v:g}" for v in controls) + " V")


def sweep(point, vdd, temp, tag):
    """Tuning curves {band: (controls, frequencies)} from the fastest band down, and the highest ring power. The
    bands in SAMPLED run at every control point and the others at the window ends alone."""
    curves, guess, power = {}, FIRST_GUESS, 0.0
    state = start_state(point, vdd, temp, tag)
    for band in BANDS:
        found, watts = sweep_band(point, band, vdd, temp, guess, tag, state, GROUPS if band in SAMPLED else ENDS)
        curves[band] = curve(found)
        sim.note(band_note(tag, band, found))
        guess = 0.95 * min(found.values())  # the next band is at most about 6% slower; a miss reruns longer
        power = max(power, watts)
    return curves, power


# HOLD

@dataclass
class End:
    """One end of a hold check, with the frequencies found there so far as {band: {control index: frequency}}."""
    vdd: float
    temp: float
    tag: str
    state: dict
    found: dict = field(default_factory=dict)


def next_point(found, target):
    """The control point to run next so that FOUND, {control index: frequency} of one band, holds target between
    adjacent points, or holds the end segment that control_at extends to it; None when it does."""
    points = sorted(found)
    frequencies = [found[i] for i in points]
    last = len(CONTROLS) - 1
    if not points:
        raise measure.MeasureError("a band needs one point before the next is chosen")
    if target < frequencies[0]:
        if points[0] > 0:
            return points[0] - 1
        return None if points[1:2] == [1] else 1
    if target > frequencies[-1]:
        if points[-1] < last:
            return points[-1] + 1
        return None if points[-2:-1] == [last - 1] else last - 1
    if len(points) == 1:
        return points[0] + 1 if points[0] < last else points[0] - 1
    above = next(j for j in range(1, len(points)) if frequencies[j] >= target)
    low, high = points[above - 1], points[above]
    return None if high - low == 1 else low + 1


def run_points(point, end, band, points):
    """Runs the control points POINTS of BAND at END in one deck and keeps their frequencies."""
    # The stop time follows the sweep's rule, with the slowest point of the band before estimated from its centre.
    guess = FIRST_GUESS if band == 0 else 0.95 * SLOW_RATIO * centre(point, end, band - 1)
    name = "p" + "".join(str(i) for i in points)
    found, _ = sweep_band(point, band, end.vdd, end.temp, guess, end.tag, end.state, {name: tuple(points)})
    end.found.setdefault(band, {}).update(found)


def centre(point, end, band):
    """Frequency of BAND at the centre control point, run when not yet found."""
    middle = CONTROLS.index(CENTRE)
    if middle not in end.found.get(band, {}):
        run_points(point, end, band, [middle])
    return end.found[band][middle]


def candidates(point, end, target):
    """The bands that can be chosen for target: the two whose centre frequencies bracket it. Every other band
    needs a control voltage farther from the centre, since each band is slower than the one before it at every
    control voltage."""
    for band in BANDS:
        if centre(point, end, band) < target:
            return [band - 1, band] if band > 0 else [band]
    return [BANDS[-1]]


def resolve(point, needs):
    """Runs, in rounds of one deck per end and band, the control points that each (end, band, target) of NEEDS
    lacks for the target's control voltage in that band."""
    while True:
        wanted = {}
        for end, band, target in needs:
            centre(point, end, band)
            index = next_point(end.found[band], target)
            if index is not None:
                wanted.setdefault((id(end), band), (end, band, set()))[2].add(index)
        if not wanted:
            return
        for end, band, points in wanted.values():
            run_points(point, end, band, sorted(points))


def hold_ends(point, ends, targets):
    """Least hold margin, in mV, both ways between two ends. Each end runs only the bands and control points that
    the targets reach, so the margin is the one that whole curves give."""
    pairs = ((ends[0], ends[1]), (ends[1], ends[0]))
    resolve(point, [(first, band, target) for first, _ in pairs for target in targets
                    for band in candidates(point, first, target)])
    picks = {}
    for first, _ in pairs:
        for target in targets:
            chosen = {band: curve(first.found[band]) for band in candidates(point, first, target)}
            picks[first.tag, target] = band_choice(chosen, target)[0]
    resolve(point, [(second, picks[first.tag, target], target) for first, second in pairs for target in targets])

    worst = np.inf
    for first, second in pairs:
        margins = []
        for target in targets:
            chosen = {band: curve(first.found[band]) for band in candidates(point, first, target)}
            band = picks[first.tag, target]
            margins.append(hold_margin(chosen, {band: curve(second.found[band])}, [target]))
        margin, (target, band, there, back) = min(margins, key=lambda pair: pair[0])
        sim.note(f"hold {first.tag} to {second.tag}: {margin:.1f} mV, worst at {target / 1e9:.2f} GHz in band {band}, "
                 f"{there:.3f} V then {back:.3f} V")
        worst = min(worst, margin)
    return float(worst)


# BENCHES

def ring(point):
    curves, power = sweep(point, point.vdd, point.temp, "ring")
    edges = {band: (f[0], f[-1]) for band, (_, f) in curves.items()}
    low, high = measure.coverage(edges)
    sim.figure("cover_low_ghz", low / 1e9)
    sim.figure("cover_high_ghz", high / 1e9)
    sim.figure("overlap_min_pct", measure.overlap_min_pct(edges, SPAN))
    sampled = [curves[band] for band in SAMPLED]
    sim.figure("kvco_per_f", worst_gain([gain_at(v, f, CENTRE) for v, f in sampled]))
    sim.figure("kvco_spread_pct", max(gain_spread_pct(v, f) for v, f in sampled))
    sim.figure("power_mw", power * 1e3)


def hold(point):
    targets = [n * REFERENCE for n in TARGETS]
    ends = {}

    # At ss the low supply end is the hot end, and at ff the high supply end is the cold end.
    def end_at(vdd, temp, tag):
        if (vdd, temp) not in ends:
            ends[vdd, temp] = End(vdd, temp, tag, start_state(point, vdd, temp, tag))
        else:
            sim.note(f"{tag}: the same point as {ends[vdd, temp].tag}")
        return ends[vdd, temp]

    sim.figure("margin_mv", hold_ends(point, [end_at(point.vdd, COLD, "cold"), end_at(point.vdd, HOT, "hot")], targets))
    sim.figure("supply_margin_mv", hold_ends(point, [end_at(HIGH_SUPPLY, point.temp, "high"),
                                                     end_at(LOW_SUPPLY, point.temp, "low")], targets))
    for end in ends.values():
        for band in sorted(end.found):
            sim.note(band_note(end.tag, band, end.found[band]))


def main(point, name):
    if name == "ring":
        ring(point)
    elif name == "hold":
        hold(point)
    else:
        raise measure.MeasureError(f"ring.py serves ring and hold, not {name}")
