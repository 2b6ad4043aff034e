import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import div  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import pfdcp  # noqa: E402
import sim  # noqa: E402

FREF = 250e6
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
HOLD = 1.0e-9
SLOW_HOLD = 1.75e-9  # bands 8 to 15, whose period reaches 620 ps at ss
SETTLE = 0.25e-9
STEP_EDGE = 20e-12
WORKERS = 2  # ngspice runs at once


@dataclass
class Sample:
    band: int
    vctrl: float
    temp: float
    vdd: float
    frequency: float


def hold_of(band):
    return SLOW_HOLD if band >= 8 else HOLD


def ring_body(band, levels):
    hold = hold_of(band)
    points = []
    for index, level in enumerate(levels):
        start = index * hold
        points += [f"{start + (STEP_EDGE if index else 0):.4e} {level}", f"{start + hold:.4e} {level}"]
    controls = loop.only(loop.levels(band), ("band3", "band2", "band1", "band0", "sel2", "sel1", "sel0"))
    return f"""
vdd vdd 0 {{vdd}}
vctrl vctrl 0 pwl({' '.join(points)})
{loop.sources(controls)}
vmc mc 0 0
xbias vdd 0 0 iref vbn vbp sel2 sel1 sel0 vref vlo vhi bias
Nload iref iref 0 0 nmos_lvt nfin=2 l=42n
xvco vdd 0 vctrl vbn band3 band2 band1 band0 osc vco
xobuf vdd 0 osc clk_out obuf
xpresc vdd 0 osc mc pout presc
Cload clk_out 0 50f
.ic v(xvco.r1)=0 v(xvco.r2)={{vdd}}
.tran 1p {len(levels) * hold:.4e} 0 2p
"""


def level_frequencies(t, osc, vdd, levels, hold):
    """Frequency in each level's window, from the rising edges after SETTLE."""
    edges = measure.crossings(t, osc, vdd / 2, "rise")
    found = []
    for index in range(len(levels)):
        inside = edges[(edges > index * hold + SETTLE) & (edges < (index + 1) * hold)]
        if inside.size < 2:
            raise measure.MeasureError(f"fewer than two ring edges at {levels[index]} V")
        found.append((inside.size - 1) / (inside[-1] - inside[0]))
    return found


def ring_run(point, band, temp, vdd, levels=LEVELS):
    name = f"ring_b{band}_t{temp:g}_v{vdd * 1000:.0f}_{len(levels)}"
    table, _ = sim.simulate(point, name, ring_body(band, levels), ["v(osc)"], temp=temp, vdd=vdd)
    frequencies = level_frequencies(table["time"], table["v(osc)"], vdd, levels, hold_of(band))
    return [Sample(band, level, temp, vdd, frequency) for level, frequency in zip(levels, frequencies)]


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
PUMP_ERRORS = np.array([-200, 200]) * 1e-12
PFD_LEVEL = pfdcp.FORCE_LEVEL
TRIM_STEP = 0.03  # the pump's trim step near code 16; the pump has no 5-bit trim to measure yet


def pfd_table(point):
    body, ref, cycles = pfdcp.sweep_deck(point, (PFD_LEVEL,), PFD_ERRORS, 1)
    table, _ = sim.simulate(point, "pfd_table", body, ["i(vhold)", "v(up)", "v(dn)"])
    errors, charges = pfdcp.cycle_charges(table["time"], pfdcp.current_of(table), ref, cycles)[PFD_LEVEL]
    if not measure.monotonic(errors, charges):
        raise measure.MeasureError("the PFD-pump charge does not rise with the phase error")
    pulse = pfdcp.narrowest_pulse(table, ref, cycles, point.vdd)
    return errors, charges, pfdcp.pump_current(errors, charges), pulse


def pump_at(point, temp):
    """Large-signal pump current at another temperature, from the widest errors of either sign."""
    body, ref, cycles = pfdcp.sweep_deck(point, (PFD_LEVEL,), PUMP_ERRORS, 1)
    table, _ = sim.simulate(point, f"pump_t{temp:g}", body, ["i(vhold)"], temp=temp)
    errors, charges = pfdcp.cycle_charges(table["time"], pfdcp.current_of(table), ref, cycles)[PFD_LEVEL]
    return pfdcp.pump_current(errors, charges)


def temperature_law(temps, values, centre=TCENTRE):
    """Relative first- and second-order coefficients about CENTRE of a quadratic through three points."""
    temps, values = np.asarray(temps, float), np.asarray(values, float)
    if temps.size != 3 or np.unique(temps).size != 3 or np.any(values <= 0):
        raise measure.MeasureError("a temperature law needs three distinct temperatures and positive values")
    c2, c1, c0 = np.polyfit(temps - centre, values, 2)
    return c1 / c0, c2 / c0, c0


# BIAS LEVELS
# One operating point holds five bias cells, one for each preset code; every cell gives the window thresholds.

TAP_CODES = range(5)


def bias_levels(point):
    cells = []
    for code in TAP_CODES:
        bits = " ".join("{vdd}" if code >> bit & 1 else "0" for bit in (2, 1, 0))
        cells.append(f"xbias{code} vdd 0 0 iref{code} vbn{code} vbp{code} {bits} vref{code} vlo{code} vhi{code} bias\n"
                     f"Nload{code} iref{code} iref{code} 0 0 nmos_lvt nfin=2 l=42n")
    body = "vdd vdd 0 {vdd}\n" + "\n".join(cells) + "\n.op\n"
    probes = [f"v(vref{code})" for code in TAP_CODES] + ["v(vlo0)", "v(vhi0)"]
    table, _ = sim.simulate(point, "bias_levels", body, probes)
    taps = [float(table[f"v(vref{code})"][0]) for code in TAP_CODES]
    if any(later <= earlier for earlier, later in zip(taps, taps[1:])):
        raise measure.MeasureError(f"the preset taps do not rise with the code: {taps}")
    return taps, float(table["v(vlo0)"][0]), float(table["v(vhi0)"][0])


# FILTER

SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "k": 1e3, "meg": 1e6}
PRESET_SWITCH = 1e3  # the vctrl switch's on resistance as the preset cell is designed; no bench measures it


def filter_values(netlist, res_scale, cap_scale):
    """R, C1 and C2 of the lpf cell at the corner's scales."""
    found = re.search(r"(?ms)^\.subckt lpf .*?^\.ends", netlist.read_text())
    if not found:
        raise sim.SimulationError(f"no subcircuit lpf in {netlist}")
    values = []
    for name, scale in (("R1", res_scale), ("C1", cap_scale), ("C2", cap_scale)):
        card = re.search(rf"(?mi)^{name}\s+\S+\s+\S+\s+\{{([0-9.]+(?:e[+-]?[0-9]+)?)(meg|[fpnuk]?)\*(res|cap)_scale\}}\s*$",
                         found[0])
        if not card:
            raise sim.SimulationError(f"no {name} of the form value*scale in the lpf cell of {netlist}")
        values.append(float(card[1]) * SCALES[card[2].lower()] * scale)
    return tuple(values)


# DIVIDER

def divider_delay(point, frequency):
    """Delay from the clock edge that ends an fb count to the fb edge, at N = 19 near FREQUENCY, counters
    released from reset after three cycles."""
    period = 1 / frequency
    edge = div.EDGE_SHARE * period
    release = div.RESET_CYCLES * period
    stop = release + (19 + 4) * period
    body = f"""
{div.DRIVE}
Vsupply vdd 0 {{vdd}}
Vclock clock_source 0 PULSE(0 {point.vdd} 0 {edge:.4e} {edge:.4e} {period / 2 - edge:.4e} {period:.4e})
Xclock clock_source clk vdd drive
Vreset reset_source 0 PWL(0 0 {release:.4e} 0 {release + edge:.4e} {point.vdd})
Xreset reset_source rst_n vdd drive
{loop.sources({"p2": 1, "p1": 0, "p0": 0, "s1": 1, "s0": 1})}
Xpresc vdd 0 clk mc pout presc
Xcnt vdd 0 pout rst_n p2 p1 p0 s1 s0 mc fb pcnt3 pcnt2 pcnt1 pcnt0 cnt
Xpfd fb vdd gate
.options method=trap
.tran {min(period / div.STEPS_PER_CYCLE, div.MAX_STEP):.4e} {stop:.4e} uic
"""
    table, _ = sim.simulate(point, "divider_delay", body, ["v(clk)", "v(fb)"])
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


def corner_fit(point):
    """Every block run of the fit at the corner's process, and the parameters."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    temp, vdd = point.temp, point.vdd
    notes = []
    runs = {}

    def ring(band, at_temp=temp, at_vdd=vdd):
        key = (band, at_temp, at_vdd)
        if key not in runs:
            runs[key] = ring_run(point, band, at_temp, at_vdd)
        return runs[key]

    def at_search_tap(band):
        found = [sample for sample in ring(band) if sample.vctrl == SEARCH_LEVEL][0]
        return found.frequency, 0.0

    with ThreadPoolExecutor(WORKERS) as pool:
        # the fastest band, then the bisections that reach the highest and lowest targets; the slowest band
        # only where the bands run so far leave a bit weight open
        ring(0)
        searches = [pool.submit(loop.search_band, at_search_tap, ratio * FREF) for ratio in (RATIOS[-1], RATIOS[0])]
        for search in searches:
            search.result()
        rows = np.array([[1, *band_bits(band)] for band, _, _ in runs])
        if np.linalg.matrix_rank(rows) < 5:
            ring(15)
        pumped = pool.submit(pfd_table, point)
        levels = pool.submit(bias_levels, point)

        # bands of every N at the corner, from a fit of the corner's own runs
        coefficients = corner_only(runs)
        chosen = {ratio: search_choice(coefficients, ratio * FREF, temp, vdd) for ratio in RATIOS}
        fastest, slowest = chosen[RATIOS[-1]], chosen[RATIOS[0]]
        spare = [band for band in sorted(set(chosen.values()), key=lambda b: abs(b - chosen[16])) if (band, temp, vdd) not in runs]
        spare += [band for band in range(16) if (band, temp, vdd) not in runs and band not in spare]
        held_band = spare[0]
        held = pool.submit(ring_run, point, held_band, temp, vdd, HELD_OUT_LEVELS)

        # the other temperatures in the bands of the highest and lowest N, the supply ends in the first
        others = [(band, other, vdd) for other in TEMPERATURES if other != temp for band in (fastest, slowest)]
        others += [(fastest, temp, other) for other in SUPPLIES if other != vdd]
        list(pool.map(lambda key: ring(*key), others))

        pumps = {other: pool.submit(pump_at, point, other) for other in TEMPERATURES if other != temp}
        delay = pool.submit(divider_delay, point, RATIOS[-1] * FREF)

        errors, charges, current, pulse = pumped.result()
        taps, low, high = levels.result()
        held_out = held.result()
        currents = {other: found.result() for other, found in pumps.items()}
        currents[temp] = current
        delay_s = delay.result()

    samples = [sample for found in runs.values() for sample in found]
    parameters = fit_ring(samples)
    held_error = error_pct(parameters, held_out)
    residual = error_pct(parameters, samples)
    notes.append(f"ring runs: {len(runs)} in the fit, band {held_band} held out at {', '.join(map(str, HELD_OUT_LEVELS))} V; "
                 f"bands at the search tap for N = 12 to 19: {', '.join(str(chosen[r]) for r in RATIOS)}")

    # the pump table holds at the corner's temperature; the model scales it by the pump's own temperature law
    temps = sorted(currents)
    pump_1, pump_2, _ = temperature_law(temps, [currents[t] for t in temps])
    at_corner = 1 + pump_1 * (temp - TCENTRE) + pump_2 * (temp - TCENTRE) ** 2
    resistance, c1, c2 = filter_values(point.netlist, point.params["res_scale"], point.params["cap_scale"])

    parameters.update({
        "ring_vlow": LEVELS[0], "ring_vhigh": LEVELS[-1],
        "pfd_reset_ps": pulse * 1e12, "pump_current_ua": current / at_corner * 1e6, "pump_trim_step": TRIM_STEP,
        "pump_temp_1": pump_1, "pump_temp_2": pump_2,
        "filter_r_ohm": resistance, "filter_c1_pf": c1 * 1e12, "filter_c2_pf": c2 * 1e12,
        "preset_switch_ohm": PRESET_SWITCH, "window_low": low, "window_high": high,
        "divider_delay_ps": delay_s * 1e12,
    })
    for index, tap in enumerate(taps):
        parameters[f"preset_tap_{index}"] = tap
    for index, (error, charge) in enumerate(zip(errors, charges)):
        parameters[f"pfd_error_ps_{index:02d}"] = round(float(error) * 1e12, 6)
        parameters[f"pfd_charge_fc_{index:02d}"] = float(charge) / at_corner * 1e15
    notes.append("pump current " + ", ".join(f"{currents[t] * 1e6:.2f} uA at {t:g} C" for t in temps))

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    spent = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return Fit(parameters, samples, held_out, held_error, residual, spent, notes)


def corner_only(runs):
    """Fixed part, bit weights and shape from the runs at one temperature and supply, which stand at the
    centre with the temperature and supply terms at zero; enough to pick each N's band there."""
    samples = [sample for found in runs.values() for sample in found]
    temp, vdd = samples[0].temp, samples[0].vdd
    here = [sample for sample in samples if sample.temp == temp and sample.vdd == vdd]
    return coefficients_of(fit_ring(here, free=CORE_TERMS, centre=(temp, vdd)))


# PARAMETER FILE

ORDER = (
    ("RING", RING_NAMES + ("ring_vlow", "ring_vhigh")),
    ("PFD AND PUMP", tuple(f"pfd_error_ps_{i:02d}" for i in range(len(PFD_ERRORS)))
     + tuple(f"pfd_charge_fc_{i:02d}" for i in range(len(PFD_ERRORS)))
     + ("pfd_reset_ps", "pump_current_ua", "pump_trim_step", "pump_temp_1", "pump_temp_2")),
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
