import sys
from pathlib import Path

import numpy as np

import measure
from decks import FREF, TREF

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import fit  # noqa: E402

BANDWIDTH_ROW = (8.0, 12.0)  # MHz, the specification's bandwidth row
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

    def frequency(self, band, vctrl, temp, vdd=None):
        vdd = self.vdd if vdd is None else vdd
        return float(fit.ring_frequency(self.coefficients, band, vctrl, temp, vdd, self.span))

    def kvco(self, band, vctrl, temp, vdd=None, step=1e-4):
        return (self.frequency(band, vctrl + step, temp, vdd) - self.frequency(band, vctrl - step, temp, vdd)) / (2 * step)

    def band(self, target, temp):
        return fit.search_choice(self.coefficients, target, temp, self.vdd)

    def lock_voltage(self, band, target, temp, vdd=None):
        """vctrl at which the band runs at the target, or None outside the fitted span."""
        low, high = self.span
        if not self.frequency(band, high, temp, vdd) >= target >= self.frequency(band, low, temp, vdd):
            return None
        for _ in range(60):
            middle = (low + high) / 2
            if self.frequency(band, middle, temp, vdd) < target:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def pump(self, code, temp):
        dt = temp - fit.TCENTRE
        p = self.parameters
        return (p["pump_current_ua"] * 1e-6 * fit.trim_gain(p, code)
                * (1 + p["pump_temp_1"] * dt + p["pump_temp_2"] * dt * dt))

    def pfd_gain(self, code, temp):
        """Slope of the charge per cycle against error around zero, at the trim code and temperature."""
        half = SLOPE_SPAN / 2
        charge = np.interp([-half, half], self.errors, self.charges)
        scale = self.pump(code, temp) / self.pump(DEFAULT_TRIM, fit.TCENTRE)
        return float((charge[1] - charge[0]) / SLOPE_SPAN * scale)


def loop_point(fitted, ratio, band, code, temp, vdd=None):
    """Bandwidth and margin at TEMP and VDD (the fit's supply when None) with the band and trim code held. The
    model's pump has no supply term."""
    target = ratio * FREF
    vlock = fitted.lock_voltage(band, target, temp, vdd)
    if vlock is None:
        where = f"{temp:g} C" + (f" and {vdd:g} V" if vdd is not None else "")
        raise measure.MeasureError(f"band {band} does not hold N = {ratio} at {where} inside the fitted span")
    kvco = fitted.kvco(band, vlock, temp, vdd)
    p = fitted.parameters
    values = (fitted.pfd_gain(code, temp) * kvco, p["filter_r_ohm"], p["filter_c1_pf"] * 1e-12,
              p["filter_c2_pf"] * 1e-12, ratio)
    return {"ratio": ratio, "band": band, "trim": code, "vlock": vlock, "kvco": kvco,
            "bw_mhz": bandwidth_hz(*values) / 1e6, "pm_deg": phase_margin_deg(*values)}
