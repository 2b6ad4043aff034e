import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import fit  # noqa: E402
import fitted  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import sim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
HAND = ROOT / "tests" / "cases" / "model_hand_tt.params"
CASES = ROOT / "tests" / "cases"

# a type-II loop: gain 15 uA times 6 GHz/V, R 8.6 kOhm, C1 11 pF, N = 19
GAIN = 15e-6 * 6e9
R, C1, N = 8.6e3, 11e-12, 19
NO_C2 = 1e-30  # C2 that leaves the second-order loop


def second_order():
    """Natural frequency and damping of K (1 + s tau) / s^2 with K = gain / (N C1) and tau = R C1."""
    k = GAIN / (N * C1)
    return math.sqrt(k), R * C1 * math.sqrt(k) / 2, k


# BANDWIDTH AND MARGIN

def test_bandwidth_of_second_order_loop_without_delay():
    natural, damping, _ = second_order()
    a = 1 + 2 * damping ** 2
    expected = natural * math.sqrt(a + math.sqrt(a * a + 1)) / (2 * math.pi)
    assert fitted.bandwidth_hz(GAIN, R, C1, NO_C2, N, delay=0) == pytest.approx(expected, rel=1e-3)


def test_margin_of_second_order_loop_without_delay():
    _, _, k = second_order()
    tau = R * C1
    omega = math.sqrt((k * k * tau * tau + math.sqrt(k ** 4 * tau ** 4 + 4 * k * k)) / 2)
    expected = math.degrees(math.atan(omega * tau))
    assert fitted.phase_margin_deg(GAIN, R, C1, NO_C2, N, delay=0) == pytest.approx(expected, abs=0.01)


def test_delay_takes_its_phase_at_crossover():
    _, _, k = second_order()
    tau = R * C1
    omega = math.sqrt((k * k * tau * tau + math.sqrt(k ** 4 * tau ** 4 + 4 * k * k)) / 2)
    delay = 2e-9
    expected = math.degrees(math.atan(omega * tau) - omega * delay)
    assert fitted.phase_margin_deg(GAIN, R, C1, NO_C2, N, delay=delay) == pytest.approx(expected, abs=0.01)


def test_third_order_loop_of_the_plan():
    # the plan's loop: Kvco/f 1.25 /V at 4.75 GHz gives about 6.3 MHz crossover, 9.8 MHz and 62 degrees
    gain = 15e-6 * 1.25 * 4.75e9
    bandwidth = fitted.bandwidth_hz(gain, R, C1, 0.44e-12, N)
    margin = fitted.phase_margin_deg(gain, R, C1, 0.44e-12, N)
    assert bandwidth / 1e6 == pytest.approx(9.8, abs=0.5)
    assert margin == pytest.approx(62, abs=2)
    # C2 and the delay each take phase
    assert fitted.phase_margin_deg(gain, R, C1, 0.44e-12, N, delay=0) > margin
    assert fitted.phase_margin_deg(gain, R, C1, NO_C2, N) > margin


def test_bandwidth_grows_with_gain():
    low = fitted.bandwidth_hz(GAIN, R, C1, 0.44e-12, N)
    high = fitted.bandwidth_hz(2 * GAIN, R, C1, 0.44e-12, N)
    assert 1.5 < high / low < 2.5


def test_worst_against_a_range_in_both_orders():
    assert model.worst_against([9.0, 11.5], 8, 12) == 11.5
    assert model.worst_against([11.5, 9.0], 8, 12) == 11.5
    assert model.worst_against([7.0, 12.5], 8, 12) == 7.0
    assert model.worst_against([12.5, 7.0], 8, 12) == 7.0
    with pytest.raises(measure.MeasureError):
        model.worst_against([], 8, 12)
    with pytest.raises(measure.MeasureError):
        model.worst_against([9.0, float("nan")], 8, 12)


def test_no_crossover_fails():
    with pytest.raises(measure.MeasureError):
        fitted.crossover(lambda s: 0.5 + 0 * s)


# RING FIT

TRUE = [205, -270, 190, 30, 11, 24, 50, 97, -1.2, 0.8, 0.5, 3e-4, -2e-4, 1e-3, 1e-6, 5e-4, 1e-4, -1e-3, -1e-6, -0.6, 0.3, -2.0]


def synthetic(coefficients, corner=(25.0, 0.7)):
    temp, vdd = corner
    samples = []
    keys = [(band, temp, vdd) for band in (0, 15, 7, 3, 1, 11, 9)]
    keys += [(band, other, vdd) for other in fit.TEMPERATURES if other != temp for band in (1, 11)]
    keys += [(band, temp, other) for other in (0.665, 0.7, 0.735) if other != vdd for band in (1, 11)]
    for band, at_temp, at_vdd in keys:
        for level in fit.LEVELS:
            samples.append(fit.Sample(band, level, at_temp, at_vdd,
                                      float(fit.ring_frequency(coefficients, band, level, at_temp, at_vdd))))
    return samples


@pytest.mark.parametrize("corner", [(25.0, 0.7), (105.0, 0.665), (-40.0, 0.735)])
def test_ring_fit_recovers_known_coefficients(corner):
    parameters = fit.fit_ring(synthetic(TRUE, corner))
    assert fit.coefficients_of(parameters) == pytest.approx(TRUE, rel=1e-4, abs=1e-9)


def test_ring_fit_reports_a_held_out_error():
    parameters = fit.fit_ring(synthetic(TRUE))
    shifted = list(TRUE)
    shifted[6] *= 1.1  # bit 2 ten percent heavier in the held-out band only
    held = [fit.Sample(4, 0.25, 25.0, 0.7, float(fit.ring_frequency(shifted, 4, 0.25, 25.0, 0.7)))]
    assert fit.error_pct(parameters, held) == pytest.approx(
        100 * abs(fit.ring_period_ps(shifted, 4, 0.25, 25, 0.7) / fit.ring_period_ps(TRUE, 4, 0.25, 25, 0.7) - 1),
        rel=0.05)


def test_ring_fit_needs_enough_bands():
    samples = [sample for sample in synthetic(TRUE) if sample.band in (1, 11)]
    with pytest.raises(measure.MeasureError):
        fit.fit_ring(samples)


def test_temperature_law_through_three_points():
    temps = (-40.0, 25.0, 105.0)
    values = [15e-6 * (1 + 2e-3 * (t - 25) + 1e-6 * (t - 25) ** 2) for t in temps]
    first, second, centre = fit.temperature_law(temps, values)
    assert (first, second, centre) == pytest.approx((2e-3, 1e-6, 15e-6), rel=1e-6)
    with pytest.raises(measure.MeasureError):
        fit.temperature_law((25.0, 25.0, 105.0), values)


# PARAMETER FILES

def test_hand_parameter_file_reads():
    parameters = fit.read_parameters(HAND)
    assert parameters["filter_r_ohm"] == 8600


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("filter_c2_pf")], "lacks"),
    (lambda lines: lines + ["filter_c3_pf 1.0"], "unknown parameter"),
    (lambda lines: lines + ["filter_r_ohm 9000"], "given twice"),
    (lambda lines: [line.replace("8600", "8.6k") for line in lines], "not one name and one number"),
])
def test_bad_parameter_file_fails(tmp_path, change, message):
    path = tmp_path / "bad.params"
    path.write_text("\n".join(change(HAND.read_text().splitlines())) + "\n")
    with pytest.raises(measure.MeasureError, match=message):
        fit.read_parameters(path)


def test_written_file_reads_back(tmp_path):
    parameters = fit.read_parameters(HAND)
    path = tmp_path / "written.params"
    fit.write_parameters(path, parameters, ["written by a test"])
    assert fit.read_parameters(path) == pytest.approx(parameters)
    with pytest.raises(measure.MeasureError):
        fit.write_parameters(path, {**parameters, "extra": 1.0}, [])


# LOCK POINTS

def test_lock_point_of_the_hand_set():
    fitted = model.Fitted(fit.read_parameters(HAND), 0.7)
    assert fitted.band(19 * 250e6, 25.0) == 1
    assert fitted.lock_voltage(1, 19 * 250e6, 25.0) == pytest.approx(0.364, abs=0.002)
    # 15 uA from the table's slope near zero, at code 16 and 25 C
    assert fitted.pfd_gain(16, 25.0) == pytest.approx(15e-6, rel=0.01)
    # code 20 by the nominal law: 28 / 24, and code 8: 20 / 28
    assert fitted.pfd_gain(20, 25.0) == pytest.approx(15e-6 * 28 / 24, rel=0.01)
    assert fitted.pfd_gain(8, 25.0) == pytest.approx(15e-6 * 20 / 28, rel=0.01)
    assert fitted.lock_voltage(1, 3.0e9, 25.0) is None


def test_trimmed_loops_take_the_trim_from_each_end():
    fitted = model.Fitted(fit.read_parameters(HAND), 0.7)
    chosen = {(19, -40.0): {"band": 1, "trim": 10}, (19, 105.0): {"band": 1, "trim": 20}}
    rows = model.trimmed_loops(fitted, chosen, ratios=(19,))
    pairs = {(row["calibration_temp"], row["temp"]): row for row in rows}
    assert sorted(pairs) == [(-40.0, -40.0), (-40.0, 105.0), (105.0, -40.0), (105.0, 105.0)]
    for (calibration_temp, temp), row in pairs.items():
        assert row["trim"] == chosen[19, calibration_temp]["trim"]
        assert row["bw_mhz"] == pytest.approx(model.loop_point(fitted, 19, 1, row["trim"], temp)["bw_mhz"])
    # more pump current, more bandwidth, at either end
    assert pairs[105.0, -40.0]["bw_mhz"] > pairs[-40.0, -40.0]["bw_mhz"]
    assert pairs[105.0, 105.0]["bw_mhz"] > pairs[-40.0, 105.0]["bw_mhz"]


def test_trimmed_loops_need_both_ends():
    fitted = model.Fitted(fit.read_parameters(HAND), 0.7)
    with pytest.raises(KeyError):
        model.trimmed_loops(fitted, {(19, -40.0): {"band": 1, "trim": 16}}, ratios=(19,))


# HELD ACROSS SUPPLY AND TEMPERATURE

def held_choice():
    return {(19, -40.0, 0.665): {"band": 1, "trim": 12}, (19, -40.0, 0.735): {"band": 1, "trim": 14},
            (19, 105.0, 0.665): {"band": 0, "trim": 20}, (19, 105.0, 0.735): {"band": 1, "trim": 18}}


def test_held_ends_are_the_four_temperature_and_supply_ends():
    assert sorted(model.HELD_ENDS) == [(-40.0, 0.665), (-40.0, 0.735), (105.0, 0.665), (105.0, 0.735)]


def test_held_loops_take_the_trim_end_and_run_at_the_run_end():
    fitted = model.Fitted(fit.read_parameters(CASES / "model_tt.params"), 0.7)
    chosen = held_choice()
    rows = model.held_loops(fitted, chosen, ratios=(19,))
    assert len(rows) == 16
    for row in rows:
        picked = chosen[19, row["trim_temp"], row["trim_vdd"]]
        assert (row["band"], row["trim"]) == (picked["band"], picked["trim"])
        alone = model.loop_point(fitted, 19, picked["band"], picked["trim"], row["temp"], row["vdd"])
        assert row["bw_mhz"] == pytest.approx(alone["bw_mhz"]) and row["vlock"] == pytest.approx(alone["vlock"])
        # the lock voltage is the run end's, not the fit's or the trim end's
        frequency = fit.ring_frequency(fit.coefficients_of(fitted.parameters), row["band"], row["vlock"], row["temp"],
                                       row["vdd"])
        assert frequency == pytest.approx(19 * 250e6, rel=1e-6)
    assert len({round(row["vlock"], 6) for row in rows if row["band"] == 1}) == 4


def test_loop_point_at_another_supply_moves_the_lock_voltage():
    fitted = model.Fitted(fit.read_parameters(CASES / "model_tt.params"), 0.7)
    at_fit = model.loop_point(fitted, 19, 1, 16, 25.0)
    assert model.loop_point(fitted, 19, 1, 16, 25.0, 0.7)["vlock"] == pytest.approx(at_fit["vlock"])
    coefficients = fit.coefficients_of(fitted.parameters)
    for vdd in (0.665, 0.735):
        moved = model.loop_point(fitted, 19, 1, 16, 25.0, vdd)
        assert abs(moved["vlock"] - at_fit["vlock"]) > 2e-3
        assert fit.ring_frequency(coefficients, 1, moved["vlock"], 25.0, vdd) == pytest.approx(19 * 250e6, rel=1e-6)
        step = 1e-4
        kvco = (fit.ring_frequency(coefficients, 1, moved["vlock"] + step, 25.0, vdd)
                - fit.ring_frequency(coefficients, 1, moved["vlock"] - step, 25.0, vdd)) / (2 * step)
        assert moved["kvco"] == pytest.approx(kvco, rel=1e-4)


def test_a_missing_held_run_fails():
    fitted = model.Fitted(fit.read_parameters(CASES / "model_tt.params"), 0.7)
    chosen = held_choice()
    del chosen[19, 105.0, 0.735]
    with pytest.raises(measure.MeasureError, match="105 C, 0.735 V"):
        model.held_loops(fitted, chosen, ratios=(19,))
    with pytest.raises(measure.MeasureError, match="N = 12"):
        model.held_loops(fitted, held_choice(), ratios=(12, 19))


def summary_at(locked, state=7):
    return {"locked": locked, "state": state, "band": 3, "trim": 9, "gain": 60, "flags": 1 if locked else 0x24}


def test_a_supply_end_that_does_not_lock_is_set_aside():
    summaries = {(19, -40.0, 0.665): summary_at(1), (19, 105.0, 0.665): summary_at(1),
                 (19, -40.0, 0.735): summary_at(1), (19, 105.0, 0.735): summary_at(0, 8)}
    chosen, unlocked = model.locked_runs(summaries, 0.665)
    assert sorted(chosen) == [(19, -40.0, 0.665), (19, -40.0, 0.735), (19, 105.0, 0.665)]
    assert list(unlocked) == [(19, 105.0, 0.735)] and "state 8" in unlocked[19, 105.0, 0.735]
    fitted = model.Fitted(fit.read_parameters(CASES / "model_tt.params"), 0.7)
    with pytest.raises(measure.MeasureError, match="105 C, 0.735 V"):
        model.held_loops(fitted, chosen, ratios=(19,))


def test_a_run_at_the_corner_supply_that_does_not_lock_stops_the_bench():
    summaries = {(19, -40.0, 0.735): summary_at(1), (19, 105.0, 0.735): summary_at(0, 8),
                 (19, 105.0, 0.665): summary_at(0, 8)}
    with pytest.raises(measure.MeasureError, match="105 C, 0.735 V.*105 C, 0.665 V"):
        model.locked_runs(summaries, 0.735)
    chosen, unlocked = model.locked_runs({(19, -40.0, 0.735): summary_at(1)}, 0.735)
    assert list(chosen) == [(19, -40.0, 0.735)] and unlocked == {}


def held_row(bandwidth, margin, label):
    return {"ratio": 19, "bw_mhz": bandwidth, "pm_deg": margin, "label": label}


def test_held_worst_in_both_orders():
    rows = [held_row(9.0, 60.0, "a"), held_row(12.6, 57.0, "b"), held_row(7.9, 58.0, "c"), held_row(10.0, 62.0, "d")]
    for order in (rows, rows[::-1]):
        worst = model.held_worst(order)
        # 12.6 lies 0.6 MHz outside, 7.9 only 0.1 MHz
        assert worst["bw_held_mhz"]["label"] == "b"
        assert worst["bw_held_low_mhz"]["label"] == "c"
        assert worst["bw_held_high_mhz"]["label"] == "b"
        assert worst["pm_held_deg"]["label"] == "b"
    inside = [held_row(8.5, 56.0, "low"), held_row(11.0, 55.5, "high")]
    for order in (inside, inside[::-1]):
        worst = model.held_worst(order)
        assert worst["bw_held_mhz"]["label"] == "low"
        assert worst["pm_held_deg"]["label"] == "high"


def test_held_worst_without_rows_or_with_a_bad_value_fails():
    with pytest.raises(measure.MeasureError):
        model.held_worst([])
    with pytest.raises(measure.MeasureError):
        model.held_worst([held_row(9.0, 60.0, "a"), held_row(float("nan"), 60.0, "b")])
    with pytest.raises(measure.MeasureError):
        model.held_worst([held_row(9.0, float("nan"), "a")])


# LOGIC RUNS

HEADER = "# " + " ".join(model.TRACE_COLUMNS)


def trace_text(rows):
    """A harness trace from (phase, rst_n, locked, vctrl_low, vctrl_high) a reference cycle, 4 ns apart."""
    lines = [HEADER]
    for index, (phase, reset, locked, low, high) in enumerate(rows):
        lines.append(f"{4.0 * (index + 1):.3f} {phase} {reset} {locked} 7 25.0 0.7 {low:.6f} {high:.6f}")
    return "\n".join(lines) + "\n"


def write_trace(tmp_path, rows, name="trace.txt"):
    path = tmp_path / name
    path.write_text(trace_text(rows))
    return model.read_trace(path)


def test_cold_start_from_release_to_lock(tmp_path):
    # released at the 3rd cycle (12 ns), locked from the 1003rd (4012 ns)
    rows = [(0, 0, 0, 0.0, 0.0)] * 2 + [(0, 1, 0, 0.3, 0.3)] * 1000 + [(0, 1, 1, 0.35, 0.35)] * 10
    assert model.cold_start_us(write_trace(tmp_path, rows)) == pytest.approx(4.0)


def test_cold_start_without_lock_fails(tmp_path):
    rows = [(0, 0, 0, 0.0, 0.0)] * 2 + [(0, 1, 0, 0.3, 0.3)] * 100
    with pytest.raises(measure.MeasureError):
        model.cold_start_us(write_trace(tmp_path, rows))


def test_ramp_counts_a_known_drop(tmp_path):
    start = [(0, 1, 1, 0.35, 0.35)] * 5
    ramp = [(1, 1, 1, 0.35, 0.36)] * 10 + [(1, 1, 0, 0.35, 0.36)] * 3 + [(1, 1, 1, 0.35, 0.36)] * 10
    drops, margin = model.ramp_figures(write_trace(tmp_path, start + ramp))
    assert drops == 1
    assert margin == pytest.approx(140.0)
    twice = ramp + [(1, 1, 0, 0.35, 0.36)] + [(1, 1, 1, 0.35, 0.36)]
    assert model.ramp_figures(write_trace(tmp_path, start + twice))[0] == 2


def test_ramp_that_starts_unlocked_counts_as_a_drop(tmp_path):
    rows = [(0, 1, 0, 0.35, 0.35)] * 5 + [(1, 1, 0, 0.35, 0.36)] * 10
    assert model.ramp_figures(write_trace(tmp_path, rows))[0] == 1


def test_ramp_margin_takes_the_worse_side_in_both_orders(tmp_path):
    start = [(0, 1, 1, 0.35, 0.35)] * 3
    # the low side 30 mV in, then the high side 20 mV in, then the reverse order
    low_first = [(1, 1, 1, 0.23, 0.30)] * 4 + [(1, 1, 1, 0.40, 0.48)] * 4
    high_first = low_first[::-1]
    for ramp in (low_first, high_first):
        drops, margin = model.ramp_figures(write_trace(tmp_path, start + ramp))
        assert drops == 0
        assert margin == pytest.approx(20.0)
    # outside the window the margin goes negative
    outside = [(1, 1, 1, 0.19, 0.30)] * 4
    assert model.ramp_figures(write_trace(tmp_path, start + outside))[1] == pytest.approx(-10.0)


def test_ramp_margin_ignores_the_cold_start(tmp_path):
    rows = [(0, 1, 0, 0.0, 0.1)] * 5 + [(1, 1, 1, 0.30, 0.40)] * 5 + [(2, 1, 1, 0.0, 0.0)]
    assert model.ramp_figures(write_trace(tmp_path, rows)) == (0, pytest.approx(100.0))


def test_trace_without_ramp_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        model.ramp_figures(write_trace(tmp_path, [(0, 1, 1, 0.35, 0.35)] * 5))


@pytest.mark.parametrize("change", [
    lambda text: text.replace(HEADER + "\n", ""),                                   # no header
    lambda text: text.replace(" 25.0 ", " warm ", 1),                               # not a number
    lambda text: text.replace("\n8.000 1 1 1", "\n8.000 1 1", 1),                   # a column lost
    lambda text: text.replace("\n8.000 1 1 1", "\n8.000 1 1 2", 1),                 # locked not a bit
    lambda text: text.replace("\n8.000", "\n2.000", 1),                             # time runs back
    lambda text: HEADER + "\n",                                                     # no rows
    lambda text: text + "4.000e\n",                                                 # an unparsed line
])
def test_garbled_trace_fails(tmp_path, change):
    text = change(trace_text([(1, 1, 1, 0.3, 0.4)] * 3))
    path = tmp_path / "trace.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        model.read_trace(path)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        model.read_trace(tmp_path / "none.txt")


def test_summary_line_reads():
    text = "noise\nmodel_tb: divide 19 temp -40.0 vdd 0.700 state 7 locked 1 band 1 trim 20 gain 73 flags 01\nend\n"
    found = model.run_summary(text)
    assert (found["ratio"], found["band"], found["trim"], found["gain"], found["locked"]) == (19, 1, 20, 73, 1)
    assert found["temp"] == -40.0


@pytest.mark.parametrize("text", [
    "",
    "model_tb: divide 19 temp -40.0 vdd 0.700 state 7 locked 1 band 1 trim 20 gain 73\n",
    "model_tb: divide 19 temp -40.0 vdd 0.700 state 7 locked 1 band x trim 20 gain 73 flags 01\n",
    "model_tb: divide 19 temp -40.0 vdd 0.700 state 7 locked 1 band 1 trim 20 gain 73 flags 01\n" * 2,
])
def test_bad_summary_fails(text):
    with pytest.raises(measure.MeasureError):
        model.run_summary(text)


def test_ramp_length_covers_both_legs_and_dwells():
    legs = 2 * 145.0 / model.RAMP_RATE + 2 * model.SUPPLY_PERIOD  # us
    assert model.ramp_cycles() * model.TREF * 1e6 == pytest.approx(legs + (model.LOCK_CYCLES + 200) * 0.004)


# PUMP TRIM LAW

def nominal_current(code):
    return 15e-6 * ((12 + code) / 28 if code <= 16 else 28 / (44 - code))


def test_trim_law_of_the_two_segment_pump():
    codes = (8, 24)
    currents = [nominal_current(code) for code in codes]
    assert fit.trim_law(codes, currents, 15e-6) == pytest.approx((1 / 28, 1 / 28), rel=1e-9)
    assert fit.trim_law(codes[::-1], currents[::-1], 15e-6) == pytest.approx((1 / 28, 1 / 28), rel=1e-9)
    # unequal segments each read their own, half the upper step reads half
    unequal = [15e-6 * (1 - 8 / 40), 15e-6 / (1 - 8 / 56)]
    assert fit.trim_law(codes, unequal, 15e-6) == pytest.approx((1 / 40, 1 / 56), rel=1e-9)


@pytest.mark.parametrize("codes, currents", [
    ((8, 24), [nominal_current(24), nominal_current(8)]),   # currents swapped: falls with the code
    ((16, 24), [15e-6, nominal_current(24)]),
    ((20, 24), [nominal_current(20), nominal_current(24)]),  # no code below 16
    ((8,), [nominal_current(8)]),
    ((8, 24), [0.0, nominal_current(24)]),
])
def test_trim_law_needs_a_rising_current_either_side(codes, currents):
    with pytest.raises(measure.MeasureError):
        fit.trim_law(codes, currents, 15e-6)


def test_model_pump_follows_the_two_segment_law():
    fitted = model.Fitted(fit.read_parameters(HAND), 0.7)
    for code in (0, 8, 16, 24, 31):
        assert fitted.pump(code, 25.0) == pytest.approx(nominal_current(code), rel=1e-6)
    assert fitted.pump(31, 25.0) / fitted.pump(0, 25.0) == pytest.approx(28 / 13 * 28 / 12, rel=1e-6)


# RING START

VCO = """.subckt other a b
Rvbn a b {99k*res_scale}
.ends
.subckt vco vdd vss vctrl vbn band3 band2 band1 band0 out
Rdeg vis vss {1.23k*res_scale}
Rvbn vbn vbnf {10k*res_scale}
Cvbn vbnf vss {32p*cap_scale}
.ends
"""


def test_start_tau_reads_the_vco_filter_at_the_scales(tmp_path):
    path = tmp_path / "vco.spice"
    path.write_text(VCO)
    assert fit.start_tau(path, 1.0, 1.0) == pytest.approx(320e-9)
    assert fit.start_tau(path, 1.2, 0.8) == pytest.approx(10e3 * 1.2 * 32e-12 * 0.8)


@pytest.mark.parametrize("text", [VCO.replace("Cvbn vbnf vss {32p*cap_scale}", "Cvbn vbnf vss 32p"),
                                  VCO.replace("Rvbn vbn", "Rfilter vbn"), VCO.split(".subckt vco")[0]])
def test_start_tau_without_the_filter_fails(tmp_path, text):
    path = tmp_path / "vco.spice"
    path.write_text(text)
    with pytest.raises(sim.SimulationError):
        fit.start_tau(path, 1.0, 1.0)


def ring_of(fixed):
    return list(fixed) + [0.0] * (len(fit.RING_NAMES) - len(fixed))


def test_start_share_is_one_less_v_kvco_over_f():
    # period P = 200 - 260 x ps: Kvco/f = -P'/P, so the share at 0.35 V is 1 - 0.35 * 260 / 200
    assert fit.start_share(ring_of([200.0, -260.0]), 0, 25.0, 0.7) == pytest.approx(0.545, rel=1e-6)
    # the same at the 0.2 V level, where x = -0.15
    assert fit.start_share(ring_of([200.0, -260.0]), 0, 25.0, 0.7, level=0.2) == pytest.approx(
        1 - 0.2 * 260 / (200 + 0.15 * 260), rel=1e-6)


@pytest.mark.parametrize("fixed", [[200.0, -600.0], [200.0, 10.0]])
def test_start_share_outside_zero_to_one_fails(fixed):
    with pytest.raises(measure.MeasureError):
        fit.start_share(ring_of(fixed), 0, 25.0, 0.7)


# RING RUN TIMING

def samples_of(band, periods):
    return [fit.Sample(band, level, 25.0, 0.7, 1 / period) for level, period in zip(fit.LEVELS, periods)]


def test_ring_timing_from_band_zero():
    timing = fit.Timing()
    holds, settles, step = timing.of(0, fit.LEVELS)
    assert holds == [fit.FIRST_HOLD] * 5 and step == fit.FIRST_STEP
    base = [260e-12, 235e-12, 205e-12, 180e-12, 170e-12]
    timing.add(samples_of(0, base))
    holds, settles, step = timing.of(0, fit.LEVELS)
    assert step == pytest.approx(170e-12 / fit.STEPS_PER_CYCLE)
    assert settles[0] == fit.SETTLE and settles[1] == pytest.approx(fit.PERIOD_MARGIN * 235e-12)
    # every window after settling holds COUNTED periods of the band
    for hold, settle, period in zip(holds, settles, base):
        assert hold - settle == pytest.approx(fit.COUNTED * fit.PERIOD_MARGIN * period)
    # band 15 with nothing slower measured takes the spread bound, and a measured slower band bounds band 7
    assert timing.of(15, fit.LEVELS)[0][1] > 2 * holds[1]
    timing.add(samples_of(8, [1.5 * period for period in base]))
    assert timing.of(7, fit.LEVELS)[0][2] == pytest.approx(1.5 * holds[2])


def test_noise_loop_is_what_the_estimate_takes():
    import noise
    fitted = model.Fitted(fit.read_parameters(HAND), 0.7)
    row = model.loop_point(fitted, 19, 1, 18, 25.0)
    loop = noise.checked_loop(model.noise_loop(fitted, row, 25.0))
    assert loop["icp_a"] == pytest.approx(fitted.pump(18, 25.0))
    assert loop["n"] == 19 and loop["band"] == 1
    assert loop["vctrl_v"] == pytest.approx(row["vlock"])
    # the estimate's own bandwidth of the same loop agrees with the bench's
    assert noise.bandwidth_hz(loop) / 1e6 == pytest.approx(row["bw_mhz"], rel=0.02)
