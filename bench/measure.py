"""Measurements on simulated waveforms. Every function fails on input that it can't judge."""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def _waveform(t, v):
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a value that is not a number")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    return t, v


# EDGES

def crossings(t, v, level, edge="rise", start=0.0):
    """Interpolated times at which v passes level, rising or falling, at or after start."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    t, v = _waveform(t, v)
    above = v > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return times[times >= start]


def frequency(t, v, level, start=0.0, least=3):
    """Mean frequency from the rising crossings after start."""
    edges = crossings(t, v, level, "rise", start)
    if edges.size < least:
        raise MeasureError(f"{edges.size} rising edges, fewer than {least}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def pulse_widths(t, v, level, start, stop):
    """Widths of the high pulses of v that both begin and end inside [start, stop]."""
    rises = crossings(t, v, level, "rise", start)
    falls = crossings(t, v, level, "fall", start)
    widths = []
    for rise in rises[rises < stop]:
        later = falls[(falls > rise) & (falls <= stop)]
        if later.size:
            widths.append(later[0] - rise)
    return np.array(widths)


def phase_errors(ref_edges, fb_edges):
    """fb minus ref for each reference edge that has a feedback edge within half a reference period."""
    ref, fb = np.asarray(ref_edges, float), np.asarray(fb_edges, float)
    if ref.size < 2 or fb.size < 1:
        raise MeasureError("too few edges to pair")
    half = np.median(np.diff(ref)) / 2
    nearest = np.searchsorted(fb, ref)
    errors = []
    for edge, index in zip(ref, nearest):
        near = [fb[i] - edge for i in (index - 1, index) if 0 <= i < fb.size]
        best = min(near, key=abs)
        if abs(best) < half:
            errors.append(best)
    if not errors:
        raise MeasureError("no feedback edge lies near a reference edge")
    return np.array(errors)


def settled(ref_edges, fb_edges, cycles, tolerance):
    """True when the last CYCLES reference edges each pair with a feedback edge within TOLERANCE seconds
    and no feedback edge is missing or extra over them."""
    ref, fb = np.asarray(ref_edges, float), np.asarray(fb_edges, float)
    if ref.size < cycles + 1:
        raise MeasureError(f"{ref.size} reference edges, fewer than {cycles + 1}")
    last = ref[-cycles:]
    period = np.median(np.diff(ref))
    window = fb[(fb > last[0] - period / 2) & (fb < last[-1] + period / 2)]
    if window.size != cycles:
        return False
    return bool(np.all(np.abs(window - last) < tolerance))


# SPECTRA AND POWER

def tone(t, v, frequency_hz, start, cycles):
    """Amplitude of the component at frequency_hz over a whole number of its cycles from start, fitted by least
    squares together with an offset and a straight line (a settling drift would otherwise leak into it)."""
    t, v = _waveform(t, v)
    stop = start + cycles / frequency_hz
    if start < t[0] or stop > t[-1] * (1 + 1e-12):
        raise MeasureError("the window lies outside the waveform")
    points = 64 * cycles
    grid = np.arange(points) * (stop - start) / points
    sample = np.interp(start + grid, t, v)
    phase = 2 * math.pi * frequency_hz * grid
    basis = np.column_stack([np.ones(points), grid / (stop - start), np.cos(phase), np.sin(phase)])
    solution = np.linalg.lstsq(basis, sample, rcond=None)[0]
    return float(math.hypot(solution[2], solution[3]))


def spur_dbc(ripple_v, kvco_hz_per_v, fref_hz):
    """Reference sideband of an oscillator frequency-modulated by a control ripple of the given amplitude
    (narrow-band FM: each sideband is beta/2 of the carrier)."""
    if ripple_v < 0 or kvco_hz_per_v <= 0 or fref_hz <= 0:
        raise MeasureError("ripple must be non-negative and gain and reference positive")
    beta = kvco_hz_per_v * ripple_v / fref_hz
    return 20 * math.log10(max(beta / 2, 1e-15))


def mean_power(t, current, volts, start, stop):
    """Mean power drawn from a supply whose source current is given (ngspice: negative when it delivers)."""
    t, current = _waveform(t, current)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError("power window outside the waveform")
    mask = (t >= start) & (t <= stop)
    grid = np.concatenate(([start], t[mask], [stop]))
    values = np.interp(grid, t, current)
    return -volts * np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2) / (stop - start)


def charges(t, current, edges):
    """Charge delivered in each interval between successive edges."""
    t, current = _waveform(t, current)
    edges = np.asarray(edges, float)
    if edges.size < 2 or edges[0] < t[0] or edges[-1] > t[-1]:
        raise MeasureError("integration edges outside the waveform")
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(t) * (current[1:] + current[:-1]) / 2)))
    return np.diff(np.interp(edges, t, cumulative))


# PFD AND PUMP TRANSFER

def zero_crossing(errors, charge):
    """Phase error at which the net charge crosses zero, by linear interpolation; fails if it never does."""
    errors, charge = np.asarray(errors, float), np.asarray(charge, float)
    order = np.argsort(errors)
    errors, charge = errors[order], charge[order]
    sign = np.sign(charge)
    exact = np.nonzero(sign == 0)[0]
    if exact.size:
        return float(errors[exact[0]])
    change = np.nonzero(sign[:-1] != sign[1:])[0]
    if not change.size:
        raise MeasureError("the charge never changes sign")
    index = change[np.argmin(np.abs(errors[change]))]
    e0, e1, q0, q1 = errors[index], errors[index + 1], charge[index], charge[index + 1]
    return float(e0 - q0 * (e1 - e0) / (q1 - q0))


def monotonic(errors, charge):
    """1 when charge rises strictly with phase error and changes sign, else 0."""
    errors, charge = np.asarray(errors, float), np.asarray(charge, float)
    order = np.argsort(errors)
    rising = bool(np.all(np.diff(charge[order]) > 0))
    return int(rising and charge.min() < 0 < charge.max())


def slope_error_pct(errors, charge, current, low, high):
    """Largest deviation, in percent of the design current, of the secant slope charge/error for errors
    whose magnitude lies from low to high, on both signs. The secant is taken from the zero crossing."""
    errors, charge = np.asarray(errors, float), np.asarray(charge, float)
    zero = zero_crossing(errors, charge)
    chosen = (np.abs(errors) >= low) & (np.abs(errors) <= high)
    if not np.any(chosen & (errors > 0)) or not np.any(chosen & (errors < 0)):
        raise MeasureError("no point of one sign inside the slope range")
    slopes = charge[chosen] / (errors[chosen] - zero)
    return float(np.max(np.abs(slopes / current - 1)) * 100)


# BANDS

def coverage(bands, window=(0.2, 0.5)):
    """Lowest and highest frequency covered by bands given as {code: (f at window low, f at window high)}."""
    if not bands:
        raise MeasureError("no band")
    low = min(min(pair) for pair in bands.values())
    high = max(max(pair) for pair in bands.values())
    return low, high


def overlap_min_pct(bands, span):
    """Least overlap of bands adjacent in frequency, as a share of the narrower band's span, over the bands
    whose range reaches into span = (low, high)."""
    ranges = sorted((min(pair), max(pair)) for pair in bands.values())
    ranges = [r for r in ranges if r[1] >= span[0] and r[0] <= span[1]]
    if len(ranges) < 2:
        raise MeasureError("fewer than two bands reach into the span")
    worst = math.inf
    for (low_a, high_a), (low_b, high_b) in zip(ranges, ranges[1:]):
        narrower = min(high_a - low_a, high_b - low_b)
        if narrower <= 0:
            raise MeasureError("a band has no tuning range")
        worst = min(worst, (min(high_a, high_b) - max(low_a, low_b)) / narrower * 100)
    return worst


def control_for(curve_v, curve_f, target):
    """Control voltage at which a monotonic tuning curve reaches target, by interpolation; None outside it."""
    v, f = np.asarray(curve_v, float), np.asarray(curve_f, float)
    if v.size < 2 or v.shape != f.shape:
        raise MeasureError("a tuning curve needs two points or more")
    if np.all(np.diff(f) > 0):
        pass
    elif np.all(np.diff(f) < 0):
        v, f = v[::-1], f[::-1]
    else:
        raise MeasureError("tuning curve is not monotonic")
    if not f[0] <= target <= f[-1]:
        return None
    return float(np.interp(target, f, v))


# STATES

def state_samples(table, nodes, times):
    """Each node's value at each of TIMES, interpolated, as an array (times by nodes)."""
    t = table["time"]
    if times[0] < t[0] or times[-1] > t[-1]:
        raise MeasureError("a sample time lies outside the run")
    missing = [node for node in nodes if f"v({node})" not in table]
    if missing:
        raise MeasureError(f"the state run lacks {', '.join(missing)}")
    return np.array([[np.interp(time, t, table[f"v({node})"]) for node in nodes] for time in times])


# MISMATCH

def seeded_spread(samples, nominal, sigmas=3):
    """Worst of |mean - nominal| + SIGMAS sample sigmas (ddof=1) over the levels of SAMPLES, which maps each level
    to its values over the seeds, in the seeds' order. Returns the worst value, its level's name and
    {level: (mean, sigma)}. Every level must hold the same number of values, at least two."""
    if not samples or set(samples) != set(nominal):
        raise MeasureError("the seeded values and the nominal levels do not name the same levels")
    counts = {len(values) for values in samples.values()}
    if len(counts) != 1 or min(counts) < 2:
        raise MeasureError("every level needs a value from each seed, and at least two seeds")
    spread = {}
    for name, values in samples.items():
        values = np.asarray(values, float)
        if values.ndim != 1 or not np.all(np.isfinite(values)) or not math.isfinite(nominal[name]):
            raise MeasureError(f"{name}: a seeded value or its nominal level is not a number")
        spread[name] = (float(values.mean()), float(values.std(ddof=1)))
    worst = max(spread, key=lambda name: abs(spread[name][0] - nominal[name]) + sigmas * spread[name][1])
    mean, sigma = spread[worst]
    return abs(mean - nominal[worst]) + sigmas * sigma, worst, spread
