import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import win  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 0.7


def ramp(levels=(0.1, 0.6), points=5001):
    index = np.arange(points, dtype=float)
    return index, np.linspace(*levels, points)


def comparator(vin, threshold, high_when_below):
    out = np.where(vin < threshold, VDD, 0.0) if high_when_below else np.where(vin > threshold, VDD, 0.0)
    return out


# TRIP LEVELS

def test_below_trip_on_rising_ramp():
    order, vin = ramp()
    out = comparator(vin, 0.21, True)
    levels = win.trip_levels(order, vin, out, "fall", order[0], order[-1])
    assert levels.size == 1
    assert levels[0] == pytest.approx(0.21, abs=1e-3)


def test_above_trip_on_falling_ramp():
    order, vin = ramp((0.6, 0.1))
    out = comparator(vin, 0.485, False)
    levels = win.trip_levels(order, vin, out, "fall", order[0], order[-1])
    assert levels[0] == pytest.approx(0.485, abs=1e-3)


def test_wrong_edge_finds_nothing():
    order, vin = ramp()
    out = comparator(vin, 0.5, False)
    with pytest.raises(MeasureError):
        win.trip_levels(order, vin, out, "fall", order[0], order[-1])


def test_chatter_gives_every_crossing():
    order, vin = ramp()
    out = np.where((vin > 0.3) & (vin < 0.32) | (vin > 0.4), VDD, 0.0)
    levels = win.trip_levels(order, vin, out, "rise", order[0], order[-1])
    assert levels == pytest.approx([0.3, 0.4], abs=1e-3)


def test_stuck_output_fails():
    order, vin = ramp()
    with pytest.raises(MeasureError):
        win.trip_levels(order, vin, np.full_like(vin, VDD), "fall", order[0], order[-1])


def test_garbled_input_fails():
    order, vin = ramp()
    out = comparator(vin, 0.2, True)
    with pytest.raises(MeasureError):
        win.trip_levels(order[:-1], vin[:-1], out, "fall", order[0], order[-2])
    vin = vin.copy()
    vin[100] = np.nan
    with pytest.raises(MeasureError):
        win.trip_levels(order, vin, out, "fall", order[0], order[-1])


def test_window_outside_fails():
    order, vin = ramp()
    out = comparator(vin, 0.2, True)
    with pytest.raises(MeasureError):
        win.trip_levels(order, vin, out, "fall", order[0], order[-1] + 10)


# TRIP ERROR

def test_trip_error_picks_worst_either_order():
    nominal = {"below": 0.2, "above": 0.5}
    assert win.trip_error({"below": [0.21], "above": [0.47]}, nominal) == pytest.approx(0.03)
    assert win.trip_error({"below": [0.17], "above": [0.51]}, nominal) == pytest.approx(0.03)


def test_trip_error_uses_every_crossing():
    assert win.trip_error({"below": [0.2, 0.26]}, {"below": 0.2}) == pytest.approx(0.06)


def test_trip_error_missing_or_garbled_fails():
    with pytest.raises(MeasureError):
        win.trip_error({"below": [0.2]}, {"below": 0.2, "above": 0.5})
    with pytest.raises(MeasureError):
        win.trip_error({"below": []}, {"below": 0.2})
    with pytest.raises(MeasureError):
        win.trip_error({"below": [float("nan")]}, {"below": 0.2})
