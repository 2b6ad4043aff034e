import dataclasses
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

import decks
import measure
import sim

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
BAND = (10e3, 125e6)  # integration band of the jitter row
GRID_POINTS = 400
NOISE_GRID = np.logspace(3, 9, 25)  # .noise frequencies, 4 a decade
LOOP_KEYS = ("icp_a", "r_ohm", "c1_f", "c2_f", "kvco_hz_per_v", "n", "fref_hz", "band", "vctrl_v")
STAGES = 3  # the ring's stages carry equal loads, so each adds the noise of stage 1
PLAN_LOOP_GAIN = 15e-6 * 8.6e3 * 1.25  # Icp*R*Kvco/f at the plan's centre, A*Ohm/V

# ISF run
KICKS = 20
KICK_SPACING = 3  # cycles between kicks
KICK_CHARGE = 0.3e-15  # about 2% of a ring node's charge swing
KICK_WIDTH = 2e-12
SETTLE = 1.5e-9  # bias and amplitude settled after the .op start
MAX_STEP = 1e-12
GUARD = 1.0  # cycles after a kick whose edges are not used
HELD_LIMIT = 20e-3  # the most a held ring node or bias line may carry
SHOT_BOUND = 4  # white noise into r1 against 2qI of the stage deck's current; under 0.1 at sound points

# pump
PULSE_CYCLES = 3
PULSE_START = 21e-9  # 1 ns after an edge of the bias clock; the pulse is the PFD's and needs no settled pump


class NoiseError(measure.MeasureError):
    pass


# LOOP

def checked_loop(loop):
    """The loop's parameters as floats; fails on a missing, unknown or non-physical entry."""
    if not isinstance(loop, dict):
        raise NoiseError("loop parameters must be a dict")
    missing = [key for key in LOOP_KEYS if key not in loop]
    unknown = [key for key in loop if key not in LOOP_KEYS]
    if missing or unknown:
        raise NoiseError(f"loop parameters: missing {missing}, unknown {unknown}")
    values = {}
    for key in LOOP_KEYS:
        try:
            values[key] = float(loop[key])
        except (TypeError, ValueError):
            raise NoiseError(f"loop parameter {key} is not a number: {loop[key]!r}") from None
        if not math.isfinite(values[key]):
            raise NoiseError(f"loop parameter {key} is not finite")
    if any(values[key] <= 0 for key in LOOP_KEYS if key not in ("band", "c2_f")) or values["c2_f"] < 0:
        raise NoiseError("loop parameters must be positive")
    if values["band"] != int(values["band"]) or not 0 <= values["band"] <= 15:
        raise NoiseError(f"band {loop['band']!r} is not a code from 0 to 15")
    return values


def filter_impedance(f, loop):
    """Pump output to vctrl: R in series with C1, C2 across both."""
    s = 2j * np.pi * np.asarray(f, float)
    r, c1, c2 = loop["r_ohm"], loop["c1_f"], loop["c2_f"]
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def open_loop(f, loop):
    """Open-loop phase gain with the PFD's half-period sampling delay."""
    s = 2j * np.pi * np.asarray(f, float)
    vco = 2 * np.pi * loop["kvco_hz_per_v"] / s
    delay = np.exp(-s / (2 * loop["fref_hz"]))
    return loop["icp_a"] / (2 * np.pi) * filter_impedance(f, loop) * vco * delay / loop["n"]


def transfers(f, loop):
    """Magnitudes from each source to the output phase: the ring's own phase (high-pass), the pump's current
    in rad/A and the resistor's series voltage in rad/V (both low-pass)."""
    s = 2j * np.pi * np.asarray(f, float)
    closed = 1 / (1 + open_loop(f, loop))
    vco = 2 * np.pi * loop["kvco_hz_per_v"] / s
    r, c1, c2 = loop["r_ohm"], loop["c1_f"], loop["c2_f"]
    divider = c1 / (c1 + c2 + s * r * c1 * c2)
    return {"ring": np.abs(closed), "pump": np.abs(filter_impedance(f, loop) * vco * closed),
            "resistor": np.abs(divider * vco * closed)}


def bandwidth_hz(loop, f=np.logspace(5, 9, 4001)):
    """Closed-loop -3 dB point of the output-to-reference phase transfer."""
    gain = open_loop(f, loop)
    closed = np.abs(gain / (1 + gain))
    below = np.nonzero(closed < 1 / math.sqrt(2))[0]
    if not below.size:
        raise NoiseError("the closed loop stays above -3 dB up to 1 GHz")
    return float(f[below[0]])


# SPECTRA

def integrate(f, psd):
    """Integral of a one-sided spectrum over its grid, exact for a power law between grid points."""
    f, psd = np.asarray(f, float), np.asarray(psd, float)
    if f.ndim != 1 or f.shape != psd.shape or f.size < 2:
        raise NoiseError("a spectrum needs equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(psd))) or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise NoiseError("frequencies must be positive and rising, and every value a number")
    if np.any(psd <= 0):
        raise NoiseError("a spectral density must be positive")
    ratio = f[1:] / f[:-1]
    slope = np.log(psd[1:] / psd[:-1]) / np.log(ratio)
    ordinary = np.abs(slope + 1) > 1e-9
    exponent = np.where(ordinary, slope + 1, 1.0)
    power = np.where(ordinary, psd[:-1] * f[:-1] / exponent * (ratio ** exponent - 1),
                     psd[:-1] * f[:-1] * np.log(ratio))
    return float(np.sum(power))


def jitter_ps(f, phase_psd, carrier_hz):
    """RMS jitter of a one-sided phase spectrum (rad^2/Hz) over its grid."""
    return math.sqrt(integrate(f, phase_psd)) / (2 * math.pi * carrier_hz) * 1e12


def dbc(phase_psd):
    """Single-sideband phase noise in dBc/Hz of a one-sided phase spectrum."""
    return 10 * np.log10(np.asarray(phase_psd, float) / 2)


def log_interp(f, grid, values):
    """Spectrum on GRID interpolated in log-log onto F."""
    return np.exp(np.interp(np.log(f), np.log(grid), np.log(values)))


# IMPULSE SENSITIVITY

def phase_steps(edges, kicks, guard=GUARD):
    """For each kick, the time step that it leaves on the edges and its phase in the cycle (0 to 1 after an
    edge). The edges between two kicks, GUARD cycles clear of the first, are fitted on a line in the edge count
    together with those after the next kick, with a step between them."""
    edges, kicks = np.asarray(edges, float), np.asarray(kicks, float)
    if edges.ndim != 1 or edges.size < 4 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise NoiseError("edges must be four or more finite times, rising")
    if kicks.ndim != 1 or kicks.size < 3 or not np.all(np.isfinite(kicks)) or np.any(np.diff(kicks) <= 0):
        raise NoiseError("kicks must be three or more finite times, rising")
    period = np.median(np.diff(edges))
    bounds = np.concatenate(([edges[0] - (guard + 1) * period], kicks, [edges[-1] + period]))
    count = np.arange(edges.size)
    steps, phases = [], []
    for index, kick in enumerate(kicks):
        before = (edges > bounds[index] + guard * period) & (edges < kick)
        after = (edges > kick + guard * period) & (edges < bounds[index + 2])
        if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 2:
            raise NoiseError(f"kick {index} at {kick * 1e9:.4f} ns has fewer than two clean edges on a side")
        chosen = before | after
        basis = np.column_stack([np.ones(chosen.sum()), count[chosen], after[chosen]])
        (offset, local, step), *_ = np.linalg.lstsq(basis, edges[chosen], rcond=None)
        last = count[before][-1]
        phase = (kick - (offset + local * last)) / local
        if not 0 <= phase < 1 + guard:
            raise NoiseError(f"kick {index} lies {phase:.2f} cycles after the edge before it")
        steps.append(step)
        phases.append(phase % 1)
    return np.array(steps), np.array(phases), float(period)


def sensitivity(steps, phases, period, charge):
    """Phase advance per injected charge (rad/C) at each phase, sorted by phase. In the terms of the ISF
    method this is the ISF over the node's charge swing, so no charge swing is needed."""
    steps, phases = np.asarray(steps, float), np.asarray(phases, float)
    if steps.shape != phases.shape or steps.size < 3 or charge == 0 or period <= 0:
        raise NoiseError("sensitivity needs three or more steps, a period and a charge")
    order = np.argsort(phases)
    return phases[order], -2 * np.pi * steps[order] / period / charge


def cycle_weights(phases):
    """Weights of a periodic trapezoid average over sorted phases in 0 to 1."""
    phases = np.asarray(phases, float)
    if phases.size < 3 or np.any(np.diff(phases) <= 0) or phases[0] < 0 or phases[-1] >= 1:
        raise NoiseError("phases must be three or more, distinct, sorted and in 0 to 1")
    following = np.roll(phases, -1) + np.append(np.zeros(phases.size - 1), 1)
    preceding = np.roll(phases, 1) - np.append(1, np.zeros(phases.size - 1))
    return (following - preceding) / 2


def stage_phase_noise(f, phases, sens, white, flicker):
    """Free-running phase spectrum (rad^2/Hz, one-sided) of the ring from one stage's devices, repeated over
    STAGES. WHITE and FLICKER map each device to its noise current density (A^2/Hz) into the node, an array of
    phases by frequencies. White noise enters through the rms of sensitivity times its modulation, flicker
    through the mean of that product, which is the part of the ISF method that upconverts 1/f noise."""
    weights = cycle_weights(phases)
    sens = np.asarray(sens, float)
    white_sum = np.zeros(len(f))
    flicker_sum = np.zeros(len(f))
    for device in white:
        white_sum += weights @ (sens[:, None] ** 2 * white[device])
        flicker_sum += (weights @ (sens[:, None] * np.sqrt(flicker[device]))) ** 2
    omega = 2 * np.pi * np.asarray(f, float)
    return STAGES * white_sum / omega ** 2, STAGES * flicker_sum / omega ** 2


# DECKS

def subckt(netlist, cell):
    found = re.search(rf"(?ms)^\.subckt {cell} ([^\n]*)\n(.*?)^\.ends", Path(netlist).read_text())
    if not found:
        raise sim.SimulationError(f"no subcircuit {cell} in {netlist}")
    return found[1].split(), found[2]


def exposed(netlist, cell, name, nodes, lines=()):
    """A copy of CELL named NAME with inner NODES brought out as extra ports and LINES added inside."""
    ports, body = subckt(netlist, cell)
    inner = set(re.findall(r"\S+", body))
    missing = [node for node in nodes if node not in inner]
    if missing:
        raise sim.SimulationError(f"{cell} has no node {', '.join(missing)}")
    extra = "".join(f"{line}\n" for line in lines)
    return f".subckt {name} {' '.join(ports + list(nodes))}\n{body}{extra}.ends\n"


def instance(netlist, cell, name, connections):
    """An instance line with every port of CELL connected by name; fails on a port that is not given."""
    ports, _ = subckt(netlist, cell)
    missing = [port for port in ports if port not in connections]
    if missing:
        raise sim.SimulationError(f"no connection given for port {', '.join(missing)} of {cell}")
    return f"{name} " + " ".join(connections[port] for port in ports) + f" {cell}"


def code_levels(prefix, ports, code):
    """Connections of a binary bus PREFIX3..PREFIX0 found in PORTS to the bits of CODE."""
    bits = sorted((int(port[len(prefix):]) for port in ports if re.fullmatch(rf"{prefix}\d+", port)), reverse=True)
    return {f"{prefix}{bit}": ("vdd" if code >> bit & 1 else "0") for bit in bits}


def bias_line(point, running=False):
    """The bias with its reference clock pin at 0 V, or, when RUNNING, its copy whose switched capacitor is the
    resistor that it averages to at the reference rate, so that the pump reference has its running current."""
    ports, _ = subckt(point.netlist, "bias")
    connections = {"vdd": "vdd", "vss": "0", "ref": "0", "iref": "iref", "vbn": "vbn", "vbp": "vbp",
                   "vref": "vref", "vlo": "vlo", "vhi": "vhi"}
    connections.update(code_levels("sel", ports, 2))
    line = instance(point.netlist, "bias", "xbias", connections)
    if not running:
        return line
    return decks.bias_at_dc(point.netlist) + "\n" + line[:-len(" bias")] + " bias_dc"


def band_sources(band):
    return "\n".join(f"vband{bit} band{bit} 0 {'{vdd}' if band >> bit & 1 else '0'}" for bit in range(4))


RING_NODES = ("r1", "r2", "r3", "vbpr", "vbnr")
PROBE = "xvco vdd 0 vctrl vbn band3 band2 band1 band0 osc 0 r1 r2 r3 vbpr vbnr vco_probe"


def bias_start(point):
    """.nodeset card of the bias nodes at the operating point of the unclocked copy, for the decks whose bias has
    its clock stopped, and its CPU seconds."""
    card, seconds = decks.bias_state(point, "noise_bias_state")
    return card.replace(".ic ", ".nodeset ", 1), seconds


def ring_deck(point, loop, stop, kicked, start=""):
    """The ring in its band at the lock voltage, loaded by the output buffer and prescaler, started from its
    bias operating point as the loop bench starts it, and with charge kicks into r1 when KICKED. START is the
    bias's .nodeset card."""
    # The operating point of the bias with its clock stopped fails gmin and source stepping at ss and -40 C from
    # a cold guess, and converges from the unclocked copy's state with the shunt.
    return f"""
.options rshunt=1e12
{start}
vdd vdd 0 {{vdd}}
vctrl vctrl 0 {loop['vctrl_v']:.6g}
{band_sources(int(loop['band']))}
vmc mc 0 0
{bias_line(point)}
Nload iref iref 0 0 nmos_lvt nfin=2 l=42n
xvco vdd 0 vctrl vbn band3 band2 band1 band0 osc 0 {'vco_kick' if kicked else 'vco'}
xobuf vdd 0 osc clk_out obuf
xpresc vdd 0 osc mc pout presc
Cload clk_out 0 50f
.ic v(xvco.r1)=0 v(xvco.r2)={{vdd}}
.tran 1p {stop:.9e} 0 {MAX_STEP:.3g}
"""


def kick_file(point, kicks):
    """The ring cell with a source inside that puts KICK_CHARGE into r1 at each kick. The source sits inside a
    copy of the cell, so the run starts from .ic exactly as the loop bench's ring does."""
    wave = ["0 0"]
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    for kick in kicks:
        wave += [f"{kick:.9e} 0", f"{kick + KICK_WIDTH / 2:.9e} {peak:.6e}", f"{kick + KICK_WIDTH:.9e} 0"]
    path = point.folder / "vco_kick.spice"
    path.write_text(exposed(point.netlist, "vco", "vco_kick", (), [f"ikick vss r1 pwl({' '.join(wave)})"]))
    return path


def probe_file(point):
    path = point.folder / "vco_probe.spice"
    path.write_text(exposed(point.netlist, "vco", "vco_probe", RING_NODES))
    return path


def ring_edges(table, vdd, start):
    return measure.crossings(table["time"], table["v(xvco.r2)"], vdd / 2, "rise", start)


def kick_run(point, loop, start=""):
    """A short run for the period and one clean cycle of the bias points, then one run with KICKS kicks that
    step through the cycle."""
    probes = ["v(vbn)"] + [f"v(xvco.{node})" for node in decks.inner_nodes(point.netlist, "vco")]
    guess = 1 / (loop["n"] * loop["fref_hz"])
    table, spent = simulate(point, "isf_free", ring_deck(point, loop, SETTLE + 4.5 * guess, False, start), probes)
    edges = ring_edges(table, point.vdd, SETTLE - guess)
    if edges.size < 4:
        raise NoiseError(f"the free ring gave {edges.size} edges after settling, fewer than 4")
    period = float(np.mean(np.diff(edges[-3:])))
    cycle = (edges[-2], edges[-1])

    kicks = SETTLE + period * (3.5 + (KICK_SPACING + 1 / KICKS) * np.arange(KICKS))
    stop = kicks[-1] + (KICK_SPACING + 0.5) * period
    kicked, seconds = simulate(point, "isf_kicks", ring_deck(point, loop, stop, True, start), ["v(xvco.r2)"],
                               includes=[kick_file(point, kicks)])
    steps, phases, _ = phase_steps(ring_edges(kicked, point.vdd, SETTLE), kicks)
    return table, cycle, period, steps, phases, spent + seconds


# .noise factors its complex matrix in the pivot order left by the operating point before it, and reorders only
# on a zero pivot. At some bias points of the stage decks that order gave the devices on b1 a million times their
# noise, so every noise deck asks for pivots of at least a tenth of their column's largest.
PIVOT_OPTION = "option pivrel=0.1"


def noise_control(analyses, name, held=()):
    """A control block that runs each (output, source) noise analysis and writes each device's total and flicker
    output noise to NAME_INDEX.dat. The currents of the HELD sources at the operating point go to NAME_op.dat
    first."""
    lines = [".control", *sim.WRDATA_SETTINGS, PIVOT_OPTION]
    if held:
        lines += ["op", f"wrdata {name}_op.dat {' '.join(f'i({source})' for source in held)}", "destroy all"]
    for index, (output, source) in enumerate(analyses):
        lines += [f"noise {output} {source} dec 4 {NOISE_GRID[0]:.6g} {NOISE_GRID[-1]:.6g} 1",
                  "setplot noise1", f"wrdata {name}_{index}.dat all", "destroy all"]
    lines += [".endc"]
    return "\n".join(lines)


def simulate(point, name, body, probes, includes=()):
    path = sim.deck(point, name, body, probes, includes=includes)
    seconds = sim.run(path)
    return sim.read(path.with_suffix(".dat")), seconds


def noise_tables(point, name, body, analyses, includes=(), held=()):
    """Run the analyses of one deck and return, for each, {vector: array} over the noise frequencies, and the
    operating point currents of the HELD sources, which must be plausible."""
    path = sim.deck(point, name, body + "\n" + noise_control(analyses, name, held), None, includes=includes)
    seconds = sim.run(path)
    currents = {}
    if held:
        table = sim.read(point.folder / f"{name}_op.dat")
        currents = {source: table[f"i({source})"][0] for source in held}
        check_currents(currents, name)
    tables = []
    for index in range(len(analyses)):
        table = sim.read(point.folder / f"{name}_{index}.dat")
        frequency = table.get("frequency")
        if frequency is None or frequency.size != NOISE_GRID.size or not np.allclose(frequency, NOISE_GRID, rtol=1e-6):
            raise NoiseError(f"{name}_{index}.dat does not hold the noise frequencies")
        tables.append(table)
    return tables, currents, seconds


def check_currents(currents, name):
    """A false operating point of a held ring drives tens of amperes through a stage, so every held source must
    carry less than HELD_LIMIT."""
    for source, current in currents.items():
        if not math.isfinite(current) or abs(current) > HELD_LIMIT:
            raise NoiseError(f"{name}: {source} carries {current:.3g} A at the operating point, a false solution")


def check_density(white, currents, name):
    """The white channel noise of a FinFET is 4kT gamma gm, and gm is at most qI/kT, so a device adds a few times
    the shot noise of its own current. The white noise current into r1 (A^2/Hz) must therefore stay under
    SHOT_BOUND times 2qI of all the current that the deck's sources carry."""
    white = np.asarray(white, float)
    current = sum(abs(value) for value in currents.values())
    if not currents or not math.isfinite(current) or current <= 0:
        raise NoiseError(f"{name}: no supply current to bound the noise with")
    if white.size == 0 or not np.all(np.isfinite(white)) or np.any(white < 0):
        raise NoiseError(f"{name}: the white noise is missing or not a number")
    ratio = float(white.max()) / (2 * ELECTRON * current)
    if ratio > SHOT_BOUND:
        raise NoiseError(f"{name}: white noise {math.sqrt(white.max()):.3g} A/rtHz into r1 is {ratio:.3g} times the "
                         f"shot noise of the deck's {current * 1e3:.3g} mA, above {SHOT_BOUND}")


def device_noise(table, prefix):
    """Total and flicker output noise density squared of each device under PREFIX (such as n.xvco.)."""
    totals, flickers = {}, {}
    for vector, values in table.items():
        found = re.fullmatch(rf"onoise_({re.escape(prefix)}[^_]+)(_1overf)?", vector)
        if found:
            (flickers if found[2] else totals)[found[1]] = values ** 2
    if not totals or set(flickers) - set(totals):
        raise NoiseError(f"no device noise under {prefix} in the noise output")
    return totals, flickers


# NOISE SOURCES
# A held ring has false operating points, which gmin stepping can reach and source stepping has not, so the
# held decks step the sources and start every free node of the ring near its value in the run.

HELD_OPTIONS = ".options sparse gminsteps=0"


def nodeset(level, nodes):
    """Start values of NODES, by their port names where the probe copy brings them out."""
    names = {node: node if node in RING_NODES else f"xvco.{node}" for node in nodes}
    return ".nodeset " + " ".join(f"v({names[node]})={level[node]:.6g}" for node in nodes) + "\n"


def held_noise(point, loop, table, times):
    """Noise current into r1 from each device at each of TIMES in the running ring, with r1 to r3 and both
    starving lines held at their values there. The held lines carry no bias noise, which enters separately
    through the control gain (bias_noise), so vbn is a source at its value in the run and the bias cell is left
    out. Each bias point is a deck of its own."""
    inner = [node for node in decks.inner_nodes(point.netlist, "vco") if node not in RING_NODES]
    held = [f"vhold_{node}" for node in RING_NODES]
    white, flicker, seconds = {}, {}, 0.0
    for index, time in enumerate(times):
        level = {node: float(np.interp(time, table["time"], table[f"v(xvco.{node})"])) for node in RING_NODES + tuple(inner)}
        vbn = float(np.interp(time, table["time"], table["v(vbn)"]))
        body = f"""
{HELD_OPTIONS}
vdd vdd 0 {{vdd}}
vctrl vctrl 0 {loop['vctrl_v']:.6g}
vbias vbn 0 {vbn:.9g}
{band_sources(int(loop['band']))}
{PROBE}
""" + "\n".join(f"vhold_{node} {node} 0 dc {level[node]:.9g}" + (" ac 1" if node == "r3" else "")
                for node in RING_NODES) + "\nhsense sense 0 vhold_r1 1\n"
        body += nodeset(level, inner)
        tables, currents, spent = noise_tables(point, f"noise_stage{index}", body, [("v(sense)", "vhold_r3")],
                                               [probe_file(point)], held + ["vdd"])
        seconds += spent
        totals, flickers = device_noise(tables[0], "n.xvco.")
        for device, total in totals.items():
            part = flickers.get(device, np.zeros_like(total))
            white.setdefault(device, np.zeros((len(times), NOISE_GRID.size)))[index] = np.maximum(total - part, 0)
            flicker.setdefault(device, np.zeros((len(times), NOISE_GRID.size)))[index] = part
        check_density(sum(rows[index] for rows in white.values()), currents, f"noise_stage{index}")
    active = [device for device in white if white[device].max() > 0 or flicker[device].max() > 0]
    return {device: white[device] for device in active}, {device: flicker[device] for device in active}, seconds


def bias_noise(point, loop, table, cycle, start=""):
    """Noise of the V-I converter, its mirrors and the bias cell, referred to vctrl (V^2/Hz). Each starving
    line is taken to carry half of the control gain, and the correlation of the two lines comes from the
    noise of their difference."""
    free = [node for node in decks.inner_nodes(point.netlist, "vco") if node not in RING_NODES[:3]]
    level = {node: float(np.interp(cycle[0], table["time"], table[f"v(xvco.{node})"])) for node in RING_NODES[:3] + tuple(free)}
    # source stepping fails here at ff with the switched-capacitor bias, so gmin stepping is left on and the
    # held currents are checked
    body = f"""
.options sparse rshunt=1e12
{start}
vdd vdd 0 {{vdd}}
vctrl vctrl 0 dc {loop['vctrl_v']:.6g} ac 1
{band_sources(int(loop['band']))}
{bias_line(point)}
Nload iref iref 0 0 nmos_lvt nfin=2 l=42n
{PROBE}
""" + "".join(f"vhold_{node} {node} 0 {level[node]:.9g}\n" for node in RING_NODES[:3]) + nodeset(level, free)
    analyses = [("v(vbpr)", "vctrl"), ("v(vbnr)", "vctrl"), ("v(vbpr,vbnr)", "vctrl")]
    tables, _, seconds = noise_tables(point, "noise_bias", body, analyses, [probe_file(point)],
                                      [f"vhold_{node}" for node in RING_NODES[:3]])
    (p, n, difference) = (found["onoise_spectrum"] ** 2 for found in tables)
    gain_p = np.sqrt(p / tables[0]["inoise_spectrum"] ** 2)
    gain_n = np.sqrt(n / tables[1]["inoise_spectrum"] ** 2)
    # vbpr falls and vbnr rises with vctrl
    gain_p = -gain_p
    correlation = (p + n - difference) / 2
    referred = (p / gain_p ** 2 + n / gain_n ** 2 + 2 * correlation / (gain_p * gain_n)) / 4
    return np.maximum(referred, 0), seconds


def pump_noise(point, loop):
    """Output current noise of the pump (A^2/Hz) with UP and DN both on and its output held at the lock
    voltage, and the narrowest pulse of the PFD at zero error."""
    ports, _ = subckt(point.netlist, "cp")
    connections = {"vdd": "vdd", "vss": "0", "upb": "0", "dn": "vdd", "vctrl": "out", "iref": "iref",
                   "cp_en": "vdd", "force_up": "0"}
    trims = [port for port in ports if re.fullmatch(r"trim\d+", port)]
    connections.update(code_levels("trim", ports, 1 << (len(trims) - 1)))
    body = f"""
.options sparse
vdd vdd 0 {{vdd}}
{bias_line(point, running=True)}
{instance(point.netlist, 'cp', 'xcp', connections)}
vhold out 0 dc {loop['vctrl_v']:.6g} ac 1
hsense sense 0 vhold 1
"""
    tables, _, seconds = noise_tables(point, "noise_pump", body, [("v(sense)", "vhold")], held=["vhold"])
    _, flickers = device_noise(tables[0], "")
    flicker = sum(flickers.values())
    white = np.maximum(tables[0]["onoise_spectrum"] ** 2 - flicker, 0)
    width, spent = narrowest_pulse(point, loop)
    return white, flicker, width, seconds + spent


def narrowest_pulse(point, loop):
    """Narrowest UP or DN pulse with ref and fb together, on the PFD-pump fixture."""
    period = 1 / loop["fref_hz"]
    edges = PULSE_START + period * np.arange(PULSE_CYCLES)
    clock = decks.clock_pwl(edges, period / 2, point.vdd)
    state, spent = decks.bias_state(point, "noise_pulse_bias")
    body = "\n".join([decks.fixture(state), "Vforce force_up 0 0", decks.bias_clock(),
                      decks.pwl("Vref_source", "ref_source", clock), decks.pwl("Vfb_source", "fb_source", clock),
                      f"Vhold vctrl 0 {loop['vctrl_v']:.6g}", f"Vfilter vint 0 {loop['vctrl_v']:.6g}",
                      f".tran 1p {edges[-1] + period / 2:.6e} 0 {decks.PUMP_MAX_STEP:.3e} uic"])
    table, seconds = sim.simulate(point, "noise_pulse", body, ["v(up)", "v(dn)"])
    seconds += spent
    widths = []
    for edge in edges[1:]:
        for node in ("v(up)", "v(dn)"):
            widths += list(measure.pulse_widths(table["time"], table[node], point.vdd / 2, edge - period / 4,
                                                edge + period / 2))
    if len(widths) < 2:
        raise NoiseError("no UP and DN pulse with ref and fb together")
    return min(widths), seconds


# ESTIMATE

def sources(point, loop):
    """The simulated noise sources at the loop's band and lock voltage: the ring's free-running phase spectra
    (rad^2/Hz) and the pump's output current noise in lock (A^2/Hz, at the pump current of the run), on the
    integration grid."""
    start, seconds = bias_start(point)
    table, cycle, period, steps, phases, spent = kick_run(point, loop, start)
    seconds += spent
    phases, sens = sensitivity(steps, phases, period, KICK_CHARGE)
    if np.any(np.diff(phases) <= 0):
        raise NoiseError("two kicks fell at the same phase")
    white, flicker, spent = held_noise(point, loop, table, cycle[0] + phases * (cycle[1] - cycle[0]))
    seconds += spent
    referred, spent = bias_noise(point, loop, table, cycle, start)
    seconds += spent
    pump_white, pump_flicker, width, spent = pump_noise(point, loop)
    seconds += spent

    f = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), GRID_POINTS)

    def on_grid(values):
        return log_interp(f, NOISE_GRID, np.maximum(values, 1e-60))

    ring_white, ring_flicker = stage_phase_noise(
        f, phases, sens, {device: np.array([on_grid(row) for row in rows]) for device, rows in white.items()},
        {device: np.array([on_grid(row) for row in rows]) for device, rows in flicker.items()})
    duty = width * loop["fref_hz"]
    return {"frequency_hz": f, "ring_white": ring_white, "ring_flicker": ring_flicker,
            "ring_bias": loop["kvco_hz_per_v"] ** 2 * on_grid(referred) / f ** 2,
            "pump": duty * on_grid(pump_white) + duty ** 2 * on_grid(pump_flicker), "pump_current_a": loop["icp_a"],
            "temp_k": point.temp + 273.15, "min_pulse_ps": width * 1e12, "ring_hz": 1 / period,
            "isf": (phases, sens), "cpu_s": seconds}


def combine(found, loop):
    """Jitter from 10 kHz to 125 MHz, the share of each source and the output phase noise by source, with the
    sources of one run applied to LOOP. The pump's noise is scaled with its current when LOOP trims it."""
    loop = checked_loop(loop)
    f = found["frequency_hz"]
    ring_free = found["ring_white"] + found["ring_flicker"] + found["ring_bias"]
    pump = found["pump"] * loop["icp_a"] / found["pump_current_a"]
    resistor = 4 * BOLTZMANN * found["temp_k"] * loop["r_ohm"]
    gains = transfers(f, loop)
    output = {"ring": ring_free * gains["ring"] ** 2, "pump": pump * gains["pump"] ** 2,
              "resistor": resistor * gains["resistor"] ** 2}
    carrier = loop["n"] * loop["fref_hz"]
    total = sum(output.values())
    # the phase model is linear, and a radian rms at the output means a source far out of scale
    phase = math.sqrt(integrate(f, total))
    if phase >= 1:
        raise NoiseError(f"the output phase noise integrates to {phase:.3g} rad rms, outside the linear model")
    return {
        "jitter_ps": jitter_ps(f, total, carrier),
        "shares_ps": {source: jitter_ps(f, psd, carrier) for source, psd in output.items()},
        "ring_parts_ps": {part: jitter_ps(f, found[f"ring_{part}"] * gains["ring"] ** 2, carrier)
                          for part in ("white", "flicker", "bias")},
        "ring_free_dbc_1mhz": float(dbc(log_interp(np.array([1e6]), f, ring_free))[0]),
        "bandwidth_mhz": bandwidth_hz(loop) / 1e6,
        "frequency_hz": f,
        "curves": {"ring_free": ring_free, **output, "total": total},
    }


def estimate(point, loop):
    """Integrated jitter from 10 kHz to 125 MHz, the share of each source and the phase noise by source. Every
    figure is an estimate from simulated sensitivities and device noise; ngspice's transient is noiseless."""
    loop = checked_loop(loop)
    found = sources(point, loop)
    result = combine(found, loop)
    result.update({key: found[key] for key in ("min_pulse_ps", "ring_hz", "isf", "cpu_s")})
    write_curves(point.folder / "phase_noise.dat", result, point)
    return result


def write_curves(path, result, point):
    names = ["frequency", "ring_free", "ring", "resistor", "pump", "total"]
    rows = np.column_stack([result["frequency_hz"]] + [dbc(result["curves"][name]) for name in names[1:]])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        handle.write(f"# phase noise in dBc/Hz at the output, {point.name}, schematic; an estimate from simulated "
                     f"ISF and device noise, not a noise simulation; jitter {result['jitter_ps']:.3f} ps rms "
                     f"from 10 kHz to 125 MHz\n")
        np.savetxt(handle, rows, fmt="%.6e")


# RUN AT ONE CORNER

def corner_point(name, folder, netlists):
    """The corner NAME of the locked limits as signoff sets it up: models, temperature, parameters and the
    cells' netlists from NETLISTS."""
    import tomllib

    limits = tomllib.loads((sim.ROOT / "signoff" / "pll.limits.toml").read_text())
    found = [entry for entry in limits.get("corner", []) if entry.get("name") == name]
    if len(found) != 1:
        raise NoiseError(f"no single corner {name!r} in the limits")
    entry = found[0]
    folder.mkdir(parents=True, exist_ok=True)
    root = os.environ["PDK_ROOT"]
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {root}/asap7/models/osdi/bsimcmg.osdi\n")
    params = entry["params"]
    header = folder / "header.spice"
    header.write_text(f".include {root}/asap7/models/ngspice/7nm_{entry['process'].upper()}.pm\n.option seed=1\n"
                      f".temp {entry['temp']}\n.param vdd={entry['vdd']}\n"
                      + "".join(f".param {key}={value}\n" for key, value in params.items()))
    netlist = folder / "cells.spice"
    netlist.write_text("".join((netlists / f"{cell}.spice").read_text()
                               for cell in ("pfd", "cp", "lpf", "preset", "vco", "presc", "cnt", "obuf", "bias", "win")))
    return sim.Corner(name, entry["process"], float(entry["temp"]), float(entry["vdd"]), folder, header, netlist,
                      None, dict(params))


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: noise.py CORNER FOLDER [NETLISTS]", file=sys.stderr)
        return 2
    netlists = Path(argv[3]) if len(argv) == 4 else sim.ROOT / "build" / "netlist"
    point = corner_point(argv[1], Path(argv[2]).resolve(), netlists)
    target = decks.N * decks.FREF

    # band and fit on a copy of the header with rshunt, as the loop bench fits, since without it the bias finds
    # no operating point in some of those decks
    header = point.folder / "header_fit.spice"
    header.write_text(point.header.read_text() + "\n.options rshunt=1e12\n")
    fitting = dataclasses.replace(point, header=header)
    band, _ = decks.choose_band(fitting, target)
    coefficients, frequencies, _ = decks.fit(fitting, band)
    vlock = measure.control_for(decks.FIT_POINTS, frequencies, target)
    if vlock is None:
        raise NoiseError(f"band {band} does not reach {target / 1e9:.3f} GHz over the fit points")
    kvco = float(np.polynomial.polynomial.polyval(vlock, np.polynomial.polynomial.polyder(coefficients)))
    c1, c2 = decks.filter_capacitors(point.netlist, point.params["cap_scale"])
    parameters = {"icp_a": 15e-6, "r_ohm": 8.6e3 * point.params["res_scale"], "c1_f": c1, "c2_f": c2,
                  "kvco_hz_per_v": kvco, "n": decks.N, "fref_hz": decks.FREF, "band": band, "vctrl_v": vlock}
    sim.note(f"{point.name}: band {band}, lock at {vlock:.4f} V, Kvco {kvco / 1e9:.3f} GHz/V "
             f"(Kvco/f {kvco / target:.3f} /V)")
    sim.note("estimate from simulated sensitivities (kick ISF, .noise at the cycle's bias points), not a noise run")
    found = sources(point, checked_loop(parameters))
    plain = combine(found, parameters)
    write_curves(point.folder / "phase_noise.dat", plain, point)

    # the gain calibration brings Icp*R*Kvco/f to the plan's centre
    trimmed = dict(parameters, icp_a=PLAN_LOOP_GAIN / (parameters["r_ohm"] * kvco / target))
    for prefix, result in (("", plain), ("trimmed_", combine(found, trimmed))):
        sim.figure(f"{prefix}jitter_ps", result["jitter_ps"])
        for source, value in result["shares_ps"].items():
            sim.figure(f"{prefix}{source}_ps", value)
        for part, value in result["ring_parts_ps"].items():
            sim.figure(f"{prefix}ring_{part}_ps", value)
        sim.figure(f"{prefix}bandwidth_mhz", result["bandwidth_mhz"])
    sim.figure("trimmed_icp_ua", trimmed["icp_a"] * 1e6)
    sim.figure("ring_free_dbc_1mhz", plain["ring_free_dbc_1mhz"])
    for key in ("min_pulse_ps", "ring_hz", "cpu_s"):
        sim.figure(key, found[key])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (sim.SimulationError, measure.MeasureError) as error:
        print(f"noise estimate failed: {error}", file=sys.stderr)
        sys.exit(1)
