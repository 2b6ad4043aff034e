import math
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


# PUMP REFERENCE LOOP

GRID = np.logspace(0, 10, 201)  # the bench's sweep, 20 points a decade


def two_pole(f, dc, first, second):
    s = 1j * np.asarray(f)
    return dc / ((1 + s / first) * (1 + s / second))


def two_pole_answer(dc, first, second):
    """Exact margin and crossover of two_pole, from |T|^2 = 1 as a quadratic in f^2."""
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - dc ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second)), crossing


@pytest.mark.parametrize("second", [1e6, 3e6, 0.3e6])
def test_margin_of_a_two_pole_loop(second):
    margin, crossing = bias.loop_margin(GRID, two_pole(GRID, 1000, 1e3, second))
    expected, at = two_pole_answer(1000, 1e3, second)
    assert margin == pytest.approx(expected, abs=0.3)
    assert crossing == pytest.approx(at, rel=0.01)


def test_margin_of_the_two_pole_loop_by_hand():
    # 1000 at DC, poles at 1 kHz and 1 MHz: crossover near 786 kHz, 38 deg from the second pole
    margin, crossing = bias.loop_margin(GRID, two_pole(GRID, 1000, 1e3, 1e6))
    assert crossing == pytest.approx(786e3, rel=0.01)
    assert margin == pytest.approx(51.9, abs=0.3)


def test_margin_falls_as_the_second_pole_comes_in():
    wide, _ = bias.loop_margin(GRID, two_pole(GRID, 1000, 1e3, 3e6))
    narrow, _ = bias.loop_margin(GRID, two_pole(GRID, 1000, 1e3, 0.3e6))
    assert wide > 65 and narrow < 35


def test_margin_takes_the_worst_crossing_in_either_order():
    spot = np.log10(GRID[:161])
    level = np.interp(spot, [0, 3, 5, 8], [2, -0.5, 0.5, -2])  # through 1 at 10^2.4, 10^4 and 10^5.6 Hz
    for phases, margin, at in (([0, -150, -120, -100, -170], 30, 10 ** 2.4),
                               ([0, -100, -120, -150, -170], 30, 10 ** 5.6)):
        phase = np.radians(np.interp(spot, [0, 2.4, 4, 5.6, 8], phases))
        found, crossing = bias.loop_margin(GRID[:161], 10 ** level * np.exp(1j * phase))
        assert found == pytest.approx(margin, abs=0.5)
        assert crossing == pytest.approx(at, rel=0.02)


def test_positive_feedback_or_inverted_ratio_fails():
    gain = two_pole(GRID, 1000, 1e3, 1e6)
    for wrong in (-gain, 1 / gain):
        with pytest.raises(MeasureError):
            bias.loop_margin(GRID, wrong)


def test_loop_without_crossover_fails():
    with pytest.raises(MeasureError):
        bias.loop_margin(GRID, two_pole(GRID, 0.5, 1e3, 1e6))
    short = GRID[GRID <= 1e5]  # the sweep ends above unity
    with pytest.raises(MeasureError):
        bias.loop_margin(short, two_pole(short, 1000, 1e3, 1e6))


def test_garbled_loop_table_fails():
    gain = two_pole(GRID, 1000, 1e3, 1e6)
    spoiled = gain.copy()
    spoiled[50] = np.nan
    for f, g in ((GRID, spoiled), (GRID[::-1], gain), (GRID[:-1], gain), (GRID[:2], gain[:2]),
                 (GRID, np.where(GRID > 1e8, 0, gain))):
        with pytest.raises(MeasureError):
            bias.loop_margin(f, g)


CELL = ".subckt bias_dc vdd vss\nNv2 vmir vt vtail vdd pmos_lvt nfin=16 l=672n\nNv3 vo vx2 vtail vdd pmos_lvt nfin=16 l=672n\n.ends"


def test_open_loop_moves_the_input_gate_only():
    cell = bias.open_loop(CELL)
    lines = cell.splitlines()
    assert "Nv3 vo vx2_loop vtail vdd pmos_lvt nfin=16 l=672n" in lines
    assert "Nv2 vmir vt vtail vdd pmos_lvt nfin=16 l=672n" in lines
    assert lines[-2:] == ["Vloop vx2_loop vx2 dc 0 ac 1", ".ends"]


def test_open_loop_fails_without_its_device():
    for text in (CELL.replace("Nv3 vo vx2", "Nv3 vo vt"), CELL.replace("Nv3 ", "Nv33 "), CELL + "\n" + CELL.splitlines()[2]):
        with pytest.raises(bias.sim.SimulationError):
            bias.open_loop(text)


def test_loop_gain_is_minus_the_return_over_the_injection():
    table = {"frequency": np.array([1.0, 10.0]),
             "real(v(xbias.vx2))": np.array([-0.99, -0.5]), "imag(v(xbias.vx2))": np.array([0.0, 0.1]),
             "real(v(xbias.vx2_loop))": np.array([0.01, 0.5]), "imag(v(xbias.vx2_loop))": np.array([0.0, 0.1])}
    f, gain = bias.loop_gain(table)
    assert gain[0] == pytest.approx(99)
    assert gain[1] == pytest.approx(-(-0.5 + 0.1j) / (0.5 + 0.1j))
    del table["imag(v(xbias.vx2_loop))"]
    with pytest.raises(MeasureError):
        bias.loop_gain(table)


# MISMATCH OVER SEEDS

def test_seeded_spread_of_a_known_set():
    # mean 0.23 V, sample sigma 0.02 V (population sigma 0.0163 V), so 30 mV + 3 x 20 mV
    worst, level, spread = bias.measure.seeded_spread({"tap_200": [0.21, 0.23, 0.25]}, {"tap_200": 0.2})
    assert worst == pytest.approx(0.09)
    assert level == "tap_200"
    assert spread["tap_200"] == pytest.approx((0.23, 0.02))


def test_seeded_spread_counts_an_offset_below_nominal():
    worst, _, spread = bias.measure.seeded_spread({"vhi": [0.45, 0.47, 0.49]}, {"vhi": 0.5})
    assert worst == pytest.approx(0.09)
    assert spread["vhi"][0] == pytest.approx(0.47)


def test_seeded_spread_picks_the_worst_level_in_either_order():
    nominal = {"vlo": 0.2, "vhi": 0.5}
    wide = [0.48, 0.50, 0.52]  # offset 0, sigma 20 mV: 60 mV
    shifted = [0.25, 0.25, 0.25]  # offset 50 mV, no spread: 50 mV
    for samples in ({"vlo": shifted, "vhi": wide}, {"vhi": wide, "vlo": shifted}):
        worst, level, _ = bias.measure.seeded_spread(samples, nominal)
        assert (worst, level) == (pytest.approx(0.06), "vhi")
    worst, level, _ = bias.measure.seeded_spread({"vlo": [0.25, 0.25, 0.25], "vhi": [0.49, 0.50, 0.51]}, nominal)
    assert (worst, level) == (pytest.approx(0.05), "vlo")


def test_seeded_spread_missing_or_garbled_fails():
    nominal = {"vlo": 0.2, "vhi": 0.5}
    for samples in ({"vlo": [0.2, 0.21]},
                    {"vlo": [], "vhi": []},
                    {"vlo": [0.2], "vhi": [0.5]},
                    {"vlo": [0.2, 0.21, 0.19], "vhi": [0.5, 0.51]},
                    {"vlo": [0.2, float("nan")], "vhi": [0.5, 0.51]},
                    {}):
        with pytest.raises(MeasureError):
            bias.measure.seeded_spread(samples, nominal)


def test_levels_cover_the_presets_and_thresholds():
    assert list(bias.PRESETS) == [0, 1, 2, 3, 4]
    assert bias.LEVELS == {"tap_200": 0.2, "tap_275": 0.275, "tap_350": 0.35, "tap_425": 0.425, "tap_500": 0.5,
                           "vlo": 0.2, "vhi": 0.5}
    assert list(bias.SEEDS) == list(range(1, 25))


# SETTLED LEVELS OF A SEED WITHOUT AN OPERATING POINT

def settling_table(tau=50e-9, final=0.5, stop=1e-6):
    t = np.linspace(0, stop, 2001)
    return {"time": t, "v(vref)": final * (1 - np.exp(-t / tau)), "v(vhi)": np.full_like(t, 0.49)}


def test_settled_levels_take_the_last_values():
    found = bias.settled_levels(settling_table(), ["v(vref)", "v(vhi)"])
    assert found["v(vref)"] == pytest.approx(0.5, abs=1e-6)
    assert found["v(vhi)"] == pytest.approx(0.49)


def test_settled_levels_fail_while_a_level_moves():
    # tau 300 ns: the last 100 ns still move 0.5 V * (exp(-3) - exp(-3.33)) = 7.1 mV
    with pytest.raises(MeasureError, match="v\\(vref\\) still moves"):
        bias.settled_levels(settling_table(tau=300e-9), ["v(vhi)", "v(vref)"])


def test_settled_levels_drift_bound():
    # tau 120 ns: the last 100 ns move 0.5 V * (exp(-7.5) - exp(-8.33)) = 0.16 mV, over 0.1 mV but under 0.2 mV
    with pytest.raises(MeasureError):
        bias.settled_levels(settling_table(tau=120e-9), ["v(vref)"])
    assert bias.settled_levels(settling_table(tau=120e-9), ["v(vref)"], drift=0.2e-3)["v(vref)"] > 0.499


def test_settled_levels_missing_or_garbled_fail():
    table = settling_table()
    with pytest.raises(MeasureError, match="lacks"):
        bias.settled_levels(table, ["v(vlo)"])
    table["v(vhi)"][-5] = np.nan
    with pytest.raises(MeasureError, match="not a number"):
        bias.settled_levels(table, ["v(vhi)"])
    with pytest.raises(MeasureError):
        bias.settled_levels({"time": np.array([0.0]), "v(vhi)": np.array([0.5])}, ["v(vhi)"])
