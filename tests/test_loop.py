import math
import re
import shutil
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import decks  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import sim  # noqa: E402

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


CAPACITORS = (11e-12, 0.44e-12)
STEP_CHARGE = 11e-12 * 1e-3 + 0.44e-12 * 2e-3  # a 1 mV step on vint and 2 mV on vctrl
PLANNED = [40e-12] * 5 + [-40e-12] * 5


def cycles_table(per_fb=19, errors=PLANNED, steps=None):
    """Ten cycles with fb minus ref given by ERRORS, and in each cycle a step of the filter (1 mV on vint, 2 mV on
    vctrl) times STEPS, by default the sign of the error, from the earlier of the two edges."""
    steps = np.sign(errors) if steps is None else np.asarray(steps, float)
    osc_period = TREF / 19
    first = 12e-9
    ref_edges = [first + k * TREF - error for k, error in enumerate(errors)] + [first + 10 * TREF + 40e-12]
    stop = ref_edges[-1] + TREF / 2
    fb_edges = first + np.arange(11) * per_fb * osc_period
    osc_edges = np.arange(0.2e-9, stop, osc_period)
    ref, fb, osc = clock(ref_edges, stop, TREF / 2), clock(fb_edges, stop, TREF / 2), clock(osc_edges, stop, osc_period / 2)
    grid = np.union1d(np.union1d(ref[0], fb[0]), np.union1d(osc[0], np.linspace(0, stop, 4000)))
    ramp = sum(step * np.clip((grid - min(r, f)) / 100e-12, 0, 1) for step, r, f in zip(steps, ref_edges, fb_edges))
    return {"time": grid, "v(ref)": on_grid(grid, ref), "v(xcore.fb)": on_grid(grid, fb), "v(xcore.osc)": on_grid(grid, osc),
            "v(vint)": 0.35 + 1e-3 * ramp, "v(vctrl)": 0.36 + 2e-3 * ramp, "i(vdd)": np.full_like(grid, -2e-3),
            **{probe: np.full_like(grid, share * 2e-3) for probe, share in zip(decks.meter_probes(), METER_SHARES)}}


# each block's share of the 2 mA, unequal so that a swapped meter shows
METER_SHARES = (0.05, 0.02, 0.03, 0.04, 0.01, 0.6, 0.2, 0.03, 0.02)


def test_cycles_right_count_and_sign_and_power():
    found = loop.judge_cycles(cycles_table(), VDD, CAPACITORS, metered=True)
    assert found["count_ok"] == 1 and found["sign_ok"] == 1 and found["judged"] == 10
    assert found["late"] == 5 and found["early"] == 5
    assert found["errors_ps"] == pytest.approx([40] * 5 + [-40] * 5, abs=0.5)
    assert found["charges_fc"] == pytest.approx([STEP_CHARGE * 1e15] * 5 + [-STEP_CHARGE * 1e15] * 5, rel=1e-3)
    assert found["power_mw"] == pytest.approx(1.4, rel=1e-3)
    expected = {block: 1.4 * share for block, share in zip(decks.METERED_BLOCKS, METER_SHARES)}
    assert found["block_power_mw"] == pytest.approx(expected, rel=1e-3)
    assert loop.judge_cycles(cycles_table(), VDD, CAPACITORS)["block_power_mw"] == {}


def test_cycles_meters_must_add_up_to_the_core():
    table = cycles_table()
    table["i(v.xcore.vmeter_vco)"] = table["i(v.xcore.vmeter_vco)"] * 0.9
    with pytest.raises(measure.MeasureError, match="blocks draw"):
        loop.judge_cycles(table, VDD, CAPACITORS, metered=True)


def test_cycles_missing_meter_fails():
    table = cycles_table()
    del table["i(v.xcore.vmeter_obuf)"]
    with pytest.raises(measure.MeasureError, match="vmeter_obuf"):
        loop.judge_cycles(table, VDD, CAPACITORS, metered=True)


def test_metered_core_meters_every_supplied_block_once():
    text = decks.metered_core(sim.CORE.read_text())
    for block in decks.METERED_BLOCKS:
        assert f"vmeter_{block} vdd vdd_{block} 0" in text
        assert re.search(rf"(?m)^x{block} vdd_{block} vss .* {block}$", text)
    assert "xlpf vctrl vint vss lpf" in text
    assert not re.search(r"(?m)^x\w+ vdd ", text)


def test_metered_state_moves_the_supply_to_every_block():
    card = decks.metered_state(".ic v(xcore.vbn)=0.3 v(vdd)={vdd} v(vctrl)=0.33")
    assert card.startswith(".ic v(xcore.vbn)=0.3 v(xcore.vdd_bias)={vdd}") and card.endswith(" v(vctrl)=0.33")
    assert card.count("={vdd}") == len(decks.METERED_BLOCKS) and "v(vdd)" not in card
    with pytest.raises(ValueError):
        decks.metered_state(".ic v(xcore.vbn)=0.3")


def test_metered_core_refuses_a_core_without_a_block():
    text = "\n".join(line for line in sim.CORE.read_text().splitlines() if not line.startswith("xobuf"))
    with pytest.raises(ValueError, match="not bias"):
        decks.metered_core(text)


def test_cycles_wrong_count():
    assert loop.judge_cycles(cycles_table(per_fb=18), VDD, CAPACITORS)["count_ok"] == 0


def test_cycles_one_wrong_sign_fails():
    steps = np.sign(PLANNED)
    steps[7] = 1.0
    found = loop.judge_cycles(cycles_table(steps=steps), VDD, CAPACITORS)
    assert found["charges_fc"][7] == pytest.approx(STEP_CHARGE * 1e15, rel=1e-3)
    assert found["sign_ok"] == 0


def test_cycles_swapped_signs_fail():
    assert loop.judge_cycles(cycles_table(steps=-np.sign(PLANNED)), VDD, CAPACITORS)["sign_ok"] == 0


def test_cycles_small_errors_are_not_judged_and_five_are_needed():
    # the 15 ps cycles carry a charge of the wrong sign, which counts only if they are judged
    wrong = [1.0] * 10
    five = loop.judge_cycles(cycles_table(errors=[40e-12] * 4 + [25e-12] + [-15e-12] * 5, steps=wrong), VDD, CAPACITORS)
    assert five["judged"] == 5 and five["sign_ok"] == 1
    assert five["late"] == 5 and five["early"] == 0
    four = loop.judge_cycles(cycles_table(errors=[40e-12] * 4 + [15e-12] + [-15e-12] * 5, steps=wrong), VDD, CAPACITORS)
    assert four["judged"] == 4 and four["sign_ok"] == 0


def test_cycles_missing_filter_node_fails():
    for name in ("v(vctrl)", "v(vint)"):
        table = cycles_table()
        del table[name]
        with pytest.raises(measure.MeasureError):
            loop.judge_cycles(table, VDD, CAPACITORS)


def test_cycles_too_short_fails():
    table = cycles_table()
    keep = table["time"] < 20e-9
    with pytest.raises(measure.MeasureError):
        loop.judge_cycles({key: value[keep] for key, value in table.items()}, VDD, CAPACITORS)


LPF = """.subckt lpf vctrl vint vss
R1 vctrl vint {8.6k*res_scale}
C1 vint vss {11p*cap_scale}
C2 vctrl vss {0.44p*cap_scale}
C3 vctrl vss {wire_cap}
.ends
"""


def test_filter_capacitors_from_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\nC1 a b {5p*cap_scale}\n.ends\n" + LPF)
    assert loop.filter_capacitors(netlist, 1.1) == pytest.approx((12.1e-12, 0.484e-12), rel=1e-9)
    netlist.write_text(LPF.replace("C2 vctrl vss {0.44p*cap_scale}\n", ""))
    with pytest.raises(loop.sim.SimulationError):
        loop.filter_capacitors(netlist, 1.0)
    netlist.write_text(LPF.replace("lpf", "filter"))
    with pytest.raises(loop.sim.SimulationError):
        loop.filter_capacitors(netlist, 1.0)


# LOCK TEST DURING THE SETTLING RUN

def edges(errors):
    ref = 1e-9 + np.arange(len(errors)) * TREF
    return ref, ref + np.asarray(errors)


def test_first_hold_waits_for_the_spread():
    # errors move 25 ps until edge 30, so the first 64 edges that hold run from 30 to 93
    ref, fb = edges([30e-12] * 30 + [5e-12] * 90)
    assert loop.first_hold(ref, fb) == 93
    # the lock test takes the period from one edge before its 64
    assert loop.first_hold(*edges([5e-12] * 100)) == 64


def test_first_hold_needs_the_fb_edge_of_its_last_reference_edge():
    ref, fb = edges([30e-12] * 36 + [5e-12] * 64)
    assert loop.first_hold(ref, fb) == 99
    assert loop.first_hold(ref, fb[:-1]) is None


def test_first_hold_never_holds():
    assert loop.first_hold(*edges([70e-12] * 120)) is None
    assert loop.first_hold(*edges(np.linspace(0, 200e-12, 120))) is None


def test_first_hold_garbled_edges_fail():
    ref, fb = edges([5e-12] * 100)
    for bad in (np.where(np.arange(100) == 50, np.nan, ref), ref[::-1], ref.reshape(10, 10)):
        with pytest.raises(measure.MeasureError):
            loop.first_hold(bad, fb)
    with pytest.raises(measure.MeasureError):
        loop.first_hold(ref, np.concatenate((fb[:50], fb[:50])))


def test_settle_counts_its_reference_cycles():
    assert loop.judge_settle(settle_table(np.full(120, 5e-12)), VDD, LINE)["cycles"] == 120


# BAND SEARCH

BANDS = {code: 5.0e9 * 0.94 ** code for code in range(16)}


def fake_probe(frequencies, probed):
    def probe(code):
        probed.append(code)
        return frequencies[code], 2.0
    return probe


def test_band_search_matches_the_full_scan():
    for code in range(15):
        upper, lower = BANDS[code], BANDS[code + 1]
        for target, expected in ((upper - 0.3 * (upper - lower), code), (upper - 0.7 * (upper - lower), code + 1)):
            probed = []
            band, found, seconds = loop.search_band(fake_probe(BANDS, probed), target)
            assert band == expected == min(BANDS, key=lambda c: abs(BANDS[c] - target))
            assert len(probed) == len(set(probed)) <= 6
            assert found == {c: BANDS[c] for c in probed} and seconds == 2.0 * len(probed)
    assert loop.search_band(fake_probe(BANDS, []), 6e9)[0] == 0
    assert loop.search_band(fake_probe(BANDS, []), 1e9)[0] == 15


def test_band_search_fails_out_of_order():
    rising = {code: 2.0e9 * 1.06 ** code for code in range(16)}
    with pytest.raises(measure.MeasureError):
        loop.search_band(fake_probe(rising, []), 3.5e9)
    swapped = BANDS | {11: BANDS[5]}
    with pytest.raises(measure.MeasureError):
        loop.search_band(fake_probe(swapped, []), BANDS[9])


def test_choose_band_runs_the_oscillator_at_the_tap(monkeypatch):
    calls = []

    def oscillator(point, band, vctrl, name):
        calls.append((band, vctrl, name))
        return BANDS[band], 3.0

    monkeypatch.setattr(decks, "oscillator", oscillator)
    band, seconds = decks.choose_band(None, BANDS[9] * 0.99)
    assert band == 9 and seconds == 3.0 * len(calls)
    assert all(vctrl == decks.PRESET_TAP and name == f"band{code}" for code, vctrl, name in calls)


def test_tied_pins_of_a_code():
    assert loop.tied(16, 5) == "vdd 0 0 0 0"
    assert loop.tied(1, 5) == "0 0 0 0 vdd"
    assert loop.tied(5, 3) == "vdd 0 vdd"


def test_band_bits_and_levels():
    assert loop.bits(8, 4) == [1, 0, 0, 0]
    chosen = loop.levels(5)
    assert [chosen[f"band{bit}"] for bit in (3, 2, 1, 0)] == [0, 1, 0, 1]
    assert [chosen[f"trim{bit}"] for bit in (4, 3, 2, 1, 0)] == [1, 0, 0, 0, 0]
    assert [chosen["cp_en"], chosen["force_up"], chosen["preset_en"], chosen["vctrl_en"]] == [1, 0, 0, 0]
    assert [chosen["sel2"], chosen["sel1"], chosen["sel0"]] == [0, 1, 0]
    assert [chosen["p2"], chosen["p1"], chosen["p0"], chosen["s1"], chosen["s0"]] == [1, 0, 0, 1, 1]
    assert 4 * loop.P + loop.S == loop.N


def test_release_enables_the_pump_and_opens_both_preset_switches_at_warmup():
    chosen = loop.levels(3, loop.release())
    for name, before, after in (("cp_en", "0", "{vdd}"), ("preset_en", "{vdd}", "0"), ("vctrl_en", "{vdd}", "0")):
        words = chosen[name].removeprefix("pwl(").removesuffix(")").split()
        assert words[1] == before and words[-1] == after
        assert float(words[-2]) == pytest.approx(loop.WARMUP + 10e-12)


def test_inner_nodes_of_a_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\nR1 a mid 1k\n.ends\n"
                       ".subckt bias vdd vss vbn\nN1 vbn vbn vss vss nmos_lvt nfin=2 l=42n\n"
                       "N2 core vbn tail vss nmos_lvt nfin=2 l=42n\nR1 tail vss {10k*res_scale}\nC1 core vss {wire_cap}\n.ends\n")
    assert loop.inner_nodes(netlist, "bias") == ["core", "tail"]
    with pytest.raises(loop.sim.SimulationError):
        loop.inner_nodes(netlist, "vco")


# SEEDED SETTLING RUN

@pytest.mark.parametrize("error", [30e-12, -30e-12])
def test_starting_phase_puts_the_first_fb_edge_at_the_error(error):
    delay, coefficients = 55e-12, (4.6e9, 4e9, 0.0, 0.0)
    phase = loop.starting_phase(error, delay, coefficients)
    enable = loop.SETTLE_START - 0.5e-9
    # the fitted divider's edge: phase minus delay*c0/n crossing an integer, at N times the reference
    offset = phase - delay * coefficients[0] / loop.N
    edge = enable + (math.ceil(offset) - offset) * TREF
    assert edge == pytest.approx(loop.SETTLE_START + loop.DRIVER_DELAY + error, abs=1e-15)


def test_seeded_run_gives_its_error_and_spur():
    found = loop.judge_seeded(settle_table(np.full(48, -7e-12), ripple=2e-3), VDD, LINE)
    assert found["phase_error_ps"] == pytest.approx(-7, abs=0.1)
    assert found["spur_dbc"] == pytest.approx(20 * math.log10(4.3e9 * 2e-3 / 250e6 / 2), abs=0.1)


def test_seeded_run_missing_input_fails():
    table = settle_table(np.full(48, 5e-12))
    del table["v(fb)"]
    with pytest.raises(measure.MeasureError):
        loop.judge_seeded(table, VDD, LINE)


def test_seeded_run_without_fb_edges_at_the_end_fails():
    table = settle_table(np.full(48, 5e-12))
    table["v(fb)"] = np.where(table["time"] < 20 * TREF, table["v(fb)"], 0.0)
    with pytest.raises(measure.MeasureError):
        loop.judge_seeded(table, VDD, LINE)


# START-STATE CLAMPS

def rc_point(folder):
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* no cells\n")
    return loop.sim.Corner("tt", "tt", 25.0, VDD, folder, header, netlist, None, {})


# b starts at 0.2 V and charges towards 1 V (10 kOhm, 2 pF in all); a step through 1 pF kicks it by 0.3 V at once
KICKED_RC = """
V1 a 0 1
R1 a b 10k
C1 b 0 1p
Ckick b k 1p
Vkick k 0 pwl(0 0 10p 0.6)
.ic v(b)=0.2
.tran 1p 21n 0 10p uic
"""


def test_clamps_hold_a_kicked_node_and_let_go(tmp_path):
    point = rc_point(tmp_path)
    table, _ = loop.sim.simulate(point, "free", KICKED_RC, ["v(b)"])
    assert np.interp(1e-9, table["time"], table["v(b)"]) > 0.45
    table, _ = loop.sim.simulate(point, "held", KICKED_RC + loop.clamps([("b", "0.2")]), ["v(b)"])
    # 80 uA through R1 leaves 8 mV across the clamp
    held = np.interp(loop.HOLD, table["time"], table["v(b)"])
    assert held == pytest.approx(0.208, abs=4e-3)
    expected = 1 - (1 - held) * math.exp(-(21e-9 - loop.HOLD) / 20e-9)
    assert table["v(b)"][-1] == pytest.approx(expected, abs=5e-3)


def test_clamps_name_each_node_and_release_before_the_warmup():
    lines = loop.clamps([("xcore.xbias.vp", "0.378439"), ("vctrl", "0.35")]).splitlines()
    assert lines == ["bhold0 xcore.xbias.vp 0 i='time < 1e-09 ? (v(xcore.xbias.vp) - 0.378439) * 0.01 : 0'",
                     "bhold1 vctrl 0 i='time < 1e-09 ? (v(vctrl) - 0.35) * 0.01 : 0'"]
    assert loop.HOLD < loop.WARMUP


def test_clamps_reject_a_value_that_is_not_a_number():
    with pytest.raises(loop.sim.SimulationError):
        loop.clamps([("vdd", "{vdd}")])

# OPERATING POINT OF THE BIAS

BIAS = (".subckt bias vdd vss ref iref\nNk19 vx2 phx sc vss nmos_rvt nfin=2 l=21n\n"
        "Nk20 sc phg vss vss nmos_rvt nfin=2 l=21n\nCs sc vss {110f*cap_scale}\nRv vx2 vss {45k*res_scale}\n.ends\n")


def test_bias_at_dc_puts_the_switched_resistor_on_the_served_node(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(LPF + BIAS)
    cell = loop.bias_at_dc(netlist)
    assert cell.startswith(".subckt bias_dc vdd vss ref iref")
    card = next(line for line in cell.splitlines() if line.startswith("Rswitched"))
    node, ground, value = card.split()[1:]
    assert (node, ground) == ("vx2", "vss")
    assert float(value.strip("{}").split("/")[0]) == pytest.approx(1 / (110e-15 * 250e6), rel=1e-5)
    assert "Cs sc" not in cell


def test_bias_at_dc_fails_without_one_switched_capacitor(tmp_path):
    netlist = tmp_path / "cells.spice"
    for text in (BIAS.replace("Cs sc vss {110f*cap_scale}\n", ""), BIAS.replace("{110f*cap_scale}", "{110f}"),
                 BIAS.replace("Nk19 vx2 phx sc", "Nk19 vx2 phx other"), LPF):
        netlist.write_text(text)
        with pytest.raises(loop.sim.SimulationError):
            loop.bias_at_dc(netlist)

# STEP OF N AND THE MODEL RUN

def test_first_hold_after_the_step_judges_only_later_edges():
    ref, fb = edges([5e-12] * 100 + [400e-12] * 4 + [5e-12] * 100)
    assert loop.first_hold(ref, fb) == 64
    assert loop.first_hold(ref, fb, 100) == 167


def test_settle_lock_time_counts_from_the_step():
    errors = np.concatenate((np.zeros(100), np.linspace(800e-12, 0, 21), np.zeros(80)))
    found = loop.judge_settle(settle_table(errors), VDD, LINE, 100)
    assert found["cycles"] == 201
    # within 10 ps of the final error from edge 120 on, 20 cycles after the step
    assert found["lock_time_us"] == pytest.approx(20 * TREF * 1e6, abs=TREF * 1e6)


def test_settle_deck_steps_s0_after_its_reference_edge():
    deck = loop.settle_deck(1, LINE, 50e-12, "", loop.SETTLE_START, 1e-6, step=100)
    change = loop.SETTLE_START + loop.DRIVER_DELAY + 100 * TREF + loop.STEP_DELAY
    assert f"vs0 s0 0 pwl(0 0 {change:.6e} 0 {change + 10e-12:.6e} {{vdd}})" in deck
    assert "vs1 s1 0 {vdd}" in deck and "vp2 p2 0 {vdd}" in deck and "vp1 p1 0 0" in deck
    assert "xosc vdd 0 vctrl en p2 p1 p0 s1 s0 fb bvcodiv" in deck
    # the seeded run stays at N = 19
    assert "vs0 s0 0 {vdd}" in loop.settle_deck(1, LINE, 50e-12, "", loop.SETTLE_START, 1e-6, preset=False)


def test_step_bench_output_is_read_in_seconds():
    ref, fb = loop.edges_of("ref 1000.0000\nfb 1540.5000\nref 5000.0000\nvctrl 0.35 vint 0.35\nstep: done\n")
    assert ref == pytest.approx([1e-9, 5e-9]) and fb == pytest.approx([1.5405e-9])


@pytest.mark.parametrize("text", ["ref 1000.0\nfb 1500.0\n", "ref 1000.0 2\nstep: done\n", "fb x\nstep: done\n"])
def test_step_bench_output_unfinished_or_garbled_fails(text):
    with pytest.raises((measure.MeasureError, ValueError)):
        loop.edges_of(text)


def decaying(peak=500e-12, cycles=120, rate=0.9):
    return peak * rate ** np.arange(cycles)


def test_response_pairs_edges_in_order_past_half_a_period():
    ref = 1e-9 + np.arange(6) * TREF
    fb = ref + np.array([2.5e-9, 1e-9, -2.2e-9, 0, 0, 0])
    assert loop.response(ref, fb) == pytest.approx([2.5e-9, 1e-9, -2.2e-9, 0, 0, 0])
    assert loop.response(ref, fb[:4]).size == 4


def test_response_fails_on_a_slip_or_garbled_edges():
    ref = 1e-9 + np.arange(6) * TREF
    with pytest.raises(measure.MeasureError):
        loop.response(ref, ref + np.array([0, 0, 4.1e-9, 8.2e-9, 8.2e-9, 8.2e-9]))
    for bad in (ref[::-1], np.where(np.arange(6) == 3, np.nan, ref), ref[:1], ref.reshape(2, 3)):
        with pytest.raises(measure.MeasureError):
            loop.response(bad, ref)
        with pytest.raises(measure.MeasureError):
            loop.response(ref, bad)


def test_step_error_of_a_scaled_response_in_both_orders():
    transistor = decaying()
    pct, settled = loop.step_error_pct(transistor, 1.1 * transistor, 0)
    assert pct == pytest.approx(10, abs=1e-9)
    # 0.9^k falls below 5% of its peak at k = 29
    assert settled == 29
    assert loop.step_error_pct(1.1 * transistor, transistor, 0)[0] == pytest.approx(100 / 11, abs=1e-9)


def test_step_error_of_a_response_shifted_by_one_cycle():
    transistor = np.concatenate((np.linspace(500e-12, 0, 6), np.zeros(30)))
    model = np.concatenate(([500e-12], transistor[:-1]))
    assert loop.step_error_pct(transistor, model, 0)[0] == pytest.approx(20, abs=1e-9)
    assert loop.step_error_pct(model, transistor, 0)[0] == pytest.approx(20, abs=1e-9)


def test_step_error_of_a_swapped_sign():
    transistor = -decaying()
    assert loop.step_error_pct(transistor, -transistor, 0)[0] == pytest.approx(200, abs=1e-9)


def test_step_error_counts_only_its_window():
    transistor = np.concatenate((decaying(cycles=60), decaying(-900e-12, 80)))
    model = np.concatenate((transistor[:60], 1.2 * transistor[60:]))
    model[40:60] += 100e-12  # after the phase step settled, so outside its window
    assert loop.step_error_pct(transistor, model, 0, 60)[0] == pytest.approx(0, abs=1e-9)
    pct, settled = loop.step_error_pct(transistor, model, 60)
    assert pct == pytest.approx(20, abs=1e-9) and settled == 60 + 29


def test_step_error_missing_or_garbled_model_fails():
    transistor = decaying()
    for model in (transistor[:20], np.where(np.arange(120) == 10, np.nan, transistor), np.array([])):
        with pytest.raises(measure.MeasureError):
            loop.step_error_pct(transistor, model, 0)


def test_step_error_fails_unless_the_transistors_settle_before_the_end():
    with pytest.raises(measure.MeasureError):
        loop.step_error_pct(decaying(rate=0.99), decaying(rate=0.99), 0)
    with pytest.raises(measure.MeasureError):
        loop.step_error_pct(np.zeros(100), np.zeros(100), 0)
    with pytest.raises(measure.MeasureError):
        loop.step_error_pct(decaying(), decaying(), 0, 30)


def test_model_steps_start_at_the_error_and_step_n_after_the_given_edge(tmp_path):
    if not (shutil.which("iverilog") and shutil.which("vvp")):
        pytest.fail("iverilog or vvp is not installed")
    point = SimpleNamespace(folder=tmp_path, temp=25.0, vdd=0.7)
    hand = Path(__file__).resolve().parent / "cases" / "model_hand_tt.params"
    ref, fb = loop.model_steps(point, hand, 1, 540e-12, 60, 70)
    errors = loop.response(ref, fb)
    assert ref.size == 70 and errors[0] == pytest.approx(540e-12, abs=0.5e-12)
    assert np.all(np.diff(ref) == pytest.approx(TREF, abs=1e-15))
    # the cycle after edge 60 holds 19 ring cycles of a ring locked at 18 times the reference
    assert errors[61] - errors[60] == pytest.approx(TREF / 18, abs=15e-12)
    assert abs(errors[60] - errors[59]) < 15e-12


class CubicRing:
    span = (0.15, 0.55)

    def __init__(self, coefficients):
        self.coefficients = coefficients

    def frequency(self, band, vctrl, temp):
        return float(np.polynomial.polynomial.polyval(vctrl, self.coefficients)) * (1 - 0.02 * band)


def test_fitted_oscillator_recovers_a_cubic_ring_of_its_band():
    coefficients, window_error, span_error = loop.fitted_oscillator(CubicRing((3.0e9, 4.0e9, 1.0e9, -2.0e9)), 2, 25.0)
    assert coefficients == pytest.approx(np.array((3.0e9, 4.0e9, 1.0e9, -2.0e9)) * 0.96, rel=1e-9)
    assert window_error < 1e-12 and span_error < 1e-12


def test_fitted_oscillator_reports_its_error_outside_the_window():
    ring = CubicRing((3.0e9, 4.0e9, 1.0e9, -2.0e9))
    quartic = lambda band, vctrl, temp: CubicRing.frequency(ring, band, vctrl, temp) + 2e10 * (vctrl - 0.35) ** 4  # noqa: E731
    ring.frequency = quartic
    _, window_error, span_error = loop.fitted_oscillator(ring, 0, 25.0)
    assert 0 < window_error < span_error


def test_settle_deck_clocks_the_bias_ahead_of_the_loop():
    deck = loop.settle_deck(1, LINE, 50e-12, "", loop.SETTLE_START, 1e-6, step=100)
    first = loop.SETTLE_START - loop.BIAS_CLOCK_CYCLES * TREF
    assert first > 0
    assert f"vclockin clockin 0 pulse(0 {{vdd}} {first} 15p 15p" in deck
    assert "xbias vdd 0 clock iref" in deck and "xpfd vdd 0 ref fb" in deck
    opened = loop.SETTLE_START - loop.PRESET_LEAD
    assert f"vcp_en cp_en 0 pwl(0 0 {opened} 0 {opened + 10e-12} {{vdd}})" in deck


def damped(settled_at, length=200, peak=1e-9):
    """A response that falls from PEAK and stays within 5% of it from cycle SETTLED_AT on."""
    errors = np.full(length, 0.01 * peak)
    errors[:settled_at] = np.linspace(peak, 0.2 * peak, settled_at)
    return errors


def test_step_follows_the_model_settling_in_whole_pauses():
    assert loop.step_edge(damped(66)) == 96  # 1.25 * 66 + 8 = 90.5, up to 96
    assert loop.step_edge(damped(92)) == 128
    assert loop.step_edge(damped(20)) == loop.LEAST_STEP


def test_step_fails_when_the_model_does_not_settle():
    with pytest.raises(measure.MeasureError):
        loop.step_edge(np.linspace(1e-9, 0.5e-9, 200))


def test_placed_reference_gives_late_then_early_fb_for_a_steady_ring():
    frequency = loop.N * loop.FREF * 1.005  # ring 0.5% fast
    first = 11.6e-9
    edges = loop.placed_reference(first, frequency, driver_delay=0.0)
    assert edges.size == loop.CYCLES + 1
    assert np.allclose(np.diff(edges[:5]), TREF) and np.allclose(np.diff(edges[5:]), TREF)
    fb = first + np.arange(1, loop.CYCLES + 2) * loop.N / frequency
    errors = fb - edges
    assert errors[2] == pytest.approx(loop.OFFSET, abs=1e-15)
    assert (errors[7] + errors[8]) / 2 == pytest.approx(-loop.OFFSET, abs=1e-15)
    assert np.all(np.diff(errors[:5]) < 0)  # a fast ring drifts early


def test_placed_reference_takes_off_the_driver_delay():
    plain = loop.placed_reference(11.6e-9, loop.N * loop.FREF, driver_delay=0.0)
    assert np.allclose(loop.placed_reference(11.6e-9, loop.N * loop.FREF, driver_delay=8e-12), plain - 8e-12)


@pytest.mark.parametrize("first, frequency", [(np.nan, 4.75e9), (11.6e-9, 0.0), (11.6e-9, -4.75e9)])
def test_placed_reference_garbled_input_fails(first, frequency):
    with pytest.raises(measure.MeasureError):
        loop.placed_reference(first, frequency)


def test_reference_wave_rises_at_each_edge_and_falls_before_the_next():
    edges = np.array([1.5e-9, 5.5e-9, 11.3e-9, 15.3e-9])
    t, v = np.array(loop.reference_wave(edges)).T
    assert np.allclose(measure.crossings(t, v, 0.5, "rise"), edges + 7.5e-12)
    assert np.allclose(measure.crossings(t, v, 0.5, "fall"), edges + TREF / 2 + 7.5e-12)
    assert np.all(np.diff(t) >= 0)
    t, v = np.array(loop.reference_wave([8e-9, 9e-9])).T
    assert np.allclose(measure.crossings(t, v, 0.5, "fall"), [8.5e-9 + 7.5e-12, 9e-9 + TREF / 2 + 7.5e-12])
    for garbled in ([], [2e-9, 1e-9], [0.0, 4e-9]):
        with pytest.raises(measure.MeasureError):
            loop.reference_wave(garbled)


def test_bias_clock_runs_in_the_state_phase_until_the_first_look():
    assert loop.bias_clock_edges() == pytest.approx([1.5e-9, 5.5e-9])
    assert loop.bias_clock_edges(1e-9, 9.5e-9) == pytest.approx([1e-9, 5e-9, 9e-9])
    assert loop.bias_clock_edges()[-1] < loop.FIRST_LOOK


def test_state_samples_interpolate_each_node():
    table = {"time": np.array([0.0, 1.0, 2.0]), "v(a)": np.array([0.0, 1.0, 2.0]), "v(b)": np.array([2.0, 2.0, 0.0])}
    assert np.allclose(loop.state_samples(table, ["a", "b"], [0.5, 1.5]), [[0.5, 2.0], [1.5, 1.0]])
    with pytest.raises(measure.MeasureError):
        loop.state_samples(table, ["a", "c"], [0.5])
    with pytest.raises(measure.MeasureError):
        loop.state_samples(table, ["a"], [2.5])


# TRANSISTOR CYCLES: PAUSES AND END

def paused_cycles(monkeypatch, fb_edge, ring=loop.N * loop.FREF * 1.005, corner="tt"):
    """Run loop.cycles against a stand-in for the paused run, whose ring is steady at RING and whose fb rises once
    at FB_EDGE. Returns what the stand-in saw (pauses, the commands given at them, the deck's body) and the plan."""
    seen = {"pauses": [], "commands": []}
    osc_edges = np.arange(0.1e-9, 80e-9, 1 / ring)

    def simulate_paused(point, name, body, probes, watch, first, decide, includes=()):
        seen["body"], seen["probes"], seen["includes"] = body, probes, includes
        now = first
        while now is not None and now < loop.CYCLES_STOP:
            seen["pauses"].append(now)
            t = np.linspace(0.0, now, int(now / 1e-12) + 1)
            table = {"time": t, "v(xcore.osc)": np.interp(t, *clock(osc_edges, now, 0.5 / ring)),
                     "v(xcore.fb)": np.interp(t, *clock([fb_edge], now, 2e-9))}
            answer = decide(table)
            if isinstance(answer, tuple):
                answer, commands = answer
                seen["commands"] += commands
            now = answer
        return {}, 0.0

    monkeypatch.setattr(loop.sim, "simulate_paused", simulate_paused)
    monkeypatch.setattr(loop.decks, "metered_includes", lambda folder: ())
    point = SimpleNamespace(name=corner, vdd=VDD, folder=None)
    _, _, plan = loop.cycles(point, 0, ".ic v(xcore.vbn)=0.3 v(vdd)={vdd}")
    return seen, plan


def test_cycles_end_just_past_the_last_reference_edge(monkeypatch):
    seen, plan = paused_cycles(monkeypatch, 7.34e-9)
    assert plan["first"] == pytest.approx(7.34e-9, abs=1e-12)
    assert seen["pauses"][-1] == pytest.approx(plan["edges"][-1] + loop.CYCLES_TAIL)
    # the driver's delay and half the source's 15 ps rise lie between the edge and its crossing on ref
    assert loop.DRIVER_DELAY + 7.5e-12 < loop.CYCLES_TAIL < TREF / 4
    assert seen["commands"][-1] == f"alter vcp_en dc = {VDD:.6g}"
    assert plan["pump"] < plan["edges"][0] - TREF / 4
    assert " v(xcore.vdd_obuf)={vdd}" in seen["body"] and " v(vdd)=" not in seen["body"]
    assert "i(v.xcore.vmeter_pfd)" in seen["probes"]


def test_cycles_meter_the_supply_at_tt_only(monkeypatch):
    seen, _ = paused_cycles(monkeypatch, 7.34e-9, corner="ss")
    assert " v(vdd)={vdd}" in seen["body"] and "vdd_obuf" not in seen["body"]
    assert not any("vmeter" in probe for probe in seen["probes"]) and seen["includes"] == loop.CORE_INCLUDES


def test_cycles_clock_the_bias_on_ref_until_fb_then_place_the_edges(monkeypatch):
    seen, plan = paused_cycles(monkeypatch, 7.34e-9)
    source = re.search(r"(?m)^vrefin refin 0 pwl\((.*)\)$", seen["body"])
    t, v = np.array(source[1].split(), float).reshape(-1, 2).T
    assert np.allclose(measure.crossings(t, v, VDD / 2, "rise"), loop.bias_clock_edges() + 7.5e-12)
    replaced = re.search(r"alter @vrefin\[pwl\] = \[ (.*) \]", seen["commands"][0])
    t, v = np.array(replaced[1].split(), float).reshape(-1, 2).T
    rises = measure.crossings(t, v, VDD / 2, "rise") - 7.5e-12
    assert np.allclose(rises, np.append(loop.bias_clock_edges(), plan["edges"]))


def test_cycles_fail_when_fb_comes_before_the_bias_clock_stops(monkeypatch):
    with pytest.raises(measure.MeasureError):
        paused_cycles(monkeypatch, loop.bias_clock_edges()[-1] + 0.05e-9)


def test_cycles_look_for_fb_in_steps_and_fail_without_it(monkeypatch):
    seen, plan = paused_cycles(monkeypatch, 7.34e-9)
    looks = [pause for pause in seen["pauses"] if pause <= plan["first"] + loop.LOOK_STEP]
    assert looks[0] == loop.FIRST_LOOK and np.allclose(np.diff(looks), loop.LOOK_STEP)
    with pytest.raises(measure.MeasureError):
        paused_cycles(monkeypatch, 90e-9)


def test_core_deck_puts_the_cycles_options_before_the_analysis():
    lines = loop.core_deck(0, 4e-9, "0", 50e-9, "", options=loop.CYCLES_OPTIONS).strip().splitlines()
    assert lines[-2:] == [f".options {loop.CYCLES_OPTIONS}", ".tran 1p 5e-08 0 2p uic"]
    assert ".options" not in loop.core_deck(0, 4e-9, "0", 50e-9, "")


# CLOCKED START OF THE TRANSISTOR CYCLES

def clocked_card(monkeypatch, prefix, ring, drift=0.0):
    """clocked_state against stand-ins: one inner node a cell, every node at 0.3 V (iref 0.28 V) at the last
    sample and DRIFT lower a cycle before, and a ring converter node at 0.41 V in the operating point."""
    monkeypatch.setattr(loop, "inner_nodes", lambda netlist, cell: ["inner"])
    asked = []

    def operating_point(point, band, vctrl, instances):
        asked.append(instances)
        return [("xbias.inner", "0.25"), ("iref", "0.26")] + [("xvco.inner", "0.41")] * ("xvco" in instances)

    def simulate(point, name, body, probes, **options):
        t = np.array([0.0, (loop.STATE_CYCLES - 1) * TREF, loop.STATE_CYCLES * TREF + 10e-12])
        table = {"time": t}
        for probe in probes:
            level = 0.28 if probe == "v(iref)" else 0.3
            table[probe] = np.array([level, level - drift, level])
        return table, 2.0

    monkeypatch.setattr(loop, "operating_point", operating_point)
    monkeypatch.setattr(loop.sim, "simulate", simulate)
    card, seconds = loop.clocked_state(SimpleNamespace(netlist=None), 0, 0.33, False, "state", prefix, ring)
    return card, asked


def test_clocked_state_under_the_core_keeps_the_filter_on_the_bench(monkeypatch):
    card, asked = clocked_card(monkeypatch, "xcore.", True)
    start = card.splitlines()[0].split()
    assert asked == [("xbias", "xvco")]
    assert "v(xcore.iref)=0.28" in start and "v(xcore.xbias.inner)=0.3" in start and "v(xcore.xlpf.inner)=0.3" in start
    assert "v(vctrl)=0.3" in start and "v(vint)=0.3" in start and "v(vdd)={vdd}" in start
    assert "v(xcore.xvco.inner)=0.41" in start and "v(xcore.xpfd.qu)=0" in start and "v(xcore.xpfd.rstb)={vdd}" in start
    assert not any(pair.startswith(("v(iref)", "v(xbias.", "v(xpfd.", "v(xcore.vctrl)")) for pair in start)
    assert "bhold0 xcore.xbias.inner 0" in card and " xcore.xvco.inner 0 " in card


def test_clocked_state_for_the_settling_run_has_no_ring_or_prefix(monkeypatch):
    card, asked = clocked_card(monkeypatch, "", False)
    start = card.splitlines()[0].split()
    assert asked == [("xbias",)]
    assert "v(iref)=0.28" in start and "v(xpfd.qu)=0" in start
    assert not any("xvco" in pair or "xcore" in pair for pair in start)


def test_clocked_state_fails_while_a_node_still_moves(monkeypatch):
    with pytest.raises(measure.MeasureError):
        clocked_card(monkeypatch, "xcore.", True, drift=2e-3)


def test_reference_levels_at_each_edge_after_the_pump():
    table = cycles_table()
    table["v(xcore.iref)"] = 0.25 + 1e-3 * table["time"] / TREF  # 1 mV a reference period
    ref = measure.crossings(table["time"], table["v(ref)"], VDD / 2, "rise")
    levels = loop.reference_levels(table, VDD, ref[2] - 1e-9)
    assert levels.size == ref.size - 2
    assert levels == pytest.approx(0.25 + 1e-3 * ref[2:] / TREF, abs=1e-6)
    del table["v(xcore.iref)"]
    with pytest.raises(measure.MeasureError):
        loop.reference_levels(table, VDD, 0.0)
    table = cycles_table()
    table["v(xcore.iref)"] = np.full_like(table["time"], 0.25)
    with pytest.raises(measure.MeasureError):
        loop.reference_levels(table, VDD, table["time"][-1])
