import itertools
import re
import sys
import threading
from concurrent.futures import Future, ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import decks  # noqa: E402
import measure  # noqa: E402
import sim  # noqa: E402
from decks import FREF  # noqa: E402

RATIOS = tuple(range(12, 20))
TEMPERATURES = (-40.0, 25.0, 105.0)
SUPPLIES = (0.665, 0.735)
SEARCH_LEVEL = 0.35  # the band search's preset tap

# expansion points, as in the model
VCENTRE = 0.35
TCENTRE = 25.0
VDDCENTRE = 0.7

# RING RUNS
# One run steps vctrl through its levels and counts the ring in each after a settling time. The ring follows a
# step within a few cycles, so three levels cost little more than one.

LEVELS = (0.15, 0.25, 0.35, 0.45, 0.55)
HELD_OUT_LEVELS = (0.2, 0.3, 0.4, 0.5)
OTHER_LEVELS = (0.15, 0.35, 0.55)  # other temperatures and supplies, whose terms are quadratic in vctrl
FIRST_HOLD = 1.0e-9  # band 0, the fastest band, before any period is known
FIRST_STEP = 2e-12
SETTLE = 0.25e-9  # the ring's start from the operating point
COUNTED = 2.2  # periods in a level's window, which holds at least two edges
STEPS_PER_CYCLE = 60
BAND_SPREAD = 1.4  # band 15 is at most this much slower than band 0, relative (0.6 to 1.3 measured)
PERIOD_MARGIN = 1.1  # other temperatures and supplies, and the fit between measured bands
STEP_EDGE = 20e-12
WORKERS = 2  # ngspice runs at once


@dataclass
class Sample:
    band: int
    vctrl: float
    temp: float
    vdd: float
    frequency: float


def ring_body(netlist, band, levels, holds, step, state):
    points = []
    start = 0.0
    for index, (level, hold) in enumerate(zip(levels, holds)):
        points += [f"{start + (STEP_EDGE if index else 0):.4e} {level}", f"{start + hold:.4e} {level}"]
        start += hold
    return f"""
.options rshunt=1e12
vdd vdd 0 {{vdd}}
vctrl vctrl 0 pwl({' '.join(points)})
{decks.bias_at_dc(netlist)}
{decks.loaded_ring(band, "bias_dc")}
{state}
.tran 1p {start:.4e} 0 {step:.3e}
"""


def level_frequencies(t, osc, vdd, levels, holds, settles):
    """Frequency in each level's window, from the rising edges after its settling time."""
    edges = measure.crossings(t, osc, vdd / 2, "rise")
    found = []
    start = 0.0
    for level, hold, settle in zip(levels, holds, settles):
        inside = edges[(edges > start + settle) & (edges < start + hold)]
        if inside.size < 2:
            raise measure.MeasureError(f"fewer than two ring edges at {level} V")
        found.append((inside.size - 1) / (inside[-1] - inside[0]))
        start += hold
    return found


class Timing:
    """Holds, settling times and the largest time step of a ring run, sized from band 0's measured periods. A
    ring follows a vctrl step within its next cycle, so every level after the first settles for one period and
    then counts over COUNTED periods. A band's period is bounded by that of the nearest slower band measured so
    far, or by BAND_SPREAD where there is none."""

    def __init__(self):
        self.reference = None  # band 0: (levels, periods)
        self.ratios = {}       # band: period over band 0's, at the centre level

    def add(self, samples):
        levels = np.array([s.vctrl for s in samples])
        periods = np.array([1 / s.frequency for s in samples])
        band = samples[0].band
        if band == 0 and self.reference is None and len(samples) == len(LEVELS):
            self.reference = (levels, periods)
        if self.reference is not None:
            self.ratios[band] = float(np.max(periods / self.band_zero(levels)))

    def band_zero(self, levels):
        order = np.argsort(self.reference[0])
        return np.interp(levels, self.reference[0][order], self.reference[1][order])

    def of(self, band, levels):
        """(holds, settles, step) of a run of BAND at LEVELS."""
        if self.reference is None:
            return [FIRST_HOLD] * len(levels), [SETTLE] * len(levels), FIRST_STEP
        slower = [ratio for measured, ratio in self.ratios.items() if measured >= band]
        ratio = min(slower) if slower else 1 + BAND_SPREAD * band / 15
        periods = PERIOD_MARGIN * ratio * self.band_zero(np.array(levels, float))
        settles = [SETTLE] + list(periods[1:])
        holds = [settle + COUNTED * period for settle, period in zip(settles, periods)]
        return holds, settles, float(self.reference[1].min()) / STEPS_PER_CYCLE


def ring_run(point, band, temp, vdd, timing, state, levels=LEVELS):
    name = f"ring_b{band}_t{temp:g}_v{vdd * 1000:.0f}_{len(levels)}"
    holds, settles, step = timing.of(band, levels)
    table, _ = sim.simulate(point, name, ring_body(point.netlist, band, levels, holds, step, state), ["v(osc)"], temp=temp, vdd=vdd)
    frequencies = level_frequencies(table["time"], table["v(osc)"], vdd, levels, holds, settles)
    samples = [Sample(band, level, temp, vdd, frequency) for level, frequency in zip(levels, frequencies)]
    if temp == point.temp and vdd == point.vdd:
        timing.add(samples)
    return samples


# RING FORM
# period = (fixed(x) (1 + temp(x) dT + t2 dT^2) + band part * shape(x) (1 + band temp(x) dT + b2 dT^2))
#          * (1 + supply(x) dV)
# with x = vctrl - 0.35 V, dT = T - 25 C and dV = vdd - 0.7 V. The band part is the sum of the code's bit
# weights, since the bank's switched capacitors add. fixed and shape are cubic in x, the temperature and supply
# terms quadratic, because the converter bends the tuning curve differently at each temperature and supply.
# The band capacitors' share of the period moves with temperature on its own.

RING_NAMES = ("ring_fixed_0", "ring_fixed_1", "ring_fixed_2", "ring_fixed_3",
              "ring_bit0_ps", "ring_bit1_ps", "ring_bit2_ps", "ring_bit3_ps",
              "ring_shape_1", "ring_shape_2", "ring_shape_3",
              "ring_temp_1", "ring_temp_v", "ring_temp_vv", "ring_temp_2",
              "ring_band_temp_1", "ring_band_temp_v", "ring_band_temp_vv", "ring_band_temp_2",
              "ring_supply_1", "ring_supply_v", "ring_supply_vv")
FIRST_GUESS = (200.0, -260.0, 200.0, 0.0, 10.0, 20.0, 40.0, 80.0, -1.3, 1.0, 0.0) + (0.0,) * 11


def band_bits(band):
    band = np.asarray(band, int)
    return np.stack([(band >> bit) & 1 for bit in range(4)], axis=-1)


def ring_period_ps(coefficients, band, vctrl, temp, vdd, span=None):
    """Period in ps of the fitted form; vctrl is held inside SPAN (low, high) where one is given, as the model
    holds it."""
    f0, f1, f2, f3, b0, b1, b2, b3, s1, s2, s3, t1, tv, tvv, t2, u1, uv, uvv, u2, v1, vv, vvv = coefficients
    vctrl = np.asarray(vctrl, float)
    if span is not None:
        vctrl = np.clip(vctrl, *span)
    x = vctrl - VCENTRE
    dt = np.asarray(temp, float) - TCENTRE
    dv = np.asarray(vdd, float) - VDDCENTRE
    banded = band_bits(band) @ np.array([b0, b1, b2, b3])
    fixed = (f0 + x * (f1 + x * (f2 + x * f3))) * (1 + (t1 + x * (tv + x * tvv)) * dt + t2 * dt * dt)
    banded = banded * (1 + x * (s1 + x * (s2 + x * s3))) * (1 + (u1 + x * (uv + x * uvv)) * dt + u2 * dt * dt)
    return (fixed + banded) * (1 + (v1 + x * (vv + x * vvv)) * dv)


def ring_frequency(coefficients, band, vctrl, temp, vdd, span=None):
    return 1e12 / ring_period_ps(coefficients, band, vctrl, temp, vdd, span)


CORE_TERMS = 11  # fixed part, bit weights and shape


def fit_ring(samples, free=len(RING_NAMES), centre=(TCENTRE, VDDCENTRE), iterations=60):
    """Least squares on log period by damped Gauss-Newton, over the first FREE coefficients with the rest at
    zero. Samples at CENTRE (temperature, supply) count as the form's centre. Fails unless the samples fix every
    free coefficient."""
    if not samples:
        raise measure.MeasureError("no ring samples to fit")
    band = np.array([sample.band for sample in samples])
    vctrl = np.array([sample.vctrl for sample in samples])
    temp = np.array([sample.temp for sample in samples]) - centre[0] + TCENTRE
    vdd = np.array([sample.vdd for sample in samples]) - centre[1] + VDDCENTRE
    frequency = np.array([sample.frequency for sample in samples])
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise measure.MeasureError("a ring frequency is not a positive number")
    target = np.log(1e12 / frequency)

    def residual(free_values):
        values = np.concatenate((free_values, np.zeros(len(RING_NAMES) - free)))
        period = ring_period_ps(values, band, vctrl, temp, vdd)
        if np.any(period <= 0):
            return None
        return np.log(period) - target

    values = np.array(FIRST_GUESS[:free], float)
    current = residual(values)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(samples), len(values)))
        for index in range(len(values)):
            step = 1e-6 * max(abs(values[index]), 1e-3)
            shifted = values.copy()
            shifted[index] += step
            jacobian[:, index] = (residual(shifted) - current) / step
        if np.linalg.matrix_rank(jacobian) < len(values):
            raise measure.MeasureError("the ring samples do not fix every coefficient of the fitted form")
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ current
        while True:
            trial = values - np.linalg.solve(normal + damping * np.diag(np.diag(normal)), gradient)
            tried = residual(trial)
            if tried is not None and tried @ tried < current @ current:
                values, current, damping = trial, tried, damping / 3
                break
            damping *= 10
            if damping > 1e12:
                break
        if damping > 1e12:
            break
    return dict(zip(RING_NAMES, values.tolist() + [0.0] * (len(RING_NAMES) - free)))


def coefficients_of(parameters):
    return [parameters[name] for name in RING_NAMES]


def error_pct(parameters, samples):
    """Largest frequency error of the fitted form over the samples, in percent."""
    coefficients = coefficients_of(parameters)
    errors = [abs(ring_frequency(coefficients, s.band, s.vctrl, s.temp, s.vdd) / s.frequency - 1) for s in samples]
    return 100 * max(errors)


def search_choice(coefficients, target, temp, vdd):
    """The band whose frequency at the search tap is nearest the target."""
    bands = np.arange(16)
    frequencies = ring_frequency(coefficients, bands, SEARCH_LEVEL, temp, vdd)
    return int(bands[np.argmin(np.abs(frequencies - target))])


# PFD AND PUMP

PFD_ERRORS = np.array([-200, -100, -50, -25, -10, -5, 0, 5, 10, 25, 50, 100, 200]) * 1e-12
PFD_LEVEL = decks.FORCE_LEVEL
PFD_LEAD = 1  # bias clock cycles from the pump run's state to the first reference edge
PFD_WARMUP = decks.PUMP_WARMUP
PFD_REST = 0.5e-9  # from the cleared flops to the PFD's state at rest
DEFAULT_TRIM = 16
TRIM_CODES = (8, 24)  # either side of the default, for the trim law


def pfd_state(point):
    """{node: volts} of the PFD at rest with both inputs low, from its flops cleared by .ic."""
    nodes = [f"xpfd.{node}" for node in decks.inner_nodes(point.netlist, "pfd")] + ["up", "upb", "dn", "dnb"]
    cleared = " ".join(f"v(xpfd.{node})={'{vdd}' if high else 0}" for node, high in decks.PFD_CLEARED.items())
    body = f"""
.options rshunt=1e12
Vsupply vdd 0 {{vdd}}
Xpfd vdd 0 0 0 up upb dn dnb pfd
.ic {cleared}
.tran 1p {PFD_REST:.4e} 0 {decks.PUMP_MAX_STEP:.3e} uic
"""
    table, _ = sim.simulate(point, "pfd_state", body, [f"v({node})" for node in nodes])
    missing = [node for node in nodes if f"v({node})" not in table]
    if missing:
        raise sim.SimulationError(f"pfd_state: no value for {', '.join(missing)}")
    return {node: float(table[f"v({node})"][-1]) for node in nodes}


def pfd_table(point, settled):
    """Charge of each phase error into the held calibration level, and the narrowest reset pulse. SETTLED is the
    state of the clocked bias and pump with force_up low that held_pump samples at the corner's temperature,
    {node: volts}, 1 ns before a rising edge of the bias clock."""
    # The operating point holds every node of the bias, pump and PFD at its state, in place of uic. Under uic the
    # FinFETs' internal nodes start at 0 V, and even with the bench clamps that kick left the pump reference ringing
    # by 2 mV on its servo's gate for 50 ns, which moved the first charges of the table by 1%. With only the flops
    # held, the operating point fails at ff, and with the flops as a nodeset it lands on their metastable point.
    ref, fb, cycles = decks.schedule((PFD_LEVEL,), PFD_ERRORS, PFD_WARMUP, 1e-9 + PFD_LEAD * decks.PERIOD)
    body = "\n".join([
        decks.fixture(ic_card({**settled, **pfd_state(point)})),
        "Vforce force_up 0 0",
        decks.bias_clock(),
        decks.pwl("Vref_source", "ref_source", decks.clock_pwl(ref, decks.PERIOD / 2, point.vdd)),
        decks.pwl("Vfb_source", "fb_source", decks.clock_pwl(fb, decks.PERIOD / 2, point.vdd)),
        f"Vhold vctrl 0 {PFD_LEVEL}",
        f"Vfilter vint 0 {PFD_LEVEL}",
        f".tran 1p {ref[-1] + 3 * decks.PERIOD / 4 + 10e-12:.6e} 0 {decks.PUMP_MAX_STEP:.3e}",
    ])
    table, _ = sim.simulate(point, "pfd_table", body, ["i(vhold)", "v(up)", "v(dn)"])
    errors, charges = decks.cycle_charges(table["time"], decks.current_of(table), ref, cycles)[PFD_LEVEL]
    if not measure.monotonic(errors, charges):
        raise measure.MeasureError("the PFD-pump charge does not rise with the phase error")
    pulse = decks.narrowest_pulse(table, ref, cycles, point.vdd)
    return errors, charges, pulse


def operating_point(point, name, body, nodes, **options):
    """{node: volts} of NODES at the operating point of BODY, which has no analysis card."""
    # the first point of a one-step transient, since ngspice in batch mode runs an .op card twice
    table, _ = sim.simulate(point, name, body + "\n.tran 1p 1p\n", [f"v({node})" for node in nodes], **options)
    missing = [node for node in nodes if f"v({node})" not in table]
    if missing:
        raise sim.SimulationError(f"{name}: no operating point for {', '.join(missing)}")
    return {node: float(table[f"v({node})"][0]) for node in nodes}


def ic_card(state):
    # under uic a capacitor to a supply that is not listed starts as if the supply were at 0 V
    return ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in state.items()) + " v(vdd)={vdd}"


def bias_state(point, temp):
    """{node: volts} of the bias nodes at their operating point at TEMP, the switched capacitor standing in as its
    resistor. The operating point fails at ss and -40 C without the shunt."""
    nodes = [f"xbias.{node}" for node in decks.inner_nodes(point.netlist, "bias")] + list(decks.BIAS_NETS)
    body = f"""
.options rshunt=1e12
Vsupply vdd 0 {{vdd}}
{decks.bias_at_dc(point.netlist)}
Xbias vdd 0 0 iref vbn vbp 0 vdd 0 vref vlo vhi bias_dc
Nload iref iref 0 0 nmos_lvt nfin=30 l=84n
"""
    return operating_point(point, f"bias_state_t{temp:g}", body, nodes, temp=temp)


PUMP_CYCLES = 5  # reference cycles counted at each code
CODE_SETTLE = 2  # reference cycles after a code change
# From the bias state, whose switched capacitor is a resistor, the pump reference rings for some 40 cycles towards its
# clocked state. Started from the clocked state at the corner's temperature, moved by the bias state's change, it
# rings less, but still by 0.3% at ss and -40 C, where the 11th to 15th cycles read 0.08% from the 41st to 45th of a
# run from the bias state.
SHIFTED_SETTLE = 10  # reference cycles before the window at the other temperatures
PUMP_IDLE = 3  # reference cycles after force_up falls, before the state that the PFD-pump table starts from


def pump_nodes(netlist):
    return [f"{instance}.{node}" for instance, cell in (("xbias", "bias"), ("xcp", "cp"))
            for node in decks.inner_nodes(netlist, cell)] + list(decks.BIAS_NETS)


def held_pump(point, temp, codes, state, settle, sampled=False, idle=0):
    """Mean pump current at each trim code in turn with force_up high into vctrl held at the calibration level, as
    the gain calibration draws it, from the .ic card STATE of the bias at TEMP. The first code waits SETTLE cycles
    for the bias's reference to settle, and each later one CODE_SETTLE cycles. When SAMPLED, also {node: volts} of
    the bias and pump 1 ns before a rising edge of the bias clock: at the end of the first code's window, and IDLE
    cycles after the last window, where force_up has fallen and the code is back at the default. Each sample fails
    unless the bias in it agrees within decks.STATE_DRIFT with the same phase a cycle before; a stacked node of the
    pump's logic drifts by leakage."""
    windows, changes = [], []
    time = 1e-9 + settle * decks.PERIOD
    for index, code in enumerate(codes):
        if index:
            changes.append((time, code))
            time += CODE_SETTLE * decks.PERIOD
        windows.append((time, time + PUMP_CYCLES * decks.PERIOD))
        time += PUMP_CYCLES * decks.PERIOD
    force = "{vdd}"
    if idle:
        changes.append((time, DEFAULT_TRIM))
        force = f"PWL(0 {{vdd}} {time:.6e} {{vdd}} {time + 20e-12:.6e} 0)"
        time += idle * decks.PERIOD
    sources = []
    for bit in range(5):
        level = lambda code: "{vdd}" if code >> bit & 1 else "0"  # noqa: E731
        points = [f"0 {level(codes[0])}"]
        previous = codes[0]
        for at, code in changes:
            points += [f"{at:.6e} {level(previous)}", f"{at + 20e-12:.6e} {level(code)}"]
            previous = code
        sources.append(f"Vtrim{bit} trim{bit} 0 PWL({' '.join(points)})")
    body = f"""
.options method=trap chgtol={decks.CHARGE_TOLERANCE:g} rshunt=1e12
Vsupply vdd 0 {{vdd}}
Xclock_drive vdd 0 clock_source clock clkdrv
Xbias vdd 0 clock iref vbn vbp 0 vdd 0 vref vlo vhi bias
Xcp vdd 0 vdd 0 vctrl iref trim4 trim3 trim2 trim1 trim0 vdd force_up cp
{chr(10).join(sources)}
Vforce force_up 0 {force}
{decks.bias_clock()}
Vhold vctrl 0 {PFD_LEVEL}
{state}
.tran 1p {time + 10e-12:.6e} 0 {decks.PUMP_MAX_STEP:.3e}
"""
    nodes = pump_nodes(point.netlist) if sampled else []
    # Newton meets a singular matrix on the way to this operating point at -40 C, which gmin stepping resolves
    deck = sim.deck(point, f"pump_t{temp:g}", body, ["i(vhold)"] + [f"v({node})" for node in nodes], temp=temp,
                    includes=[sim.ROOT / "bench" / "drivers.spice"])
    sim.run(deck)
    table = sim.read(deck.with_suffix(".dat"))
    currents = []
    for code, (begin, end) in zip(codes, windows):
        charge = measure.charges(table["time"], decks.current_of(table), np.array([begin, end]))
        currents.append(float(charge[0] / (end - begin)))
        if not currents[-1] > 0:
            raise measure.MeasureError(f"no pump current at code {code} and {temp:g} C")
    if not sampled:
        return currents, []
    found = []
    judged = [index for index, node in enumerate(nodes) if not node.startswith("xcp.")]
    for at in [windows[0][1] - 1e-9] + [time - 1e-9] * bool(idle):
        last, before = measure.state_samples(table, nodes, [at, at - decks.PERIOD])
        moved = np.abs(last - before)[judged]
        if moved.max() > decks.STATE_DRIFT:
            worst = judged[int(np.argmax(moved))]
            raise measure.MeasureError(f"{nodes[worst]} still moves {moved.max() * 1e3:.2f} mV a cycle at "
                                       f"{at * 1e9:.0f} ns in the pump run at {temp:g} C")
        found.append(dict(zip(nodes, last.tolist())))
    return currents, found


def shifted_state(settled, temp_state, corner_state):
    """.ic card of the bias at another temperature: the settled clocked state at the corner's temperature, moved
    by the change of the bias's operating point between the two temperatures."""
    return ic_card({node: settled[node] + temp_state[node] - corner_state[node] for node in corner_state})


def trim_law(codes, currents, default_current):
    """(low, high) of the pump's two-segment trim law, I(k) = I(16) (1 + (k - 16) low) at and below code 16 and
    I(16) / (1 - (k - 16) high) at and above it, from the currents at one code below the default and one above
    (CODES and CURRENTS in either order). Nominally both are 1/28."""
    found = {}
    for code, current in zip(codes, currents):
        offset = code - DEFAULT_TRIM
        if offset == 0 or not current > 0 or not default_current > 0:
            raise measure.MeasureError("the trim law needs positive currents at codes either side of the default")
        ratio = current / default_current
        if offset < 0:
            found["low"] = (ratio - 1) / offset
        else:
            found["high"] = (1 - 1 / ratio) / offset
    if sorted(found) != ["high", "low"] or len(codes) != 2:
        raise measure.MeasureError(f"the trim law needs one code below and one above {DEFAULT_TRIM}, not {codes}")
    low, high = found["low"], found["high"]
    if not 0 < low < 1 / DEFAULT_TRIM or not 0 < high < 1 / (31 - DEFAULT_TRIM):
        raise measure.MeasureError(f"trim law {low:.4f} below and {high:.4f} above code {DEFAULT_TRIM} does not give "
                                   "a positive current that rises with the code")
    return low, high


def trim_gain(parameters, code):
    """Pump current at CODE over that at code 16, by the law of the parameter set."""
    offset = code - DEFAULT_TRIM
    if offset <= 0:
        return 1 + offset * parameters["pump_trim_low"]
    return 1 / (1 - offset * parameters["pump_trim_high"])


def temperature_law(temps, values, centre=TCENTRE):
    """Relative first- and second-order coefficients about CENTRE of a quadratic through three points."""
    temps, values = np.asarray(temps, float), np.asarray(values, float)
    if temps.size != 3 or np.unique(temps).size != 3 or np.any(values <= 0):
        raise measure.MeasureError("a temperature law needs three distinct temperatures and positive values")
    c2, c1, c0 = np.polyfit(temps - centre, values, 2)
    return c1 / c0, c2 / c0, c0


# BIAS LEVELS
# One short transient for each preset code, on the bias copy without its clock whose switched capacitor is the
# resistor that it averages to. The clocked cell's operating point fails at ff and -40 C, and so do five copies in
# one deck.

TAP_CODES = range(5)
# The 0.5 V tap at ss with R and C at -20% settles on a tail of about 0.9 us, and still moved 0.101 mV over the
# last third of a 1 us run, so the run is 3 us.
TAP_RUN = 3e-6
TAP_STEP = 2e-9
TAP_DRIFT = 0.1e-3  # most that a level may move over the last third of its run


def bias_levels(point, state):
    """Preset taps and window thresholds. Every code starts from the bias state of code 2 as .ic and settles in a
    transient. An operating point from that state as .nodeset fails gmin and source stepping at the 0.425 V tap
    at ff with R and C at +20%."""
    card = ic_card(state)
    taps, low, high = [], None, None
    for code in TAP_CODES:
        bits = " ".join("vdd" if code >> bit & 1 else "0" for bit in (2, 1, 0))
        body = f"""
.options rshunt=1e12
Vsupply vdd 0 {{vdd}}
{decks.bias_at_dc(point.netlist)}
xbias vdd 0 0 iref vbn vbp {bits} vref vlo vhi bias_dc
Nload iref iref 0 0 nmos_lvt nfin=30 l=84n
{card}
.tran 0.1n {TAP_RUN:.3e} 0 {TAP_STEP:.3e}
"""
        table, _ = sim.simulate(point, f"bias_levels_{code}", body, ["v(vref)", "v(vlo)", "v(vhi)"])
        found = settled_levels(table, ["vref", "vlo", "vhi"], f"tap code {code}")
        taps.append(found["vref"])
        if code == 0:
            low, high = found["vlo"], found["vhi"]
    if any(later <= earlier for earlier, later in zip(taps, taps[1:])):
        raise measure.MeasureError(f"the preset taps do not rise with the code: {taps}")
    return taps, low, high


def settled_levels(table, nodes, name, drift=TAP_DRIFT):
    """{node: volts} at the end of a run; fails on a missing node or one that still moves by more than DRIFT over
    the last third of the run."""
    time = table.get("time")
    if time is None or len(time) < 2:
        raise sim.SimulationError(f"{name}: no transient")
    since = time[0] + 2 * (time[-1] - time[0]) / 3
    found = {}
    for node in nodes:
        values = table.get(f"v({node})")
        if values is None:
            raise sim.SimulationError(f"{name}: no value for {node}")
        tail = values[time >= since]
        if not np.all(np.isfinite(tail)) or np.ptp(tail) > drift:
            raise measure.MeasureError(f"{name}: {node} still moves by {np.ptp(tail) * 1e3:.3g} mV at the end of "
                                       "its run")
        found[node] = float(values[-1])
    return found


# FILTER

SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "k": 1e3, "meg": 1e6}
PRESET_SWITCH = 1e3  # the vctrl switch's on resistance as the preset cell is designed; no bench measures it


def filter_values(netlist, res_scale, cap_scale):
    """R, C1 and C2 of the lpf cell at the corner's scales."""
    return cell_values(netlist, "lpf", (("R1", res_scale), ("C1", cap_scale), ("C2", cap_scale)))


def cell_values(netlist, cell, cards):
    """Values of the named resistors and capacitors of CELL, each times its scale; CARDS holds (name, scale)."""
    found = re.search(rf"(?ms)^\.subckt {cell} .*?^\.ends", netlist.read_text())
    if not found:
        raise sim.SimulationError(f"no subcircuit {cell} in {netlist}")
    values = []
    for name, scale in cards:
        card = re.search(rf"(?mi)^{name}\s+\S+\s+\S+\s+\{{([0-9.]+(?:e[+-]?[0-9]+)?)(meg|[fpnuk]?)\*(res|cap)_scale\}}\s*$",
                         found[0])
        if not card:
            raise sim.SimulationError(f"no {name} of the form value*scale in the {cell} cell of {netlist}")
        values.append(float(card[1]) * SCALES[card[2].lower()] * scale)
    return tuple(values)


# RING START
# The ring's fixed current takes vbn through the low-pass Rvbn, Cvbn, so after power-up it rises with that time
# constant. With bias_fast high a switch bypasses Rvbn. No bench measures the bypassed constant yet, so the model
# takes a design value of 5 ns, well inside the 37 ns that settles to 0.1% within the 64-cycle BIAS wait.

RING_START_FAST_TAU = 5e-9


def start_tau(netlist, res_scale, cap_scale):
    """Rvbn times Cvbn of the vco cell at the corner's scales, in seconds."""
    resistance, capacitance = cell_values(netlist, "vco", (("Rvbn", res_scale), ("Cvbn", cap_scale)))
    return resistance * capacitance


def start_share(coefficients, band, temp, vdd, level=SEARCH_LEVEL, step=1e-4):
    """Share of the ring's frequency that the fixed current carries at LEVEL in BAND, taken as 1 - v Kvco / f.
    This extrapolates the V-I converter linearly to zero current, so it reads the fixed part as what remains."""
    frequency = float(ring_frequency(coefficients, band, level, temp, vdd))
    slope = float(ring_frequency(coefficients, band, level + step, temp, vdd)
                  - ring_frequency(coefficients, band, level - step, temp, vdd)) / (2 * step)
    share = 1 - level * slope / frequency
    if not 0 < share < 1:
        raise measure.MeasureError(f"the ring's fixed share {share:.3f} at {level} V in band {band} is not between 0 "
                                   "and 1")
    return share


def start_note(parameters, band):
    return (f"ring start: fixed share {parameters['ring_start_share']:.3f} in band {band} at {SEARCH_LEVEL} V by a "
            f"linear V-I converter, Rvbn Cvbn {parameters['ring_start_tau_ns']:.1f} ns, bypassed "
            f"{parameters['ring_start_fast_tau_ns']:g} ns (design value)")


# DIVIDER

DELAY_FIRST_PAUSE = 17  # clock cycles from t = 0


def divider_delay(point, frequency):
    """Delay from the clock edge that ends an fb count to the fb edge, at N = 19 near FREQUENCY, counters
    released from reset after three cycles."""
    period = 1 / frequency
    edge = decks.EDGE_SHARE * period
    release = decks.RESET_CYCLES * period
    stop = release + (19 + 4) * period
    body = f"""
{decks.DRIVE}
Vsupply vdd 0 {{vdd}}
Vclock clock_source 0 PULSE(0 {point.vdd} 0 {edge:.4e} {edge:.4e} {period / 2 - edge:.4e} {period:.4e})
Xclock clock_source clk vdd drive
Vreset reset_source 0 PWL(0 0 {release:.4e} 0 {release + edge:.4e} {point.vdd})
Xreset reset_source rst_n vdd drive
{decks.sources({"p2": 1, "p1": 0, "p0": 0, "s1": 1, "s0": 1})}
Xpresc vdd 0 clk mc pout presc
Xcnt vdd 0 pout rst_n p2 p1 p0 s1 s0 mc fb pcnt3 pcnt2 pcnt1 pcnt0 cnt
Xpfd fb vdd gate
.options method=trap
.tran {min(period / decks.STEPS_PER_CYCLE, decks.DIVIDER_MAX_STEP):.4e} {stop:.4e} uic
"""

    # The run stops at the first pause after fb's edge, which comes some 17 cycles after the release. A pause is a
    # breakpoint of the transient, so the pauses fall on the clock source's own corners, where they move no time step.
    cycle = float(f"{period:.4e}")
    pauses = (cycle * count for count in itertools.count(DELAY_FIRST_PAUSE))

    def until_edge(table):
        if measure.crossings(table["time"], table["v(fb)"], point.vdd / 2, "rise", release).size:
            return None
        return next(pauses)

    table, _ = sim.simulate_paused(point, "divider_delay", body, ["v(clk)", "v(fb)"], ["v(fb)"], next(pauses),
                                   until_edge)
    clock = measure.crossings(table["time"], table["v(clk)"], point.vdd / 2, "rise")
    fb = measure.crossings(table["time"], table["v(fb)"], point.vdd / 2, "rise", release)
    if fb.size < 1 or not np.any(clock < fb[0]):
        raise measure.MeasureError("no fb edge after the counters' release")
    return float(fb[0] - clock[clock < fb[0]][-1])


# FIT AT THE CORNER

@dataclass
class Fit:
    parameters: dict
    samples: list = field(default_factory=list)
    held_out: list = field(default_factory=list)
    held_out_error_pct: float = 0.0
    residual_pct: float = 0.0
    cpu_s: float = 0.0
    notes: list = field(default_factory=list)
    band: int = -1  # the one band that the loop bench's form describes


def corner_fit(point):
    """Every block run of the fit at the corner's process, and the parameters."""
    before = sim.children_cpu()
    temp, vdd = point.temp, point.vdd
    notes = []
    runs = {}
    timing = Timing()
    pending = {}
    guard = threading.Lock()

    # both band searches start in the same band, so a run asked for twice is waited for, not repeated
    def ring(band, at_temp=temp, at_vdd=vdd, levels=LEVELS):
        key = (band, at_temp, at_vdd)
        with guard:
            owner = key not in pending
            if owner:
                pending[key] = Future()
        if owner:
            try:
                runs[key] = ring_run(point, band, at_temp, at_vdd, timing, ic_card(states[at_temp]), levels)
                pending[key].set_result(runs[key])
            except Exception as error:
                pending[key].set_exception(error)
        return pending[key].result()

    def at_search_tap(band):
        found = [sample for sample in ring(band) if sample.vctrl == SEARCH_LEVEL][0]
        return found.frequency, 0.0

    with ThreadPoolExecutor(WORKERS) as pool:
        # The bias's operating point at -40 C fails at ss from a cold guess, so every run starts from the state of
        # its own temperature.
        states = dict(zip(TEMPERATURES, pool.map(lambda other: bias_state(point, other), TEMPERATURES)))

        # the fastest band, then the bisections that reach the highest and lowest targets; the slowest band
        # only where the bands run so far leave a bit weight open
        ring(0)
        searches = [pool.submit(decks.search_band, at_search_tap, ratio * FREF) for ratio in (RATIOS[-1], RATIOS[0])]
        for search in searches:
            search.result()
        rows = np.array([[1, *band_bits(band)] for band, _, _ in runs])
        if np.linalg.matrix_rank(rows) < 5:
            ring(15)

        # The pump run at the corner's temperature gives the settled state of the clocked bias and pump, from which
        # the PFD-pump table and the pump runs at the other temperatures start.
        def pump_then_table():
            currents, (forced, idle) = held_pump(point, temp, (DEFAULT_TRIM,) + TRIM_CODES, ic_card(states[temp]),
                                                 decks.DRIFT_SETTLE, sampled=True, idle=PUMP_IDLE)
            others = {other: pool.submit(held_pump, point, other, (DEFAULT_TRIM,),
                                         shifted_state(forced, states[other], states[temp]), SHIFTED_SETTLE)
                      for other in TEMPERATURES if other != temp}
            return currents, pfd_table(point, idle), others

        pumped = pool.submit(pump_then_table)
        levels = pool.submit(bias_levels, point, states[temp])

        # bands of every N at the corner, from a fit of the corner's own runs
        coefficients = corner_only(runs)
        chosen = {ratio: search_choice(coefficients, ratio * FREF, temp, vdd) for ratio in RATIOS}
        fastest, slowest = chosen[RATIOS[-1]], chosen[RATIOS[0]]
        spare = [band for band in sorted(set(chosen.values()), key=lambda b: abs(b - chosen[16])) if (band, temp, vdd) not in runs]
        spare += [band for band in range(16) if (band, temp, vdd) not in runs and band not in spare]
        held_band = spare[0]
        held = pool.submit(ring_run, point, held_band, temp, vdd, timing, ic_card(states[temp]), HELD_OUT_LEVELS)

        # the other temperatures in the bands of the highest and lowest N, the supply ends in the first
        others = [(band, other, vdd) for other in TEMPERATURES if other != temp for band in (fastest, slowest)]
        others += [(fastest, temp, other) for other in SUPPLIES if other != vdd]
        list(pool.map(lambda key: ring(*key, OTHER_LEVELS), others))

        delay = pool.submit(divider_delay, point, RATIOS[-1] * FREF)

        at_temp, (errors, charges, pulse), pumps = pumped.result()
        taps, low, high = levels.result()
        held_out = held.result()
        pumped_currents = {(temp, code): current for code, current in zip((DEFAULT_TRIM,) + TRIM_CODES, at_temp)}
        for other, found in pumps.items():
            pumped_currents[other, DEFAULT_TRIM] = found.result()[0][0]
        delay_s = delay.result()

    samples = [sample for found in runs.values() for sample in found]
    parameters = fit_ring(samples)
    held_error = error_pct(parameters, held_out)
    residual = error_pct(parameters, samples)
    notes.append(f"ring runs: {len(runs) + 1}, band {held_band} held out at {', '.join(map(str, HELD_OUT_LEVELS))} V; "
                 f"bands at the search tap for N = 12 to 19: {', '.join(str(chosen[r]) for r in RATIOS)}")

    # the pump table holds at the corner's temperature; the model scales it by the pump's own temperature and trim
    # laws
    currents = {other: pumped_currents[other, DEFAULT_TRIM] for other in TEMPERATURES}
    current = currents[temp]
    temps = sorted(currents)
    pump_1, pump_2, _ = temperature_law(temps, [currents[t] for t in temps])
    at_corner = 1 + pump_1 * (temp - TCENTRE) + pump_2 * (temp - TCENTRE) ** 2
    law = trim_law(TRIM_CODES, [pumped_currents[temp, code] for code in TRIM_CODES], current)
    parameters.update(block_parameters(point, (errors, np.asarray(charges) / at_corner, pulse), current / at_corner,
                                       law, (pump_1, pump_2), (taps, low, high), delay_s))
    parameters["ring_start_share"] = start_share(coefficients_of(parameters), chosen[RATIOS[-1]], temp, vdd)
    notes.append("pump current with force_up at code 16: " + ", ".join(f"{currents[t] * 1e6:.2f} uA at {t:g} C" for t in temps)
                 + "; at codes " + ", ".join(f"{code} {pumped_currents[temp, code] * 1e6:.2f} uA" for code in TRIM_CODES)
                 + f", trim law {law[0] * 28:.3f}/28 below code 16 and {law[1] * 28:.3f}/28 above")
    notes.append(start_note(parameters, chosen[RATIOS[-1]]))

    spent = sim.children_cpu() - before
    return Fit(parameters, samples, held_out, held_error, residual, spent, notes)


def block_parameters(point, table, current, law, laws, levels, delay):
    """Every parameter but the ring's form and its start share, from the PFD-pump TABLE (errors, charges, pulse),
    the pump CURRENT at code 16 with its trim LAW (low, high) and its temperature LAWS about 25 C, the bias LEVELS
    (taps, low, high) and the divider DELAY, all in SI units."""
    errors, charges, pulse = table
    taps, low, high = levels
    resistance, c1, c2 = filter_values(point.netlist, point.params["res_scale"], point.params["cap_scale"])
    parameters = {
        "ring_vlow": LEVELS[0], "ring_vhigh": LEVELS[-1],
        "ring_start_tau_ns": start_tau(point.netlist, point.params["res_scale"], point.params["cap_scale"]) * 1e9,
        "ring_start_fast_tau_ns": RING_START_FAST_TAU * 1e9,
        "pfd_reset_ps": pulse * 1e12, "pump_current_ua": current * 1e6,
        "pump_trim_low": law[0], "pump_trim_high": law[1],
        "pump_temp_1": laws[0], "pump_temp_2": laws[1],
        "filter_r_ohm": resistance, "filter_c1_pf": c1 * 1e12, "filter_c2_pf": c2 * 1e12,
        "preset_switch_ohm": PRESET_SWITCH, "window_low": low, "window_high": high,
        "divider_delay_ps": delay * 1e12,
    }
    for index, tap in enumerate(taps):
        parameters[f"preset_tap_{index}"] = tap
    for index, (error, charge) in enumerate(zip(errors, charges)):
        parameters[f"pfd_error_ps_{index:02d}"] = round(float(error) * 1e12, 6)
        parameters[f"pfd_charge_fc_{index:02d}"] = float(charge) * 1e15
    return parameters


def corner_only(runs):
    """Fixed part, bit weights and shape from the runs at one temperature and supply, which stand at the
    centre with the temperature and supply terms at zero; enough to pick each N's band there."""
    samples = [sample for found in runs.values() for sample in found]
    temp, vdd = samples[0].temp, samples[0].vdd
    here = [sample for sample in samples if sample.temp == temp and sample.vdd == vdd]
    return coefficients_of(fit_ring(here, free=CORE_TERMS, centre=(temp, vdd)))


# FIT FOR THE LOOP BENCH
# The loop bench runs the model at its own corner's temperature and supply, in the band of N = 19. Its parameter file
# holds that band's ring as the fixed part of the form, with every bit weight, shape, temperature and supply term at
# zero, and the pump current at code 16 and the corner's temperature, with no temperature law and no trim step. The
# model reads it as it reads a full file, and it holds at that corner, band and code alone.

FIXED_TERMS = 4  # ring_fixed_0 to _3


def reaching_band(probe, target, bands=16):
    """The slowest band that reaches TARGET, or band 0 where none does, as the logic's band search finds it at the
    search tap. PROBE(code) gives the frequency, and bands are probed from band 0 up to the first that runs below
    the target. Returns (band, {code: frequency} as probed)."""
    found = {0: probe(0)}
    while found[len(found) - 1] >= target and len(found) < bands:
        code = len(found)
        found[code] = probe(code)
        if found[code] > found[code - 1]:
            raise measure.MeasureError(f"band {code} runs faster than band {code - 1} "
                                       f"({found[code] / 1e9:.3f} against {found[code - 1] / 1e9:.3f} GHz)")
    last = len(found) - 1
    return (last if found[last] >= target else max(last - 1, 0)), found


def band_ring(samples):
    """Ring parameters whose fixed part is the one band of SAMPLES, at their temperature and supply."""
    here = {(sample.band, sample.temp, sample.vdd) for sample in samples}
    if len(here) != 1:
        raise measure.MeasureError(f"the loop's ring form takes one band at one temperature and supply, not {sorted(here)}")
    return fit_ring(samples, free=FIXED_TERMS, centre=(samples[0].temp, samples[0].vdd))


def loop_fit(point, target):
    """The block runs of the loop bench and its parameters, all at the corner's temperature and supply: the band
    that reaches TARGET at the search tap and its ring, the pump at code 16 and the PFD-pump table from its state,
    the bias levels and the divider delay."""
    before = sim.children_cpu()
    temp, vdd = point.temp, point.vdd
    timing = Timing()

    # band 0 at every level sizes the later runs, which probe the search tap alone
    def ring():
        first = ring_run(point, 0, temp, vdd, timing, card)
        at_tap = {0: next(sample.frequency for sample in first if sample.vctrl == SEARCH_LEVEL)}

        def probe(band):
            if band not in at_tap:
                at_tap[band] = ring_run(point, band, temp, vdd, timing, card, (SEARCH_LEVEL,))[0].frequency
            return at_tap[band]

        band, probed = reaching_band(probe, target)
        return band, probed, first if band == 0 else ring_run(point, band, temp, vdd, timing, card)

    def pump_then_table():
        (current,), (_, idle) = held_pump(point, temp, (DEFAULT_TRIM,), card, decks.DRIFT_SETTLE, sampled=True,
                                          idle=PUMP_IDLE)
        return current, pfd_table(point, idle)

    state = bias_state(point, temp)
    card = ic_card(state)
    with ThreadPoolExecutor(WORKERS) as pool:
        ringed = pool.submit(ring)
        pumped = pool.submit(pump_then_table)
        levels = pool.submit(bias_levels, point, state)
        delay = pool.submit(divider_delay, point, RATIOS[-1] * FREF)
        band, probed, samples = ringed.result()
        current, table = pumped.result()
        parameters = band_ring(samples)
        parameters.update(block_parameters(point, table, current, (0.0, 0.0), (0.0, 0.0), levels.result(),
                                           delay.result()))
        parameters["ring_start_share"] = start_share(coefficients_of(parameters), band, TCENTRE, VDDCENTRE)

    notes = [f"ring runs: {len(probed) + (band != 0)}, bands at the search tap: "
             + ", ".join(f"{code}:{frequency / 1e9:.3f}" for code, frequency in probed.items())
             + f" GHz; band {band} at {', '.join(map(str, LEVELS))} V",
             f"pump current with force_up at code 16: {current * 1e6:.2f} uA at {temp:g} C",
             start_note(parameters, band)]
    spent = sim.children_cpu() - before
    return Fit(parameters, samples, residual_pct=error_pct(parameters, samples), cpu_s=spent, notes=notes, band=band)


# PARAMETER FILE

ORDER = (
    ("RING", RING_NAMES + ("ring_vlow", "ring_vhigh", "ring_start_tau_ns", "ring_start_fast_tau_ns",
                           "ring_start_share")),
    ("PFD AND PUMP", tuple(f"pfd_error_ps_{i:02d}" for i in range(len(PFD_ERRORS)))
     + tuple(f"pfd_charge_fc_{i:02d}" for i in range(len(PFD_ERRORS)))
     + ("pfd_reset_ps", "pump_current_ua", "pump_trim_low", "pump_trim_high", "pump_temp_1", "pump_temp_2")),
    ("FILTER", ("filter_r_ohm", "filter_c1_pf", "filter_c2_pf")),
    ("PRESET AND WINDOW", tuple(f"preset_tap_{i}" for i in range(5)) + ("preset_switch_ohm", "window_low", "window_high")),
    ("DIVIDER", ("divider_delay_ps",)),
)


def write_parameters(path, parameters, heading):
    """The model's parameter file: HEADING as comment lines, then one name and value a line."""
    names = [name for _, group in ORDER for name in group]
    missing = sorted(set(names) - set(parameters))
    unknown = sorted(set(parameters) - set(names))
    if missing or unknown:
        raise measure.MeasureError(f"parameter set lacks {missing} or holds unknown {unknown}")
    lines = [f"# {line}" for line in heading]
    for title, group in ORDER:
        lines += ["", f"# {title}"]
        lines += [f"{name:<20} {parameters[name]:.8g}" for name in group]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """Name and value pairs of a parameter file, with the checks that the model makes."""
    names = {name for _, group in ORDER for name in group}
    found = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise measure.MeasureError(f"{path} line {number} is not one name and one number")
        name, text = words
        if name not in names:
            raise measure.MeasureError(f"{path} line {number}: unknown parameter {name}")
        if name in found:
            raise measure.MeasureError(f"{path} line {number}: {name} is given twice")
        try:
            found[name] = float(text)
        except ValueError:
            raise measure.MeasureError(f"{path} line {number} is not one name and one number") from None
    missing = sorted(names - set(found))
    if missing:
        raise measure.MeasureError(f"{path} lacks {', '.join(missing)}")
    return found
