import numpy as np

import decks
import measure
import sim
from decks import (CHARGE_TOLERANCE, CLOCK_START, EDGE, FORCE_LEVEL, PERIOD, PUMP_MAX_STEP as MAX_STEP,
                   PUMP_WARMUP as WARMUP, START, TRIM, bias_clock, clock_pwl, current_of, cycle_charges, fixture,
                   narrowest_pulse, pwl, schedule)

SEED_START = 5e-9
DESIGN_CURRENT = 15e-6
LEVELS = (0.2, 0.35, 0.5)
SEEDS = range(1, 11)
BRACKET = 6e-12  # seeded runs: the first point lies this far from the nominal zero, away from zero error
FINE_POINTS = 3  # then 1 ps steps around the estimate
FINE_TRIES = 3
SLOPE_RANGE = (25e-12, 200e-12)
SEED_WARMUP = 1  # near zero one cycle after a level change is enough: seed 3 at tt moved 0.0004 ps
ANCHOR_DELAY = 0.15e-9  # seeded runs: a flat PWL corner this long after each pause, more than MAX_STEP
LEVEL_DELAY = 0.2e-9  # and a level ramp begins this long into its cycle, after that corner
FORCE_CYCLES = 8
FB_RATIO = 1.1
DRIFT_TEMPS = (-40, 105)
DRIFT_CYCLES = 10

# The bias and the pump start at their operating point (start_state), with the pump reference's switched capacitor
# standing in as the resistor that it averages to. Under uic the FinFETs' internal nodes start at 0 V whatever the
# .ic card says, and the charge that they took on the first step dropped the pump current below 1 uA and left it
# ringing for over 100 ns, so clamps hold the start through the first nanosecond. The bias has its own copy of the
# reference clock from CLOCK_START on. The clocked reference then rings from the stand-in's operating point to its
# own, longest at -40 C. The pump current is within 0.2% of its final value from the 20th cycle of that clock at
# every corner and at both temperature ends, and the clocked decks count from the 21st.
# The seeded runs keep the stand-in in place of the clocked capacitor, with no clock. They only look for the zero
# of the net charge, which the pump's mismatch sets and not its absolute current. Their operating point must come
# from a deck with the same devices in the same order, because ngspice draws the mismatch in netlist order.

# unpowered, with the pump's inputs held idle; it stays so that the mismatch draws, which ngspice makes in the order of
# the netlist, fall on the same devices as in the transient runs
IDLE_PFD = """Xpfd 0 0 0 0 0 0 0 0 pfd
Vupb upb 0 {vdd}
Vdn dn 0 0"""


# STIMULUS

def sweep_errors():
    """Phase errors of the nominal sweep: 1 ps steps within 30 ps, 20 ps steps out to 200 ps."""
    outer = np.arange(40, 201, 20)
    return np.concatenate((-outer[::-1], np.arange(-30, 31), outer)) * 1e-12


def bracket_errors(zero):
    """Two errors either side of a zero, on the 1 ps grid."""
    centre = np.round(zero * 1e12)
    return (centre + np.array([-1, 1]) * BRACKET * 1e12) * 1e-12


def fine_errors(estimate):
    """FINE_POINTS errors at 1 ps steps, centred on the estimate rounded to the 1 ps grid."""
    centre = np.round(estimate * 1e12)
    return (centre + np.arange(FINE_POINTS) - (FINE_POINTS - 1) // 2) * 1e-12


def linear_zero(errors, charge):
    """Zero of the least-squares line through the points; fails unless the charge rises with the error."""
    errors, charge = np.asarray(errors, float), np.asarray(charge, float)
    if errors.size < 2 or errors.size != charge.size or np.ptp(errors) <= 0:
        raise measure.MeasureError("a line needs two points or more at different errors")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charge))):
        raise measure.MeasureError("a point is not a number")
    slope, offset = np.polyfit(errors, charge, 1)
    if slope <= 0:
        raise measure.MeasureError("the charge does not rise with the error")
    return float(-offset / slope)


def level_pwl(starts, levels, ramp=0.5e-9):
    """PWL points of the held control voltage: each level reached by a ramp that begins at its start time."""
    points = [(0.0, levels[0])]
    for start, level in zip(starts[1:], levels[1:]):
        points += [(start, points[-1][1]), (start + ramp, level)]
    return points


def sweep_deck(point, levels, errors, warmup=WARMUP, state="", clocked=True, start=START):
    """Both clocks at the reference rate from START, fb shifted by one error a cycle; the pump output and the
    filter's capacitor node both held at the level, so no filter current enters the measurement. Unless CLOCKED,
    the bias is the copy with its switched capacitor's resistor, and its clock is held low."""
    ref, fb, cycles = schedule(levels, errors, warmup, start)
    firsts = [index for index in range(len(cycles)) if index == 0 or cycles[index][0] != cycles[index - 1][0]]
    starts = [ref[index] - PERIOD / 4 for index in firsts]
    stop = ref[-1] + 3 * PERIOD / 4 + 10e-12
    body = "\n".join([
        fixture(state) if clocked else decks.bias_at_dc(point.netlist) + fixture(state, "bias_dc"),
        "Vforce force_up 0 0",
        bias_clock(start % PERIOD) if clocked else "Vclock_source clock_source 0 0",
        pwl("Vref_source", "ref_source", clock_pwl(ref, PERIOD / 2, point.vdd)),
        pwl("Vfb_source", "fb_source", clock_pwl(fb, PERIOD / 2, point.vdd)),
        pwl("Vhold", "vctrl", level_pwl(starts, levels)),
        pwl("Vfilter", "vint", level_pwl(starts, levels)),
        f".tran 1p {stop:.6e} 0 {MAX_STEP:.3e} uic",
    ])
    return body, ref, cycles


def nominal_deck(point, state):
    """The nominal sweep at every level, then force_up high at FORCE_LEVEL with fb at FB_RATIO times the reference,
    so the PFD alone would pump down. Returns the body, the sweep's reference edges and cycles, and the reference
    edges of the force_up part."""
    ref, fb, cycles = schedule(LEVELS, sweep_errors(), WARMUP, START)
    forced = ref[-1] + PERIOD * np.arange(1, WARMUP + FORCE_CYCLES + 2)
    fb_period = PERIOD / FB_RATIO
    fb_forced = forced[0] + fb_period * np.arange(int((forced[-1] - forced[0]) / fb_period) + 1)
    firsts = [index for index in range(len(cycles)) if index == 0 or cycles[index][0] != cycles[index - 1][0]]
    starts = [ref[index] - PERIOD / 4 for index in firsts] + [forced[0] - PERIOD / 4]
    levels = [cycles[index][0] for index in firsts] + [FORCE_LEVEL]
    force_on = forced[0] - PERIOD / 4
    body = "\n".join([
        fixture(state),
        pwl("Vforce", "force_up", [(0.0, 0.0), (force_on, 0.0), (force_on + EDGE, point.vdd)]),
        bias_clock(START % PERIOD),
        pwl("Vref_source", "ref_source", clock_pwl(np.append(ref, forced), PERIOD / 2, point.vdd)),
        pwl("Vfb_source", "fb_source",
            clock_pwl(fb, PERIOD / 2, point.vdd) + clock_pwl(fb_forced, fb_period / 2, point.vdd)[1:]),
        pwl("Vhold", "vctrl", level_pwl(starts, levels)),
        pwl("Vfilter", "vint", level_pwl(starts, levels)),
        f".tran 1p {forced[-1] + PERIOD / 4:.6e} 0 {MAX_STEP:.3e} uic",
    ])
    return body, ref, cycles, forced


def start_state(point, name, level, force=False, seed=None, temp=None):
    """.ic card that puts the bias and the pump at the operating point of the fixture into the held LEVEL (force_up
    high if FORCE), with the bias copy whose switched capacitor is a resistor and the PFD idle, followed by the clamps
    that hold those nodes through decks.HOLD; and its CPU seconds."""
    nodes = [f"xbias.{node}" for node in decks.inner_nodes(point.netlist, "bias")] + list(decks.BIAS_NETS)
    nodes += [f"xcp.{node}" for node in decks.inner_nodes(point.netlist, "cp")]
    body = "\n".join([
        decks.bias_at_dc(point.netlist) + fixture("", "bias_dc", IDLE_PFD),
        f"Vforce force_up 0 {'{vdd}' if force else 0}",
        "Vclock_source clock_source 0 0",
        "Vref_source ref_source 0 0",
        "Vfb_source fb_source 0 0",
        f"Vhold vctrl 0 {level}",
        f"Vfilter vint 0 {level}",
        # the operating point is the first point of a one-step transient, since ngspice in batch mode ran an .op
        # card twice
        ".tran 1p 1p",
    ])
    probes = [f"v({node})" for node in nodes]
    table, seconds = sim.simulate(point, name, body, probes, seed=seed, temp=temp)
    missing = [probe for probe in probes if probe not in table]
    if missing:
        raise sim.SimulationError(f"{name}: no operating point for {', '.join(missing)}")
    pairs = [(node, f"{table[probe][0]:.6g}") for node, probe in zip(nodes, probes)]
    # under uic a capacitor to a supply that is not listed starts as if the supply were at 0 V
    card = ".ic " + " ".join(f"v({node})={value}" for node, value in pairs + [("vdd", "{vdd}")])
    return card + "\n" + decks.clamps(pairs), seconds


def held_current(point, temp):
    """Mean pump current with force_up high into the held node at TEMP over DRIFT_CYCLES reference cycles, from
    the cycle at which the other clocked decks begin to count."""
    state, spent = start_state(point, f"pfdcp_drift{temp}_start", FORCE_LEVEL, force=True, temp=temp)
    start = START + WARMUP * PERIOD
    stop = start + DRIFT_CYCLES * PERIOD
    trim = decks.tied(TRIM, 5)
    body = f"""
.options method=trap chgtol={CHARGE_TOLERANCE:g} rshunt=1e12
Vsupply vdd 0 {{vdd}}
Xclock_drive vdd 0 clock_source clock clkdrv
Xbias vdd 0 clock iref vbn vbp 0 vdd 0 vref vlo vhi bias
Xcp vdd 0 vdd 0 vctrl iref {trim} vdd vdd cp
{bias_clock(CLOCK_START)}
Vhold vctrl 0 {FORCE_LEVEL}
{state}
.tran 1p {stop:.6e} 0 {MAX_STEP:.3e} uic
"""
    table, seconds = sim.simulate(point, f"pfdcp_drift{temp}", body, ["i(vhold)"], temp=temp,
                                  includes=[sim.ROOT / "bench" / "drivers.spice"])
    charge = measure.charges(table["time"], current_of(table), np.array([start, stop]))
    return float(charge[0] / (stop - start)), spent + seconds


# MEASUREMENTS

def pump_current(errors, charge):
    """Large-signal gain: charge difference between the widest errors of either sign over their span."""
    errors, charge = np.asarray(errors, float), np.asarray(charge, float)
    if errors.size != charge.size or errors.size < 2 or not errors.min() < 0 < errors.max():
        raise measure.MeasureError("the sweep must hold errors of both signs")
    low, high = np.argmin(errors), np.argmax(errors)
    return float((charge[high] - charge[low]) / (errors[high] - errors[low]))


def drift_pct(cold, hot):
    """Change from the value at -40 C to the value at 105 C, in percent of the cold value, as a magnitude."""
    if not (np.isfinite(cold) and np.isfinite(hot)) or cold <= 0 or hot <= 0:
        raise measure.MeasureError("the pump current must be positive at both temperatures")
    return float(abs(hot / cold - 1) * 100)


def force_error_pct(charge, current, period):
    """Deviation of the mean charge per cycle from +current * period, in percent of it."""
    charge = np.asarray(charge, float)
    if charge.size < 1 or current <= 0 or period <= 0:
        raise measure.MeasureError("need one cycle or more and a positive current and period")
    return float(abs(np.mean(charge) / (current * period) - 1) * 100)


def largest_magnitude(values):
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("no value, or a value that is not a number")
    return float(np.max(np.abs(values)))


def anchored(points, anchors):
    """PWL points with a corner added at each anchor time on the waveform as it stands."""
    times, values = np.array(points, float).T
    added = [(time, float(np.interp(time, times, values))) for time in anchors if not np.any(times == time)]
    return sorted(list(points) + added)


def seeded_deck(point, state, first_level):
    """Body of a seeded run: the resistor copy of the bias with its clock held, the reference on every cycle that
    a search can take, and fb and the held level as sources that the search alters while the run is paused.
    Returns the body, the reference edges and the anchor times."""
    longest = len(LEVELS) * (SEED_WARMUP + 2 + FINE_TRIES * FINE_POINTS)
    ref = SEED_START + PERIOD * np.arange(longest + 1)
    # ngspice sets a PWL source's next breakpoint only when a time point lands on one of its corners, so a corner
    # added by alter would get none. Each cycle therefore has a flat corner after its pause that is already in the
    # chain, and every alter keeps it.
    anchors = ref[1:] - PERIOD / 4 + ANCHOR_DELAY
    body = "\n".join([
        decks.bias_at_dc(point.netlist) + fixture(state, "bias_dc"),
        "Vforce force_up 0 0",
        "Vclock_source clock_source 0 0",
        pwl("Vref_source", "ref_source", clock_pwl(ref, PERIOD / 2, point.vdd)),
        pwl("Vfb_source", "fb_source", anchored(clock_pwl(ref[:1], PERIOD / 2, point.vdd), anchors)),
        pwl("Vhold", "vctrl", anchored([(0.0, first_level)], anchors)),
        pwl("Vfilter", "vint", anchored([(0.0, first_level)], anchors)),
        f".tran 1p {ref[-1]:.6e} 0 {MAX_STEP:.3e} uic",
    ])
    return body, ref, anchors


class SeededSearch:
    """The cycles of one seeded run, chosen as it runs. Each level begins with SEED_WARMUP cycles at zero error.
    At the first level one error of the bracket around the nominal zero follows, and the line through it and the
    last warmup cycle gives the estimate. A later level takes its estimate from the nominal zero and this sample's
    offsets at the levels before. Fine steps follow the estimate, at most FINE_TRIES times, until one set of them
    crosses zero."""

    def __init__(self, nominal):
        self.nominal = nominal
        self.cycles = [(LEVELS[0], None)] * SEED_WARMUP  # (level, error or None), in run order
        self.charges = []
        self.planned = []
        self.tries = 0
        self.zeros = {}

    def predicted(self, level):
        """Nominal zero plus this sample's offset, carried on by its change between the two levels before."""
        offsets = [self.zeros[at] - self.nominal[at] for at in LEVELS if at in self.zeros]
        trend = offsets[-1] - offsets[-2] if len(offsets) > 1 else 0.0
        return self.nominal[level] + offsets[-1] + trend

    def record(self, charge):
        """Takes the charge of the cycle just run and gives the next (level, error or None), or None when done."""
        self.charges.append(charge)
        level, error = self.cycles[len(self.charges) - 1]
        if error is None:
            if self.cycles.count((level, None)) < SEED_WARMUP:
                return self.next((level, None))
            if level == LEVELS[0]:
                bracket = bracket_errors(self.nominal[level])
                return self.next((level, float(bracket[np.argmax(np.abs(bracket))])))
            self.planned = list(fine_errors(self.predicted(level)))
        elif not self.planned:
            errors, charges = self.points(level, FINE_POINTS)
            if errors.size == 1:
                # The last warmup cycle stands at zero error for the first estimate. A cycle at zero error then
                # comes before the fine steps, as at the later levels, because the charge of a cycle carries a few
                # aC of the errors before it.
                errors, charges = np.append(errors, 0.0), np.append(charges, self.charges[-2])
                self.planned = [0.0]
            elif charges.min() <= 0 <= charges.max():
                self.zeros[level] = measure.zero_crossing(errors, charges)
                self.tries = 0
                later = LEVELS[LEVELS.index(level) + 1:]
                return self.next((later[0], None)) if later else None
            else:
                self.tries += 1
                if self.tries == FINE_TRIES:
                    raise measure.MeasureError(f"no zero crossing at {level} V in {FINE_TRIES} fine sets")
            self.planned += list(fine_errors(linear_zero(errors, charges)))
        return self.next((level, float(self.planned.pop(0))))

    def points(self, level, count):
        """Errors and charges of the last COUNT counted cycles at LEVEL."""
        pairs = [(error, charge) for (at, error), charge in zip(self.cycles, self.charges)
                 if at == level and error is not None][-count:]
        return np.array([error for error, _ in pairs]), np.array([charge for _, charge in pairs])

    def next(self, cycle):
        self.cycles.append(cycle)
        return cycle


def seeded_zeros(point, seed, nominal):
    """Zero crossings of one mismatch sample at every level, from one paused run that starts at the sample's own
    operating point. Each cycle's error is chosen from the charges of the cycles before it (SeededSearch)."""
    state, spent = start_state(point, f"pfdcp_seed{seed}_start", LEVELS[0], seed=seed)
    body, ref, anchors = seeded_deck(point, state, LEVELS[0])
    search = SeededSearch(nominal)
    fb_points = clock_pwl(ref[:1], PERIOD / 2, point.vdd)
    held = [(0.0, LEVELS[0])]

    def decide(table):
        done = len(search.charges)
        window = np.array([ref[done] - PERIOD / 4, ref[done] + 3 * PERIOD / 4])
        chosen = search.record(float(measure.charges(table["time"], current_of(table), window)[0]))
        if chosen is None:
            return None
        level, error = chosen
        edge = ref[done + 1]
        commands = []
        if level != held[-1][1]:
            ramp = edge - PERIOD / 4 + LEVEL_DELAY
            held.extend([(ramp, held[-1][1]), (ramp + 0.5e-9, level)])
            values = " ".join(f"{time:.6e} {value:.6g}" for time, value in anchored(held, anchors))
            commands += [f"alter @vhold[pwl] = [ {values} ]", f"alter @vfilter[pwl] = [ {values} ]"]
        fb_points.extend(clock_pwl([edge + (error or 0.0)], PERIOD / 2, point.vdd)[1:])
        values = " ".join(f"{time:.6e} {value:.6g}" for time, value in anchored(fb_points, anchors))
        commands.append(f"alter @vfb_source[pwl] = [ {values} ]")
        return edge + 3 * PERIOD / 4, commands

    table, seconds = sim.simulate_paused(point, f"pfdcp_seed{seed}", body, ["i(vhold)"], ["i(vhold)"],
                                         ref[0] + 3 * PERIOD / 4, decide, seed=seed)
    if len(search.zeros) != len(LEVELS):
        raise measure.MeasureError(f"seed {seed}: the run ended before its search at {LEVELS[len(search.zeros)]} V")
    return [search.zeros[level] for level in LEVELS], spent + seconds


def main(point, name):
    # nominal sweep at every level, then force_up against a PFD that pumps down
    state, spent = start_state(point, "pfdcp_start", LEVELS[0])
    body, ref, cycles, forced = nominal_deck(point, state)
    table, seconds = sim.simulate(point, "pfdcp_sweep", body, ["i(vhold)", "v(up)", "v(dn)"])
    sim.note(f"nominal sweep and force_up: {spent + seconds:.1f} s")
    groups = cycle_charges(table["time"], current_of(table), ref, cycles)
    zeros = [measure.zero_crossing(*groups[level]) for level in LEVELS]
    rising = min(measure.monotonic(*groups[level]) for level in LEVELS)
    slope = max(measure.slope_error_pct(*groups[level], DESIGN_CURRENT, *SLOPE_RANGE) for level in LEVELS)
    icp = pump_current(*groups[FORCE_LEVEL])
    narrowest = narrowest_pulse(table, ref, cycles, point.vdd)
    for level, zero in zip(LEVELS, zeros):
        sim.note(f"{level} V: zero at {zero * 1e12:.2f} ps, gain {pump_current(*groups[level]) * 1e6:.2f} uA")
    charge = measure.charges(table["time"], current_of(table), forced[WARMUP:] - PERIOD / 4)
    force = force_error_pct(charge, icp, PERIOD)
    sim.note(f"force_up: {np.mean(charge) / PERIOD * 1e6:.2f} uA")

    # seeded runs around zero
    nominal = dict(zip(LEVELS, zeros))
    for seed in SEEDS:
        seeded, seconds = seeded_zeros(point, seed, nominal)
        sim.note(f"seed {seed}: zero at {', '.join(f'{zero * 1e12:.2f}' for zero in seeded)} ps, {seconds:.1f} s")
        zeros += seeded

    # Icp*R from -40 to 105 C; R does not move with temperature
    held = {}
    for temp in DRIFT_TEMPS:
        held[temp], seconds = held_current(point, temp)
        sim.note(f"held current at {temp} C: {held[temp] * 1e6:.3f} uA, {seconds:.1f} s")
    drift = drift_pct(*(held[temp] for temp in DRIFT_TEMPS))

    sim.figure("static_error_ps", largest_magnitude(zeros) * 1e12)
    sim.figure("monotonic", rising)
    sim.figure("slope_error_pct", slope)
    sim.figure("force_up_error_pct", force)
    sim.figure("icp_ua", icp * 1e6)
    sim.figure("min_pulse_ps", narrowest * 1e12)
    sim.figure("icpr_drift_pct", drift)
