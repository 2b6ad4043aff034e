import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import measure  # noqa: E402
import ring  # noqa: E402

CONTROLS = np.array(ring.CONTROLS)


def exponential(f0, gain, controls=CONTROLS):
    return f0 * np.exp(gain * (controls - 0.2))


# LOCAL GAIN

def test_local_gain_of_an_exponential_curve():
    middles, gains = ring.local_gains(CONTROLS, exponential(3e9, 0.9))
    assert np.allclose(middles, [0.2375, 0.3125, 0.3875, 0.4625])
    assert np.allclose(gains, 0.9, rtol=1e-9)


def test_local_gain_sign_follows_the_curve():
    _, gains = ring.local_gains(CONTROLS, exponential(3e9, -0.9))
    assert np.allclose(gains, -0.9)


def test_gain_at_centre_is_a_central_difference():
    log_f = np.log(3e9) + np.array([0.0, 0.06, 0.15, 0.21, 0.24])
    # 0.275 to 0.425 V spans 0.15 in log f over 0.15 V
    assert ring.gain_at(CONTROLS, np.exp(log_f), 0.35) == pytest.approx(1.0, rel=1e-9)


def test_gain_at_an_end_point_fails():
    with pytest.raises(measure.MeasureError):
        ring.gain_at(CONTROLS, exponential(3e9, 0.9), 0.2)
    with pytest.raises(measure.MeasureError):
        ring.gain_at(CONTROLS, exponential(3e9, 0.9), 0.3)


def test_gain_spread_of_known_gains_in_both_orders():
    steps = np.array([0.8, 1.0, 1.2, 1.0]) * 0.075
    rising = np.exp(np.concatenate(([0.0], np.cumsum(steps))))
    falling = np.exp(np.concatenate(([0.0], np.cumsum(steps[::-1]))))
    assert ring.gain_spread_pct(CONTROLS, rising) == pytest.approx(20.0, rel=1e-6)
    assert ring.gain_spread_pct(CONTROLS, falling) == pytest.approx(20.0, rel=1e-6)


def test_gain_spread_of_a_flat_or_falling_curve_fails():
    with pytest.raises(measure.MeasureError):
        ring.gain_spread_pct(CONTROLS, exponential(3e9, -0.5))


@pytest.mark.parametrize("frequencies", [
    [3e9, 3.1e9, np.nan, 3.3e9, 3.4e9],
    [3e9, 3.1e9, 0.0, 3.3e9, 3.4e9],
    [3e9, 3.1e9, 3.2e9],
    [],
])
def test_garbled_curves_fail(frequencies):
    with pytest.raises(measure.MeasureError):
        ring.local_gains(CONTROLS, frequencies)


def test_control_points_must_rise():
    with pytest.raises(measure.MeasureError):
        ring.local_gains(CONTROLS[::-1], exponential(3e9, 0.9))


def test_worst_gain_is_farthest_from_design_in_both_orders():
    assert ring.worst_gain([0.85, 1.3, 0.7]) == pytest.approx(1.3)
    assert ring.worst_gain([0.7, 1.3, 0.85][::-1]) == pytest.approx(1.3)
    assert ring.worst_gain([0.95, 0.4]) == pytest.approx(0.4)
    assert ring.worst_gain([0.4, 0.95]) == pytest.approx(0.4)
    with pytest.raises(measure.MeasureError):
        ring.worst_gain([])
    with pytest.raises(measure.MeasureError):
        ring.worst_gain([0.9, np.nan])


# BAND HOLD

def test_control_inside_and_beyond_the_curve():
    curve = (CONTROLS, exponential(3e9, 1.0))
    assert ring.control_at(*curve, 3e9 * np.exp(0.1)) == pytest.approx(0.3, abs=2e-4)
    # beyond the curve the end slope carries on in log f
    assert ring.control_at(*curve, 3e9 * np.exp(-0.05)) == pytest.approx(0.15, abs=1e-9)
    assert ring.control_at(*curve, 3e9 * np.exp(0.35)) == pytest.approx(0.55, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        ring.control_at(CONTROLS, exponential(3e9, -1.0), 3e9)
    with pytest.raises(measure.MeasureError):
        ring.control_at(*curve, -1.0)


def test_band_choice_takes_the_band_nearest_centre_in_any_order():
    target = 4e9
    # band 3 reaches the target at 0.30 V and band 4 at 0.38 V
    near = {3: (CONTROLS, target * np.exp(1.0 * (CONTROLS - 0.30))),
            4: (CONTROLS, target * np.exp(1.0 * (CONTROLS - 0.38)))}
    assert ring.band_choice(near, target) == (4, pytest.approx(0.38, abs=1e-3))
    assert ring.band_choice(dict(reversed(list(near.items()))), target) == (4, pytest.approx(0.38, abs=1e-3))


def test_hold_margin_of_a_known_drift():
    targets = [3.0e9, 4.0e9]
    chosen = {0: (CONTROLS, 4.0e9 * np.exp(1.0 * (CONTROLS - 0.35))),
              1: (CONTROLS, 3.0e9 * np.exp(1.0 * (CONTROLS - 0.35)))}
    # at the other end band 0 runs 10% slow, which needs ln(1/0.9) = 105 mV more
    held = {0: (CONTROLS, chosen[0][1] * 0.9), 1: (CONTROLS, chosen[1][1] * 1.02)}
    margin, where = ring.hold_margin(chosen, held, targets)
    assert margin == pytest.approx(150 - 1000 * np.log(1 / 0.9), abs=0.5)
    assert where[0] == 4.0e9 and where[1] == 0
    flipped = {0: held[1], 1: held[0]}
    swapped = {0: chosen[1], 1: chosen[0]}
    margin, where = ring.hold_margin(swapped, flipped, targets[::-1])
    assert margin == pytest.approx(150 - 1000 * np.log(1 / 0.9), abs=0.5)
    assert where[0] == 4.0e9 and where[1] == 1


def test_hold_margin_goes_negative_outside_the_window():
    chosen = {0: (CONTROLS, 4.0e9 * np.exp(1.0 * (CONTROLS - 0.35)))}
    held = {0: (CONTROLS, chosen[0][1] * np.exp(-0.2))}
    margin, _ = ring.hold_margin(chosen, held, [4.0e9])
    assert margin == pytest.approx(-50.0, abs=0.5)


def test_hold_margin_counts_a_target_that_no_band_reaches():
    chosen = {0: (CONTROLS, 3.0e9 * np.exp(1.0 * (CONTROLS - 0.2)))}
    margin, _ = ring.hold_margin(chosen, chosen, [3.0e9 * np.exp(0.4)])
    assert margin == pytest.approx(-100.0, abs=0.5)


def test_hold_margin_needs_targets_and_curves():
    curves = {0: (CONTROLS, exponential(3e9, 1.0))}
    with pytest.raises(measure.MeasureError):
        ring.hold_margin(curves, curves, [])
    with pytest.raises(measure.MeasureError):
        ring.hold_margin(curves, {1: curves[0]}, [3.2e9])
    with pytest.raises(measure.MeasureError):
        ring.band_choice({}, 3.2e9)


# BAND DECKS

NETLIST = """.subckt vco vdd vss vctrl vbn band3 band2 band1 band0 out
Nvi vbpr vctrl vis vss nmos_lvt nfin=4 l=42n
Npi1 r1 r3 ps1 vdd pmos_lvt nfin=4 l=42n
Npi2 r2 r1 ps2 vdd pmos_lvt nfin=4 l=42n
Npi3 r3 r2 ps3 vdd pmos_lvt nfin=4 l=42n
Rvbn vbn vbnf 10k
.ends
.subckt bias vdd vss ref iref vbn vbp sel2 sel1 sel0 vref vlo vhi
N1 vn vn vss vss nmos_lvt nfin=2 l=42n
R1 vn vbn 1k
.ends
"""


class Point:
    def __init__(self, folder):
        self.netlist = folder / "cells.spice"
        self.netlist.write_text(NETLIST)


def test_free_nodes_hold_only_the_listed_points_and_leave_out_the_kick(tmp_path):
    nodes = ring.free_nodes(Point(tmp_path).netlist, (3, 4))
    assert {"vbn", "xbias.vn", "vctrl3", "out4", "bufb4", "xvco3.r3", "xvco4.vbpr", "xvco4.vbnf"} <= set(nodes)
    assert not [node for node in nodes if node.startswith(("xvco0.", "vctrl0", "out2"))]
    assert "xvco3.r1" not in nodes and "xvco4.r2" not in nodes
    assert len(nodes) == len(set(nodes))


def test_nodeset_card_gives_every_node_eight_to_a_line():
    state = {f"n{i}": 0.1 * i for i in range(10)}
    lines = ring.nodeset_card(state, list(state)).split("\n")
    assert lines[0].startswith(".nodeset v(n0)=0 v(n1)=0.1 ") and lines[0].count("v(") == 8
    assert lines[1] == "+ v(n8)=0.8 v(n9)=0.9"
    with pytest.raises(KeyError):
        ring.nodeset_card(state, ["n0", "n10"])


def test_groups_take_every_control_point_once():
    points = [i for group in ring.GROUPS.values() for i in group]
    assert sorted(points) == list(range(len(ring.CONTROLS)))
    assert [ring.CONTROLS[i] for i in ring.ENDS["ends"]] == list(ring.WINDOW)


def fake_simulate(frequencies, calls, failures=()):
    """sim.simulate for band decks: each ring a sine at its frequency, 1 mA from the last ring's supply. A deck
    named in FAILURES stops with its message."""
    def simulate(point, name, body, probes, temp=None, vdd=None):
        step, stop = re.search(r"^\.tran (\S+) (\S+) 0 \1$", body, re.M).groups()
        stop = float(stop)
        calls.append((name, stop))
        if name in failures:
            raise ring.sim.SimulationError(f"{name}.sp: {failures[name]}; see {name}.log")
        time = np.linspace(0, stop, 20001)
        table = {"time": time}
        for probe in probes:
            index = int(re.search(r"(\d+)\)$", probe)[1])
            if probe.startswith("v("):
                table[probe] = vdd / 2 * (1 + np.sin(2 * np.pi * frequencies[index] * time))
            else:
                table[probe] = np.full_like(time, -1e-3)
        return table, 0.0
    return simulate


def test_band_puts_each_frequency_at_its_control_point(tmp_path, monkeypatch):
    frequencies = [3.0e9, 3.3e9, 3.7e9, 4.1e9, 4.4e9]
    calls = []
    monkeypatch.setattr(ring.sim, "simulate", fake_simulate(frequencies, calls))
    point = Point(tmp_path)
    state = dict.fromkeys(ring.free_nodes(point.netlist, range(5)), 0.3)
    found, power = ring.sweep_band(point, 7, 0.7, 25.0, 2.9e9, "ring", state)
    assert sorted(found) == [0, 1, 2, 3, 4]
    assert np.allclose([found[i] for i in range(5)], frequencies, rtol=1e-4)
    assert power == pytest.approx(0.7e-3, rel=1e-6)
    assert sorted(name for name, _ in calls) == ["ring_b07_fast", "ring_b07_slow"]


def test_window_ends_alone_run_as_one_deck(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(ring.sim, "simulate", fake_simulate([3.0e9, 3.3e9, 3.7e9, 4.1e9, 4.4e9], calls))
    point = Point(tmp_path)
    state = dict.fromkeys(ring.free_nodes(point.netlist, range(5)), 0.3)
    found, power = ring.sweep_band(point, 2, 0.7, 25.0, 2.9e9, "ring", state, ring.ENDS)
    assert sorted(found) == [0, 4]
    assert found[0] == pytest.approx(3.0e9, rel=1e-4) and found[4] == pytest.approx(4.4e9, rel=1e-4)
    assert power == pytest.approx(0.7e-3, rel=1e-6)
    assert [name for name, _ in calls] == ["ring_b02_ends"]
    controls, frequencies = ring.curve(found)
    assert list(controls) == [0.2, 0.5] and frequencies[0] < frequencies[1]


def test_a_missed_edge_reruns_every_point_to_one_longer_stop(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(ring.sim, "simulate", fake_simulate([3.0e9, 3.3e9, 3.7e9, 4.1e9, 4.4e9], calls))
    point = Point(tmp_path)
    state = dict.fromkeys(ring.free_nodes(point.netlist, range(5)), 0.3)
    found, _ = ring.sweep_band(point, 0, 0.7, 25.0, 10e9, "ring", state)
    assert found[0] == pytest.approx(3.0e9, rel=1e-4)
    first = ring.START + 3.2 / 10e9
    # the slow deck misses at the first stop, and both decks then run to twice that
    assert [stop for _, stop in calls] == pytest.approx([first, 2 * first, 2 * first], rel=1e-3)


def test_a_tiny_step_reruns_the_deck_once_at_a_finer_step(tmp_path, monkeypatch):
    calls = []
    failures = {"ring_b03_ends": "doAnalyses: TRAN:  Timestep too small"}
    monkeypatch.setattr(ring.sim, "simulate", fake_simulate([3.0e9, 3.3e9, 3.7e9, 4.1e9, 4.4e9], calls, failures))
    point = Point(tmp_path)
    state = dict.fromkeys(ring.free_nodes(point.netlist, range(5)), 0.3)
    found, _ = ring.sweep_band(point, 3, 0.7, 25.0, 2.9e9, "ring", state, ring.ENDS)
    assert found[4] == pytest.approx(4.4e9, rel=1e-4)
    assert [name for name, _ in calls] == ["ring_b03_ends", "ring_b03_ends_fine"]


@pytest.mark.parametrize("failures", [
    {"ring_b03_ends": "Timestep too small", "ring_b03_ends_fine": "Timestep too small"},
    {"ring_b03_ends": "singular matrix"},
])
def test_a_deck_that_stops_again_or_otherwise_fails(tmp_path, monkeypatch, failures):
    calls = []
    monkeypatch.setattr(ring.sim, "simulate", fake_simulate([3.0e9, 3.3e9, 3.7e9, 4.1e9, 4.4e9], calls, failures))
    point = Point(tmp_path)
    state = dict.fromkeys(ring.free_nodes(point.netlist, range(5)), 0.3)
    with pytest.raises(ring.sim.SimulationError):
        ring.sweep_band(point, 3, 0.7, 25.0, 2.9e9, "ring", state, ring.ENDS)
    assert len(calls) == len(failures)


def test_a_band_with_too_few_edges_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ring.sim, "simulate", fake_simulate([0.1e9] * 5, []))
    point = Point(tmp_path)
    state = dict.fromkeys(ring.free_nodes(point.netlist, range(5)), 0.3)
    with pytest.raises(measure.MeasureError):
        ring.sweep_band(point, 0, 0.7, 25.0, 10e9, "ring", state)


def test_ring_takes_its_gain_figures_from_the_sampled_bands(monkeypatch, capsys):
    # every band has a gain of 1.2 /V at the centre except band 15 (1.6 /V), so a swapped band shows
    def sweep_band(point, band, vdd, temp, guess, tag, state, groups=ring.GROUPS):
        gain = 1.6 if band == 15 else 1.2
        points = [i for group in groups.values() for i in group]
        return {i: 5e9 * 0.95 ** band * np.exp(gain * (CONTROLS[i] - 0.35)) for i in points}, 1e-3

    monkeypatch.setattr(ring, "sweep_band", sweep_band)
    monkeypatch.setattr(ring, "start_state", lambda point, vdd, temp, tag: {})
    ring.ring(type("Corner", (), {"vdd": 0.7, "temp": 25.0})())
    figures = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert float(figures["kvco_per_f"]) == pytest.approx(1.6, rel=1e-4)
    assert float(figures["kvco_spread_pct"]) == pytest.approx(0.0, abs=1e-6)
    assert float(figures["cover_low_ghz"]) == pytest.approx(5 * 0.95 ** 15 * np.exp(-1.6 * 0.15), rel=1e-4)
    assert float(figures["cover_high_ghz"]) == pytest.approx(5 * np.exp(1.2 * 0.15), rel=1e-4)


# HOLD ENDS

def test_next_point_walks_to_the_segment_that_holds_the_target():
    curve = dict(enumerate(exponential(3e9, 1.0)))
    centre = {2: curve[2]}
    assert ring.next_point(centre, curve[2] * 0.99) == 1
    assert ring.next_point(centre, curve[2] * 1.01) == 3
    assert ring.next_point({1: curve[1], 2: curve[2]}, curve[2] * 0.99) is None
    assert ring.next_point({1: curve[1], 2: curve[2]}, curve[1] * 0.99) == 0
    # beyond the curve control_at extends the end segment, so both of its points are needed
    assert ring.next_point({0: curve[0], 2: curve[2]}, curve[0] * 0.9) == 1
    assert ring.next_point({0: curve[0], 1: curve[1]}, curve[0] * 0.9) is None
    assert ring.next_point({4: curve[4]}, curve[4] * 1.1) == 3
    assert ring.next_point({3: curve[3], 4: curve[4]}, curve[4] * 1.1) is None
    assert ring.next_point({0: curve[0], 4: curve[4]}, curve[2]) == 1
    with pytest.raises(measure.MeasureError):
        ring.next_point({}, 3e9)


def end_curve(band, vdd, temp, controls):
    """A bent tuning curve that drifts with temperature and supply, so that interpolation and band choice matter."""
    shift = 1 + 0.0004 * (temp - 25) - 0.6 * (vdd - 0.7) - 0.0001 * band * (temp - 25)
    v = np.asarray(controls, float) - 0.35
    return shift * 4.9e9 * 0.945 ** band * np.exp(1.3 * v + 2.0 * v ** 2)


def whole_margins(vdd, temp):
    """The hold figures from whole curves of every band at both ends."""
    targets = [n * ring.REFERENCE for n in ring.TARGETS]

    def margin(first, second):
        curves = [{band: (CONTROLS, end_curve(band, *end, CONTROLS)) for band in ring.BANDS} for end in (first, second)]
        return min(ring.hold_margin(curves[0], curves[1], targets)[0], ring.hold_margin(curves[1], curves[0], targets)[0])

    return margin((vdd, ring.COLD), (vdd, ring.HOT)), margin((ring.HIGH_SUPPLY, temp), (ring.LOW_SUPPLY, temp))


@pytest.mark.parametrize("vdd, temp, ends", [(0.7, 25.0, 4), (0.665, 105.0, 3), (0.735, -40.0, 3)])
def test_hold_from_few_points_equals_whole_curves(monkeypatch, capsys, vdd, temp, ends):
    runs, started = [], []

    def sweep_band(point, band, vdd, temp, guess, tag, state, groups=ring.GROUPS):
        assert state == {"tag": tag} and guess > 0
        points = [i for group in groups.values() for i in group]
        runs.extend((tag, band, i) for i in points)
        return {i: float(end_curve(band, vdd, temp, [CONTROLS[i]])[0]) for i in points}, None

    def start_state(point, vdd, temp, tag):
        started.append((vdd, temp))
        return {"tag": tag}

    monkeypatch.setattr(ring, "sweep_band", sweep_band)
    monkeypatch.setattr(ring, "start_state", start_state)
    ring.hold(type("Corner", (), {"vdd": vdd, "temp": temp})())
    figures = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    margin, supply_margin = whole_margins(vdd, temp)
    assert float(figures["margin_mv"]) == pytest.approx(margin, abs=1e-3)
    assert float(figures["supply_margin_mv"]) == pytest.approx(supply_margin, abs=1e-3)
    assert len(started) == ends == len(set(started))
    # no point runs twice, and far fewer run than whole curves of every band would take
    assert len(runs) == len(set(runs)) < ends * len(ring.BANDS) * len(CONTROLS) / 2


def test_hold_counts_a_target_that_no_band_reaches(monkeypatch, capsys):
    def frequencies(band, tag, controls):
        slow = 0.7 if tag == "hot" else 1.0  # 4.75 GHz lies beyond band 0 at 0.5 V when hot
        return slow * end_curve(band, 0.7, 25.0, controls)

    def sweep_band(point, band, vdd, temp, guess, tag, state, groups=ring.GROUPS):
        points = [i for group in groups.values() for i in group]
        return {i: float(frequencies(band, tag, [CONTROLS[i]])[0]) for i in points}, None

    monkeypatch.setattr(ring, "sweep_band", sweep_band)
    monkeypatch.setattr(ring, "start_state", lambda point, vdd, temp, tag: {})
    ring.hold(type("Corner", (), {"vdd": 0.7, "temp": 25.0})())
    figures = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert ring.control_at(CONTROLS, frequencies(0, "hot", CONTROLS), 4.75e9) > 0.5
    targets = [n * ring.REFERENCE for n in ring.TARGETS]
    cold, hot = [{band: (CONTROLS, frequencies(band, tag, CONTROLS)) for band in ring.BANDS} for tag in ("cold", "hot")]
    margin = min(ring.hold_margin(cold, hot, targets)[0], ring.hold_margin(hot, cold, targets)[0])
    assert margin < 0
    assert float(figures["margin_mv"]) == pytest.approx(margin, abs=1e-3)
