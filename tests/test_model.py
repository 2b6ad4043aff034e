import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import fit  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
HAND = ROOT / "tests" / "cases" / "model_hand_tt.params"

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
    assert model.bandwidth_hz(GAIN, R, C1, NO_C2, N, delay=0) == pytest.approx(expected, rel=1e-3)


def test_margin_of_second_order_loop_without_delay():
    _, _, k = second_order()
    tau = R * C1
    omega = math.sqrt((k * k * tau * tau + math.sqrt(k ** 4 * tau ** 4 + 4 * k * k)) / 2)
    expected = math.degrees(math.atan(omega * tau))
    assert model.phase_margin_deg(GAIN, R, C1, NO_C2, N, delay=0) == pytest.approx(expected, abs=0.01)


def test_delay_takes_its_phase_at_crossover():
    _, _, k = second_order()
    tau = R * C1
    omega = math.sqrt((k * k * tau * tau + math.sqrt(k ** 4 * tau ** 4 + 4 * k * k)) / 2)
    delay = 2e-9
    expected = math.degrees(math.atan(omega * tau) - omega * delay)
    assert model.phase_margin_deg(GAIN, R, C1, NO_C2, N, delay=delay) == pytest.approx(expected, abs=0.01)


def test_third_order_loop_of_the_plan():
    # the plan's loop: Kvco/f 1.25 /V at 4.75 GHz gives about 6.3 MHz crossover, 9.8 MHz and 62 degrees
    gain = 15e-6 * 1.25 * 4.75e9
    bandwidth = model.bandwidth_hz(gain, R, C1, 0.44e-12, N)
    margin = model.phase_margin_deg(gain, R, C1, 0.44e-12, N)
    assert bandwidth / 1e6 == pytest.approx(9.8, abs=0.5)
    assert margin == pytest.approx(62, abs=2)
    # C2 and the delay each take phase
    assert model.phase_margin_deg(gain, R, C1, 0.44e-12, N, delay=0) > margin
    assert model.phase_margin_deg(gain, R, C1, NO_C2, N) > margin


def test_bandwidth_grows_with_gain():
    low = model.bandwidth_hz(GAIN, R, C1, 0.44e-12, N)
    high = model.bandwidth_hz(2 * GAIN, R, C1, 0.44e-12, N)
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
        model.crossover(lambda s: 0.5 + 0 * s)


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
    assert fitted.pfd_gain(20, 25.0) == pytest.approx(15e-6 * 1.12, rel=0.01)
    assert fitted.lock_voltage(1, 3.0e9, 25.0) is None


def test_calibration_centres_the_gain():
    fitted = model.Fitted(fit.read_parameters(HAND), 0.7)
    code, difference, target, tap = model.calibrate(fitted, 1, 19, 25.0)
    assert tap == pytest.approx(0.35)
    assert abs(difference - target) <= 0.03 * target
    # a weaker pump needs a higher code
    weaker = model.Fitted({**fit.read_parameters(HAND), "pump_current_ua": 12.0}, 0.7)
    assert model.calibrate(weaker, 1, 19, 25.0)[0] > code
