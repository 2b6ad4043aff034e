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
