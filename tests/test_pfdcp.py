import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import measure  # noqa: E402
import pfdcp  # noqa: E402


# SWEEP PLAN

def test_sweep_steps_finely_only_near_zero():
    errors = pfdcp.sweep_errors() * 1e12
    assert errors[0] == pytest.approx(-200) and errors[-1] == pytest.approx(200)
    steps = np.diff(errors)
    near = (np.abs(errors[:-1]) <= 30) & (np.abs(errors[1:]) <= 30)
    assert np.allclose(steps[near], 1)
    assert np.all(steps[~near] >= 5 - 1e-9)
    assert np.all(steps > 0)


def test_schedule_shifts_fb_by_the_error():
    errors = np.array([-3e-12, 5e-12])
    ref, fb, cycles = pfdcp.schedule((0.2, 0.5), errors)
    assert len(cycles) == 2 * (pfdcp.WARMUP + 2)
    counted = [index for index, (_, error) in enumerate(cycles) if error is not None]
    assert np.allclose(fb[counted] - ref[counted], [-3e-12, 5e-12, -3e-12, 5e-12])
    assert [cycles[index][0] for index in counted] == [0.2, 0.2, 0.5, 0.5]
    assert np.allclose(np.diff(ref), pfdcp.PERIOD)


def test_schedule_gives_each_level_its_own_errors():
    plan = {0.2: np.array([-2e-12]), 0.5: np.array([1e-12, 2e-12, 3e-12])}
    ref, fb, cycles = pfdcp.schedule((0.2, 0.5), plan)
    assert len(cycles) == 2 * pfdcp.WARMUP + 4
    counted = [index for index, (_, error) in enumerate(cycles) if error is not None]
    assert np.allclose(fb[counted] - ref[counted], [-2e-12, 1e-12, 2e-12, 3e-12])
    assert [cycles[index][0] for index in counted] == [0.2, 0.5, 0.5, 0.5]


def test_seeded_deck_holds_each_level_from_its_own_first_cycle():
    point = type("Point", (), {"vdd": 0.7})()
    plan = {0.2: np.array([0.0]), 0.5: np.array([1e-12, 2e-12, 3e-12])}
    body, ref, cycles = pfdcp.sweep_deck(point, (0.2, 0.5), plan)
    hold = next(line for line in body.splitlines() if line.startswith("Vhold"))
    times = [float(word) for word in hold.split("(")[1].rstrip(")").split()[::2]]
    second = ref[pfdcp.WARMUP + 1] - pfdcp.PERIOD / 4
    assert times[1] == pytest.approx(second, abs=1e-15)


# SEEDED SEARCH

def test_bracket_is_on_the_grid_around_the_zero():
    assert np.allclose(pfdcp.bracket_errors(4.3e-12) * 1e12, [4 - pfdcp.BRACKET * 1e12, 4 + pfdcp.BRACKET * 1e12])
    assert np.allclose(pfdcp.bracket_errors(-4.7e-12) * 1e12, [-5 - pfdcp.BRACKET * 1e12, -5 + pfdcp.BRACKET * 1e12])


def test_fine_errors_step_1_ps_around_the_estimate():
    assert pfdcp.FINE_POINTS == 3
    assert np.allclose(pfdcp.fine_errors(3.4e-12) * 1e12, [2, 3, 4])
    assert np.allclose(pfdcp.fine_errors(3.6e-12) * 1e12, [3, 4, 5])
    errors = pfdcp.fine_errors(-3.4e-12) * 1e12
    assert np.allclose(errors, [-4, -3, -2])
    assert errors[0] < -3.4 < errors[-1]


def test_linear_zero_known_line_in_either_order():
    errors = np.array([-6e-12, 6e-12])
    charge = 15e-6 * (errors - 2.5e-12)
    assert pfdcp.linear_zero(errors, charge) == pytest.approx(2.5e-12, abs=1e-15)
    assert pfdcp.linear_zero(errors[::-1], charge[::-1]) == pytest.approx(2.5e-12, abs=1e-15)
    # outside the two points too
    assert pfdcp.linear_zero(errors, 15e-6 * (errors + 9e-12)) == pytest.approx(-9e-12, abs=1e-15)


def test_linear_zero_rejects_a_falling_or_garbled_line():
    errors = np.array([-6e-12, 6e-12])
    with pytest.raises(measure.MeasureError):
        pfdcp.linear_zero(errors, -15e-6 * errors)
    with pytest.raises(measure.MeasureError):
        pfdcp.linear_zero([1e-12], [1e-17])
    with pytest.raises(measure.MeasureError):
        pfdcp.linear_zero(errors, [1e-17, float("nan")])
    with pytest.raises(measure.MeasureError):
        pfdcp.linear_zero([2e-12, 2e-12], [1e-17, 2e-17])


# CHARGE PER CYCLE

def pulse_train(ref, widths, current):
    """Current pulses of the given widths (negative width: a DN pulse) starting 50 ps after each edge."""
    # corners placed exactly, so no width depends on where a time grid happens to fall
    times, values = [0.0], [0.0]
    for edge, width in zip(ref, widths):
        start = edge + 50e-12
        if width:
            level = current if width > 0 else -current
            times += [start - 1e-16, start, start + abs(width), start + abs(width) + 1e-16]
            values += [0.0, level, level, 0.0]
    times.append(ref[-1] + pfdcp.PERIOD)
    values.append(0.0)
    return np.array(times), np.array(values)


def test_cycle_charges_known_pulses():
    errors = np.array([-20e-12, 10e-12, 40e-12])
    ref, fb, cycles = pfdcp.schedule((0.35,), errors)
    widths = [0.0] * pfdcp.WARMUP + list(errors)
    t, i = pulse_train(ref, widths, 15e-6)
    groups = pfdcp.cycle_charges(t, i, ref, cycles)
    got_errors, charge = groups[0.35]
    assert np.allclose(got_errors, errors)
    assert np.allclose(charge, 15e-6 * errors, rtol=0.03)


def test_cycle_charges_fails_on_a_short_waveform():
    ref, fb, cycles = pfdcp.schedule((0.35,), np.array([0.0, 1e-12]))
    t = np.linspace(0, ref[-1], 100)
    with pytest.raises(measure.MeasureError):
        pfdcp.cycle_charges(t, np.zeros_like(t), ref, cycles)


# PUMP GAIN

def test_pump_current_is_the_slope_between_the_widest_errors():
    errors = np.array([-200e-12, -10e-12, 0.0, 10e-12, 200e-12])
    charge = 14e-6 * errors + 1e-16
    charge[-1] = 16e-6 * 200e-12 + 1e-16
    assert pfdcp.pump_current(errors, charge) == pytest.approx(15e-6, rel=1e-9)
    assert pfdcp.pump_current(errors[::-1], charge[::-1]) == pytest.approx(15e-6, rel=1e-9)


def test_pump_current_keeps_its_sign():
    errors = np.array([-100e-12, 100e-12])
    assert pfdcp.pump_current(errors, -15e-6 * errors) == pytest.approx(-15e-6)


def test_pump_current_needs_both_signs():
    with pytest.raises(measure.MeasureError):
        pfdcp.pump_current([10e-12, 20e-12], [1e-16, 2e-16])
    with pytest.raises(measure.MeasureError):
        pfdcp.pump_current([-10e-12, 20e-12], [1e-16])


# FORCE_UP

def test_force_error_known_answer():
    period = 4e-9
    charge = np.full(4, 15e-6 * period * 0.9)
    assert pfdcp.force_error_pct(charge, 15e-6, period) == pytest.approx(10)


def test_force_error_catches_half_gain_and_wrong_sign():
    period = 4e-9
    assert pfdcp.force_error_pct([7.5e-6 * period], 15e-6, period) == pytest.approx(50)
    assert pfdcp.force_error_pct([-15e-6 * period], 15e-6, period) == pytest.approx(200)


def test_force_error_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        pfdcp.force_error_pct([], 15e-6, 4e-9)
    with pytest.raises(measure.MeasureError):
        pfdcp.force_error_pct([1e-15], 0.0, 4e-9)


# PULSES

def square(t, pulses, high=0.7):
    v = np.zeros_like(t)
    for start, width in pulses:
        v[(t >= start) & (t < start + width)] = high
    return v


def test_pulse_widths_known_pulses():
    t = np.arange(0, 1e-9, 0.1e-12)
    v = square(t, [(100e-12, 12e-12), (400e-12, 30e-12)])
    widths = pfdcp.pulse_widths(t, v, 0.35, 0.0, 1e-9)
    assert np.allclose(widths, [12e-12, 30e-12], atol=0.2e-12)


def test_pulse_widths_skips_pulses_cut_by_the_window():
    t = np.arange(0, 1e-9, 0.1e-12)
    v = square(t, [(100e-12, 12e-12), (400e-12, 30e-12)])
    widths = pfdcp.pulse_widths(t, v, 0.35, 105e-12, 420e-12)
    assert widths.size == 0


def test_pulse_widths_rejects_garbled_input():
    with pytest.raises(measure.MeasureError):
        pfdcp.pulse_widths([0.0, 1.0, 0.5], [0.0, 1.0, 0.0], 0.5, 0.0, 1.0)


def test_narrowest_pulse_over_zero_error_cycles():
    ref, fb, cycles = pfdcp.schedule((pfdcp.FORCE_LEVEL,), np.array([0.0, 20e-12]))
    t = np.arange(0, ref[-1] + pfdcp.PERIOD, 0.1e-12)
    up = square(t, [(ref[2] + 60e-12, 31e-12), (ref[3] + 60e-12, 12e-12)])
    dn = square(t, [(ref[2] + 60e-12, 27e-12), (ref[3] + 60e-12, 9e-12)])
    table = {"time": t, "v(up)": up, "v(dn)": dn}
    assert pfdcp.narrowest_pulse(table, ref, cycles, 0.7) == pytest.approx(27e-12, abs=0.2e-12)
    table = {"time": t, "v(up)": dn, "v(dn)": up}
    assert pfdcp.narrowest_pulse(table, ref, cycles, 0.7) == pytest.approx(27e-12, abs=0.2e-12)


def test_narrowest_pulse_fails_without_pulses():
    ref, fb, cycles = pfdcp.schedule((pfdcp.FORCE_LEVEL,), np.array([0.0]))
    t = np.arange(0, ref[-1] + pfdcp.PERIOD, 1e-12)
    table = {"time": t, "v(up)": np.zeros_like(t), "v(dn)": np.zeros_like(t)}
    with pytest.raises(measure.MeasureError):
        pfdcp.narrowest_pulse(table, ref, cycles, 0.7)


# WORST CASE

def test_largest_magnitude_in_either_order():
    assert pfdcp.largest_magnitude([3e-12, -7e-12, 5e-12]) == pytest.approx(7e-12)
    assert pfdcp.largest_magnitude([5e-12, -7e-12, 3e-12][::-1]) == pytest.approx(7e-12)
    assert pfdcp.largest_magnitude([8e-12, -7e-12]) == pytest.approx(8e-12)
    assert pfdcp.largest_magnitude([-7e-12, 8e-12]) == pytest.approx(8e-12)


def test_largest_magnitude_rejects_nothing_or_nan():
    with pytest.raises(measure.MeasureError):
        pfdcp.largest_magnitude([])
    with pytest.raises(measure.MeasureError):
        pfdcp.largest_magnitude([1e-12, float("nan")])


def fake_seeded_runs(monkeypatch, zeros, gain=15e-6):
    """Runs whose net charge is gain * (error - zero at the level), with a record of the errors asked for and of
    the starting states made."""
    asked, states = [], []
    real_deck = pfdcp.sweep_deck

    def deck(point, levels, errors, warmup=pfdcp.WARMUP, state="", clocked=True, start=pfdcp.START):
        body, ref, cycles = real_deck(point, levels, errors, warmup, state, clocked, start)
        asked.append((cycles, state, start, clocked))
        return body, ref, cycles

    def start_state(point, name, level, force=False, seed=None, temp=None):
        states.append((level, seed, force))
        return f"* state {len(states)} at {level}", 0.5

    def simulate(point, name, body, probes, **options):
        cycles = asked[-1][0]
        ref = pfdcp.SEED_START + pfdcp.PERIOD * np.arange(len(cycles))
        widths = [0.0 if error is None else error - zeros[level] for level, error in cycles]
        t, i = pulse_train(ref, widths, gain)
        return {"time": t, "i(vhold)": i}, 1.0

    monkeypatch.setattr(pfdcp, "sweep_deck", deck)
    monkeypatch.setattr(pfdcp, "start_state", start_state)
    monkeypatch.setattr(pfdcp.sim, "simulate", simulate)
    monkeypatch.setattr(pfdcp.loop, "bias_at_dc", lambda netlist: "")
    return asked, states


def test_seeded_zeros_find_a_known_crossing_with_1_ps_steps(monkeypatch):
    zeros = {0.2: 2.4e-12, 0.35: -12.6e-12, 0.5: 9.3e-12}
    asked, _ = fake_seeded_runs(monkeypatch, zeros)
    point = type("Point", (), {"vdd": 0.7, "netlist": None})()
    found, _ = pfdcp.seeded_zeros(point, 1, dict.fromkeys(pfdcp.LEVELS, 0.0))
    assert np.allclose(found, [zeros[level] for level in pfdcp.LEVELS], atol=0.3e-12)
    fine = [error for level, error in asked[1][0] if error is not None]
    assert np.allclose(np.diff(fine[:pfdcp.FINE_POINTS]), 1e-12)
    assert len(asked) <= 1 + pfdcp.FINE_TRIES
    assert sum(error is None for _, error in asked[0][0]) == len(pfdcp.LEVELS) * pfdcp.SEED_WARMUP


def test_seeded_runs_start_unclocked_from_their_own_seed_at_their_first_level(monkeypatch):
    # the fine runs miss at 0.2 V only, so the last one starts at 0.35 V and needs a state of its own
    zeros = {0.2: 2.4e-12, 0.35: 0.0, 0.5: 0.0}
    asked, states = fake_seeded_runs(monkeypatch, zeros)
    real_fine = pfdcp.fine_errors
    monkeypatch.setattr(pfdcp, "fine_errors", lambda estimate: real_fine(estimate) + 10e-12 * (estimate > 1e-12))
    point = type("Point", (), {"vdd": 0.7, "netlist": None})()
    with pytest.raises(measure.MeasureError):
        pfdcp.seeded_zeros(point, 7, dict.fromkeys(pfdcp.LEVELS, 0.0))
    assert states == [(0.2, 7, False)]
    assert len(asked) == 1 + pfdcp.FINE_TRIES
    for cycles, state, start, clocked in asked:
        assert state == "* state 1 at 0.2" and start == pfdcp.SEED_START and not clocked
        assert cycles[0][0] == 0.2


def test_seeded_zeros_fail_when_the_charge_never_crosses(monkeypatch):
    fake_seeded_runs(monkeypatch, dict.fromkeys(pfdcp.LEVELS, 0.0), gain=-15e-6)
    point = type("Point", (), {"vdd": 0.7, "netlist": None})()
    with pytest.raises(measure.MeasureError):
        pfdcp.seeded_zeros(point, 1, dict.fromkeys(pfdcp.LEVELS, 0.0))


# DRIFT OF ICP*R

def test_drift_is_the_change_from_cold_to_hot_in_percent_of_cold():
    assert pfdcp.drift_pct(10e-6, 11e-6) == pytest.approx(10.0)
    assert pfdcp.drift_pct(11e-6, 10e-6) == pytest.approx(100 / 11)
    assert pfdcp.drift_pct(15e-6, 15e-6) == pytest.approx(0.0)


def test_drift_rejects_a_dead_or_garbled_current():
    for cold, hot in ((0.0, 15e-6), (15e-6, -1e-6), (float("nan"), 15e-6)):
        with pytest.raises(measure.MeasureError):
            pfdcp.drift_pct(cold, hot)


def first_clock_edge(line):
    words = line.split("(")[1].rstrip(")").split()
    return float(words[2]) + pfdcp.EDGE / 2, float(words[6])


def test_bias_clock_is_in_step_with_the_reference_from_start():
    first, period = first_clock_edge(pfdcp.bias_clock(pfdcp.CLOCK_START))
    assert first == pytest.approx(pfdcp.CLOCK_START) and first > pfdcp.loop.HOLD
    assert period == pytest.approx(pfdcp.PERIOD)
    assert (pfdcp.START - first) / period == pytest.approx(round((pfdcp.START - first) / period))
    first, _ = first_clock_edge(pfdcp.bias_clock())
    assert first == pytest.approx(pfdcp.UNCLAMPED_CLOCK)


def test_sweep_deck_starts_the_bias_clock_on_a_reference_edge():
    point = type("Point", (), {"vdd": 0.7, "netlist": None})()
    for start in (pfdcp.START, pfdcp.SEED_START):
        body, ref, _ = pfdcp.sweep_deck(point, (0.35,), np.array([0.0]), start=start)
        clock = next(line for line in body.splitlines() if line.startswith("Vclock_source"))
        first, period = first_clock_edge(clock)
        assert ref[0] == pytest.approx(start)
        assert first < pfdcp.PERIOD
        assert (ref[0] - first) / period == pytest.approx(round((ref[0] - first) / period))


def test_seeded_deck_uses_the_resistor_copy_of_the_bias_and_holds_its_clock(monkeypatch):
    monkeypatch.setattr(pfdcp.loop, "bias_at_dc", lambda netlist: ".subckt bias_dc\n.ends\n")
    point = type("Point", (), {"vdd": 0.7, "netlist": None})()
    body, ref, _ = pfdcp.sweep_deck(point, (0.35,), np.array([0.0]), clocked=False, start=pfdcp.SEED_START)
    bias = next(line for line in body.splitlines() if line.startswith("Xbias"))
    assert bias.endswith(" bias_dc") and "Vclock_source clock_source 0 0" in body
    assert ref[0] == pytest.approx(pfdcp.SEED_START)
    body, ref, _ = pfdcp.sweep_deck(point, (0.35,), np.array([0.0]), start=pfdcp.START)
    assert "bias_dc" not in body and "PULSE" in body
    assert ref[0] == pytest.approx(pfdcp.START)


# STARTING STATE

NETLIST = """.subckt cp vdd vss upb dn vctrl iref trim4 trim3 trim2 trim1 trim0 cp_en force_up
N1 ps swu vdd vdd pmos_lvt nfin=4 l=21n
C1 pr vdd {100f*cap_scale}
.ends cp
.subckt bias vdd vss ref iref vbn vbp sel2 sel1 sel0 vref vlo vhi
N1 vn vn vss vss nmos_lvt nfin=32 l=168n
Nk19 vx2 phx sc vss nmos_rvt nfin=8 l=21n
Cs sc vss {95f*cap_scale}
.ends bias
"""


def fake_operating_point(monkeypatch, tmp_path, drop=None):
    """An operating point whose node voltages count up from 0.1 V in the order probed; a second, later point
    differs, so only the first may be read. DROP leaves one probe out."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    decks = []

    def simulate(point, name, body, probes, **options):
        decks.append((name, body, options))
        table = {"time": np.array([0.0, 1e-12])}
        for index, probe in enumerate(probes):
            if probe != drop:
                table[probe] = np.array([0.1 + 0.01 * index, 0.7])
        return table, 0.25

    monkeypatch.setattr(pfdcp.sim, "simulate", simulate)
    return type("Point", (), {"vdd": 0.7, "netlist": netlist})(), decks


def test_start_state_holds_every_bias_and_pump_node_at_the_first_point(monkeypatch, tmp_path):
    point, decks = fake_operating_point(monkeypatch, tmp_path)
    state, seconds = pfdcp.start_state(point, "start", 0.5, seed=4, temp=-40)
    assert seconds == 0.25
    card, *clamps = state.splitlines()
    values = dict(pair.split("=") for pair in card.split()[1:])
    nodes = ["xbias.phx", "xbias.sc", "xbias.vn", "xbias.vx2"] + list(pfdcp.loop.BIAS_NETS)
    nodes += ["xcp.pr", "xcp.ps", "xcp.swu"]
    assert list(values) == [f"v({node})" for node in nodes] + ["v(vdd)"]
    assert values["v(xbias.phx)"] == "0.1" and values["v(xcp.swu)"] == "0.22" and values["v(vdd)"] == "{vdd}"
    assert len(clamps) == len(nodes)
    assert "v(xcp.swu) - 0.22" in clamps[-1] and f"time < {pfdcp.loop.HOLD:.6g}" in clamps[-1]
    _, body, options = decks[0]
    assert options == {"seed": 4, "temp": -40}
    assert "Vhold vctrl 0 0.5" in body and "Vforce force_up 0 0" in body


def test_start_state_forces_the_pump_up_when_asked(monkeypatch, tmp_path):
    point, decks = fake_operating_point(monkeypatch, tmp_path)
    pfdcp.start_state(point, "start", 0.35, force=True)
    assert "Vforce force_up 0 {vdd}" in decks[0][1]


def test_start_state_keeps_the_fixture_devices_in_order_with_the_pfd_idle(monkeypatch, tmp_path):
    # ngspice draws the mismatch in netlist order, so the operating point must hold the same instances in the same
    # order as the runs that it starts
    point, decks = fake_operating_point(monkeypatch, tmp_path)
    pfdcp.start_state(point, "start", 0.2, seed=3)
    body = decks[0][1]
    running = pfdcp.loop.bias_at_dc(point.netlist) + pfdcp.fixture("", "bias_dc")

    def instances(text):
        return [line.split()[0] for line in text.splitlines() if line and line[0] in "XN"]

    assert instances(body) == instances(running)
    pfd = next(line for line in body.splitlines() if line.startswith("Xpfd"))
    assert set(pfd.split()[1:-1]) == {"0"}
    assert "Vupb upb 0 {vdd}" in body and "Vdn dn 0 0" in body
    assert ".ic" not in body and "uic" not in body


def test_start_state_fails_on_a_missing_node(monkeypatch, tmp_path):
    point, _ = fake_operating_point(monkeypatch, tmp_path, drop="v(xcp.pr)")
    with pytest.raises(pfdcp.sim.SimulationError):
        pfdcp.start_state(point, "start", 0.2)


def test_held_current_counts_from_the_first_counted_cycle_of_the_sweep(monkeypatch):
    first = pfdcp.START + pfdcp.WARMUP * pfdcp.PERIOD
    calls = []

    def start_state(point, name, level, force=False, seed=None, temp=None):
        calls.append((level, force, seed, temp))
        return "* state", 0.5

    def simulate(point, name, body, probes, **options):
        t = np.linspace(0, first + (pfdcp.DRIFT_CYCLES + 1) * pfdcp.PERIOD, 200001)
        # still settling before the counted window, and a different current after it
        current = np.where(t < first, 30e-6, np.where(t < first + pfdcp.DRIFT_CYCLES * pfdcp.PERIOD, 15e-6, 1e-6))
        return {"time": t, "i(vhold)": current}, 2.0

    monkeypatch.setattr(pfdcp, "start_state", start_state)
    monkeypatch.setattr(pfdcp.sim, "simulate", simulate)
    point = type("Point", (), {"vdd": 0.7, "netlist": None})()
    current, seconds = pfdcp.held_current(point, -40)
    assert current == pytest.approx(15e-6, rel=1e-3)
    assert seconds == 2.5
    assert calls == [(pfdcp.FORCE_LEVEL, True, None, -40)]


def test_force_deck_clock_is_in_step_with_its_reference():
    point = type("Point", (), {"vdd": 0.7, "netlist": None})()
    body, ref = pfdcp.force_deck(point, "")
    clock = next(line for line in body.splitlines() if line.startswith("Vclock_source"))
    first, period = first_clock_edge(clock)
    assert first == pytest.approx(pfdcp.CLOCK_START) and ref[0] == pytest.approx(pfdcp.START)
    assert (ref[0] - first) / period == pytest.approx(round((ref[0] - first) / period))
    assert "Vforce force_up 0 {vdd}" in body
