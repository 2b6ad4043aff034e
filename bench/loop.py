"""Closed loop: lock in the two-run form, with spur and power."""

import itertools
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure
import sim

sys.path.insert(0, str(sim.ROOT / "model"))

FREF = 250e6
TREF = 1 / FREF
N = 19  # power and lock are judged at the highest N
P, S = 4, 3
PRESET_TAP = 0.35  # sel 010
SETTLE_CYCLES = 400  # the most the settling run simulates
LEAST_STEP = 64  # earliest reference edge after which N may step from 18 to 19 in the settling run
STEP_MARGIN = 1.25  # the step follows the model's settling from the preset by this factor, plus a pause
PROBE_CYCLES = 200
PROBE_ERROR = 0.45e-9  # the settling run's first error is near this
JUDGED_CYCLES = 64
LOCK_TOLERANCE = 60e-12  # the specification's static phase error
LOCK_SPREAD = 10e-12
PAUSE_CYCLES = 8
HOLD_CYCLES = 16  # simulated past the first edge at which the lock test holds; the spur window
FIT_POINTS = (0.15, 0.25, 0.35, 0.45, 0.55)
WINDOW = (0.2, 0.5)  # where the settling run's cubic is fitted to the model's ring, which holds the loop
SPUR_SEED = 4  # the PFD-pump bench's seed whose zero moved furthest from the nominal one at tt
SPUR_CYCLES = 48
OFFSET = 40e-12  # fb late, then early, in the transistor cycles
DRIVER_DELAY = 8e-12  # reference driver, source to ref
CYCLES = 10
JUDGED_ERROR = 20e-12  # least error at which a transistor cycle's correction is judged
LEAST_JUDGED = 5

DIGITAL = ("band3", "band2", "band1", "band0", "trim4", "trim3", "trim2", "trim1", "trim0", "cp_en", "force_up",
           "preset_en", "vctrl_en", "sel2", "sel1", "sel0", "p2", "p1", "p0", "s1", "s0")
TRIM = 16  # the default code


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def tied(value, width):
    """Pins of a code tied to the vdd node or to ground, MSB first, for an instance line."""
    return " ".join("vdd" if bit else "0" for bit in bits(value, width))


def levels(band, extra=None):
    """DC levels of the core's control pins: the band, default trim, pump on, preset off, tap 0.35 V, N = 19."""
    chosen = dict(zip(DIGITAL, bits(band, 4) + bits(TRIM, 5) + [1, 0, 0, 0] + bits(2, 3) + bits(P, 3) + bits(S, 2)))
    chosen.update(extra or {})
    return chosen


def sources(chosen):
    """A DC source for each 0/1 level, or the given source text."""
    lines = []
    for name, value in chosen.items():
        level = value if isinstance(value, str) else ("{vdd}" if value else "0")
        lines.append(f"v{name} {name} 0 {level}")
    return "\n".join(lines)


def only(chosen, names):
    return {name: value for name, value in chosen.items() if name in names}


# OSCILLATOR

def oscillator(point, band, vctrl, name):
    """Frequency of the ring in one band at one control voltage, loaded by the output buffer and prescaler.
    The bias starts at its operating point; the .ic only kicks the ring off its metastable point."""
    body = f"""
vdd vdd 0 {{vdd}}
vctrl vctrl 0 {vctrl}
{sources(only(levels(band), ('band3', 'band2', 'band1', 'band0', 'sel2', 'sel1', 'sel0')))}
vmc mc 0 0
xbias vdd 0 0 iref vbn vbp sel2 sel1 sel0 vref vlo vhi bias
Nload iref iref 0 0 nmos_lvt nfin=2 l=42n
xvco vdd 0 vctrl vbn band3 band2 band1 band0 osc 0 vco
xobuf vdd 0 osc clk_out obuf
xpresc vdd 0 osc mc pout presc
Cload clk_out 0 50f
.ic v(xvco.r1)=0 v(xvco.r2)={{vdd}}
.tran 1p 4n 0 2p
"""
    table, seconds = sim.simulate(point, name, body, ["v(osc)"])
    return measure.frequency(table["time"], table["v(osc)"], point.vdd / 2, start=1e-9), seconds


def search_band(probe, target, bands=16):
    """The band whose frequency is nearest the target, by bisection on codes whose frequency falls as the code
    rises. PROBE(code) gives (frequency, cpu seconds). Returns (band, {code: frequency} as probed, cpu seconds)."""
    found, seconds = {}, 0.0

    def frequency(code):
        nonlocal seconds
        if code not in found:
            found[code], spent = probe(code)
            seconds += spent
        return found[code]

    low, high = 0, bands - 1
    while high - low > 1:
        middle = (low + high) // 2
        if frequency(middle) >= target:
            low = middle
        else:
            high = middle
    band = low if abs(frequency(low) - target) <= abs(frequency(high) - target) else high

    codes = sorted(found)
    wrong = [(lower, higher) for lower, higher in zip(codes, codes[1:]) if found[higher] > found[lower]]
    if wrong:
        lower, higher = wrong[0]
        raise measure.MeasureError(f"band {higher} runs faster than band {lower} "
                                   f"({found[higher] / 1e9:.3f} against {found[lower] / 1e9:.3f} GHz)")
    return band, found, seconds


def choose_band(point, target):
    """The band that centres the target at the preset tap."""
    band, found, seconds = search_band(lambda code: oscillator(point, code, PRESET_TAP, f"band{code}"), target)
    sim.note(f"band search at 0.35 V, {len(found)} of 16 bands: "
             + ", ".join(f"{code}:{found[code] / 1e9:.3f}" for code in sorted(found)))
    return band, seconds


def fit(point, band):
    """Cubic f(vctrl) of the chosen band over the fit points."""
    frequencies, seconds = [], 0.0
    for vctrl in FIT_POINTS:
        frequency, spent = oscillator(point, band, vctrl, f"fit{int(vctrl * 1000)}")
        frequencies.append(frequency)
        seconds += spent
    coefficients = np.polynomial.polynomial.polyfit(FIT_POINTS, frequencies, 3)
    return coefficients, frequencies, seconds


# STARTING STATE
# The bias takes about 80 ns to start from zero, while the divider and the PFD have no usable operating point and
# neither has the pump at ff. The runs that start from zero (uic) therefore set the bias and the ring's converter
# from an operating point of those two cells alone, with the ring held at a kick, and give the pump and comparators
# WARMUP to settle before the counters or the reference start.
# Under uic the FinFETs' own internal nodes start at 0 V whatever the .ic says, and the charge that they take on the
# first step throws the bias's vp about 17 mV high at ff. The constant-gm core then needs some 50 ns to recover, and
# the ring runs up to 4% slow meanwhile. Clamps therefore hold every node of the operating point, and the filter,
# for the first HOLD seconds and then let go.

ANALOG = {"xbias": "bias", "xvco": "vco"}
SWITCHED = re.compile(r"(?m)^(Cs) (\S+) (\S+) \{([0-9.]+)([fp])\*cap_scale\}$")
BIAS_NETS = ("iref", "vbn", "vbp", "vref", "vlo", "vhi")
WARMUP = 8e-9
HOLD = 1e-9
HOLD_CONDUCTANCE = 0.01
# the PFD's flops cleared: its reset loop also has a metastable operating point
RING_KICK = {("xvco", "r1"), ("xvco", "r2")}
PFD_CLEARED = {"qu": 0, "qd": 0, "fu_qb": 1, "fd_qb": 1, "r1": 1, "rstb": 1, "rst": 0}


def inner_nodes(netlist, cell):
    text = netlist.read_text()
    found = re.search(rf"(?ms)^\.subckt {cell} (.*?)\n(.*?)^\.ends", text)
    if not found:
        raise sim.SimulationError(f"no subcircuit {cell} in {netlist}")
    nodes = set()
    for line in found[2].split("\n"):
        words = line.split()
        if words and words[0][0] in "NnRrCc":
            nodes.update(words[1:5] if words[0][0] in "Nn" else words[1:3])
    return sorted(nodes - set(found[1].split()))


def clamps(pairs, until=HOLD):
    """Bench clamps that pull each (node, volts) to its value until UNTIL and then let go."""
    lines = []
    for index, (node, value) in enumerate(pairs):
        try:
            volts = float(value)
        except ValueError:
            raise sim.SimulationError(f"start value {value!r} of {node} is not a number") from None
        lines.append(f"bhold{index} {node} 0 i='time < {until:.6g} ? (v({node}) - {volts:.6g}) * {HOLD_CONDUCTANCE:g} : 0'")
    return "\n".join(lines)


def bias_at_dc(netlist):
    """The bias cell as subcircuit bias_dc, with its switched capacitor replaced by the resistor that it averages
    to at the reference rate. An operating point has no clock, so this copy alone gives the pump reference its
    running current, for the states that start the transient runs."""
    text = netlist.read_text()
    found = re.search(r"(?ms)^\.subckt bias .*?^\.ends", text)
    if not found:
        raise sim.SimulationError(f"no subcircuit bias in {netlist}")
    cell = found[0]
    switched = SWITCHED.findall(cell)
    if len(switched) != 1:
        raise sim.SimulationError(f"the bias cell of {netlist} has no single switched capacitor Cs of the form value*cap_scale")
    _, node, ground, value, unit = switched[0]
    capacitance = float(value) * SCALES[unit]
    # the switch between the capacitor and its node is off at DC, so the resistor goes on the node it serves
    serves = re.search(rf"(?m)^N\S+ (\S+) \S+ {node} ", cell)
    if not serves:
        raise sim.SimulationError(f"no switch onto {node} in the bias cell of {netlist}")
    cell = SWITCHED.sub(f"Rswitched {serves[1]} {ground} {{{1 / (capacitance * FREF):.6g}/cap_scale}}", cell)
    return cell.replace(".subckt bias ", ".subckt bias_dc ", 1)


def bias_state(point, name, temp=None, vdd=None):
    """.ic card of the bias nodes at the operating point of bias_at_dc, and its CPU seconds."""
    nodes = [f"xbias.{node}" for node in inner_nodes(point.netlist, "bias")] + list(BIAS_NETS)
    body = f"""
.options rshunt=1e12
vdd vdd 0 {{vdd}}
{bias_at_dc(point.netlist)}
xbias vdd 0 0 iref vbn vbp 0 vdd 0 vref vlo vhi bias_dc
Nload iref iref 0 0 nmos_lvt nfin=30 l=84n
.op
"""
    table, seconds = sim.simulate(point, name, body, [f"v({node})" for node in nodes], temp=temp, vdd=vdd)
    # under uic a capacitor to a supply that is not listed starts as if the supply were at 0 V
    pairs = [f"v({node})={table[f'v({node})'][0]:.6g}" for node in nodes] + ["v(vdd)={vdd}"]
    return ".ic " + " ".join(pairs), seconds


def start_state(point, band, vctrl, prefix, instances):
    """.ic card that puts the bias (and the ring's converter when "xvco" is listed) of the instances under PREFIX
    (such as "xcore.") at their operating point, with the filter at VCTRL, and clears the PFD's flops when "xpfd"
    is listed; the clamps that hold those analog nodes through the first HOLD follow it."""
    nodes = [f"{instance}.{node}" for instance in instances if instance in ANALOG
             for node in inner_nodes(point.netlist, ANALOG[instance]) if (instance, node) not in RING_KICK]
    nodes += list(BIAS_NETS) * ("xbias" in instances)
    body = f"""
vdd vdd 0 {{vdd}}
{sources(only(levels(band), ('band3', 'band2', 'band1', 'band0', 'sel2', 'sel1', 'sel0')))}
vctrl vctrl 0 {vctrl}
{bias_at_dc(point.netlist)}
xbias vdd 0 0 iref vbn vbp sel2 sel1 sel0 vref vlo vhi bias_dc
Nload iref iref 0 0 nmos_lvt nfin=30 l=84n
xvco vdd 0 vctrl vbn band3 band2 band1 band0 osc 0 vco
.ic v(xvco.r1)=0 v(xvco.r2)={{vdd}}
.op
"""
    table, _ = sim.simulate(point, "start_op", body, [f"v({node})" for node in nodes])
    pairs = [(f"{prefix}{node}", f"{table[f'v({node})'][0]:.6g}") for node in nodes]
    pairs += [(node, f"{vctrl:.6g}") for node in ("vctrl", "vint")]  # brought out of the core to the bench
    held = clamps(pairs)
    # under uic a capacitor to a supply that is not listed starts as if the supply were at 0 V
    pairs.append(("vdd", "{vdd}"))
    if "xpfd" in instances:
        pairs += [(f"{prefix}xpfd.{node}", "{vdd}" if high else "0") for node, high in PFD_CLEARED.items()]
    return ".ic " + " ".join(f"v({node})={value}" for node, value in pairs) + "\n" + held


CLOCKED = {"xbias": "bias", "xcp": "cp", "xpreset": "preset", "xwin": "win", "xlpf": "lpf"}


def state_samples(table, nodes, times):
    """Each node's value at each of TIMES, interpolated, as an array (times by nodes)."""
    t = table["time"]
    if times[0] < t[0] or times[-1] > t[-1]:
        raise measure.MeasureError("a sample time lies outside the run")
    missing = [node for node in nodes if f"v({node})" not in table]
    if missing:
        raise measure.MeasureError(f"the state run lacks {', '.join(missing)}")
    return np.array([[np.interp(time, t, table[f"v({node})"]) for node in nodes] for time in times])


def preset_state(point, vref, name):
    """Operating point of the preset holding the filter at VREF, as {node: volts} for its own nodes, the filter's
    and vint and vctrl. The state run's clamps on the filter would push its buffer hard against them, and the
    buffer, compensated for the filter's capacitance, takes tens of nanoseconds to come back."""
    nodes = [f"{instance}.{node}" for instance in ("xpreset", "xlpf") for node in inner_nodes(point.netlist, CLOCKED[instance])]
    nodes += ["vctrl", "vint"]
    body = f"""
.options rshunt=1e12
vdd vdd 0 {{vdd}}
vpreset_en preset_en 0 {{vdd}}
vvctrl_en vctrl_en 0 {{vdd}}
vref vref 0 {vref:.6g}
xlpf vctrl vint 0 lpf
xpreset vdd 0 vctrl vint vref preset_en vctrl_en preset
.op
"""
    table, seconds = sim.simulate(point, name, body, [f"v({node})" for node in nodes])
    return {node: float(table[f"v({node})"][0]) for node in nodes}, seconds


def clocked_state(point, band, vctrl, preset, name):
    """.ic card and clamps of the bias, pump, preset, comparators and filter as they run with the bias clock, at
    the phase that a run whose clock first rises at CLOCK_LEAD has at t = 0. The cells run alone for STATE_CYCLES
    from the operating point of bias_at_dc, the pump off and the filter held at VCTRL by bench clamps, with the
    preset buffer on when PRESET, and then takes the preset's own state from preset_state; fails unless the last
    two samples of every node outside the preset agree within STATE_DRIFT."""
    nodes = [f"{instance}.{node}" for instance, cell in CLOCKED.items() for node in inner_nodes(point.netlist, cell)]
    nodes += list(BIAS_NETS) + ["vctrl", "vint"]
    stop = STATE_CYCLES * TREF + 10e-12
    held = "\n".join(f"bkeep{index} {node} 0 i='(v({node}) - {vctrl:.6g}) * {HOLD_CONDUCTANCE:g}'"
                     for index, node in enumerate(("vctrl", "vint")))
    chosen = only(levels(band, {"cp_en": 0, "preset_en": int(preset), "vctrl_en": int(preset)}),
                  ("trim4", "trim3", "trim2", "trim1", "trim0", "cp_en", "force_up", "preset_en", "vctrl_en",
                   "sel2", "sel1", "sel0"))
    body = f"""
vdd vdd 0 {{vdd}}
vdrv vdrv 0 {{vdd}}
vclockin clockin 0 pulse(0 {{vdd}} {CLOCK_LEAD} 15p 15p {TREF / 2 - 15e-12} {TREF})
xclockdrv vdrv 0 clockin clock clkdrv
{sources(chosen)}
vupb upb 0 {{vdd}}
vdn dn 0 0
xbias vdd 0 clock iref vbn vbp sel2 sel1 sel0 vref vlo vhi bias
xcp vdd 0 upb dn vctrl iref trim4 trim3 trim2 trim1 trim0 cp_en force_up cp
xlpf vctrl vint 0 lpf
xpreset vdd 0 vctrl vint vref preset_en vctrl_en preset
xwin vdd 0 vint vlo vhi vbn below above win
{start_state(point, band, vctrl, "", ("xbias",))}
{held}
.options method=gear
.tran 10p {stop:.6e} 0 10p uic
"""
    table, seconds = sim.simulate(point, name, body, [f"v({node})" for node in nodes],
                                  includes=[sim.ROOT / "bench" / "drivers.spice"])
    last, before = state_samples(table, nodes, [STATE_CYCLES * TREF, (STATE_CYCLES - 1) * TREF])
    # an idle preset's nodes have no bias and drift; a working one's come from preset_state
    moved = np.where([node.startswith("xpreset.") for node in nodes], 0.0, np.abs(last - before))
    if moved.max() > STATE_DRIFT:
        worst = int(np.argmax(moved))
        raise measure.MeasureError(f"{nodes[worst]} still moves {moved[worst] * 1e3:.2f} mV a cycle after {STATE_CYCLES} "
                                   "cycles of the bias clock")
    found = dict(zip(nodes, last))
    if preset:
        held_op, spent = preset_state(point, found["vref"], f"{name}_preset")
        found.update(held_op)
        seconds += spent
    pairs = [(node, f"{value:.6g}") for node, value in found.items()]
    clamped = clamps(pairs)
    pairs.append(("vdd", "{vdd}"))
    pairs += [(f"xpfd.{node}", "{vdd}" if high else "0") for node, high in PFD_CLEARED.items()]
    return ".ic " + " ".join(f"v({node})={value}" for node, value in pairs) + "\n" + clamped, seconds


# DIVIDER

def core_deck(band, release, ref_source, stop, state, extra=None, options=None):
    """The whole core on transistors from STATE (start_state), counters released at RELEASE, with OPTIONS (an
    .options line's settings) after the deck's own."""
    settings = f".options {options}\n" if options else ""
    return f"""
vdd vdd 0 {{vdd}}
vdrv vdrv 0 {{vdd}}
vrefin refin 0 {ref_source}
xrefdrv vdrv 0 refin ref clkdrv
vrst rst_n 0 pwl(0 0 {release} 0 {release + 10e-12} {{vdd}})
{sources(levels(band, extra))}
xcore vdd 0 ref clk_out vctrl vint band3 band2 band1 band0 trim4 trim3 trim2 trim1 trim0 cp_en force_up
+ preset_en vctrl_en sel2 sel1 sel0 rst_n p2 p1 p0 s1 s0 below above pcnt3 pcnt2 pcnt1 pcnt0 0 pll_core
Cload clk_out 0 50f
{state}
{settings}.tran 1p {stop} 0 2p uic
"""


CORE_INCLUDES = (sim.CORE, sim.ROOT / "bench" / "drivers.spice")
RELEASE = WARMUP


def divider(point, band, state):
    """With the pump off and no reference, the first fb edge after rst_n, the fb delay after its oscillator edge
    and the ring's frequency in the whole core. The cycles run starts the same way at the corrected lock voltage,
    so its first fb edge falls near this one."""
    body = core_deck(band, RELEASE, "0", RELEASE + 2 * N / 4.75e9 + 2e-9, state, {"cp_en": 0})
    table, seconds = sim.simulate(point, "divider", body, ["v(xcore.osc)", "v(xcore.fb)"], includes=CORE_INCLUDES)
    osc = measure.crossings(table["time"], table["v(xcore.osc)"], point.vdd / 2, "rise")
    fb = measure.crossings(table["time"], table["v(xcore.fb)"], point.vdd / 2, "rise", start=RELEASE)
    if fb.size < 2:
        raise measure.MeasureError("the divider gave fewer than two fb edges after reset")
    counted = np.count_nonzero((osc > fb[0]) & (osc <= fb[1]))
    if counted != N:
        raise measure.MeasureError(f"the divider counts {counted} oscillator cycles per fb cycle, not {N}")
    delay = fb[0] - osc[osc < fb[0]][-1]
    ring = (np.count_nonzero(osc > RELEASE) - 1) / (osc[-1] - osc[osc > RELEASE][0])
    return fb[0], delay, ring, seconds


# SETTLING RUN: transistor phase detector, pump, filter, bias; fitted oscillator and divider

def holds(ref, fb):
    """The lock test over the last JUDGED_CYCLES reference edges: each pairs with one fb edge within
    LOCK_TOLERANCE, and the errors over them move less than LOCK_SPREAD."""
    return (measure.settled(ref, fb, JUDGED_CYCLES, LOCK_TOLERANCE)
            and np.ptp(measure.phase_errors(ref[-JUDGED_CYCLES:], fb)) < LOCK_SPREAD)


def first_hold(ref, fb, since=0):
    """Index of the first reference edge at which the lock test holds over the edges ending there, judging only
    edges after edge SINCE, or None."""
    edges = []
    for name, values in (("reference", ref), ("fb", fb)):
        values = np.asarray(values, float)
        if values.ndim != 1 or not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
            raise measure.MeasureError(f"{name} edges must be finite and rising in time")
        edges.append(values)
    ref, fb = edges
    for index in range(since + JUDGED_CYCLES, ref.size):
        if holds(ref[:index + 1], fb):
            return index
    return None


def release(at=WARMUP):
    """Pump enabled and both preset switches opened at AT."""
    opened = f"pwl(0 {{vdd}} {at} {{vdd}} {at + 10e-12} 0)"
    return {"cp_en": f"pwl(0 0 {at} 0 {at + 10e-12} {{vdd}})", "preset_en": opened, "vctrl_en": opened}


def settle_deck(band, coefficients, delay, state, start, stop, preset=True, phase=-0.25, step=None):
    """Deck of the settling run: the reference from START, the pump on and the preset released PRESET_LEAD before
    it (the preset stays off when PRESET is false), and the fitted oscillator's phase starting at PHASE. With STEP,
    N is 18 until STEP_DELAY after reference edge STEP and 19 from then on."""
    enable = start - 0.5e-9
    c0, c1, c2, c3 = coefficients
    opened = release(start - PRESET_LEAD)
    extra = opened if preset else {**opened, "preset_en": 0, "vctrl_en": 0}
    if step is not None:
        change = start + DRIVER_DELAY + step * TREF + STEP_DELAY
        extra["s0"] = f"pwl(0 0 {change:.6e} 0 {change + 10e-12:.6e} {{vdd}})"
    chosen = levels(band, extra)
    return f"""
vdd vdd 0 {{vdd}}
vdrv vdrv 0 {{vdd}}
vrefin refin 0 pulse(0 {{vdd}} {start} 15p 15p {TREF / 2 - 15e-12} {TREF})
xrefdrv vdrv 0 refin ref clkdrv
vclockin clockin 0 pulse(0 {{vdd}} {start - BIAS_CLOCK_CYCLES * TREF} 15p 15p {TREF / 2 - 15e-12} {TREF})
xclockdrv vdrv 0 clockin clock clkdrv
ven en 0 pwl(0 0 {enable} 0 {enable + 10e-12} {{vdd}})
{sources(chosen)}
xbias vdd 0 clock iref vbn vbp sel2 sel1 sel0 vref vlo vhi bias
xpfd vdd 0 ref fb up upb dn dnb pfd
xcp vdd 0 upb dn vctrl iref trim4 trim3 trim2 trim1 trim0 cp_en force_up cp
xlpf vctrl vint 0 lpf
xpreset vdd 0 vctrl vint vref preset_en vctrl_en preset
xwin vdd 0 vint vlo vhi vbn below above win
xosc vdd 0 vctrl en p2 p1 p0 s1 s0 fb bvcodiv c0={c0} c1={c1} c2={c2} c3={c3} td={delay}
.ic v(xosc.phi)={phase:.6g}
{state}
* trap stops on a tiny step at the reference edges here, above a 2 ps step
* a larger step than 10 ps can span the PFD's switching at an fb edge, and once Newton fails there every retry fails
.options method=gear
.tran 10p {stop} 0 10p uic
"""


# The pump reference's switched capacitor runs some 60 mV off bias_at_dc's state on iref, and the kick as its clock
# starts throws the taps by up to 30 mV, which the preset's buffer is slow to take back out of vint. The settling
# runs therefore start from the running state of the bias, pump, preset and comparators (clocked_state), with the
# bias clock in the same phase, and give it BIAS_CLOCK_CYCLES before the reference starts.
CLOCK_LEAD = 1e-9  # first rising edge of the bias clock in the clocked runs
BIAS_CLOCK_CYCLES = 2
PRESET_LEAD = 4e-9
SETTLE_START = CLOCK_LEAD + BIAS_CLOCK_CYCLES * TREF
STATE_CYCLES = 40  # the pump reference rings for some 30 cycles at ff and -40 C
STATE_DRIFT = 1e-3  # most that any node may move between the state run's last two samples
SETTLE_INCLUDES = (sim.ROOT / "bench" / "behavioural.spice", sim.ROOT / "bench" / "drivers.spice")


def settle(point, band, coefficients, delay, state, step):
    """The settling run from the preset at N = 18, with N stepped to 19 after reference edge STEP, paused
    every PAUSE_CYCLES reference cycles to look for lock; it stops HOLD_CYCLES after the first edge past the step at
    which the lock test holds, or at SETTLE_CYCLES."""
    start = SETTLE_START
    body = settle_deck(band, coefficients, delay, state, start, start + SETTLE_CYCLES * TREF, step=step)

    # pauses fall mid-cycle, clear of the reference edges
    pauses = (start + (PAUSE_CYCLES * count + 0.5) * TREF for count in itertools.count(1))
    ending = []

    def next_pause(table):
        now = table["time"][-1]
        if not ending:
            ref = measure.crossings(table["time"], table["v(ref)"], point.vdd / 2, "rise")
            fb = measure.crossings(table["time"], table["v(fb)"], point.vdd / 2, "rise")
            found = first_hold(ref, fb, step) if ref.size > step + JUDGED_CYCLES else None
            if found is None:
                return next(pauses)
            # Stop half a cycle past the last held edge, so that its fb edge is in the run whether early or late
            ending.append(ref[found] + (HOLD_CYCLES + 0.5) * TREF)
        return ending[0] if ending[0] > now else None

    table, seconds = sim.simulate_paused(point, "settle", body, ["v(ref)", "v(fb)", "v(vctrl)", "v(vint)", "i(vdd)"],
                                         ["v(ref)", "v(fb)"], next(pauses), next_pause, includes=SETTLE_INCLUDES)
    return table, seconds


def starting_phase(error, delay, coefficients):
    """Phase of the fitted oscillator at t = 0 that puts its first fb edge ERROR after the settling run's first
    reference edge, with the loop at lock (the oscillator at N times the reference from its enable)."""
    enable = SETTLE_START - 0.5e-9
    edge = SETTLE_START + DRIVER_DELAY + error
    return delay * coefficients[0] / N - (edge - enable) / TREF


def seeded_settle(point, band, coefficients, delay, state, error):
    """The settling run again with the pump's mismatch of SPUR_SEED, started where the nominal run ended (STATE at
    its control voltage, fb ERROR after ref) and run for SPUR_CYCLES, so that the pump's mismatch sets the ripple
    of the last HOLD_CYCLES."""
    start = SETTLE_START
    body = settle_deck(band, coefficients, delay, state, start, start + SPUR_CYCLES * TREF, preset=False,
                       phase=starting_phase(error, delay, coefficients))
    return sim.simulate(point, f"settle_seed{SPUR_SEED}", body, ["v(ref)", "v(fb)", "v(vctrl)", "v(vint)"],
                        includes=SETTLE_INCLUDES, seed=SPUR_SEED)


def judge_settle(table, vdd, coefficients, since=0):
    """Lock test, static error and spur at the end of a settling run, and its lock time from reference edge
    SINCE."""
    t = table["time"]
    ref = measure.crossings(t, table["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(t, table["v(fb)"], vdd / 2, "rise")
    locked = holds(ref, fb)
    final = float(np.mean(measure.phase_errors(ref[-JUDGED_CYCLES:], fb)[-16:]))
    cycles = ref.size
    ref = ref[since:]
    all_errors = measure.phase_errors(ref, fb)
    # last reference edge still away from the final error by more than the spread
    away = np.nonzero(np.abs(all_errors - final) > LOCK_SPREAD)[0]
    lock_time = float(ref[min(away[-1] + 1, ref.size - 1)] - ref[0]) if away.size else 0.0
    return {"locked": int(locked), "cycles": int(cycles), "phase_error_ps": final * 1e12,
            "lock_time_us": lock_time * 1e6, **spur(table, coefficients)}


def spur(table, coefficients):
    """Mean control voltage, its ripple at the reference frequency and the reference spur over the last
    HOLD_CYCLES reference periods of a settling run."""
    t = table["time"]
    window = t[-1] - HOLD_CYCLES * TREF
    vctrl = float(np.mean(table["v(vctrl)"][t > window]))
    ripple = measure.tone(t, table["v(vctrl)"], FREF, window - 1e-12, HOLD_CYCLES)
    kvco = float(np.polynomial.polynomial.polyval(vctrl, np.polynomial.polynomial.polyder(coefficients)))
    return {"vctrl_v": vctrl, "ripple_uv": ripple * 1e6, "kvco_ghz_per_v": kvco / 1e9,
            "spur_dbc": measure.spur_dbc(ripple, kvco, FREF)}


def judge_seeded(table, vdd, coefficients):
    """Phase error over the last HOLD_CYCLES and the spur of the seeded run."""
    missing = [name for name in ("v(ref)", "v(fb)", "v(vctrl)") if name not in table]
    if missing:
        raise measure.MeasureError(f"the seeded settling run lacks {', '.join(missing)}")
    ref = measure.crossings(table["time"], table["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(table["time"], table["v(fb)"], vdd / 2, "rise")
    errors = measure.phase_errors(ref[-HOLD_CYCLES:], fb)
    if errors.size < HOLD_CYCLES:
        raise measure.MeasureError(f"only {errors.size} of the last {HOLD_CYCLES} reference edges pair with an fb edge")
    return {"phase_error_ps": float(np.mean(errors)) * 1e12, **spur(table, coefficients)}


# MODEL FROM THE SAME START

STEP_BENCH = sim.ROOT / "model" / "step_tb.sv"
MODEL = sim.ROOT / "model" / "pll_core.sv"
PROBE_RELEASE = 40e-9  # rst_n of the model, once its preset has settled vctrl
PLACING_RUNS = 4
PLACING_TOLERANCE = 0.1e-12
STEP_DELAY = 0.1e-9  # after the reference edge, so that the fb cycle just begun takes the new N whole


def edges_of(text):
    """Reference and fb edges in seconds from the step bench's output, with its closing line checked."""
    found = {"ref": [], "fb": []}
    finished = False
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in found:
            if len(words) != 2:
                raise measure.MeasureError(f"step bench line {line!r} is not one name and one time")
            found[words[0]].append(float(words[1]) * 1e-12)
        elif line.strip() == "step: done":
            finished = True
    if not finished:
        raise measure.MeasureError("the step bench did not finish")
    return np.array(found["ref"]), np.array(found["fb"])


def model_run(folder, name, settings):
    """Build and run the step bench in Icarus with SETTINGS as its parameters; returns its output."""
    tools = [shutil.which(tool) for tool in ("iverilog", "vvp")]
    if None in tools:
        raise sim.SimulationError("iverilog or vvp is not installed")
    binary = (folder / f"{name}.vvp").resolve()
    built = subprocess.run([tools[0], "-g2012", "-s", "step_tb", "-o", str(binary),
                            *[f"-Pstep_tb.{key}={value}" for key, value in settings.items()], str(MODEL), str(STEP_BENCH)],
                           capture_output=True, text=True)
    if built.returncode:
        raise sim.SimulationError(f"iverilog failed: {built.stderr.strip()}")
    done = subprocess.run([tools[1], "-n", str(binary)], capture_output=True, text=True, cwd=folder, timeout=600)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode or "FATAL" in done.stdout + done.stderr:
        raise sim.SimulationError(f"the model's step bench failed; see {folder / name}.log")
    return done.stdout


def model_steps(point, path, band, first_error, step_cycle, cycles, first_ratio=N - 1):
    """Reference and fb edges of the model from the preset with fb FIRST_ERROR after the first reference edge, N
    at FIRST_RATIO and stepped to 19 after reference edge STEP_CYCLE as in the settling run. A first run without
    a reference finds where fb starts, so that the next can place its reference there."""
    settings = {"PARAMETER_FILE": f'"{Path(path).resolve()}"', "BAND": band, "TRIM": TRIM, "SEL": 2, "P": P, "S_BEFORE": first_ratio - 4 * P,
                "S_AFTER": S, "TEMP": f"{point.temp:.1f}", "VDD": f"{point.vdd:.4f}",
                "RELEASE": f"{PROBE_RELEASE * 1e12:.1f}", "OPEN": f"{2 * PROBE_RELEASE * 1e12:.1f}",
                "STOP": f"{(PROBE_RELEASE + 2 * TREF) * 1e12:.1f}"}
    _, fb = edges_of(model_run(point.folder, "model_probe", settings))
    if fb.size < 1:
        raise measure.MeasureError("the model gave no fb edge after rst_n")
    # The pump speeds the ring up before the first fb edge, so the reference is moved until the error that the
    # run measures at that edge is the one asked for.
    start = fb[0] - first_error
    for _ in range(PLACING_RUNS):
        settings.update({"OPEN": f"{(start - PRESET_LEAD) * 1e12:.1f}", "REF_START": f"{start * 1e12:.4f}",
                         "STEP_AT": f"{(start + step_cycle * TREF + STEP_DELAY) * 1e12:.4f}",
                         "STOP": f"{(start + (cycles - 0.5) * TREF) * 1e12:.1f}"})
        ref, fb = edges_of(model_run(point.folder, "model_steps", settings))
        if ref.size < 1 or fb.size < 1:
            raise measure.MeasureError("the model gave no reference or fb edge")
        miss = fb[0] - ref[0] - first_error
        if abs(miss) < PLACING_TOLERANCE:
            return ref, fb
        start += miss
    raise measure.MeasureError(f"the model's first error stays {miss * 1e12:.2f} ps from {first_error * 1e12:.2f} ps")


# COMPARISON
# Both responses are the phase error of each reference cycle, fb minus ref, with the edges paired in order from
# the first of each, so a response can run past half a period.

SETTLED_SHARE = 0.05
STAY_CYCLES = 4  # the least run of settled cycles that counts as staying


def response(ref, fb):
    """fb minus ref for each reference cycle that has its fb edge."""
    edges = []
    for name, values in (("reference", ref), ("fb", fb)):
        values = np.asarray(values, float)
        if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
            raise measure.MeasureError(f"{name} edges must be at least two, finite and rising in time")
        edges.append(values)
    ref, fb = edges
    count = min(ref.size, fb.size)
    errors = fb[:count] - ref[:count]
    if np.any(np.abs(errors) >= TREF):
        raise measure.MeasureError("an fb edge lies a whole reference period from its reference edge: a cycle slip")
    return errors


def settled_at(errors, start, stop):
    """Peak magnitude of ERRORS from START to STOP and the first cycle from which they stay within SETTLED_SHARE of
    it; fails unless they stay so for STAY_CYCLES before STOP."""
    errors = np.asarray(errors, float)
    if stop > errors.size or stop - start <= STAY_CYCLES:
        raise measure.MeasureError(f"the response holds {errors.size} cycles, not {stop}")
    part = np.abs(errors[start:stop])
    peak = float(part.max())
    if not peak > 0:
        raise measure.MeasureError("the response has no error to compare")
    outside = np.nonzero(part > SETTLED_SHARE * peak)[0]
    settled = start + int(outside[-1]) + 1
    if stop - settled < STAY_CYCLES:
        raise measure.MeasureError(f"the response does not stay within {SETTLED_SHARE:.0%} of its peak before cycle {stop}")
    return peak, settled


def step_error_pct(transistor, model, start, stop=None):
    """Largest difference of the model's response from the transistors' from cycle START until the transistors'
    stays within SETTLED_SHARE of its peak (sought before STOP), as a percentage of that peak."""
    transistor, model = np.asarray(transistor, float), np.asarray(model, float)
    stop = transistor.size if stop is None else stop
    peak, settled = settled_at(transistor, start, stop)
    if model.size <= settled or not np.all(np.isfinite(model[start:settled + 1])):
        raise measure.MeasureError(f"the model's response does not reach cycle {settled}")
    difference = np.abs(model[start:settled + 1] - transistor[start:settled + 1])
    return float(100 * difference.max() / peak), settled


def step_edge(errors):
    """Reference edge after which N steps, from the model's response to the preset: the cycle from which it stays
    within SETTLED_SHARE of its peak, times STEP_MARGIN, plus one pause, in whole pauses and no earlier than
    LEAST_STEP."""
    _, settled = settled_at(errors, 0, len(errors))
    return max(LEAST_STEP, PAUSE_CYCLES * int(np.ceil((STEP_MARGIN * settled + PAUSE_CYCLES) / PAUSE_CYCLES)))


# TEN CYCLES ON TRANSISTORS, started in lock

CYCLE_PROBES = ("v(ref)", "v(xcore.fb)", "v(xcore.osc)", "v(vint)", "v(vctrl)", "i(vdd)")
SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


CYCLES_RELEASE = 4e-9  # the clamps let go at 1 ns, and the pump is off until the reference is placed
FIRST_LOOK = CYCLES_RELEASE + 2e-9  # fb's first edge comes about 3.5 ns after the counters' release
LOOK_STEP = 0.25e-9
CLEAR_DELAY = 0.2e-9  # a reference edge this long after the pause clears the PFD, which fb's first edge has set
PUMP_DELAY = 0.6e-9
RING_FROM = HOLD + 2e-9  # the ring's frequency is taken from here to fb's first edge
CYCLES_STOP = CYCLES_RELEASE + 20e-9 + (CYCLES + 2) * TREF  # the run ends at its last pause, long before this
# KLU and a looser truncation error save about a quarter of the run's CPU, and nearly every step then sits at the
# 2 ps limit. The ring runs some 0.01% slower, but the reference is placed from the same run, so each cycle's error
# moves by about a picosecond.
CYCLES_OPTIONS = "klu trtol=14 chgtol=3e-17"
CYCLES_TAIL = 0.1e-9  # simulated past the last reference edge, which the driver passes on within 20 ps


def placed_reference(first, frequency, driver_delay=DRIVER_DELAY):
    """Reference edges of the transistor cycles, from fb's first edge and the ring's frequency in the core. The
    first five put ref OFFSET ahead of fb (fb late) and the last six OFFSET behind it (fb early), each at the middle
    of its group, for a ring that keeps its frequency; the edges within a group are one reference period apart."""
    if not (np.isfinite(first) and np.isfinite(frequency)) or frequency <= 0:
        raise measure.MeasureError("fb's first edge and the ring's frequency must be finite and positive")
    period = N / frequency
    second = first + period
    edges = []
    for group, sign in ((range(CYCLES // 2), 1), (range(CYCLES // 2, CYCLES + 1), -1)):
        middle = (group[0] + group[-1]) / 2
        anchor = second + middle * (period - TREF) - driver_delay - sign * OFFSET
        edges += [anchor + k * TREF for k in group]
    return np.array(edges)


def reference_wave(clear, edges):
    """PWL points of the reference source: the clearing edge, then EDGES, each held high for half a period."""
    points = [(0.0, 0.0)]
    for edge, high in [(clear, TREF / 4)] + [(edge, TREF / 2) for edge in edges]:
        points += [(edge, 0.0), (edge + 15e-12, 1.0), (edge + high, 1.0), (edge + high + 15e-12, 0.0)]
    return points


def cycles(point, band, state):
    """Ten reference cycles on the whole core. The pump stays off and the reference silent until fb's first edge
    after the counters' release; then an edge clears the PFD, the pump comes on, and the reference takes the edges
    that placed_reference gives from that fb edge and the ring's frequency so far."""
    body = core_deck(band, CYCLES_RELEASE, "pwl(0 0 1 0)", CYCLES_STOP, state, {"cp_en": 0}, CYCLES_OPTIONS)
    plan = {}

    def next_pause(table):
        now = table["time"][-1]
        if "edges" not in plan:
            fb = measure.crossings(table["time"], table["v(xcore.fb)"], point.vdd / 2, "rise", start=CYCLES_RELEASE)
            if fb.size == 0:
                if now > CYCLES_STOP - (CYCLES + 2) * TREF:
                    raise measure.MeasureError("fb gave no edge after the counters' release")
                return now + LOOK_STEP
            osc = measure.crossings(table["time"], table["v(xcore.osc)"], point.vdd / 2, "rise", start=RING_FROM)
            if osc.size < N:
                raise measure.MeasureError(f"only {osc.size} ring edges before fb's first edge")
            plan["frequency"] = (osc.size - 1) / (osc[-1] - osc[0])
            plan["edges"] = placed_reference(fb[0], plan["frequency"])
            plan["first"] = fb[0]
            wave = reference_wave(now + CLEAR_DELAY, plan["edges"])
            levels_text = " ".join(f"{time:.6e} {value * point.vdd:.6g}" for time, value in wave)
            return now + PUMP_DELAY, [f"alter @vrefin[pwl] = [ {levels_text} ]"]
        if "pump" not in plan:
            plan["pump"] = now
            return plan["edges"][-1] + CYCLES_TAIL, [f"alter vcp_en dc = {point.vdd:.6g}"]
        return None

    table, seconds = sim.simulate_paused(point, "cycles", body, list(CYCLE_PROBES), ["v(xcore.fb)", "v(xcore.osc)"],
                                         FIRST_LOOK, next_pause, includes=CORE_INCLUDES)
    return table, seconds, plan


def filter_capacitors(netlist, cap_scale):
    """C1 and C2 of the lpf cell in farads, at the corner's cap_scale."""
    found = re.search(r"(?ms)^\.subckt lpf .*?^\.ends", netlist.read_text())
    if not found:
        raise sim.SimulationError(f"no subcircuit lpf in {netlist}")
    values = []
    for name in ("C1", "C2"):
        card = re.search(rf"(?mi)^{name}\s+\S+\s+\S+\s+\{{([0-9.]+(?:e[+-]?[0-9]+)?)([fpnu]?)\*cap_scale\}}\s*$", found[0])
        if not card:
            raise sim.SimulationError(f"no {name} of the form value*cap_scale in the lpf cell of {netlist}")
        values.append(float(card[1]) * SCALES[card[2].lower()] * cap_scale)
    return tuple(values)


def judge_cycles(table, vdd, capacitors, since=0.0):
    """Count, per-cycle correction and power of the transistor cycles, from the first reference edge after SINCE.
    Each cycle's error is fb minus ref, and its correction the charge into the filter (C1, C2 = CAPACITORS) from a
    quarter period before its reference edge to a quarter period before the next."""
    missing = [name for name in CYCLE_PROBES if name not in table]
    if missing:
        raise measure.MeasureError(f"the cycles run lacks {', '.join(missing)}")
    t = table["time"]
    ref = measure.crossings(t, table["v(ref)"], vdd / 2, "rise", start=since)
    fb = measure.crossings(t, table["v(xcore.fb)"], vdd / 2, "rise")
    osc = measure.crossings(t, table["v(xcore.osc)"], vdd / 2, "rise")
    if fb.size < CYCLES + 1 or ref.size < CYCLES + 1:
        raise measure.MeasureError(f"{fb.size} fb and {ref.size} reference edges, fewer than {CYCLES + 1}")
    counts = [int(np.count_nonzero((osc > a) & (osc <= b))) for a, b in zip(fb[:CYCLES], fb[1:CYCLES + 1])]

    # error and charge of each cycle
    errors = measure.phase_errors(ref[:CYCLES], fb)
    if errors.size != CYCLES:
        raise measure.MeasureError(f"only {errors.size} of {CYCLES} reference edges pair with an fb edge")
    marks = ref[:CYCLES + 1] - TREF / 4
    if marks[0] < t[0]:
        raise measure.MeasureError("the first cycle starts before the run")
    c1, c2 = capacitors
    charges = (c1 * np.diff(np.interp(marks, t, table["v(vint)"]))
               + c2 * np.diff(np.interp(marks, t, table["v(vctrl)"])))
    judged = np.abs(errors) >= JUDGED_ERROR
    sign_ok = np.count_nonzero(judged) >= LEAST_JUDGED and np.all(errors[judged] * charges[judged] > 0)

    half = CYCLES // 2
    window = (ref[half], ref[-1])
    power = measure.mean_power(t, table["i(vdd)"], vdd, *window)
    return {"count_ok": int(all(count == N for count in counts)), "counts": counts, "sign_ok": int(sign_ok),
            "judged": int(np.count_nonzero(judged)), "late": int(np.count_nonzero(judged & (errors > 0))),
            "early": int(np.count_nonzero(judged & (errors < 0))), "errors_ps": [round(float(e) * 1e12, 1) for e in errors],
            "charges_fc": [round(float(q) * 1e15, 2) for q in charges], "power_mw": float(power) * 1e3}


def fitted_oscillator(fitted, band, temp, points=31):
    """Cubic f(vctrl) of the band in the fitted model over the window, for the settling run's oscillator, with its
    largest relative error against the model there and over the fitted span."""
    window = np.linspace(*WINDOW, points)
    frequencies = np.array([fitted.frequency(band, v, temp) for v in window])
    coefficients = np.polynomial.polynomial.polyfit(window, frequencies, 3)
    span = np.linspace(*fitted.span, 2 * points)
    errors = []
    for vctrl in (window, span):
        exact = np.array([fitted.frequency(band, v, temp) for v in vctrl])
        errors.append(float(np.max(np.abs(np.polynomial.polynomial.polyval(vctrl, coefficients) / exact - 1))))
    return coefficients, *errors


# TEN CYCLES ON THE MODEL
# The model takes the transistor cycles' state and edges. Its filter starts with both nodes at one voltage, and
# the pump and the reference edges come at the same times after fb's first edge as in the transistor run. The
# filter's voltage is the one at which the fitted ring runs at the frequency that the core's ring had before
# fb's first edge, not the fitted lock voltage itself. At one control voltage the two rings differ by the fit's
# error, and over ten cycles a 0.1% frequency error alone moves the phase by 40 ps, the size of the whole
# response. The comparison then holds the ring's gain, pump, filter and divide ratio, and the frequency offset
# is left to the model bench's fit error.

EDGE_BENCH = sim.ROOT / "model" / "edges_tb.sv"
EDGES_RELEASE = 20e-9  # rst_n of the model
MODEL_RING_TOLERANCE = 1e-5  # the model's ring against the core's, 0.4 ps over the ten cycles
FIRST_TOLERANCE = 0.01e-12
RECORD = {"band": 1, "temp": 1, "vdd": 1, "first": 1, "frequency": 1, "pump": 1, "ref": None, "fb": None}


def write_record(path, record):
    """Write RECORD ({name: number or sequence}) as one line a name: the name, then its values."""
    lines = []
    for name, values in record.items():
        values = np.atleast_1d(np.asarray(values, float))
        lines.append(" ".join([name] + [f"{value:.12e}" for value in values]))
    Path(path).write_text("\n".join(lines) + "\n")


def read_record(path, names=RECORD):
    """The record that write_record wrote, as {name: float or array}, with the count of each name in NAMES checked
    (None for any count of at least one)."""
    path = Path(path)
    if not path.exists():
        raise measure.MeasureError(f"no record {path}")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = np.array([float(word) for word in words[1:]])
        except ValueError:
            raise measure.MeasureError(f"{path} line {number} holds a word that is not a number") from None
        if words[0] in found or not values.size or not np.all(np.isfinite(values)):
            raise measure.MeasureError(f"{path} line {number} repeats {words[0]} or has no finite values")
        found[words[0]] = values
    for name, count in names.items():
        if name not in found:
            raise measure.MeasureError(f"{path} lacks {name}")
        if count is not None and found[name].size != count:
            raise measure.MeasureError(f"{path} gives {found[name].size} values of {name}, not {count}")
    return {name: float(values[0]) if names.get(name) == 1 else values for name, values in found.items()}


def cycles_record(table, vdd, plan, band, temp):
    """The transistor cycles' edges and state, for the model: fb's first edge, the ring's frequency before it,
    the time the pump came on, and every reference and fb edge after the counters' release."""
    for name in ("v(ref)", "v(xcore.fb)"):
        if name not in table:
            raise measure.MeasureError(f"the cycles run lacks {name}")
    t = table["time"]
    return {"band": band, "temp": temp, "vdd": vdd, "first": plan["first"], "frequency": plan["frequency"],
            "pump": plan["pump"],
            "ref": measure.crossings(t, table["v(ref)"], vdd / 2, "rise", start=plan["first"]),
            "fb": measure.crossings(t, table["v(xcore.fb)"], vdd / 2, "rise", start=CYCLES_RELEASE)}


def cycle_errors(ref, fb, pump):
    """fb minus ref of the CYCLES reference edges that follow PUMP, as judge_cycles takes them."""
    ref = np.asarray(ref, float)
    ref = ref[ref > pump][:CYCLES]
    if ref.size < CYCLES:
        raise measure.MeasureError(f"{ref.size} reference edges after the pump came on, fewer than {CYCLES}")
    errors = measure.phase_errors(ref, fb)
    if errors.size != CYCLES:
        raise measure.MeasureError(f"only {errors.size} of {CYCLES} reference edges pair with an fb edge")
    return errors


def cycles_error_pct(transistor, model):
    """Largest difference of the model's per-cycle errors from the transistors', as a percentage of the
    transistors' largest error."""
    transistor, model = np.asarray(transistor, float), np.asarray(model, float)
    if transistor.ndim != 1 or transistor.size == 0 or transistor.shape != model.shape:
        raise measure.MeasureError(f"{transistor.size} transistor and {model.size} model cycles, not one each alike")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise measure.MeasureError("a cycle's error is not a number")
    peak = float(np.max(np.abs(transistor)))
    if not peak > 0:
        raise measure.MeasureError("the transistor cycles have no error to compare")
    return float(100 * np.max(np.abs(model - transistor)) / peak)


def edges_run(folder, name, settings):
    """Build and run the edge bench in Icarus with SETTINGS as its parameters; returns the reference and fb edges
    in seconds and the bench's closing line."""
    tools = [shutil.which(tool) for tool in ("iverilog", "vvp")]
    if None in tools:
        raise sim.SimulationError("iverilog or vvp is not installed")
    binary = (folder / f"{name}.vvp").resolve()
    built = subprocess.run([tools[0], "-g2012", "-s", "edges_tb", "-o", str(binary),
                            *[f"-Pedges_tb.{key}={value}" for key, value in settings.items()], str(MODEL), str(EDGE_BENCH)],
                           capture_output=True, text=True)
    if built.returncode:
        raise sim.SimulationError(f"iverilog failed: {built.stderr.strip()}")
    done = subprocess.run([tools[1], "-n", str(binary)], capture_output=True, text=True, cwd=folder, timeout=600)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode or "FATAL" in done.stdout + done.stderr:
        raise sim.SimulationError(f"the model's edge bench failed; see {folder / name}.log")
    closing = [line for line in done.stdout.splitlines() if line.startswith("vctrl ")]
    return (*edges_of(done.stdout), closing[-1] if closing else "")


def model_edges(folder, name, path, band, temp, vdd, vstart, reference=(), pump_on=None, stop=None, ratio=N):
    """Reference and fb edges of the model from VSTART on both filter nodes, with the reference EDGES (seconds)
    and the pump on from PUMP_ON (from the start when None), N = RATIO, counters released at EDGES_RELEASE."""
    folder = Path(folder)
    edge_file = (folder / f"{name}_ref.txt").resolve()
    edge_file.write_text("".join(f"{edge * 1e12:.4f}\n" for edge in reference))
    settings = {"PARAMETER_FILE": f'"{Path(path).resolve()}"', "EDGE_FILE": f'"{edge_file}"' if len(reference) else '""',
                "BAND": int(band), "TRIM": TRIM, "P": P, "S": ratio - 4 * P, "TEMP": f"{temp:.1f}", "VDD": f"{vdd:.4f}",
                "VSTART": f"{vstart:.9f}", "RELEASE": f"{EDGES_RELEASE * 1e12:.1f}",
                "PUMP_ON": f"{pump_on * 1e12:.4f}" if pump_on is not None else "0.0",
                "STOP": f"{(stop if stop is not None else EDGES_RELEASE + 3 * TREF) * 1e12:.1f}"}
    return edges_run(folder, name, settings)


def model_cycles(folder, path, record, ratio=N):
    """The model's CYCLES errors from the transistor cycles' state and edges (RECORD, from cycles_record), with
    the filter voltage at which the model's ring runs at the core's frequency and its divider at RATIO. Returns
    (errors, that voltage, the model's ring frequency as N over its fb period)."""
    import fit as model_fit
    import model

    band, temp, vdd = int(record["band"]), record["temp"], record["vdd"]
    fitted = model.Fitted(model_fit.read_parameters(path), vdd)
    vstart = fitted.lock_voltage(band, record["frequency"], temp)
    if vstart is None:
        raise measure.MeasureError(f"band {band} of the model does not reach {record['frequency'] / 1e9:.4f} GHz "
                                   "over its fitted span")

    # fb's first edge with the pump off and no reference, which the same run with edges keeps
    never = EDGES_RELEASE + 4 * TREF
    _, fb, _ = model_edges(folder, "cycles_probe", path, band, temp, vdd, vstart, pump_on=never, stop=never, ratio=ratio)
    if fb.size < 2:
        raise measure.MeasureError("the model gave fewer than two fb edges after rst_n")
    # the core divides by N, so a model whose divider counts otherwise fails here
    ring = N / (fb[1] - fb[0])
    if abs(ring / record["frequency"] - 1) > MODEL_RING_TOLERANCE:
        raise measure.MeasureError(f"the model's fb period at {vstart:.4f} V is {(ring / record['frequency'] - 1) * 100:+.4f}% "
                                   f"off N periods of the core's ring at {record['frequency'] / 1e9:.5f} GHz")

    shift = fb[0] - record["first"]
    reference = np.asarray(record["ref"]) + shift
    ref, fb_edges, _ = model_edges(folder, "cycles_model", path, band, temp, vdd, vstart, reference,
                                   record["pump"] + shift, reference[-1] + TREF / 2, ratio=ratio)
    if fb_edges.size < 1 or abs(fb_edges[0] - fb[0]) > FIRST_TOLERANCE:
        raise measure.MeasureError("the model's first fb edge moved once the reference was placed")
    return cycle_errors(ref, fb_edges, record["pump"] + shift), vstart, ring


def compare_cycles(folder, path, record, ratio=N):
    """Per-cycle errors of the transistors and the model, and cycles_model_error_pct, with the model's start."""
    transistor = cycle_errors(record["ref"], record["fb"], record["pump"])
    modelled, vstart, ring = model_cycles(folder, path, record, ratio)
    return {"transistor": transistor, "model": modelled, "error_pct": cycles_error_pct(transistor, modelled),
            "vstart": vstart, "ring": ring}


def main(point, name):
    # the fit and the model bench import this module
    import fit as model_fit
    import model

    target = N * FREF

    # MODEL FIT AT THE CORNER
    result = model_fit.loop_fit(point, target)
    for line in result.notes:
        sim.note(line)
    path = point.folder / "model.params"
    model_fit.write_parameters(path, result.parameters, [
        f"Generated by model/fit.py through `signoff sim signoff/pll.toml loop --corner {point.name}`; do not edit.",
        f"Holds band {result.band} at code 16, {point.temp:g} C and {point.vdd:g} V only."])
    fitted = model.Fitted(model_fit.read_parameters(path), point.vdd)
    band = result.band
    vlock = fitted.lock_voltage(band, target, point.temp)
    if vlock is None:
        raise measure.MeasureError(f"band {band} does not reach {target / 1e9:.3f} GHz over the fitted span")
    coefficients, window_error, span_error = fitted_oscillator(fitted, band, point.temp)
    delay = fitted.parameters["divider_delay_ps"] * 1e-12
    sim.note(f"model fit: band {band}, lock estimate {vlock:.4f} V, divider delay {delay * 1e12:.1f} ps, cubic "
             f"within {window_error * 100:.3f}% of the fitted ring over the window and {span_error * 100:.3f}% over "
             f"its span, fitted ring within {result.residual_pct:.2f}% of the band's run")

    # WHERE N STEPS
    # The model's own settling from the preset places the step, so that the transistors' response to the preset
    # has settled before it at every corner.
    before = sim.children_cpu()
    probe = response(*model_steps(point, path, band, PROBE_ERROR, PROBE_CYCLES + PAUSE_CYCLES, PROBE_CYCLES))
    step = step_edge(probe)
    spent_model = sim.children_cpu() - before
    sim.note(f"model from the preset: within {SETTLED_SHARE:.0%} of its peak from cycle {settled_at(probe, 0, probe.size)[1]}, "
             f"so N steps after reference edge {step}")

    # SETTLING RUN AND THE MODEL FROM THE SAME START
    flat, spent_state = clocked_state(point, band, PRESET_TAP, True, "state_preset")
    table, spent_settle = settle(point, band, coefficients, delay, flat, step)
    spent_settle += spent_state
    settled = judge_settle(table, point.vdd, coefficients, step)
    sim.note(f"settling run: {settled}")
    # the reference driver can glitch as the uic start settles, long before its first edge
    begun = SETTLE_START - 1e-9
    transistor = response(measure.crossings(table["time"], table["v(ref)"], point.vdd / 2, "rise", start=begun),
                          measure.crossings(table["time"], table["v(fb)"], point.vdd / 2, "rise", start=begun))
    before = sim.children_cpu()
    modelled = response(*model_steps(point, path, band, transistor[0], step, transistor.size))
    spent_model += sim.children_cpu() - before
    np.savetxt(point.folder / "responses.txt", np.column_stack((transistor[:modelled.size], modelled[:transistor.size])) * 1e12,
               fmt="%.3f", header=f"phase error per reference cycle in ps (fb minus ref): settling run, model; N steps after edge {step}")

    vfinal = settled["vctrl_v"]
    held, spent_state = clocked_state(point, band, vfinal, False, "state_final")
    table, spent_seeded = seeded_settle(point, band, coefficients, delay, held, settled["phase_error_ps"] * 1e-12)
    spent_seeded += spent_state
    seeded = judge_seeded(table, point.vdd, coefficients)
    sim.note(f"settling run with seed {SPUR_SEED} from its end state: {seeded}")

    # TEN CYCLES ON THE WHOLE CORE
    capacitors = filter_capacitors(point.netlist, point.params["cap_scale"])
    core = start_state(point, band, vlock, "xcore.", ("xbias", "xcp", "xpreset", "xwin", "xvco", "xpfd"))
    table, spent_cycles, plan = cycles(point, band, core)
    counted = judge_cycles(table, point.vdd, capacitors, plan["pump"])
    sim.note(f"ring in the core {plan['frequency'] / 1e9:.4f} GHz at {vlock:.4f} V, "
             f"{(plan['frequency'] / target - 1) * 100:+.2f}% from the fit, fb's first edge at {plan['first'] * 1e9:.3f} ns")
    sim.note(f"transistor cycles: {counted}")

    # TEN CYCLES ON THE MODEL
    record = cycles_record(table, point.vdd, plan, band, point.temp)
    write_record(point.folder / "cycles_transistor.txt", record)
    before = sim.children_cpu()
    compared = compare_cycles(point.folder, path, record)
    spent_model += sim.children_cpu() - before
    np.savetxt(point.folder / "cycles_responses.txt", np.column_stack((compared["transistor"], compared["model"])) * 1e12,
               fmt="%.3f", header="phase error per reference cycle in ps (fb minus ref): transistor cycles, model")
    sim.note(f"model cycles from {compared['vstart']:.4f} V, where its ring runs at {compared['ring'] / 1e9:.5f} GHz "
             f"({compared['vstart'] - vlock:+.4f} V from the lock estimate): errors "
             f"{[round(float(e) * 1e12, 1) for e in compared['model']]} ps against "
             f"{[round(float(e) * 1e12, 1) for e in compared['transistor']]} ps")

    sim.figure("band", band)
    sim.figure("settle_locked", settled["locked"])
    sim.figure("settle_cycles", settled["cycles"])
    sim.figure("settle_lock_time_us", settled["lock_time_us"])
    sim.figure("settle_phase_error_ps", settled["phase_error_ps"])
    sim.figure("settle_vctrl_v", settled["vctrl_v"])
    sim.figure("settle_cpu_s", spent_settle)
    sim.figure("cycles_count_ok", counted["count_ok"])
    sim.figure("cycles_sign_ok", counted["sign_ok"])
    sim.figure("cycles_late_judged", counted["late"])
    sim.figure("cycles_early_judged", counted["early"])
    sim.figure("cycles_cpu_s", spent_cycles)
    sim.figure("locked", int(settled["locked"] and counted["count_ok"] and counted["sign_ok"]))
    sim.figure("spur_nominal_dbc", settled["spur_dbc"])
    sim.figure(f"spur_seed{SPUR_SEED}_dbc", seeded["spur_dbc"])
    sim.figure("seeded_cpu_s", spent_seeded)
    sim.figure("spur_dbc", max(settled["spur_dbc"], seeded["spur_dbc"]))
    sim.figure("power_mw", counted["power_mw"])
    sim.figure("fit_cpu_s", result.cpu_s)
    sim.figure("model_cpu_s", spent_model)

    # COMPARISON WITH THE MODEL
    phase_pct, phase_settled = step_error_pct(transistor, modelled, 0, step + 1)
    freq_pct, freq_settled = step_error_pct(transistor, modelled, step + 1)
    sim.note(f"phase step: transistor peak {np.max(np.abs(transistor[:step + 1])) * 1e12:.0f} ps, model peak "
             f"{np.max(np.abs(modelled[:step + 1])) * 1e12:.0f} ps, within 5% from cycle {phase_settled}; "
             f"frequency step: transistor peak {np.max(np.abs(transistor[step + 1:])) * 1e12:.0f} ps, model peak "
             f"{np.max(np.abs(modelled[step + 1:])) * 1e12:.0f} ps, within 5% from cycle {freq_settled}")
    sim.figure("step_edge", step)
    sim.figure("phase_step_settled_cycle", phase_settled)
    sim.figure("freq_step_settled_cycle", freq_settled)
    sim.figure("phase_step_error_pct", phase_pct)
    sim.figure("freq_step_error_pct", freq_pct)
    sim.figure("cycles_model_error_pct", compared["error_pct"])
