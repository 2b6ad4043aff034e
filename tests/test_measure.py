import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def square(frequency, stop, delay=0.0, points=20001, high=0.7):
    t = np.linspace(0, stop, points)
    phase = ((t - delay) * frequency) % 1.0
    return t, np.where(phase < 0.5, high, 0.0)


def sine(frequency, stop, amplitude=1.0, offset=0.0, points=20001):
    t = np.linspace(0, stop, points)
    return t, offset + amplitude * np.sin(2 * math.pi * frequency * t)


# EDGES

def test_crossings_rise_and_fall_are_told_apart():
    t, v = sine(1e9, 3e-9)
    rises = measure.crossings(t, v, 0.0, "rise")
    falls = measure.crossings(t, v, 0.0, "fall")
    assert rises[1] == pytest.approx(1e-9, abs=1e-13)
    assert falls[0] == pytest.approx(0.5e-9, abs=1e-13)


def test_crossings_reject_bad_edge_and_garbled_input():
    t, v = sine(1e9, 3e-9)
    with pytest.raises(MeasureError):
        measure.crossings(t, v, 0.0, "both")
    with pytest.raises(MeasureError):
        measure.crossings(t[:-1], v, 0.0)
    bad = v.copy()
    bad[10] = np.nan
    with pytest.raises(MeasureError):
        measure.crossings(t, bad, 0.0)
    with pytest.raises(MeasureError):
        measure.crossings(t[::-1], v, 0.0)


def test_frequency_known_answer():
    t, v = square(4.75e9, 5e-9, delay=13e-12, points=200001)
    assert measure.frequency(t, v, 0.35) == pytest.approx(4.75e9, rel=1e-3)


def test_frequency_needs_edges():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        measure.frequency(t, np.zeros_like(t), 0.35)


def test_phase_errors_sign():
    ref = np.arange(10) * 4e-9
    assert measure.phase_errors(ref, ref + 30e-12) == pytest.approx(np.full(10, 30e-12))
    assert measure.phase_errors(ref, ref - 30e-12)[1:] == pytest.approx(np.full(9, -30e-12))


def test_phase_errors_without_pairs_fail():
    ref = np.arange(10) * 4e-9
    with pytest.raises(MeasureError):
        measure.phase_errors(ref, np.array([100e-9]))
    with pytest.raises(MeasureError):
        measure.phase_errors(ref[:1], ref)


def test_settled_sees_a_missing_or_late_edge():
    ref = np.arange(40) * 4e-9
    fb = ref + 5e-12
    assert measure.settled(ref, fb, 16, 20e-12)
    assert not measure.settled(ref, np.delete(fb, 35), 16, 20e-12)
    late = fb.copy()
    late[-3] += 50e-12
    assert not measure.settled(ref, late, 16, 20e-12)
    assert not measure.settled(ref, np.sort(np.append(fb, ref[-5] + 1e-9)), 16, 20e-12)
    with pytest.raises(MeasureError):
        measure.settled(ref[:5], fb[:5], 16, 20e-12)


# SPECTRA AND POWER

def test_tone_amplitude_and_factor_of_two():
    t, v = sine(250e6, 100e-9, amplitude=1e-3, offset=0.35, points=100001)
    assert measure.tone(t, v, 250e6, 8e-9, 16) == pytest.approx(1e-3, rel=1e-3)
    t2, v2 = sine(500e6, 100e-9, amplitude=1e-3, offset=0.35, points=100001)
    assert measure.tone(t2, v2, 250e6, 8e-9, 16) < 1e-5


def test_tone_ignores_a_drift():
    t, v = sine(250e6, 100e-9, amplitude=1e-3, offset=0.35, points=100001)
    drifting = v + 2e5 * t
    assert measure.tone(t, drifting, 250e6, 8e-9, 16) == pytest.approx(1e-3, rel=1e-3)


def test_tone_window_outside_fails():
    t, v = sine(250e6, 10e-9)
    with pytest.raises(MeasureError):
        measure.tone(t, v, 250e6, 0, 16)


def test_spur_known_answer():
    # 1 mV at 4.3 GHz/V over 250 MHz: beta = 0.0172, sideband -41.3 dBc
    assert measure.spur_dbc(1e-3, 4.3e9, 250e6) == pytest.approx(20 * math.log10(0.0172 / 2), abs=1e-9)
    assert measure.spur_dbc(2e-3, 4.3e9, 250e6) - measure.spur_dbc(1e-3, 4.3e9, 250e6) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(MeasureError):
        measure.spur_dbc(1e-3, -4.3e9, 250e6)


def test_mean_power_sign_and_value():
    t = np.linspace(0, 10e-9, 1001)
    current = np.full_like(t, -2e-3)
    assert measure.mean_power(t, current, 0.7, 1e-9, 9e-9) == pytest.approx(1.4e-3)
    current[t > 5e-9] = -4e-3
    assert measure.mean_power(t, current, 0.7, 5e-9, 9e-9) == pytest.approx(2.8e-3, rel=1e-3)
    with pytest.raises(MeasureError):
        measure.mean_power(t, current, 0.7, 9e-9, 11e-9)


def test_charges_per_interval():
    t = np.linspace(0, 8e-9, 8001)
    current = np.where(t < 4e-9, 15e-6, -15e-6)
    q = measure.charges(t, current, [0, 2e-9, 4e-9, 8e-9])
    assert q == pytest.approx([30e-15, 30e-15, -60e-15], rel=1e-3)
    with pytest.raises(MeasureError):
        measure.charges(t, current, [0, 9e-9])


# PFD AND PUMP TRANSFER

def test_zero_crossing_interpolates_and_keeps_sign():
    errors = np.array([-20e-12, -10e-12, 0, 10e-12, 20e-12])
    assert measure.zero_crossing(errors, 15e-6 * (errors - 4e-12)) == pytest.approx(4e-12)
    assert measure.zero_crossing(errors[::-1], (15e-6 * (errors + 4e-12))[::-1]) == pytest.approx(-4e-12)
    with pytest.raises(MeasureError):
        measure.zero_crossing(errors, np.abs(errors) + 1e-15)


def test_monotonic():
    errors = np.linspace(-200e-12, 200e-12, 41)
    assert measure.monotonic(errors, 15e-6 * errors) == 1
    assert measure.monotonic(errors, -15e-6 * errors) == 0
    dead = 15e-6 * errors
    dead[19:22] = 0
    assert measure.monotonic(errors, dead) == 0
    assert measure.monotonic(errors, 15e-6 * errors + 1e-14) == 0


def test_slope_error_catches_half_the_current_on_one_side():
    errors = np.linspace(-200e-12, 200e-12, 81)
    assert measure.slope_error_pct(errors, 15e-6 * errors, 15e-6, 25e-12, 200e-12) == pytest.approx(0, abs=1e-9)
    lopsided = np.where(errors > 0, 15e-6 * errors, 7.5e-6 * errors)
    assert measure.slope_error_pct(errors, lopsided, 15e-6, 25e-12, 200e-12) == pytest.approx(50)
    assert measure.slope_error_pct(errors[::-1], lopsided[::-1], 15e-6, 25e-12, 200e-12) == pytest.approx(50)
    with pytest.raises(MeasureError):
        measure.slope_error_pct(errors[errors > 0], 15e-6 * errors[errors > 0] - 1e-16, 15e-6, 25e-12, 200e-12)


# BANDS

def test_coverage_and_overlap_known_answer():
    bands = {0: (4.0e9, 5.0e9), 1: (3.5e9, 4.5e9), 2: (2.9e9, 3.8e9)}
    assert measure.coverage(bands) == (2.9e9, 5.0e9)
    # 0-1 overlap 0.5 of 1.0; 1-2 overlap 0.3 of 0.9
    assert measure.overlap_min_pct(bands, (3.0e9, 4.75e9)) == pytest.approx(100 * 0.3 / 0.9)
    reordered = {code: bands[2 - code] for code in range(3)}
    assert measure.overlap_min_pct(reordered, (3.0e9, 4.75e9)) == pytest.approx(100 * 0.3 / 0.9)


def test_overlap_ignores_bands_outside_the_span_and_sees_a_gap():
    bands = {0: (6.0e9, 7.0e9), 1: (4.0e9, 5.0e9), 2: (3.0e9, 3.9e9)}
    assert measure.overlap_min_pct(bands, (3.0e9, 4.75e9)) < 0
    with pytest.raises(MeasureError):
        measure.overlap_min_pct({0: (4.0e9, 5.0e9)}, (3.0e9, 4.75e9))
    with pytest.raises(MeasureError):
        measure.coverage({})


def test_control_for_either_slope_and_outside():
    v = [0.2, 0.3, 0.4, 0.5]
    f = [3.0e9, 3.3e9, 3.6e9, 3.9e9]
    assert measure.control_for(v, f, 3.45e9) == pytest.approx(0.35)
    assert measure.control_for(v[::-1], f[::-1], 3.45e9) == pytest.approx(0.35)
    assert measure.control_for(v, f, 4.0e9) is None
    with pytest.raises(MeasureError):
        measure.control_for(v, [3.0e9, 3.5e9, 3.4e9, 3.9e9], 3.45e9)
