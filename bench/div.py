import math

import numpy as np

import measure
import sim
from decks import DIVIDER_MAX_STEP as MAX_STEP, DRIVE, EDGE_SHARE, RESET_CYCLES, STEPS_PER_CYCLE

SETTINGS = [(4, 3), (3, 1), (4, 1), (3, 3), (3, 0), (4, 2), (3, 2), (4, 0)]  # (P, S), N = 4P + S, likely misses first
SEARCH = (1.0, 8.0)  # bracket, in multiples of the ring's highest frequency
TRIES = 5  # bisection steps in each round
ROUNDS = 2
INTERVALS = 2  # fb periods checked after the first fb edge
RING_START = 0.5e-9
RING_STOP = 2.5e-9
RING_STEP = 1e-12
GRAY_LEAST = 8  # pcnt changes that the Gray check needs


# MEASUREMENTS

def _edges(edges, what):
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise measure.MeasureError(f"{what} edges must be a 1-D array of numbers")
    if np.any(np.diff(edges) <= 0):
        raise measure.MeasureError(f"{what} edges do not rise strictly in time")
    return edges


def divide_counts(clock_edges, fb_edges, intervals):
    """Input edges within each of the first INTERVALS periods of fb. Fewer periods come back when fb stops early."""
    clock = _edges(clock_edges, "clock")
    fb = _edges(fb_edges, "fb")[: intervals + 1]
    if intervals < 1:
        raise measure.MeasureError("at least one fb period must be checked")
    if clock.size < 2:
        raise measure.MeasureError("the input clock has fewer than two edges")
    if fb.size and (fb[0] < clock[0] or fb[-1] > clock[-1]):
        raise measure.MeasureError("the fb edges lie outside the input clock")
    if fb.size < 2:
        return np.array([], int)

    # fb follows the clock by a fixed delay that can land on a clock edge, where a fraction of a picosecond
    # moves an fb edge across it. Every fb edge is moved by the same amount to half a period from the clock.
    period = np.median(np.diff(clock))
    before = clock[np.searchsorted(clock, fb, side="right") - 1]
    phase = np.angle(np.mean(np.exp(2j * np.pi * (fb - before) / period))) / (2 * np.pi)
    fb = fb + (0.5 - phase % 1.0) * period
    if fb[-1] > clock[-1]:
        raise measure.MeasureError("the input clock ends within half a period of the last fb edge")
    return np.array([np.count_nonzero((clock > start) & (clock <= stop)) for start, stop in zip(fb, fb[1:])])


def divides_exactly(clock_edges, fb_edges, ratio, intervals):
    """True when each of the first INTERVALS fb periods holds exactly RATIO input edges."""
    if ratio < 1 or ratio != int(ratio):
        raise measure.MeasureError(f"divide ratio {ratio} is not a whole number of one or more")
    counts = divide_counts(clock_edges, fb_edges, intervals)
    return counts.size == intervals and bool(np.all(counts == ratio))


def gray_code(value):
    return value ^ (value >> 1)


def gray_steps(t, bits, level, start, apart):
    """Changes of the word BITS (most significant first) after START, and how many of them were not a single
    step forward in the Gray code. Changes of two bits less than APART seconds apart count as one change."""
    if not bits:
        raise measure.MeasureError("no bits")
    events = []
    word = 0
    for weight, v in enumerate(reversed(bits)):
        for edge in ("rise", "fall"):
            events += [(time, weight) for time in measure.crossings(t, v, level, edge, start)]
        if not t[0] <= start <= t[-1]:
            raise measure.MeasureError("the start lies outside the waveform")
        word |= int(np.interp(start, t, v) > level) << weight
    events.sort()
    order = [gray_code(value) for value in range(2 ** len(bits))]
    steps = errors = 0
    index = 0
    while index < len(events):
        time, weight = events[index]
        flipped = 1 << weight
        index += 1
        while index < len(events) and events[index][0] - time < apart:
            flipped ^= 1 << events[index][1]
            index += 1
        following = order[(order.index(word) + 1) % len(order)]
        steps += 1
        errors += (word ^ flipped) != following
        word ^= flipped
    return steps, errors


# BENCHES

def ring_max(point):
    """Frequency of the ring in its fastest band with vctrl at the supply, loaded by the prescaler and an
    output buffer input, with vbn from the bias cell."""
    body = f"""
{DRIVE}
Vsupply vdd 0 {{vdd}}
Xbias vdd 0 0 iref vbn vbp 0 vdd 0 vref vlo vhi bias
Npump iref iref 0 0 nmos_lvt nfin=2 l=42n
Xvco vdd 0 vdd vbn 0 0 0 0 ring 0 vco
Xpresc vdd 0 ring 0 ring_div presc
Xbuffer ring vdd gate
Xdivload ring_div vdd gate
* the bias starts at its operating point (it takes about 80 ns from zero); the .ic kicks the ring, and rshunt
* gives the prescaler's floating nodes a path in the operating point
.ic v(xvco.r1)=0 v(xvco.r2)={{vdd}}
.options method=trap rshunt=1e12
.tran {RING_STEP} {RING_STOP}
"""
    table, seconds = sim.simulate(point, "div_ring", body, ["v(ring)"])
    frequency = measure.frequency(table["time"], table["v(ring)"], point.vdd / 2, RING_START, least=4)
    sim.note(f"ring: {frequency / 1e9:.3f} GHz in band 0 at vctrl = vdd, {seconds:.0f} s")
    return frequency


def divider_run(point, frequency, setting):
    """One transient at one input frequency and one (P, S). Returns (divides exactly, table, reset release)."""
    pcount, scount = setting
    ratio = 4 * pcount + scount
    period = 1 / frequency
    edge = EDGE_SHARE * period
    release = RESET_CYCLES * period
    stop = release + (INTERVALS + 1) * ratio * period + 6 * period
    levels = {"p2": pcount >> 2 & 1, "p1": pcount >> 1 & 1, "p0": pcount & 1, "s1": scount >> 1 & 1, "s0": scount & 1}
    program = "\n".join(f"V{name} {name} 0 {{{value}*vdd}}" for name, value in levels.items())

    # The prescaler's output stages float while the clock is low, so the operating point can fail to converge
    # (seen at ss and -40 C). The run starts from zero instead, with the counters held in reset.
    body = f"""
{DRIVE}
Vsupply vdd 0 {{vdd}}
Vclock clock_source 0 PULSE(0 {point.vdd} 0 {edge:.4e} {edge:.4e} {period / 2 - edge:.4e} {period:.4e})
Xclock clock_source clk vdd drive
Vreset reset_source 0 PWL(0 0 {release:.4e} 0 {release + edge:.4e} {point.vdd})
Xreset reset_source rst_n vdd drive
{program}
Xpresc vdd 0 clk mc pout presc
Xcnt vdd 0 pout rst_n p2 p1 p0 s1 s0 mc fb pcnt3 pcnt2 pcnt1 pcnt0 cnt
Xpfd fb vdd gate
Xsync3 pcnt3 vdd gate
Xsync2 pcnt2 vdd gate
Xsync1 pcnt1 vdd gate
Xsync0 pcnt0 vdd gate
.options method=trap
.tran {min(period / STEPS_PER_CYCLE, MAX_STEP):.4e} {stop:.4e} uic
"""
    name = f"div_{frequency / 1e9:.3f}g_n{ratio}"
    probes = ["v(clk)", "v(fb)", "v(pcnt3)", "v(pcnt2)", "v(pcnt1)", "v(pcnt0)"]
    table, seconds = sim.simulate(point, name, body, probes)
    level = point.vdd / 2
    clock = measure.crossings(table["time"], table["v(clk)"], level, "rise")
    fb = measure.crossings(table["time"], table["v(fb)"], level, "rise", release)
    good = divides_exactly(clock, fb, ratio, INTERVALS)
    counts = divide_counts(clock, fb, INTERVALS)
    sim.note(f"{frequency / 1e9:.3f} GHz, N = {ratio}: counts {counts.tolist()}, {'exact' if good else 'miss'}, {seconds:.0f} s")
    return good, table, release


def first_miss(point, frequency, settings):
    """The first of SETTINGS that misses at FREQUENCY, or None with the tables of every run."""
    tables = []
    for setting in settings:
        good, table, release = divider_run(point, frequency, setting)
        if not good:
            return setting, []
        tables.append((table, release))
    return None, tables


def gray_ok(point, tables, frequency):
    """1 when pcnt moved one Gray step at a time in every run at the reported frequency."""
    if not tables:
        raise measure.MeasureError("no run to check the Gray count in")
    apart = 2 / frequency
    for table, release in tables:
        bits = [table[f"v(pcnt{index})"] for index in (3, 2, 1, 0)]
        steps, errors = gray_steps(table["time"], bits, point.vdd / 2, release + apart, apart)
        if steps < GRAY_LEAST or errors:
            sim.note(f"pcnt: {steps} changes, {errors} not one Gray step")
            return 0
    return 1


def search(point, ring):
    """Highest frequency in the bracket at which every setting divides exactly, with the runs that showed it.
    The top of the bracket is tried first. Bisection then runs only the settings that have missed so far,
    and the result is checked with every setting; a miss there starts another round below it."""
    bottom, top = (share * ring for share in SEARCH)
    missed, tables = first_miss(point, top, SETTINGS)
    if missed is None:
        sim.note("the divider passes at the top of the search, so the figures are lower bounds")
        return top, tables
    critical = [missed]
    high = top
    for _ in range(ROUNDS):
        low, shown = bottom, []
        for _ in range(TRIES):
            middle = math.sqrt(low * high)
            missed, tables = first_miss(point, middle, critical)
            if missed is None:
                low, shown = middle, tables
            else:
                high = middle
        checked = critical if shown else []
        missed, tables = first_miss(point, low, [setting for setting in SETTINGS if setting not in checked])
        if missed is None:
            return low, shown + tables
        if low == bottom:
            break
        critical.insert(0, missed)
        high = low
    raise measure.MeasureError(f"the divider misses with P, S = {missed} at {low / 1e9:.3f} GHz")


def main(point, name):
    ring = ring_max(point)
    highest, tables = search(point, ring)
    sim.figure("ring_max_ghz", ring / 1e9)
    sim.figure("div_max_ghz", highest / 1e9)
    sim.figure("speed_ratio", highest / ring)
    sim.figure("gray_ok", gray_ok(point, tables, highest))
