import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import cal  # noqa: E402
import measure  # noqa: E402

LPF = """.subckt lpf vctrl vint vss
R1 vctrl vint {8.6k*res_scale}
C1 vint vss {11p*cap_scale}
.ends
"""


def test_filter_resistor_from_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\nR1 a b {5k*res_scale}\n.ends\n" + LPF)
    assert cal.filter_resistor(netlist, 1.2) == pytest.approx(10.32e3, rel=1e-9)
    assert cal.filter_resistor(netlist, 0.8) == pytest.approx(6.88e3, rel=1e-9)


def test_filter_resistor_fails_on_a_missing_or_garbled_card(tmp_path):
    netlist = tmp_path / "cells.spice"
    for text in (LPF.replace("R1 vctrl vint {8.6k*res_scale}\n", ""), LPF.replace("{8.6k*res_scale}", "{8.6k}"),
                 LPF.replace("lpf", "filter")):
        netlist.write_text(text)
        with pytest.raises(cal.sim.SimulationError):
            cal.filter_resistor(netlist, 1.0)


def test_window_mean_of_a_step():
    t = np.array([0.0, 1e-9, 1e-9 + 1e-15, 3e-9])
    v = np.array([0.35, 0.35, 0.48, 0.48])
    assert cal.window_mean(t, v, 0.0, 1e-9) == pytest.approx(0.35)
    assert cal.window_mean(t, v, 2e-9, 3e-9) == pytest.approx(0.48)
    assert cal.window_mean(t, v, 0.0, 2e-9) == pytest.approx(0.415, abs=1e-6)


def test_window_mean_fails_outside_the_waveform():
    t, v = np.array([0.0, 1e-9]), np.array([0.1, 0.1])
    with pytest.raises(measure.MeasureError):
        cal.window_mean(t, v, 0.0, 2e-9)
    with pytest.raises(measure.MeasureError):
        cal.window_mean(t, np.array([0.1, np.nan]), 0.0, 1e-9)


def test_step_error_against_icp_times_r():
    # 15 uA into 8.6 kOhm is 129 mV
    assert cal.step_error_pct(0.35, 0.479, 15e-6, 8.6e3) == pytest.approx(0.0, abs=1e-9)
    assert cal.step_error_pct(0.35, 0.35 + 0.129 * 1.116, 15e-6, 8.6e3) == pytest.approx(11.6, rel=1e-6)
    assert cal.step_error_pct(0.35, 0.35 + 0.129 * 0.5, 15e-6, 8.6e3) == pytest.approx(50.0, rel=1e-6)
    # a step the wrong way is a large error, never a small one
    assert cal.step_error_pct(0.479, 0.35, 15e-6, 8.6e3) == pytest.approx(200.0, rel=1e-6)


def test_step_error_rejects_no_current_or_a_garbled_level():
    for args in ((0.35, 0.48, 0.0, 8.6e3), (0.35, 0.48, 15e-6, -1.0), (0.35, float("nan"), 15e-6, 8.6e3)):
        with pytest.raises(measure.MeasureError):
            cal.step_error_pct(*args)


TRIM_HEAD = """module pll_trim #(
  parameter int         WINDOW       = 128,  // reference cycles per count
  parameter int         TAP_SETTLE   = 24,
  parameter int         FORCE_SETTLE = 6,    // R*C2 and the synchroniser latency
  parameter int         TARGET_Q4    = 288,
  parameter logic [2:0] CHORD_TAP    = 3'd1, // vint during the two counts
  parameter int         CHORD_CODE   = 8     // pump trim during the force_up count, at most 16
) (
"""


def trim_file(tmp_path, text):
    path = tmp_path / "pll_trim.sv"
    path.write_text(text)
    return path


def test_schedule_from_the_trim_parameters(tmp_path):
    # 24 cycles to open, 6 to settle, 128 pump off, 6 with force_up, 128 with force_up
    plan = cal.schedule(trim_file(tmp_path, TRIM_HEAD))
    assert plan == cal.Schedule(24, (30, 158), 158, (164, 292), 8)

    # unequal settle counts in both orders, so a swap shows
    text = TRIM_HEAD.replace("= 24,", "= 40,").replace("= 6, ", "= 11,")
    assert cal.schedule(trim_file(tmp_path, text)) == cal.Schedule(40, (51, 179), 179, (190, 318), 8)
    text = TRIM_HEAD.replace("= 24,", "= 11,").replace("= 6, ", "= 40,")
    assert cal.schedule(trim_file(tmp_path, text)) == cal.Schedule(11, (51, 179), 179, (219, 347), 8)


def test_schedule_of_the_logic_itself():
    values = cal.trim_parameters()
    plan = cal.schedule()
    assert plan.open == values["TAP_SETTLE"]
    assert plan.off_window[0] - plan.open == plan.on_window[0] - plan.force == values["FORCE_SETTLE"]
    assert plan.code == values["CHORD_CODE"]


@pytest.mark.parametrize("change", [
    ("  parameter int         TAP_SETTLE   = 24,\n", ""),
    ("FORCE_SETTLE = 6,", "FORCE_SETTLE = six,"),
    ("WINDOW       = 128,", "WINDOW       = 12.8,"),
    ("CHORD_CODE   = 8 ", "CHORD_CODE   = 8 + 1 "),
    ("TAP_SETTLE   = 24,", "TAP_SETTLE   = 24,\n  parameter int TAP_SETTLE = 30,"),
    ("CHORD_TAP    = 3'd1", "CHORD_TAP    = 3'd2"),
    ("FORCE_SETTLE = 6,", "FORCE_SETTLE = 0,"),
    ("TAP_SETTLE   = 24,", "TAP_SETTLE   = 300,"),
    ("CHORD_CODE   = 8 ", "CHORD_CODE   = 17 "),
])
def test_schedule_fails_on_a_missing_or_garbled_parameter(tmp_path, change):
    text = TRIM_HEAD.replace(*change)
    assert text != TRIM_HEAD
    with pytest.raises(cal.sim.SimulationError):
        cal.schedule(trim_file(tmp_path, text))


def test_windows_follow_the_schedule():
    plan = cal.Schedule(24, (30, 158), 158, (164, 292), 8)
    off, on = cal.windows(plan)
    assert off[1] - off[0] == pytest.approx(128 * 4e-9)
    assert on[1] - on[0] == pytest.approx(128 * 4e-9)
    assert off[0] - cal.edge_time(0) == pytest.approx(30 * 4e-9)
    assert on[0] - off[1] == pytest.approx(6 * 4e-9)
    assert cal.edge_time(plan.force) == pytest.approx(off[1])
    assert cal.edge_time(plan.open) < off[0] < off[1] < on[0] < on[1]


def test_step_sources_move_after_their_edge():
    rising = cal.step_source("force_up", 158, True)
    falling = cal.step_source("vctrl_en", 24, False)
    time = cal.edge_time(158) + cal.DELAY
    assert rising == (f"Vforce_up force_up 0 PWL(0 0 {time:.6e} 0 {time + cal.EDGE:.6e} {{vdd}})")
    assert falling.startswith("Vvctrl_en vctrl_en 0 PWL(0 {vdd} ")
    assert falling.endswith(" 0)")


def test_step_error_over_the_count_windows():
    # vctrl 275 mV with the pump off, then 275 mV + Icp R over the force_up window
    off, on = cal.windows(cal.Schedule(24, (30, 158), 158, (164, 292), 8))
    t = np.concatenate([np.linspace(0, off[1], 400), np.linspace(on[0], on[1] + 1e-9, 400)])
    v = np.where(t < off[1] + 1e-12, 0.275, 0.275 + 10.5e-6 * 8.6e3)
    before, after = cal.window_mean(t, v, *off), cal.window_mean(t, v, *on)
    assert cal.step_error_pct(before, after, 10.5e-6, 8.6e3) == pytest.approx(0.0, abs=1e-6)
    assert cal.step_error_pct(after, before, 10.5e-6, 8.6e3) == pytest.approx(200.0, rel=1e-6)
