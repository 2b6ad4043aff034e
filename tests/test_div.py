import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import div  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 100e-12


def clock(cycles):
    return np.arange(cycles) * PERIOD + 10e-12


def divided(edges, ratio, first=5):
    return edges[first::ratio] + 30e-12


# DIVIDE COUNTS

def test_known_ratio_is_exact():
    edges = clock(80)
    assert div.divides_exactly(edges, divided(edges, 17), 17, 2)
    assert div.divide_counts(edges, divided(edges, 17), 2).tolist() == [17, 17]


def test_wrong_ratio_is_a_miss_either_way():
    edges = clock(80)
    assert not div.divides_exactly(edges, divided(edges, 17), 16, 2)
    assert not div.divides_exactly(edges, divided(edges, 16), 17, 2)
    assert not div.divides_exactly(edges, divided(edges, 8), 16, 2)


def test_dropped_input_pulse_is_caught():
    edges = clock(80)
    fb = divided(edges, 15)
    assert div.divides_exactly(edges, fb, 15, 2)
    swallowed = np.delete(fb, 2)  # the divider skipped one output edge
    assert not div.divides_exactly(edges, swallowed, 15, 2)
    late = fb.copy()
    late[2:] += PERIOD  # one input edge lost inside the second period
    assert div.divide_counts(edges, late, 2).tolist() == [15, 16]
    assert not div.divides_exactly(edges, late, 15, 2)
    late = fb.copy()
    late[1:] += PERIOD  # the same loss in the first period
    assert div.divide_counts(edges, late, 2).tolist() == [16, 15]
    assert not div.divides_exactly(edges, late, 15, 2)


def test_fb_on_a_clock_edge_is_counted_once():
    edges = clock(70)
    fb = edges[4::15] + np.resize([1e-16, -1e-16], 5)
    assert div.divide_counts(edges, fb, 3).tolist() == [15, 15, 15]
    late = fb.copy()
    late[2:] += PERIOD
    assert div.divide_counts(edges, late, 3).tolist() == [15, 16, 15]


def test_only_the_first_periods_are_judged():
    edges = clock(80)
    fb = divided(edges, 13)
    fb[-1] += 3 * PERIOD
    assert div.divides_exactly(edges, fb, 13, 2)
    assert not div.divides_exactly(edges, fb, 13, fb.size - 1)


def test_too_few_fb_edges_is_a_miss():
    edges = clock(80)
    assert not div.divides_exactly(edges, divided(edges, 19)[:2], 19, 2)
    assert not div.divides_exactly(edges, np.array([]), 19, 2)


@pytest.mark.parametrize("bad", [
    np.array([1e-9, np.nan, 3e-9]),
    np.array([3e-9, 2e-9, 4e-9]),
    np.ones((2, 3)),
])
def test_garbled_edges_fail(bad):
    edges = clock(80)
    with pytest.raises(MeasureError):
        div.divide_counts(bad, divided(edges, 12), 2)
    with pytest.raises(MeasureError):
        div.divide_counts(edges, bad, 1)


def test_fb_outside_the_clock_fails():
    edges = clock(40)
    with pytest.raises(MeasureError):
        div.divide_counts(edges, np.array([1e-9, 2.5e-9, 6e-9]), 2)
    with pytest.raises(MeasureError):
        div.divide_counts(edges[:1], np.array([]), 2)


def test_ratio_and_intervals_are_checked():
    edges = clock(80)
    with pytest.raises(MeasureError):
        div.divides_exactly(edges, divided(edges, 12), 12.5, 2)
    with pytest.raises(MeasureError):
        div.divides_exactly(edges, divided(edges, 12), 0, 2)
    with pytest.raises(MeasureError):
        div.divide_counts(edges, divided(edges, 12), 0)


# SEARCH

def limited(limits, calls):
    """A stand-in divider whose setting (P, S) divides exactly up to limits[(P, S)], default 10 GHz."""
    def first_miss(point, frequency, settings):
        calls.append((frequency, list(settings)))
        for setting in settings:
            if frequency > limits.get(setting, 10e9):
                return setting, []
        return None, [frequency]
    return first_miss


@pytest.mark.parametrize("limit", [1.7e9, 2.6e9])
def test_search_finds_the_limit_from_below(monkeypatch, limit):
    calls = []
    monkeypatch.setattr(div, "first_miss", limited({(3, 1): limit}, calls))
    highest, tables = div.search(None, 1e9)
    assert limit / 1.08 < highest <= limit
    assert tables == [highest, highest]
    assert all(settings == [(3, 1)] for _, settings in calls[1:-1])
    assert sorted(calls[-1][1] + [(3, 1)]) == sorted(div.SETTINGS)
    assert calls[-1][0] == highest


def test_search_takes_the_slowest_setting_in_either_order(monkeypatch):
    for slow, fast in [((4, 3), (3, 0)), ((3, 0), (4, 3))]:
        calls = []
        monkeypatch.setattr(div, "first_miss", limited({slow: 1.5e9, fast: 2.5e9}, calls))
        highest, _ = div.search(None, 1e9)
        assert 1.5e9 / 1.08 < highest <= 1.5e9


def test_search_starts_again_below_a_late_miss(monkeypatch):
    calls = []
    # (4, 3) misses first at the top; (3, 2) only shows up when every setting is checked
    monkeypatch.setattr(div, "first_miss", limited({(4, 3): 2.5e9, (3, 2): 1.3e9}, calls))
    highest, _ = div.search(None, 1e9)
    assert 1.3e9 / 1.08 < highest <= 1.3e9


def test_search_stops_at_the_top_when_it_passes(monkeypatch):
    calls = []
    monkeypatch.setattr(div, "first_miss", limited({}, calls))
    highest, _ = div.search(None, 1e9)
    assert highest == pytest.approx(div.SEARCH[1] * 1e9)
    assert len(calls) == 1


def test_search_fails_when_the_bottom_misses(monkeypatch):
    calls = []
    monkeypatch.setattr(div, "first_miss", limited({(3, 3): 0.9e9}, calls))
    with pytest.raises(MeasureError):
        div.search(None, 1e9)
    assert calls[-1][0] == pytest.approx(div.SEARCH[0] * 1e9)


# GRAY COUNT

def words(sequence, step=400e-12, high=0.7):
    """Bit waveforms (msb first) of a 4-bit word that takes each value of SEQUENCE for one step."""
    t = np.arange(len(sequence) * 40) * step / 40
    index = np.minimum((t // step).astype(int), len(sequence) - 1)
    values = np.array(sequence)[index]
    return t, [np.where(values >> bit & 1, high, 0.0) for bit in (3, 2, 1, 0)]


def test_gray_count_is_accepted():
    sequence = [div.gray_code(value % 16) for value in range(3, 24)]
    t, bits = words(sequence)
    assert div.gray_steps(t, bits, 0.35, 0.0, 50e-12) == (20, 0)


def test_binary_count_is_refused():
    t, bits = words([value % 16 for value in range(3, 24)])
    steps, errors = div.gray_steps(t, bits, 0.35, 0.0, 50e-12)
    assert steps == 20 and errors > 0


def test_gray_count_backwards_or_skipping_is_refused():
    backwards = [div.gray_code(value % 16) for value in range(20, 3, -1)]
    t, bits = words(backwards)
    assert div.gray_steps(t, bits, 0.35, 0.0, 50e-12)[1] == 16
    skipping = [div.gray_code(value % 16) for value in range(0, 30, 2)]
    t, bits = words(skipping)
    assert div.gray_steps(t, bits, 0.35, 0.0, 50e-12)[1] == 14


def test_two_bits_moving_together_count_as_one_change():
    t, bits = words([0b0000, 0b0001, 0b0010])
    bits[2] = np.concatenate(([0.0], bits[2][:-1]))  # the pair of edges is a sample apart
    assert div.gray_steps(t, bits, 0.35, 0.0, 50e-12) == (2, 1)


def test_gray_garbled_input_fails():
    t, bits = words([0, 1, 3, 2])
    with pytest.raises(MeasureError):
        div.gray_steps(t, [], 0.35, 0.0, 50e-12)
    broken = [b.copy() for b in bits]
    broken[1][5] = np.nan
    with pytest.raises(MeasureError):
        div.gray_steps(t, broken, 0.35, 0.0, 50e-12)
    with pytest.raises(MeasureError):
        div.gray_steps(t, [bits[0][:10]] + bits[1:], 0.35, 0.0, 50e-12)
    with pytest.raises(MeasureError):
        div.gray_steps(t, bits, 0.35, 1.0, 50e-12)


def table(sequence):
    t, bits = words(sequence, step=160e-12)
    return {"time": t, **{f"v(pcnt{3 - index})": bit for index, bit in enumerate(bits)}}


def test_one_bad_run_fails_the_gray_check_in_either_order():
    point = type("Point", (), {"vdd": 0.7})()
    good = table([div.gray_code(value % 16) for value in range(20)])
    bad = table([value % 16 for value in range(20)])
    assert div.gray_ok(point, [(good, 0.0), (good, 0.0)], 25e9) == 1
    assert div.gray_ok(point, [(good, 0.0), (bad, 0.0)], 25e9) == 0
    assert div.gray_ok(point, [(bad, 0.0), (good, 0.0)], 25e9) == 0


def test_a_stopped_count_fails_the_gray_check():
    point = type("Point", (), {"vdd": 0.7})()
    stopped = table([div.gray_code(value) for value in range(4)] + [2] * 16)
    assert div.gray_ok(point, [(stopped, 0.0)], 25e9) == 0
    with pytest.raises(MeasureError):
        div.gray_ok(point, [], 25e9)
