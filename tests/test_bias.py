import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import bias  # noqa: E402
from measure import MeasureError  # noqa: E402


def settling(tau=20e-9, start=100e-9, final=0.5, initial=0.2):
    t = np.linspace(0, 1e-6, 20001)
    v = np.where(t < start, initial, final + (initial - final) * np.exp(-(t - start) / tau))
    return t, v


# SAMPLE

def test_sample_interpolates():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 2.0, 6.0])
    assert bias.sample(t, v, 1.5) == pytest.approx(4.0)
    assert bias.sample(t, v, 0.25) == pytest.approx(0.5)


def test_sample_outside_fails():
    with pytest.raises(MeasureError):
        bias.sample([0.0, 1.0], [0.0, 1.0], 1.5)


def test_sample_garbled_fails():
    with pytest.raises(MeasureError):
        bias.sample([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5)
    with pytest.raises(MeasureError):
        bias.sample([0.0, 1.0], [0.0, 1.0, 2.0], 0.5)


# SETTLING

def test_settle_time_of_exponential():
    t, v = settling(tau=20e-9)
    expected = 20e-9 * np.log(0.3 / 0.005)  # 300 mV step into a 5 mV band
    assert bias.settle_time(t, v, 100e-9, 1e-6, 0.005) == pytest.approx(expected, rel=0.02)


def test_settle_time_scales_with_tau():
    t, v = settling(tau=10e-9)
    fast = bias.settle_time(t, v, 100e-9, 1e-6, 0.005)
    t, v = settling(tau=20e-9)
    slow = bias.settle_time(t, v, 100e-9, 1e-6, 0.005)
    assert slow == pytest.approx(2 * fast, rel=0.03)


def test_settle_time_falling_step():
    t, v = settling(tau=20e-9, final=0.2, initial=0.5)
    assert bias.settle_time(t, v, 100e-9, 1e-6, 0.005) == pytest.approx(20e-9 * np.log(0.3 / 0.005), rel=0.02)


def test_settle_time_flat_is_zero():
    t = np.linspace(0, 1e-6, 101)
    assert bias.settle_time(t, np.full_like(t, 0.35), 0.1e-6, 0.9e-6, 0.005) == 0.0


def test_unsettled_fails():
    t = np.linspace(0, 1e-6, 1001)
    v = 0.2 + 0.1 * np.sin(2 * np.pi * 5e6 * t)
    with pytest.raises(MeasureError):
        bias.settle_time(t, v, 0.0, t[-1], 0.005)


def test_settle_window_outside_fails():
    t, v = settling()
    with pytest.raises(MeasureError):
        bias.settle_time(t, v, 0.5e-6, 2e-6, 0.005)
    with pytest.raises(MeasureError):
        bias.settle_time(t, v, 0.5e-6, 0.4e-6, 0.005)


# TAP ERRORS

def test_worst_error_picks_largest_either_order():
    nominal = {0: 0.2, 4: 0.5}
    assert bias.worst_error({0: 0.21, 4: 0.47}, nominal) == pytest.approx(0.03)
    assert bias.worst_error({0: 0.17, 4: 0.51}, nominal) == pytest.approx(0.03)


def test_worst_error_sign_does_not_matter():
    assert bias.worst_error({1: 0.255}, {1: 0.275}) == pytest.approx(0.02)
    assert bias.worst_error({1: 0.295}, {1: 0.275}) == pytest.approx(0.02)


def test_worst_error_missing_or_garbled_fails():
    with pytest.raises(MeasureError):
        bias.worst_error({0: 0.2}, {0: 0.2, 4: 0.5})
    with pytest.raises(MeasureError):
        bias.worst_error({}, {})
    with pytest.raises(MeasureError):
        bias.worst_error({0: float("nan")}, {0: 0.2})


def test_within_band():
    assert bias.within(5.4e-6, 5e-6, 0.1)
    assert bias.within(4.6e-6, 5e-6, 0.1)
    assert not bias.within(5.6e-6, 5e-6, 0.1)
    assert not bias.within(2.5e-6, 5e-6, 0.1)
    with pytest.raises(MeasureError):
        bias.within(5e-6, 0.0, 0.1)


# STIMULUS

def test_select_sources_follow_the_sequence():
    text, times = bias.select_sources(0.0)
    assert len(times) == len(bias.SEQUENCE)
    assert times[1] == pytest.approx(bias.FIRST)
    sources = {line.split()[0]: line for line in text.splitlines() if line.startswith("V")}
    # code 4 (100) follows code 0 (000), so only sel2 rises at the first step
    assert f"{bias.FIRST + bias.EDGE:.4g} {{vdd}}" in sources["Vsel2"]
    assert f"{bias.FIRST + bias.EDGE:.4g} {{vdd}}" not in sources["Vsel0"]
    assert all(" 1k" in line for line in text.splitlines() if line.startswith("R"))


def test_taps_cover_every_code():
    assert sorted(bias.TAPS) == list(range(8))
    assert sorted(set(bias.SEQUENCE)) == list(range(8))
    assert [bias.TAPS[code] for code in range(5)] == [0.2, 0.275, 0.35, 0.425, 0.5]
