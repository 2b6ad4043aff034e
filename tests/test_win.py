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


# TRIPS OF ONE SWEEP

def window(first, last, threshold, output, points=1001):
    vin = np.linspace(first, last, points)
    return {"v(vint)": vin, f"v({output})": comparator(vin, threshold, output == "below")}


def test_sweep_trip_on_each_edge():
    assert win.sweep_trip(window(0.15, 0.25, 0.2123, "below"), "below", "fall") == (pytest.approx(0.2123, abs=1e-4), 1)
    assert win.sweep_trip(window(0.25, 0.15, 0.1877, "below"), "below", "rise") == (pytest.approx(0.1877, abs=1e-4), 1)
    assert win.sweep_trip(window(0.45, 0.55, 0.5311, "above"), "above", "rise") == (pytest.approx(0.5311, abs=1e-4), 1)
    assert win.sweep_trip(window(0.55, 0.45, 0.4689, "above"), "above", "fall") == (pytest.approx(0.4689, abs=1e-4), 1)


def test_sweep_trip_takes_the_farthest_of_several():
    vin = np.linspace(0.15, 0.25, 1001)
    for first, second, farthest in ((0.19, 0.23, 0.23), (0.17, 0.21, 0.17)):
        out = np.where((vin > first) & (vin < first + 0.005) | (vin > second), VDD, 0.0)
        found = win.sweep_trip({"v(vint)": vin, "v(below)": VDD - out}, "below", "fall")
        assert found == (pytest.approx(farthest, abs=1e-4), 2)


def test_trip_outside_the_sweep_fails():
    with pytest.raises(MeasureError):
        win.sweep_trip(window(0.15, 0.25, 0.27, "below"), "below", "fall")
    with pytest.raises(MeasureError):
        win.sweep_trip(window(0.15, 0.25, 0.12, "below"), "below", "fall")


def test_sweep_trip_garbled_fails():
    table = window(0.15, 0.25, 0.2, "below")
    with pytest.raises(MeasureError):
        win.sweep_trip(table, "above", "rise")
    with pytest.raises(MeasureError):
        win.sweep_trip({"v(below)": table["v(below)"]}, "below", "fall")
    table["v(vint)"][10] = np.nan
    with pytest.raises(MeasureError):
        win.sweep_trip(table, "below", "fall")


# MISMATCH OVER SEEDS

NOMINAL = {"below_rising": 0.2, "below_falling": 0.2, "above_rising": 0.5, "above_falling": 0.5}


def trips(**changes):
    samples = {key: [level - 0.001, level, level + 0.001] for key, level in NOMINAL.items()}
    samples.update(changes)
    return samples


def test_trip_mismatch_of_a_known_set():
    # above_falling: mean 0.48 V, sample sigma 0.01 V, so 20 mV + 3 x 10 mV
    worst, trip, spread = win.measure.seeded_spread(trips(above_falling=[0.47, 0.48, 0.49]), NOMINAL)
    assert worst == pytest.approx(0.05)
    assert trip == "above_falling"
    assert spread["above_falling"] == pytest.approx((0.48, 0.01))
    worst, trip, _ = win.measure.seeded_spread(trips(below_rising=[0.22, 0.23, 0.24]), NOMINAL)
    assert (worst, trip) == (pytest.approx(0.06), "below_rising")


def test_trip_mismatch_worst_in_either_order():
    wide, shifted = [0.18, 0.20, 0.22], [0.52, 0.52, 0.52]  # 60 mV and 20 mV
    worst, trip, _ = win.measure.seeded_spread(trips(below_rising=wide, above_falling=shifted), NOMINAL)
    assert (worst, trip) == (pytest.approx(0.06), "below_rising")
    wide, shifted = [0.48, 0.50, 0.52], [0.22, 0.22, 0.22]
    worst, trip, _ = win.measure.seeded_spread(trips(below_rising=shifted, above_falling=wide), NOMINAL)
    assert (worst, trip) == (pytest.approx(0.06), "above_falling")


def test_trip_mismatch_missing_or_garbled_fails():
    samples = trips()
    del samples["above_falling"]
    for wrong in (samples, trips(below_rising=[]), trips(above_rising=[0.5, float("nan"), 0.5]),
                  {key: [level] for key, level in NOMINAL.items()}):
        with pytest.raises(MeasureError):
            win.measure.seeded_spread(wrong, NOMINAL)


# SWEEPS AGAIN OF A LOST WINDOW

CASES = Path(__file__).resolve().parent / "cases"


def test_covers_only_a_whole_window():
    rising = {"v-sweep": np.linspace(0.15, 0.25, 1001)}
    falling = {"v-sweep": np.linspace(0.25, 0.15, 1001)}
    assert win.covers(rising, 0.15, 0.25)
    assert win.covers(falling, 0.25, 0.15)
    assert not win.covers(rising, 0.25, 0.15)
    assert not win.covers(falling, 0.15, 0.25)
    assert not win.covers({"v-sweep": rising["v-sweep"][:443]}, 0.15, 0.25)  # aborted at 0.1942 V
    assert not win.covers({"v-sweep": rising["v-sweep"][1:]}, 0.15, 0.25)


def test_covers_garbled_fails():
    with pytest.raises(MeasureError):
        win.covers({"v(vint)": np.linspace(0.15, 0.25, 11)}, 0.15, 0.25)
    swept = np.linspace(0.15, 0.25, 11)
    swept[3] = np.nan
    with pytest.raises(MeasureError):
        win.covers({"v-sweep": swept}, 0.15, 0.25)


def states(first, last):
    vint = np.linspace(first, last, 5001)
    return {"v(vint)": vint, "v(xwin.lmir)": 2 * vint, "v(below)": np.where(vint < 0.2, VDD, 0.0)}


def test_nearest_state_of_a_known_sweep():
    card = win.nearest_state(states(0.1, 0.6), 0.15003, ["xwin.lmir", "below"])
    assert card == ".nodeset v(xwin.lmir)=0.3 v(below)=0.7"
    card = win.nearest_state(states(0.1, 0.6), 0.44996, ["below", "xwin.lmir"])
    assert card == ".nodeset v(below)=0 v(xwin.lmir)=0.9"


def test_nearest_state_in_either_order():
    for level in (0.1999, 0.2001, 0.5449):
        rising = win.nearest_state(states(0.1, 0.6), level, ["xwin.lmir", "below"])
        falling = win.nearest_state(states(0.6, 0.1), level, ["xwin.lmir", "below"])
        assert rising == falling


def test_nearest_state_missing_or_garbled_fails():
    table = states(0.1, 0.6)
    for nodes, level in ((["xwin.lo1"], 0.2), ([], 0.2), (["below"], 0.65), (["below"], 0.05)):
        with pytest.raises(MeasureError):
            win.nearest_state(table, level, nodes)
    with pytest.raises(MeasureError):
        win.nearest_state(table | {"v(below)": table["v(below)"][:-1]}, 0.2, ["below"])
    table["v(xwin.lmir)"][2000] = np.nan
    with pytest.raises(MeasureError):
        win.nearest_state(table, 0.2, ["xwin.lmir"])


def test_lost_points_only_of_a_real_log():
    log = (CASES / "win_lost_point.log").read_text()
    assert win.lost_points_only(log)
    assert not win.lost_points_only(log + "Error: unknown parameter (w)\n")
    assert not win.lost_points_only(log.replace("dc simulation(s) aborted", "Fatal error: out of memory"))
    assert not win.lost_points_only("Circuit: * win_seed9\nNo. of Data Rows : 1001\n")


def test_lost_point_of_a_real_log():
    log = (CASES / "win_lost_point.log").read_text()
    assert win.lost_point(log) == pytest.approx(0.444988, abs=1e-9)
    swapped = log.replace("0.444988", "0.2x").replace("0.247997", "0.444988").replace("0.2x", "0.247997")
    assert win.lost_point(swapped) == pytest.approx(0.247997, abs=1e-9)
    with pytest.raises(MeasureError):
        win.lost_point("Circuit: * win_seed9\nNo. of Data Rows : 1001\n")
    with pytest.raises(MeasureError):
        win.lost_point(log.replace("vramp = ", "vramp is "))
