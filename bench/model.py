import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure
import sim

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import fit  # noqa: E402

FREF = 250e6
TREF = 1 / FREF
RATIOS = fit.RATIOS
TEMPERATURE_ENDS = (-40.0, 105.0)
BANDWIDTH_ROW = (8.0, 12.0)  # MHz, the specification's bandwidth row
MODEL = sim.ROOT / "model" / "pll_core.sv"
SMOKE = sim.ROOT / "model" / "smoke_tb.sv"

# Gain calibration as the plan gives it: vint held at the tap nearest below the expected lock point, the
# prescaler counted over 128 reference cycles with the pump off and with force_up on. The target count
# difference is the one that the design loop gain gives.
CAL_CYCLES = 128
DESIGN_CURRENT = 15e-6
DESIGN_RESISTANCE = 8.6e3
DESIGN_GAIN = 1.25  # Kvco/f, 1/V
TRIM_CODES = range(32)
DEFAULT_TRIM = 16
SLOPE_SPAN = 10e-12  # the PFD gain is the table's slope over this span around zero


# LOOP

def filter_impedance(s, resistance, c1, c2):
    """R in series with C1, C2 across both."""
    series = c1 * c2 / (c1 + c2)
    return (1 + s * resistance * c1) / (s * (c1 + c2) * (1 + s * resistance * series))


def open_loop(s, gain, resistance, c1, c2, ratio, delay=TREF / 2):
    """Open-loop transfer of the fb phase. GAIN is the PFD-pump gain (A per second of phase error per cycle,
    that is charge per cycle over error) times Kvco in Hz/V, so the 2 pi of the detector and the oscillator
    cancel."""
    return gain * filter_impedance(s, resistance, c1, c2) / (ratio * s) * np.exp(-s * delay)


def crossover(loop):
    """Angular frequency where |loop(j w)| falls through 1, by bisection on a log scale."""
    low, high = 1e2, 1e13
    if not abs(loop(1j * low)) > 1 > abs(loop(1j * high)):
        raise measure.MeasureError("the open-loop gain does not cross unity between 16 Hz and 1.6 THz")
    for _ in range(200):
        middle = np.sqrt(low * high)
        if abs(loop(1j * middle)) > 1:
            low = middle
        else:
            high = middle
    return np.sqrt(low * high)


def phase_margin_deg(gain, resistance, c1, c2, ratio, delay=TREF / 2):
    """180 degrees plus the open loop's phase at crossover; the phase is summed term by term, so it never
    wraps."""
    omega = crossover(lambda s: open_loop(s, gain, resistance, c1, c2, ratio, delay))
    series = c1 * c2 / (c1 + c2)
    phase = np.arctan(omega * resistance * c1) - np.arctan(omega * resistance * series) - omega * delay
    return float(np.degrees(phase))


def bandwidth_hz(gain, resistance, c1, c2, ratio, delay=TREF / 2):
    """Highest frequency at which the closed-loop output-to-reference phase transfer is within 3 dB of its
    value at DC (N)."""
    loop = lambda s: open_loop(s, gain, resistance, c1, c2, ratio, delay)  # noqa: E731
    omega = crossover(loop)
    grid = omega * np.logspace(-2, 2, 4001)
    closed = np.abs(loop(1j * grid) / (1 + loop(1j * grid)))
    above = np.nonzero(closed >= 1 / np.sqrt(2))[0]
    if not above.size or above[-1] == grid.size - 1:
        raise measure.MeasureError("the closed loop does not fall 3 dB within a hundred times its crossover")
    low, high = grid[above[-1]], grid[above[-1] + 1]
    for _ in range(100):
        middle = np.sqrt(low * high)
        if abs(loop(1j * middle) / (1 + loop(1j * middle))) >= 1 / np.sqrt(2):
            low = middle
        else:
            high = middle
    return float(np.sqrt(low * high) / (2 * np.pi))


def worst_against(values, low, high):
    """The value that lies worst against a row of LOW to HIGH: least margin inside, or furthest outside."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("no value, or a value that is not a number")
    margins = np.minimum(values - low, high - values)
    return float(values[np.argmin(margins)])


# LOCK POINTS FROM THE FITTED MODEL

class Fitted:
    """The fitted parameters at the corner's process and supply, as the model uses them."""

    def __init__(self, parameters, vdd):
        self.parameters = parameters
        self.vdd = vdd
        self.coefficients = fit.coefficients_of(parameters)
        self.span = (parameters["ring_vlow"], parameters["ring_vhigh"])
        count = sum(name.startswith("pfd_error_ps_") for name in parameters)
        self.errors = np.array([parameters[f"pfd_error_ps_{i:02d}"] for i in range(count)]) * 1e-12
        self.charges = np.array([parameters[f"pfd_charge_fc_{i:02d}"] for i in range(count)]) * 1e-15
        self.taps = [parameters[f"preset_tap_{i}"] for i in range(5)]

    def frequency(self, band, vctrl, temp):
        return float(fit.ring_frequency(self.coefficients, band, vctrl, temp, self.vdd, self.span))

    def kvco(self, band, vctrl, temp, step=1e-4):
        return (self.frequency(band, vctrl + step, temp) - self.frequency(band, vctrl - step, temp)) / (2 * step)

    def band(self, target, temp):
        return fit.search_choice(self.coefficients, target, temp, self.vdd)

    def lock_voltage(self, band, target, temp):
        """vctrl at which the band runs at the target, or None outside the fitted span."""
        low, high = self.span
        if not self.frequency(band, high, temp) >= target >= self.frequency(band, low, temp):
            return None
        for _ in range(60):
            middle = (low + high) / 2
            if self.frequency(band, middle, temp) < target:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def pump(self, code, temp):
        dt = temp - fit.TCENTRE
        p = self.parameters
        return (p["pump_current_ua"] * 1e-6 * (1 + p["pump_trim_step"] * (code - DEFAULT_TRIM))
                * (1 + p["pump_temp_1"] * dt + p["pump_temp_2"] * dt * dt))

    def pfd_gain(self, code, temp):
        """Slope of the charge per cycle against error around zero, at the trim code and temperature."""
        half = SLOPE_SPAN / 2
        charge = np.interp([-half, half], self.errors, self.charges)
        scale = self.pump(code, temp) / self.pump(DEFAULT_TRIM, fit.TCENTRE)
        return float((charge[1] - charge[0]) / SLOPE_SPAN * scale)


def counts(fitted, band, vctrl, temp, ratio, prescaler_cycles):
    """Prescaler output edges over the calibration window with the ring at vctrl."""
    return int(np.floor(CAL_CYCLES * TREF * fitted.frequency(band, vctrl, temp) * prescaler_cycles / ratio))


def calibrate(fitted, band, ratio, temp):
    """The trim code that gain calibration picks at TEMP, with its count difference and target."""
    program = ratio // 4
    resistance = fitted.parameters["filter_r_ohm"]
    expected = fitted.lock_voltage(band, ratio * FREF, temp)
    if expected is None:
        raise measure.MeasureError(f"band {band} does not reach N = {ratio} at {temp:g} C")
    below = [tap for tap in fitted.taps if tap <= expected]
    tap = max(below) if below else min(fitted.taps)
    off = counts(fitted, band, tap, temp, ratio, program)
    target = CAL_CYCLES * program * DESIGN_CURRENT * DESIGN_RESISTANCE * DESIGN_GAIN
    found = {code: counts(fitted, band, tap + fitted.pump(code, temp) * resistance, temp, ratio, program) - off
             for code in TRIM_CODES}
    code = min(TRIM_CODES, key=lambda c: (abs(found[c] - target), abs(c - DEFAULT_TRIM)))
    return code, found[code], target, tap


def loop_point(fitted, ratio, calibration_temp, temp):
    """Bandwidth and margin at TEMP for the band and trim chosen at CALIBRATION_TEMP."""
    target = ratio * FREF
    band = fitted.band(target, calibration_temp)
    code, difference, wanted, tap = calibrate(fitted, band, ratio, calibration_temp)
    vlock = fitted.lock_voltage(band, target, temp)
    if vlock is None:
        raise measure.MeasureError(f"band {band}, chosen at {calibration_temp:g} C, does not hold N = {ratio} "
                                   f"at {temp:g} C inside the fitted span")
    gain = fitted.pfd_gain(code, temp) * fitted.kvco(band, vlock, temp)
    p = fitted.parameters
    values = (gain, p["filter_r_ohm"], p["filter_c1_pf"] * 1e-12, p["filter_c2_pf"] * 1e-12, ratio)
    return {"ratio": ratio, "band": band, "trim": code, "tap": tap, "counts": difference, "target": wanted,
            "vlock": vlock, "kvco_ghz": fitted.kvco(band, vlock, temp) / 1e9,
            "bw_mhz": bandwidth_hz(*values) / 1e6, "pm_deg": phase_margin_deg(*values)}


# CLOSED LOOP IN THE MODEL

def closed_loop(point, path, band):
    """1 when the SystemVerilog model with the fitted parameters locks at N = 19 from the 0.35 V preset in
    Icarus, 0 when its bench finds it unlocked; any other failure stops the bench."""
    tools = [shutil.which(name) for name in ("iverilog", "vvp")]
    if None in tools:
        raise sim.SimulationError("iverilog or vvp is not installed")
    binary = point.folder / "closed_loop.vvp"
    settings = {"PARAMETER_FILE": f'"{path}"', "BAND": band, "TEMP": f"{point.temp:.1f}", "VDD": f"{point.vdd:.4f}"}
    built = subprocess.run([tools[0], "-g2012", "-s", "smoke_tb", "-o", str(binary),
                            *[f"-Psmoke_tb.{key}={value}" for key, value in settings.items()], str(MODEL), str(SMOKE)],
                           capture_output=True, text=True)
    if built.returncode:
        raise sim.SimulationError(f"iverilog failed: {built.stderr.strip()}")
    done = subprocess.run([tools[1], "-n", str(binary)], capture_output=True, text=True, cwd=point.folder, timeout=600)
    (point.folder / "closed_loop.log").write_text(done.stdout + done.stderr)
    for line in done.stdout.splitlines():
        if line.startswith("smoke: fb edges"):
            sim.note(f"model closed loop at N = 19, band {band}: {line[7:]}")
    if done.returncode == 0 and "smoke: PASS" in done.stdout:
        return 1
    if "FATAL" in done.stdout + done.stderr and "smoke:" in done.stdout + done.stderr and "pll_core:" not in done.stdout + done.stderr:
        return 0
    raise sim.SimulationError(f"the model's closed loop did not finish; see {point.folder / 'closed_loop.log'}")


def main(point, name):
    result = fit.corner_fit(point)
    for line in result.notes:
        sim.note(line)
    path = point.folder / "model.params"
    fit.write_parameters(path, result.parameters, [
        f"Generated by model/fit.py through `signoff sim signoff/pll.toml model --corner {point.name}`; do not edit."])
    parameters = fit.read_parameters(path)
    fitted = Fitted(parameters, point.vdd)

    rows = []
    for ratio in RATIOS:
        for calibration_temp, temp in zip(TEMPERATURE_ENDS, TEMPERATURE_ENDS[::-1]):
            row = loop_point(fitted, ratio, calibration_temp, temp)
            rows.append(row)
            sim.note(f"N = {ratio}, trimmed at {calibration_temp:g} C and run at {temp:g} C: band {row['band']}, "
                     f"tap {row['tap']:.3f} V, count difference {row['counts']} for {row['target']:.1f}, "
                     f"trim {row['trim']}, lock {row['vlock']:.3f} V, Kvco {row['kvco_ghz']:.2f} GHz/V, "
                     f"{row['bw_mhz']:.2f} MHz, {row['pm_deg']:.1f} deg")
    bandwidths = [row["bw_mhz"] for row in rows]
    sim.note(f"bandwidth {min(bandwidths):.2f} to {max(bandwidths):.2f} MHz (model, fitted at corner {point.name}); "
             "trim codes from the calibration rule computed in the bench, since the trim logic is not built yet")
    sim.note(f"ring fit: held-out band error {result.held_out_error_pct:.2f}%, largest fitted error "
             f"{result.residual_pct:.2f}%, block runs {result.cpu_s:.0f} CPU s")

    locked = closed_loop(point, path, fitted.band(RATIOS[-1] * FREF, point.temp))

    sim.figure("bw_mhz", worst_against(bandwidths, *BANDWIDTH_ROW))
    sim.figure("bw_low_mhz", min(bandwidths))
    sim.figure("bw_high_mhz", max(bandwidths))
    sim.figure("pm_deg", min(row["pm_deg"] for row in rows))
    sim.figure("model_locked", locked)
    sim.figure("fit_error_pct", result.held_out_error_pct)
    sim.figure("fit_cpu_s", result.cpu_s)
