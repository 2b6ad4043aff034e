import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import loop  # noqa: E402
import measure  # noqa: E402

VDD = 0.7
TREF = 4e-9


def clock(edges, stop, width, slope=10e-12):
    """A piecewise-linear clock with a rising edge at each time in EDGES, high for WIDTH."""
    t, v = [0.0], [0.0]
    for edge in edges:
        for time, level in ((edge - slope / 2, 0.0), (edge + slope / 2, VDD), (edge + width - slope / 2, VDD),
                            (edge + width + slope / 2, 0.0)):
            if t[-1] < time < stop:
                t.append(time)
                v.append(level)
    t.append(stop)
    v.append(v[-1])
    return np.array(t), np.array(v)


def on_grid(grid, pair):
    return np.interp(grid, *pair)


def settle_table(fb_errors, ripple=0.0, stop=None):
    cycles = len(fb_errors)
    stop = stop or (cycles + 0.5) * TREF
    ref_edges = 1e-9 + np.arange(cycles) * TREF
    ref = clock(ref_edges, stop, TREF / 2)
    fb = clock(ref_edges + np.asarray(fb_errors), stop, TREF / 2)
    grid = np.union1d(np.union1d(ref[0], fb[0]), np.linspace(0, stop, 64 * cycles))
    vctrl = 0.35 + ripple * np.sin(2 * math.pi * grid / TREF)
    return {"time": grid, "v(ref)": on_grid(grid, ref), "v(fb)": on_grid(grid, fb), "v(vctrl)": vctrl,
            "v(vint)": np.full_like(grid, 0.35), "i(vdd)": np.full_like(grid, -1e-3)}


LINE = (3.245e9, 4.3e9, 0.0, 0.0)


def test_settle_locked_with_its_error_and_spur():
    found = loop.judge_settle(settle_table(np.full(120, 5e-12), ripple=1e-3), VDD, LINE)
    assert found["locked"] == 1
    assert found["phase_error_ps"] == pytest.approx(5, abs=0.1)
    assert found["spur_dbc"] == pytest.approx(20 * math.log10(4.3e9 * 1e-3 / 250e6 / 2), abs=0.1)


def test_settle_error_sign_follows_fb():
    found = loop.judge_settle(settle_table(np.full(120, -5e-12)), VDD, LINE)
    assert found["phase_error_ps"] == pytest.approx(-5, abs=0.1)


def test_settle_sees_a_drift_and_a_static_error_over_the_limit():
    drifting = np.linspace(0, 200e-12, 120)
    assert loop.judge_settle(settle_table(drifting), VDD, LINE)["locked"] == 0
    assert loop.judge_settle(settle_table(np.full(120, 80e-12)), VDD, LINE)["locked"] == 0


def test_settle_lock_time_is_where_the_error_stops_moving():
    errors = np.concatenate((np.linspace(500e-12, 0, 40), np.zeros(80)))
    found = loop.judge_settle(settle_table(errors), VDD, LINE)
    # the error is within 10 ps of its final value from cycle 40 on, within one cycle
    assert found["lock_time_us"] == pytest.approx(39 * TREF * 1e6, abs=TREF * 1e6)


def test_settle_missing_input_fails():
    table = settle_table(np.full(120, 5e-12))
    del table["v(fb)"]
    with pytest.raises(KeyError):
        loop.judge_settle(table, VDD, LINE)


def cycles_table(per_fb=19, late=40e-12, vint_sign=1.0):
    osc_period = TREF / 19
    first = 12e-9
    ref_edges = [first - late + k * TREF for k in range(5)] + [first + late + k * TREF for k in range(5, 11)]
    stop = ref_edges[-1] + TREF / 2
    fb_edges = first + np.arange(11) * per_fb * osc_period
    osc_edges = np.arange(0.2e-9, stop, osc_period)
    ref, fb, osc = clock(ref_edges, stop, TREF / 2), clock(fb_edges, stop, TREF / 2), clock(osc_edges, stop, osc_period / 2)
    grid = np.union1d(np.union1d(ref[0], fb[0]), np.union1d(osc[0], np.linspace(0, stop, 4000)))
    middle = ref_edges[5]
    vint = 0.35 + vint_sign * 1e-3 * np.where(grid < middle, (grid - first) / (middle - first), 1 - (grid - middle) / (middle - first))
    return {"time": grid, "v(ref)": on_grid(grid, ref), "v(xcore.fb)": on_grid(grid, fb), "v(xcore.osc)": on_grid(grid, osc),
            "v(vint)": vint, "i(vdd)": np.full_like(grid, -2e-3)}


def test_cycles_right_count_and_sign_and_power():
    found = loop.judge_cycles(cycles_table(), VDD)
    assert found["count_ok"] == 1 and found["sign_ok"] == 1
    assert found["late_ps"] == pytest.approx(40, abs=0.5)
    assert found["early_ps"] == pytest.approx(-40, abs=0.5)
    assert found["power_mw"] == pytest.approx(1.4, rel=1e-3)


def test_cycles_wrong_count_and_wrong_sign():
    assert loop.judge_cycles(cycles_table(per_fb=18), VDD)["count_ok"] == 0
    assert loop.judge_cycles(cycles_table(vint_sign=-1.0), VDD)["sign_ok"] == 0


def test_cycles_too_short_fails():
    table = cycles_table()
    keep = table["time"] < 20e-9
    with pytest.raises(measure.MeasureError):
        loop.judge_cycles({key: value[keep] for key, value in table.items()}, VDD)


def test_band_bits_and_levels():
    assert loop.bits(8, 4) == [1, 0, 0, 0]
    chosen = loop.levels(5)
    assert [chosen[f"band{bit}"] for bit in (3, 2, 1, 0)] == [0, 1, 0, 1]
    assert [chosen["p2"], chosen["p1"], chosen["p0"], chosen["s1"], chosen["s0"]] == [1, 0, 0, 1, 1]
    assert 4 * loop.P + loop.S == loop.N


def test_inner_nodes_of_a_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\nR1 a mid 1k\n.ends\n"
                       ".subckt bias vdd vss vbn\nN1 vbn vbn vss vss nmos_lvt nfin=2 l=42n\n"
                       "N2 core vbn tail vss nmos_lvt nfin=2 l=42n\nR1 tail vss {10k*res_scale}\nC1 core vss {wire_cap}\n.ends\n")
    assert loop.inner_nodes(netlist, "bias") == ["core", "tail"]
    with pytest.raises(loop.sim.SimulationError):
        loop.inner_nodes(netlist, "vco")
