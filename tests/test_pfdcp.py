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
    widths = measure.pulse_widths(t, v, 0.35, 0.0, 1e-9)
    assert np.allclose(widths, [12e-12, 30e-12], atol=0.2e-12)


def test_pulse_widths_skips_pulses_cut_by_the_window():
    t = np.arange(0, 1e-9, 0.1e-12)
    v = square(t, [(100e-12, 12e-12), (400e-12, 30e-12)])
    widths = measure.pulse_widths(t, v, 0.35, 105e-12, 420e-12)
    assert widths.size == 0


def test_pulse_widths_rejects_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.pulse_widths([0.0, 1.0, 0.5], [0.0, 1.0, 0.0], 0.5, 0.0, 1.0)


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


def search_cycles(zeros, gain=15e-6, nominal=None):
    """Runs a SeededSearch on a pump whose net charge is gain * (error - zero at the level)."""
    search = pfdcp.SeededSearch(nominal or dict.fromkeys(pfdcp.LEVELS, 0.0))
    while True:
        level, error = search.cycles[len(search.charges)]
        if search.record(gain * ((error or 0.0) - zeros[level])) is None:
            return search


def test_seeded_search_finds_known_crossings_on_the_1_ps_grid():
    zeros = {0.2: -13.0e-12, 0.35: -9.1e-12, 0.5: -4.9e-12}
    search = search_cycles(zeros, nominal={0.2: -3.4e-12, 0.35: -0.6e-12, 0.5: 2.9e-12})
    assert [search.zeros[level] for level in pfdcp.LEVELS] == pytest.approx(list(zeros.values()), abs=1e-15)
    counted = [error for _, error in search.cycles if error is not None]
    assert np.allclose(np.round(np.array(counted) * 1e12), np.array(counted) * 1e12)
    # every level opens with its warmup, and the first level with the bracket point away from zero error
    starts = [index for index, (level, _) in enumerate(search.cycles) if index == 0
              or level != search.cycles[index - 1][0]]
    assert [search.cycles[index] for index in starts] == [(level, None) for level in pfdcp.LEVELS]
    assert search.cycles[1] == (0.2, pytest.approx(-9e-12)) and search.cycles[2] == (0.2, 0.0)
    # the later levels start from the offsets found before and need no second fine set
    assert len(search.cycles) == 3 * pfdcp.SEED_WARMUP + 2 + 3 * pfdcp.FINE_POINTS


def test_seeded_search_takes_the_bracket_point_away_from_zero_error():
    search = pfdcp.SeededSearch({0.2: 4.6e-12, 0.35: 0.0, 0.5: 0.0})
    assert search.record(1e-17) == (0.2, pytest.approx(11e-12))
    search = pfdcp.SeededSearch({0.2: -4.6e-12, 0.35: 0.0, 0.5: 0.0})
    assert search.record(1e-17) == (0.2, pytest.approx(-11e-12))


def test_seeded_search_carries_the_offset_and_its_trend():
    search = pfdcp.SeededSearch({0.2: -3e-12, 0.35: 0.0, 0.5: 3e-12})
    search.zeros = {0.2: -8e-12}
    assert search.predicted(0.35) == pytest.approx(-5e-12)
    search.zeros[0.35] = -4e-12
    assert search.predicted(0.5) == pytest.approx(0.0)


def test_seeded_search_crossing_is_found_in_ascending_fine_steps():
    search = search_cycles({0.2: 3.4e-12, 0.35: 5.2e-12, 0.5: 8.7e-12}, nominal=dict.fromkeys(pfdcp.LEVELS, 1e-12))
    for level in pfdcp.LEVELS:
        errors, charges = search.points(level, pfdcp.FINE_POINTS)
        assert np.allclose(np.diff(errors), 1e-12)
        assert charges.min() <= 0 <= charges.max()


def test_seeded_search_gives_up_after_its_fine_tries():
    # a charge that rises with the error but never reaches zero
    search = pfdcp.SeededSearch(dict.fromkeys(pfdcp.LEVELS, 0.0))
    with pytest.raises(measure.MeasureError):
        while True:
            _, error = search.cycles[len(search.charges)]
            search.record(1e-16 * (1 + np.tanh((error or 0.0) / 10e-12)) + 1e-18)
    counted = [error for level, error in search.cycles if error is not None]
    assert len(counted) == 2 + pfdcp.FINE_TRIES * pfdcp.FINE_POINTS
    assert all(level == pfdcp.LEVELS[0] for level, _ in search.cycles)


def test_seeded_search_fails_on_a_falling_charge():
    with pytest.raises(measure.MeasureError):
        search_cycles(dict.fromkeys(pfdcp.LEVELS, 0.0), gain=-15e-6)


def test_seeded_search_fails_on_a_charge_that_is_not_a_number():
    search = pfdcp.SeededSearch(dict.fromkeys(pfdcp.LEVELS, 0.0))
    with pytest.raises(measure.MeasureError):
        while True:
            search.record(float("nan") if len(search.charges) == 2 else 1e-17)


def pwl_points(text):
    """Corners of a PWL source line or of an alter command."""
    words = (text.split("= [")[1] if "= [" in text else text.split("(")[1]).rstrip(")] ").split()
    return np.array(words, float).reshape(-1, 2)


def rises(points, vdd=0.7):
    """Middles of the rising ramps of a PWL clock."""
    return np.array([(a[0] + b[0]) / 2 for a, b in zip(points[:-1], points[1:]) if a[1] == 0 and b[1] == vdd])


def fake_paused_run(monkeypatch, zeros, gain=15e-6):
    """A paused run whose net charge per cycle is gain * (error - zero at the held level), read from the deck's
    fb and hold sources as the search alters them. Records the states made and every pause with its commands."""
    record = {"states": [], "pauses": []}

    def start_state(point, name, level, force=False, seed=None, temp=None):
        record["states"].append((level, seed, force))
        return f"* state at {level}", 0.5

    def simulate_paused(point, name, body, probes, watch, first, decide, **options):
        record["options"], record["body"] = options, body
        lines = body.splitlines()
        sources = {name: pwl_points(next(line for line in lines if line.startswith(name)))
                   for name in ("Vref_source", "Vfb_source", "Vhold")}
        pause = first
        while pause is not None:
            now = pause + 60e-12
            ref = rises(sources["Vref_source"])
            ref = ref[ref < now]
            fb = rises(sources["Vfb_source"])[:ref.size]
            levels = np.interp(ref, *sources["Vhold"].T)
            widths = [fb[k] - ref[k] - zeros[round(levels[k], 3)] for k in range(ref.size)]
            t, i = pulse_train(ref, widths, gain)
            answer = decide({"time": t, "i(vhold)": i})
            if answer is None:
                break
            pause, commands = answer
            record["pauses"].append((now, commands))
            for command in commands:
                target = {"@vfb_source": "Vfb_source", "@vhold": "Vhold", "@vfilter": None}[command.split()[1][:-5]]
                if target:
                    sources[target] = pwl_points(command)
        return {"time": t, "i(vhold)": i}, 2.0

    monkeypatch.setattr(pfdcp, "start_state", start_state)
    monkeypatch.setattr(pfdcp.sim, "simulate_paused", simulate_paused)
    monkeypatch.setattr(pfdcp.decks, "bias_at_dc", lambda netlist: ".subckt bias_dc\n.ends\n")
    return type("Point", (), {"vdd": 0.7, "netlist": None})(), record


def test_seeded_zeros_find_known_crossings_in_one_paused_run(monkeypatch):
    zeros = {0.2: 2.4e-12, 0.35: -12.6e-12, 0.5: 9.3e-12}
    point, record = fake_paused_run(monkeypatch, zeros)
    found, seconds = pfdcp.seeded_zeros(point, 7, dict.fromkeys(pfdcp.LEVELS, 0.0))
    assert found == pytest.approx([zeros[level] for level in pfdcp.LEVELS], abs=1e-15)
    assert seconds == 2.5
    # one operating point of the sample's own seed, at the first level, unclocked
    assert record["states"] == [(0.2, 7, False)] and record["options"] == {"seed": 7}
    assert "* state at 0.2" in record["body"] and "Vclock_source clock_source 0 0" in record["body"]
    assert next(line for line in record["body"].splitlines() if line.startswith("Xbias")).endswith(" bias_dc")


def test_seeded_run_changes_its_sources_only_ahead_of_the_pause(monkeypatch):
    point, record = fake_paused_run(monkeypatch, {0.2: -3e-12, 0.35: 1e-12, 0.5: 4e-12})
    pfdcp.seeded_zeros(point, 1, dict.fromkeys(pfdcp.LEVELS, 0.0))
    _, _, anchors = pfdcp.seeded_deck(point, "", pfdcp.LEVELS[0])
    anchors = np.array([float(f"{time:.6e}") for time in anchors])  # as the deck prints them
    ramps = 0
    for now, commands in record["pauses"]:
        for command in commands:
            points = pwl_points(command)
            # every corner that ngspice has not passed yet lies on the anchored chain or after the next anchor
            assert set(anchors) <= set(points[:, 0])
            ahead = anchors[anchors > now][0]
            assert ahead - now >= pfdcp.ANCHOR_DELAY - 60e-12 - 1e-15
            new = points[(points[:, 0] > now) & ~np.isin(points[:, 0], anchors)]
            assert np.all(new[:, 0] > ahead)
            ramps += "@vhold" in command
    assert ramps == len(pfdcp.LEVELS) - 1


def test_seeded_zeros_fail_when_the_charge_never_crosses(monkeypatch):
    point, _ = fake_paused_run(monkeypatch, dict.fromkeys(pfdcp.LEVELS, 0.0), gain=-15e-6)
    with pytest.raises(measure.MeasureError):
        pfdcp.seeded_zeros(point, 1, dict.fromkeys(pfdcp.LEVELS, 0.0))


def test_seeded_zeros_fail_when_the_run_ends_early(monkeypatch):
    point, _ = fake_paused_run(monkeypatch, dict.fromkeys(pfdcp.LEVELS, 0.0))
    real = pfdcp.sim.simulate_paused

    def short_run(point, name, body, probes, watch, first, decide, **options):
        calls = []

        def stop_soon(table):
            calls.append(table)
            return decide(table) if len(calls) < 4 else None

        return real(point, name, body, probes, watch, first, stop_soon, **options)

    monkeypatch.setattr(pfdcp.sim, "simulate_paused", short_run)
    with pytest.raises(measure.MeasureError):
        pfdcp.seeded_zeros(point, 1, dict.fromkeys(pfdcp.LEVELS, 0.0))


def test_anchored_adds_flat_corners_without_moving_the_wave():
    points = [(0.0, 0.0), (1e-9, 0.0), (1.02e-9, 0.7), (3e-9, 0.7), (3.02e-9, 0.0)]
    out = pfdcp.anchored(points, [0.5e-9, 2e-9, 1e-9, 5e-9])
    times, values = np.array(out).T
    assert np.all(np.diff(times) > 0)
    assert list(times) == pytest.approx([0.0, 0.5e-9, 1e-9, 1.02e-9, 2e-9, 3e-9, 3.02e-9, 5e-9])
    probe = np.linspace(0, 6e-9, 601)
    assert np.allclose(np.interp(probe, times, values), np.interp(probe, *np.array(points).T))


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
    assert first == pytest.approx(pfdcp.CLOCK_START) and first > pfdcp.decks.HOLD
    assert period == pytest.approx(pfdcp.PERIOD)
    assert (pfdcp.START - first) / period == pytest.approx(round((pfdcp.START - first) / period))
    first, _ = first_clock_edge(pfdcp.bias_clock())
    assert first == pytest.approx(pfdcp.decks.UNCLAMPED_CLOCK)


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
    monkeypatch.setattr(pfdcp.decks, "bias_at_dc", lambda netlist: ".subckt bias_dc\n.ends\n")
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
    nodes = ["xbias.phx", "xbias.sc", "xbias.vn", "xbias.vx2"] + list(pfdcp.decks.BIAS_NETS)
    nodes += ["xcp.pr", "xcp.ps", "xcp.swu"]
    assert list(values) == [f"v({node})" for node in nodes] + ["v(vdd)"]
    assert values["v(xbias.phx)"] == "0.1" and values["v(xcp.swu)"] == "0.22" and values["v(vdd)"] == "{vdd}"
    assert len(clamps) == len(nodes)
    assert "v(xcp.swu) - 0.22" in clamps[-1] and f"time < {pfdcp.decks.HOLD:.6g}" in clamps[-1]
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
    running = pfdcp.decks.bias_at_dc(point.netlist) + pfdcp.fixture("", "bias_dc")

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


def nominal_sources(body):
    lines = body.splitlines()
    return {name: pwl_points(next(line for line in lines if line.startswith(name)))
            for name in ("Vref_source", "Vfb_source", "Vhold", "Vforce")}


def test_nominal_deck_follows_the_sweep_with_force_up_at_its_level():
    point = type("Point", (), {"vdd": 0.7, "netlist": None})()
    body, ref, cycles, forced = pfdcp.nominal_deck(point, "* state")
    sources = nominal_sources(body)
    assert len(cycles) == len(pfdcp.LEVELS) * (pfdcp.WARMUP + pfdcp.sweep_errors().size)
    assert forced.size == pfdcp.WARMUP + pfdcp.FORCE_CYCLES + 1
    assert np.allclose(np.diff(np.append(ref, forced)), pfdcp.PERIOD)
    assert np.allclose(rises(sources["Vref_source"]), np.append(ref, forced))

    # fb: the sweep's errors, then FB_RATIO times the reference from the first forced edge
    fb = rises(sources["Vfb_source"])
    errors = fb[:ref.size] - ref
    assert np.allclose(errors, [error or 0.0 for _, error in cycles], atol=1e-18)
    assert fb[ref.size] == pytest.approx(forced[0])
    assert np.allclose(np.diff(fb[ref.size:]), pfdcp.PERIOD / pfdcp.FB_RATIO)

    # force_up and the force level arrive after the sweep's last counted window
    last_window = ref[-1] + 3 * pfdcp.PERIOD / 4
    force = sources["Vforce"]
    assert np.interp(last_window - 1e-12, *force.T) == 0.0
    assert np.interp(forced[pfdcp.WARMUP] - pfdcp.PERIOD / 4, *force.T) == pytest.approx(0.7)
    hold = sources["Vhold"]
    assert np.interp(last_window - 1e-12, *hold.T) == pytest.approx(pfdcp.LEVELS[-1])
    assert np.interp(forced[0], *hold.T) == pytest.approx(pfdcp.FORCE_LEVEL)
    stop = float(body.split(".tran 1p ")[1].split()[0])
    assert stop >= forced[-1]


def test_nominal_deck_clock_is_in_step_with_its_reference():
    point = type("Point", (), {"vdd": 0.7, "netlist": None})()
    body, ref, _, _ = pfdcp.nominal_deck(point, "")
    clock = next(line for line in body.splitlines() if line.startswith("Vclock_source"))
    first, period = first_clock_edge(clock)
    assert first == pytest.approx(pfdcp.CLOCK_START) and ref[0] == pytest.approx(pfdcp.START)
    assert (ref[0] - first) / period == pytest.approx(round((ref[0] - first) / period))
    assert "bias_dc" not in body
