import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

import measure
import sim

FREF = 250e6
TREF = 1 / FREF
N = 19  # power and lock are judged at the highest N
P, S = 4, 3
PRESET_TAP = 0.35  # sel 010
JUDGED_CYCLES = 64
LOCK_TOLERANCE = 60e-12  # the specification's static phase error
LOCK_SPREAD = 10e-12
HOLD_CYCLES = 16  # simulated past the first edge at which the lock test holds; the spur window
FIT_POINTS = (0.15, 0.25, 0.35, 0.45, 0.55)
DRIVER_DELAY = 8e-12  # reference driver, source to ref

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

def loaded_ring(band, bias="bias"):
    """The bias (cell BIAS) and the ring in BAND, loaded by the output buffer and prescaler as in the core, with
    the .ic that kicks the ring off its metastable point. vdd and vctrl come from the deck."""
    return f"""{sources(only(levels(band), ('band3', 'band2', 'band1', 'band0', 'sel2', 'sel1', 'sel0')))}
vmc mc 0 0
xbias vdd 0 0 iref vbn vbp sel2 sel1 sel0 vref vlo vhi {bias}
Nload iref iref 0 0 nmos_lvt nfin=2 l=42n
xvco vdd 0 vctrl vbn band3 band2 band1 band0 osc 0 vco
xobuf vdd 0 osc clk_out obuf
xpresc vdd 0 osc mc pout presc
Cload clk_out 0 50f
.ic v(xvco.r1)=0 v(xvco.r2)={{vdd}}"""


def oscillator(point, band, vctrl, name):
    """Frequency of the ring in one band at one control voltage, loaded by the output buffer and prescaler.
    The bias starts at its operating point; the .ic only kicks the ring off its metastable point."""
    body = f"""
vdd vdd 0 {{vdd}}
vctrl vctrl 0 {vctrl}
{loaded_ring(band)}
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
SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
STATE_DRIFT = 1e-3  # most that any node may move between the state run's last two samples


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


def bias_probes(netlist):
    """Voltage probes of every node of the bias instance xbias and of its outputs."""
    return [f"v(xbias.{node})" for node in inner_nodes(netlist, "bias")] + [f"v({net})" for net in BIAS_NETS]


def nodeset_card(table, probes, index=0):
    """.nodeset card of the PROBES (such as "v(xbias.vn)") at point INDEX of TABLE, by default its first, as of an
    operating point."""
    return ".nodeset " + " ".join(f"{probe}={table[probe][index]:.6g}" for probe in probes)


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


def operating_point(point, band, vctrl, instances):
    """(node, volts) of the bias (and of the ring's converter when "xvco" is listed) at the operating point of
    bias_at_dc, with the filter at VCTRL and the ring held at a kick."""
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
    return [(node, f"{table[f'v({node})'][0]:.6g}") for node in nodes]


def start_state(point, band, vctrl, prefix, instances):
    """.ic card that puts the bias (and the ring's converter when "xvco" is listed) of the instances under PREFIX
    (such as "xcore.") at their operating point, with the filter at VCTRL, and clears the PFD's flops when "xpfd"
    is listed; the clamps that hold those analog nodes through the first HOLD follow it."""
    pairs = [(f"{prefix}{node}", value) for node, value in operating_point(point, band, vctrl, instances)]
    pairs += [(node, f"{vctrl:.6g}") for node in ("vctrl", "vint")]  # brought out of the core to the bench
    return state_card(pairs, prefix if "xpfd" in instances else None)


def state_card(pairs, pfd_prefix=None):
    """.ic card of the (node, volts) PAIRS and vdd, with the PFD's flops cleared under PFD_PREFIX unless it is None,
    and the clamps that hold PAIRS through the first HOLD."""
    held = clamps(pairs)
    # under uic a capacitor to a supply that is not listed starts as if the supply were at 0 V
    pairs = pairs + [("vdd", "{vdd}")]
    if pfd_prefix is not None:
        pairs += [(f"{pfd_prefix}xpfd.{node}", "{vdd}" if high else "0") for node, high in PFD_CLEARED.items()]
    return ".ic " + " ".join(f"v({node})={value}" for node, value in pairs) + "\n" + held


def bias_guess(point, vdd, temp, tag):
    """.nodeset card of the bias nodes at the operating point of the bias alone."""
    state, _ = bias_state(point, f"{tag}_bias", temp=temp, vdd=vdd)
    return ".nodeset " + " ".join(pair for pair in state.split()[1:] if not pair.startswith("v(vdd)="))


# WHOLE CORE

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


# SUPPLY METERS

METERED_BLOCKS = ("bias", "pfd", "cp", "preset", "win", "vco", "obuf", "presc", "cnt")


def metered_core(text):
    """The core's text with a 0 V source between vdd and each block's supply pin, so that a run reads the power of
    every block. The sources sum to the core's own supply current."""
    lines, found = [], []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower().startswith("x") and fields[1] == "vdd":
            block = fields[-1]
            if block in found:
                raise ValueError(f"the core places {block} twice")
            found.append(block)
            lines.append(f"vmeter_{block} vdd vdd_{block} 0")
            line = " ".join([fields[0], f"vdd_{block}", *fields[2:]])
        lines.append(line)
    if sorted(found) != sorted(METERED_BLOCKS):
        raise ValueError(f"the core's supplied blocks are {', '.join(found) or 'none'}, not {', '.join(METERED_BLOCKS)}")
    return "\n".join(lines) + "\n"


def meter_probes():
    return [f"i(v.xcore.vmeter_{block})" for block in METERED_BLOCKS]


def metered_state(state):
    """STATE (a start_state card) for the metered core: the blocks' supply nodes at vdd in place of vdd itself.
    Under uic a capacitor to an unlisted supply starts as if it were at 0 V, and under KLU an .ic needs a matrix
    entry at its node, which vdd no longer has once it joins only voltage sources."""
    if " v(vdd)={vdd}" not in state:
        raise ValueError("the state card does not hold vdd")
    return state.replace(" v(vdd)={vdd}", "".join(f" v(xcore.vdd_{block})={{vdd}}" for block in METERED_BLOCKS))


def metered_includes(folder):
    """CORE_INCLUDES with the metered core in place of the core."""
    path = Path(folder) / "pll_core_metered.spice"
    path.write_text(metered_core(sim.CORE.read_text()))
    return (path, *CORE_INCLUDES[1:])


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


def release(at=WARMUP):
    """Pump enabled and both preset switches opened at AT."""
    opened = f"pwl(0 {{vdd}} {at} {{vdd}} {at + 10e-12} 0)"
    return {"cp_en": f"pwl(0 0 {at} 0 {at + 10e-12} {{vdd}})", "preset_en": opened, "vctrl_en": opened}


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


# LOCK TEST

def holds(ref, fb):
    """The lock test over the last JUDGED_CYCLES reference edges: each pairs with one fb edge within
    LOCK_TOLERANCE, and the errors over them move less than LOCK_SPREAD."""
    return (measure.settled(ref, fb, JUDGED_CYCLES, LOCK_TOLERANCE)
            and np.ptp(measure.phase_errors(ref[-JUDGED_CYCLES:], fb)) < LOCK_SPREAD)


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


# MODEL STEP BENCH

STEP_BENCH = sim.ROOT / "model" / "step_tb.sv"
MODEL = sim.ROOT / "model" / "pll_core.sv"
PROBE_RELEASE = 40e-9  # rst_n of the model, once its preset has settled vctrl
PLACING_RUNS = 4
PLACING_TOLERANCE = 0.1e-12
STEP_DELAY = 0.1e-9  # after the reference edge, so that the fb cycle just begun takes the new N whole
PRESET_LEAD = 4e-9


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


def model_run(folder, name, settings, top="step_tb", bench=STEP_BENCH):
    """Build and run the model's bench TOP (file BENCH, the step bench unless given) in Icarus with SETTINGS as its
    parameters; returns its output."""
    tools = [shutil.which(tool) for tool in ("iverilog", "vvp")]
    if None in tools:
        raise sim.SimulationError("iverilog or vvp is not installed")
    binary = (folder / f"{name}.vvp").resolve()
    built = subprocess.run([tools[0], "-g2012", "-s", top, "-o", str(binary),
                            *[f"-P{top}.{key}={value}" for key, value in settings.items()], str(MODEL), str(bench)],
                           capture_output=True, text=True)
    if built.returncode:
        raise sim.SimulationError(f"iverilog failed: {built.stderr.strip()}")
    done = subprocess.run([tools[1], "-n", str(binary)], capture_output=True, text=True, cwd=folder, timeout=600)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode or "FATAL" in done.stdout + done.stderr:
        raise sim.SimulationError(f"the model's bench {top} failed; see {folder / name}.log")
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


# PFD-PUMP FIXTURE

PERIOD = 4e-9
EDGE = 20e-12
CLOCK_START = 2e-9  # first edge of the bias clock, 1 ns after the clamps let go
START = CLOCK_START + 18 * PERIOD  # first reference edge of the clocked decks, on a bias clock edge
FORCE_LEVEL = 0.35
PUMP_WARMUP = 2
PUMP_MAX_STEP = 100e-12  # larger steps miss the start-up edges at ff
CHARGE_TOLERANCE = 1e-17

# The model's fit starts its pump runs from the bias state without clamps, with the bias clock from 1 ns, and
# counts the pump current from DRIFT_SETTLE cycles later.
UNCLAMPED_CLOCK = 1e-9
DRIFT_SETTLE = 40

# The charge tolerance is lowered from the default of 10 fC, which lets ngspice step across whole edges on
# femtofarad nodes and then fail to converge. The shunt gives nodes between two off FinFETs a path to ground,
# because the compiled device model adds no gmin.
# Every transient skips the operating point (uic). The flops start cleared by .ic, because the reset loop has a
# metastable operating point that otherwise resolves at a random time between large steps, and because the
# operating point itself fails at ff once the flops are pinned.
FIXTURE = """
.options method=trap chgtol={tolerance} rshunt=1e12
.subckt drive in out vdd
Nfirst_p mid in vdd vdd pmos_rvt nfin=4 l=21n
Nfirst_n mid in 0 0 nmos_rvt nfin=4 l=21n
Nsecond_p out mid vdd vdd pmos_rvt nfin=4 l=21n
Nsecond_n out mid 0 0 nmos_rvt nfin=4 l=21n
Cmid mid 0 {{wire_cap}}
.ends drive
Vsupply vdd 0 {{vdd}}
Xref_drive ref_source ref vdd drive
Xfb_drive fb_source fb vdd drive
Xclock_drive clock_source clock vdd drive
{pfd}
Xcp vdd 0 upb dn vctrl iref {trim} vdd force_up cp
Xlpf vctrl vint 0 lpf
Xbias vdd 0 clock iref vbn vbp 0 vdd 0 vref vlo vhi {bias}
"""
PFD = """Xpfd vdd 0 ref fb up upb dn dnb pfd
.ic v(xpfd.qu)=0 v(xpfd.qd)=0 v(xpfd.fu_qb)={vdd} v(xpfd.fd_qb)={vdd} v(xpfd.r1)={vdd} v(xpfd.rstb)={vdd} v(xpfd.rst)=0"""


def fixture(state="", bias="bias", pfd=PFD):
    trim = tied(TRIM, 5)
    return FIXTURE.format(tolerance=f"{CHARGE_TOLERANCE:g}", trim=trim, bias=bias, pfd=pfd) + state


def clock_pwl(rises, high, vdd):
    """PWL points of a clock with the given rising edges, each held high for HIGH seconds."""
    points = [(0.0, 0.0)]
    for edge in rises:
        points += [(edge - EDGE / 2, 0.0), (edge + EDGE / 2, vdd), (edge + high - EDGE / 2, vdd),
                   (edge + high + EDGE / 2, 0.0)]
    return points


def pwl(name, node, points):
    pairs = " ".join(f"{t:.6e} {v:.6g}" for t, v in points)
    return f"{name} {node} 0 PWL({pairs})"


def bias_clock(first=UNCLAMPED_CLOCK):
    """The bias's own reference clock: rising edges at FIRST and every PERIOD after, in step with a reference that
    starts on one of them."""
    return f"Vclock_source clock_source 0 PULSE(0 {{vdd}} {first - EDGE / 2:.6e} {EDGE:g} {EDGE:g} " \
           f"{PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})"


def schedule(levels, errors, warmup=PUMP_WARMUP, start=START):
    """Cycles of one transient: for each level, WARMUP cycles at zero error, then one cycle per error. ERRORS
    serves every level, or maps each level to its own. Returns (ref edges, fb edges, [(level, error or None)])."""
    plan = errors if isinstance(errors, dict) else dict.fromkeys(levels, errors)
    cycles = []
    for level in levels:
        cycles += [(level, None)] * warmup + [(level, float(error)) for error in plan[level]]
    ref = start + PERIOD * np.arange(len(cycles))
    fb = ref + np.array([0.0 if error is None else error for _, error in cycles])
    return ref, fb, cycles


def cycle_charges(t, current, ref, cycles):
    """Net charge into the held node over each counted reference cycle, as {level: (errors, charges)}."""
    edges = np.append(ref - PERIOD / 4, ref[-1] + 3 * PERIOD / 4)
    charge = measure.charges(t, current, edges)
    groups = {}
    for (level, error), value in zip(cycles, charge):
        if error is not None:
            errors, values = groups.setdefault(level, ([], []))
            errors.append(error)
            values.append(value)
    return {level: (np.array(errors), np.array(values)) for level, (errors, values) in groups.items()}


def current_of(table):
    if "i(vhold)" not in table:
        raise sim.SimulationError("the held node's current is missing from the results")
    return table["i(vhold)"]


def narrowest_pulse(table, ref, cycles, vdd):
    """Narrowest UP or DN pulse over the zero-error cycles at FORCE_LEVEL."""
    widths = []
    for index, (level, error) in enumerate(cycles):
        if level == FORCE_LEVEL and error == 0.0:
            for node in ("v(up)", "v(dn)"):
                widths += list(measure.pulse_widths(table["time"], table[node], vdd / 2, ref[index] - PERIOD / 4,
                                                    ref[index] + PERIOD / 2))
    if len(widths) < 2:
        raise measure.MeasureError("no UP and DN pulse at zero error")
    return min(widths)


# DIVIDER DRIVE

RESET_CYCLES = 3
STEPS_PER_CYCLE = 25
DIVIDER_MAX_STEP = 2e-12  # longer steps end in 'timestep too small' on the kit's models
EDGE_SHARE = 0.2  # source rise and fall, as a share of the period

DRIVE = """
.subckt drive in out vdd
Nfirst_p mid in vdd vdd pmos_lvt nfin=2 l=21n
Nfirst_n mid in 0 0 nmos_lvt nfin=2 l=21n
Nsecond_p out mid vdd vdd pmos_lvt nfin=4 l=21n
Nsecond_n out mid 0 0 nmos_lvt nfin=4 l=21n
Cmid mid 0 {wire_cap}
.ends drive
.subckt gate in vdd
Nload_p out in vdd vdd pmos_lvt nfin=2 l=21n
Nload_n out in 0 0 nmos_lvt nfin=2 l=21n
Cout out 0 {wire_cap}
.ends gate
"""


# TYPICAL CORNER OUTSIDE SIGNOFF

FULL_PHASE_ERROR = 0.25e-9
FULL_CYCLES = 150  # about 1.5 CPU hours at 9 CPU s per simulated ns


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
