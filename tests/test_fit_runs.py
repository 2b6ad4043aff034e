import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import fit  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import pfdcp  # noqa: E402
import sim  # noqa: E402

NETLIST = """.subckt bias vdd vss ref iref vbn vbp sel2 sel1 sel0 vref vlo vhi
N1 vg vx vss vss nmos_lvt nfin=2 l=42n
.ends
.subckt cp vdd vss upb dn vctrl iref trim4 trim3 trim2 trim1 trim0 cp_en force_up
N1 pr itrim vss vss nmos_lvt nfin=2 l=42n
.ends
.subckt pfd vdd vss ref fb up upb dn dnb
N1 qu ref vss vss nmos_lvt nfin=2 l=21n
.ends
"""
PERIOD = pfdcp.PERIOD
PUMP_NODES = ["xbias.vg", "xbias.vx", "xcp.itrim", "xcp.pr", "iref", "vbn", "vbp", "vref", "vlo", "vhi"]


class Point:
    def __init__(self, folder):
        self.folder = folder
        self.netlist = folder / "cells.spice"
        self.netlist.write_text(NETLIST)
        self.vdd = 0.7
        self.temp = 25.0


def current_at(code):
    return 10e-6 + 0.5e-6 * code


def pump_table(codes, settle, idle, drift=None):
    """A pump run: each code's current inside its window and nonsense between; every node rising 0.1 mV/ns, or
    DRIFT (node: V/ns) for the listed ones."""
    time = np.arange(0, 1e-9 + (settle + 7 * len(codes) + idle) * PERIOD, 10e-12)
    current = np.full_like(time, 99e-6)
    start = 1e-9 + settle * PERIOD
    for code in codes:
        current[(time > start - 1e-12) & (time < start + 5 * PERIOD + 1e-12)] = current_at(code)
        start += 7 * PERIOD
    table = {"time": time, "i(vhold)": current}
    for node in PUMP_NODES:
        table[f"v({node})"] = 0.3 + (drift or {}).get(node, 1e5) * time
    return table


@pytest.fixture
def pump_run(tmp_path, monkeypatch):
    decks = []

    def run(codes, settle, idle=0, drift=None, sampled=True):
        table = pump_table(codes, settle, idle, drift)
        monkeypatch.setattr(fit.sim, "deck", lambda point, name, body, probes, **options: decks.append((body, probes))
                            or tmp_path / f"{name}.sp")
        monkeypatch.setattr(fit.sim, "run", lambda path: 0.0)
        monkeypatch.setattr(fit.sim, "read", lambda path: table)
        return fit.held_pump(Point(tmp_path), 25.0, codes, ".ic v(xbias.vg)=0.3", settle, sampled, idle)

    return run, decks


# PUMP RUNS

def test_each_code_is_read_in_its_own_window(pump_run):
    run, decks = pump_run
    currents, samples = run((16, 8, 24), 30, sampled=False)
    assert currents == pytest.approx([current_at(16), current_at(8), current_at(24)], rel=1e-3)
    assert samples == []
    assert "Vforce force_up 0 {vdd}" in decks[0][0] and decks[0][1] == ["i(vhold)"]
    currents, _ = run((24, 8), 10, sampled=False)
    assert currents == pytest.approx([current_at(24), current_at(8)], rel=1e-3)


def test_samples_fall_1_ns_before_a_clock_edge(pump_run):
    run, decks = pump_run
    _, (forced, idle) = run((16, 8, 24), 30, idle=3)
    first = 1e-9 + 35 * PERIOD - 1e-9
    last = 1e-9 + (30 + 19 + 3) * PERIOD - 1e-9
    assert forced["xbias.vg"] == pytest.approx(0.3 + 1e5 * first, abs=1e-9)
    assert idle["xcp.pr"] == pytest.approx(0.3 + 1e5 * last, abs=1e-9)
    assert list(forced) == PUMP_NODES and decks[0][1] == ["i(vhold)"] + [f"v({node})" for node in PUMP_NODES]
    # force_up falls, and the code goes back to 16 (bit 3 low), at the end of the last window
    end = 1e-9 + (30 + 19) * PERIOD
    body = decks[0][0]
    assert f"Vforce force_up 0 PWL(0 {{vdd}} {end:.6e} {{vdd}} {end + 20e-12:.6e} 0)" in body
    assert re.search(r"^Vtrim3 trim3 0 PWL\(.* 0\)$", body, re.M)
    assert re.search(r"^Vtrim4 trim4 0 PWL\(.* \{vdd\}\)$", body, re.M)


def test_a_bias_node_still_moving_fails_but_a_pump_node_may(pump_run):
    run, _ = pump_run
    run((16,), 10, drift={"xcp.itrim": 5e5})
    with pytest.raises(measure.MeasureError, match="xbias.vx"):
        run((16,), 10, drift={"xbias.vx": 5e5})


def test_shifted_state_moves_the_bias_by_the_temperature_change():
    settled = {"xbias.vg": 0.28, "iref": 0.29, "xcp.pr": 0.34}
    card = fit.shifted_state(settled, {"xbias.vg": 0.31, "iref": 0.25}, {"xbias.vg": 0.30, "iref": 0.24})
    assert card == ".ic v(xbias.vg)=0.29 v(iref)=0.3 v(vdd)={vdd}"


# OPERATING POINTS

def test_operating_point_is_the_first_point_of_a_one_step_transient(tmp_path, monkeypatch):
    seen = []

    def simulate(point, name, body, probes, **options):
        seen.append(body)
        return {"time": np.array([0, 1e-12]), "v(a)": np.array([0.25, 0.3]), "v(b)": np.array([0.5, 0.1])}, 0.0

    monkeypatch.setattr(fit.sim, "simulate", simulate)
    assert fit.operating_point(Point(tmp_path), "op", "R1 a 0 1k", ["a", "b"]) == {"a": 0.25, "b": 0.5}
    assert seen[0].rstrip().endswith(".tran 1p 1p") and ".op" not in seen[0]
    with pytest.raises(sim.SimulationError):
        fit.operating_point(Point(tmp_path), "op", "R1 a 0 1k", ["a", "c"])


# BIAS LEVELS

def tap_table(final, tau, stop=fit.TAP_RUN):
    """Every level starts 50 mV away and settles to FINAL with time constant TAU."""
    time = np.linspace(0, stop, 1501)
    return {"time": time, **{f"v({node})": value - 0.05 * np.exp(-time / tau) for node, value in final.items()}}


def test_settled_levels_take_the_end_of_the_run():
    final = {"vref": 0.425, "vlo": 0.2, "vhi": 0.5}
    found = fit.settled_levels(tap_table(final, fit.TAP_RUN / 15), list(final), "tap")
    assert found == pytest.approx(final, abs=1e-6)


def test_a_level_still_moving_fails():
    final = {"vref": 0.425, "vlo": 0.2}
    table = tap_table(final, fit.TAP_RUN / 15)
    # 50 mV with a time constant of a quarter of the run still moves by 2.6 mV over its last third
    table["v(vref)"] = 0.425 - 0.05 * np.exp(-table["time"] / (fit.TAP_RUN / 4))
    with pytest.raises(measure.MeasureError, match="vref still moves"):
        fit.settled_levels(table, list(final), "tap")


@pytest.mark.parametrize("drop", ["v(vlo)", "time"])
def test_a_missing_level_fails(drop):
    final = {"vref": 0.425, "vlo": 0.2}
    table = tap_table(final, fit.TAP_RUN / 15)
    del table[drop]
    with pytest.raises(sim.SimulationError):
        fit.settled_levels(table, list(final), "tap")


def test_taps_start_from_the_bias_state_in_a_transient(tmp_path, monkeypatch):
    seen = []

    def simulate(point, name, body, probes, **options):
        code = int(name.rsplit("_", 1)[1])
        seen.append(body)
        return tap_table({"vref": 0.2 + 0.075 * code, "vlo": 0.19, "vhi": 0.51}, fit.TAP_RUN / 15), 0.0

    monkeypatch.setattr(fit.sim, "simulate", simulate)
    monkeypatch.setattr(fit.decks, "bias_at_dc", lambda netlist: "* bias_dc")
    taps, low, high = fit.bias_levels(Point(tmp_path), {"xbias.vg": 0.3, "iref": 0.25})
    assert taps == pytest.approx([0.2, 0.275, 0.35, 0.425, 0.5], abs=1e-6)
    assert (low, high) == pytest.approx((0.19, 0.51), abs=1e-6)
    assert len(seen) == 5
    for body in seen:
        assert ".ic v(xbias.vg)=0.3 v(iref)=0.25 v(vdd)={vdd}" in body and ".nodeset" not in body
        assert re.search(r"^\.tran \S+ 3\.000e-06 0 \S+$", body, re.M)
    # code 3 drives sel2..sel0 to 0, 1, 1
    assert "xbias vdd 0 0 iref vbn vbp 0 vdd vdd vref vlo vhi bias_dc" in seen[3]


def test_taps_that_do_not_rise_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(fit.sim, "simulate", lambda point, name, body, probes, **options: (
        tap_table({"vref": 0.3, "vlo": 0.19, "vhi": 0.51}, fit.TAP_RUN / 15), 0.0))
    monkeypatch.setattr(fit.decks, "bias_at_dc", lambda netlist: "* bias_dc")
    with pytest.raises(measure.MeasureError, match="do not rise"):
        fit.bias_levels(Point(tmp_path), {"xbias.vg": 0.3})


# PFD-PUMP TABLE

GAIN = 15e-6  # A, the pump current in each error's pulse


def pfd_simulate(calls, sign=1.0, rest=None):
    """sim.simulate for the PFD's state at rest and for the table: each cycle a pulse of GAIN * error of charge
    after its reference edge, and 30 ps pulses on up and dn."""
    def simulate(point, name, body, probes, **options):
        calls.append((name, body))
        if name == "pfd_state":
            table = {"time": np.array([0.0, 0.5e-9])}
            for probe in probes:
                table[probe] = np.array([0.2, 0.0 if rest is None else rest])
            if rest is None:
                table.pop(probes[0])
            return table, 0.0
        ref, _, cycles = pfdcp.schedule((fit.PFD_LEVEL,), fit.PFD_ERRORS, fit.PFD_WARMUP,
                                        1e-9 + fit.PFD_LEAD * PERIOD)
        stop = float(re.search(r"^\.tran 1p (\S+) 0 ", body, re.M)[1])
        time = np.arange(0, stop, 1e-12)
        current, up = np.zeros_like(time), np.zeros_like(time)
        for edge, (_, error) in zip(ref, cycles):
            width = 1e-9
            current[(time >= edge) & (time < edge + width)] = sign * GAIN * (error or 0.0) / width
            up[(time > edge + 5e-12) & (time < edge + 35e-12)] = point.vdd
        return {"time": time, "i(vhold)": current, "v(up)": up, "v(dn)": up}, 0.0
    return simulate


def test_table_reads_each_error_from_the_pump_state(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(fit.sim, "simulate", pfd_simulate(calls, rest=0.0))
    errors, charges, pulse = fit.pfd_table(Point(tmp_path), {"xbias.vg": 0.28, "xcp.pr": 0.34})
    assert errors == pytest.approx(fit.PFD_ERRORS)
    assert charges == pytest.approx(GAIN * fit.PFD_ERRORS, rel=3e-3, abs=1e-20)
    assert pulse == pytest.approx(30e-12, abs=1.5e-12)
    name, body = calls[1]
    assert [name for name, _ in calls] == ["pfd_state", "pfd_table"]
    # the operating point holds the pump state and the PFD at rest, with force_up low and no uic
    assert "v(xbias.vg)=0.28" in body and "v(xcp.pr)=0.34" in body and "v(xpfd.qu)=0" in body
    assert "Vforce force_up 0 0" in body and "uic" not in body


def test_table_of_a_falling_charge_or_a_missing_pfd_node_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(fit.sim, "simulate", pfd_simulate([], sign=-1.0, rest=0.0))
    with pytest.raises(measure.MeasureError):
        fit.pfd_table(Point(tmp_path), {"xbias.vg": 0.28})
    monkeypatch.setattr(fit.sim, "simulate", pfd_simulate([]))
    with pytest.raises(sim.SimulationError):
        fit.pfd_table(Point(tmp_path), {"xbias.vg": 0.28})


# DIVIDER

def divider_paused(pauses, fb_at):
    """sim.simulate_paused for the divider: a clock from the deck's own PULSE, fb rising at FB_AT (None for
    never), and DECIDE asked at each pause as ngspice would, up to the deck's stop."""
    def simulate_paused(point, name, body, probes, watch, first, decide, **options):
        period = float(re.search(r"^Vclock .*PULSE\((?:\S+ ){6}(\S+)\)", body, re.M)[1])
        stop = float(re.search(r"^\.tran \S+ (\S+) uic", body, re.M)[1])
        time = np.arange(0, stop, 1e-12)
        clock = np.where((time % period) < period / 2, point.vdd, 0.0)
        fb = np.zeros_like(time) if fb_at is None else np.where(time > fb_at, point.vdd, 0.0)
        pause, end = first, time.size
        while pause is not None:
            pauses.append(pause)
            end = int(np.searchsorted(time, pause, side="right")) + 1
            if end >= time.size:
                break
            pause = decide({"time": time[:end], "v(fb)": fb[:end]})
        return {"time": time[:end], "v(clk)": clock[:end], "v(fb)": fb[:end]}, 0.0
    return simulate_paused


def test_divider_stops_at_the_first_pause_past_fb_and_pauses_on_clock_corners(tmp_path, monkeypatch):
    pauses = []
    period = float(f"{1 / 4.75e9:.4e}")
    fb_at = 20 * period + 54e-12  # 54 ps after the 21st clock rise
    monkeypatch.setattr(fit.sim, "simulate_paused", divider_paused(pauses, fb_at))
    assert fit.divider_delay(Point(tmp_path), 4.75e9) == pytest.approx(54e-12, abs=2e-12)
    counts = np.array(pauses) / period
    assert np.allclose(counts, np.round(counts), rtol=0, atol=1e-9)
    assert counts[0] == fit.DELAY_FIRST_PAUSE and pauses[-1] > fb_at and pauses[-2] < fb_at


def test_divider_without_an_fb_edge_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(fit.sim, "simulate_paused", divider_paused([], None))
    with pytest.raises(measure.MeasureError):
        fit.divider_delay(Point(tmp_path), 4.75e9)


# FIT FOR THE LOOP BENCH

CASES = Path(__file__).resolve().parent / "cases"
TAPS = ([0.2, 0.275, 0.35, 0.425, 0.5], 0.19, 0.51)


def probe_of(frequencies, probed):
    def probe(band):
        probed.append(band)
        return frequencies[band]
    return probe


@pytest.mark.parametrize("target, band", [(4.81e9, 0), (4.79e9, 1), (4.8e9, 1), (4.61e9, 1), (4.59e9, 2)])
def test_reaching_band_is_the_slowest_that_reaches_the_target(target, band):
    probed = []
    frequencies = [5.0e9, 4.8e9, 4.6e9] + [4.0e9 - 0.1e9 * code for code in range(13)]
    assert fit.reaching_band(probe_of(frequencies, probed), target)[0] == band
    assert probed == list(range(band + 2))


def test_reaching_band_stops_at_either_end():
    probed = []
    frequencies = [4.5e9 - 0.1e9 * code for code in range(16)]
    band, found = fit.reaching_band(probe_of(frequencies, probed), 4.75e9)
    assert band == 0 and probed == [0] and found == {0: 4.5e9}
    band, _ = fit.reaching_band(probe_of(frequencies, []), 2.0e9)
    assert band == 15


def test_reaching_band_fails_on_a_band_faster_than_the_one_before():
    frequencies = [5.0e9, 4.8e9, 4.9e9] + [4.0e9] * 13
    with pytest.raises(measure.MeasureError, match="band 2 runs faster than band 1"):
        fit.reaching_band(probe_of(frequencies, []), 4.7e9)


def band_samples(parameters, band, temp, vdd):
    coefficients = fit.coefficients_of(parameters)
    return [fit.Sample(band, level, temp, vdd, float(fit.ring_frequency(coefficients, band, level, temp, vdd)))
            for level in fit.LEVELS]


@pytest.mark.parametrize("name, temp, vdd, band, tolerance", [("model_tt", 25.0, 0.7, 0, 1e-6),
                                                              ("model_ss", 105.0, 0.665, 0, 1e-3),
                                                              ("model_ff", -40.0, 0.735, 2, 1e-3)])
def test_loop_file_runs_the_band_as_the_full_file_at_the_corner(tmp_path, name, temp, vdd, band, tolerance):
    full = fit.read_parameters(CASES / f"{name}.params")
    parameters = dict(full)
    parameters.update(fit.band_ring(band_samples(full, band, temp, vdd)))
    fit.write_parameters(tmp_path / "loop.params", parameters, ["loop"])
    loop = model.Fitted(fit.read_parameters(tmp_path / "loop.params"), vdd)
    reference = model.Fitted(full, vdd)
    for vctrl in np.linspace(0.2, 0.5, 13):
        assert loop.frequency(band, vctrl, temp) == pytest.approx(reference.frequency(band, vctrl, temp), rel=tolerance)
    # every band and temperature runs as the fitted band at the corner
    assert loop.frequency(band + 5, 0.35, temp - 60) == pytest.approx(loop.frequency(band, 0.35, temp), rel=1e-12)
    assert loop.lock_voltage(band, 4.75e9, temp) == pytest.approx(reference.lock_voltage(band, 4.75e9, temp), abs=5e-4)


def test_band_ring_needs_one_band_at_four_levels():
    full = fit.read_parameters(CASES / "model_tt.params")
    samples = band_samples(full, 0, 25.0, 0.7)
    with pytest.raises(measure.MeasureError, match="one band"):
        fit.band_ring(samples + band_samples(full, 1, 25.0, 0.7))
    with pytest.raises(measure.MeasureError, match="one band"):
        fit.band_ring(samples + band_samples(full, 0, 105.0, 0.7))
    with pytest.raises(measure.MeasureError):
        fit.band_ring(samples[:3])
    samples[2].frequency = 0.0
    with pytest.raises(measure.MeasureError):
        fit.band_ring(samples)


def test_loop_fit_runs_the_corner_alone(tmp_path, monkeypatch):
    full = fit.read_parameters(CASES / "model_tt.params")
    coefficients = fit.coefficients_of(full)
    rings, pumps = [], []
    point = Point(tmp_path)
    point.temp, point.vdd = 105.0, 0.665

    def ring_run(point, band, temp, vdd, timing, state, levels=fit.LEVELS):
        rings.append((band, temp, vdd, tuple(levels)))
        return [fit.Sample(band, level, temp, vdd, float(fit.ring_frequency(coefficients, band, level, 25.0, 0.7)))
                for level in levels]

    def held_pump(point, temp, codes, state, settle, sampled=False, idle=0):
        pumps.append((temp, codes, sampled, idle))
        return [15e-6 / (1 - 0.03 * (code - 16)) for code in codes], [{"xbias.vg": 0.3}, {"xbias.vg": 0.31}]

    table = (fit.PFD_ERRORS, GAIN * fit.PFD_ERRORS, 30e-12)
    monkeypatch.setattr(fit, "ring_run", ring_run)
    monkeypatch.setattr(fit, "held_pump", held_pump)
    monkeypatch.setattr(fit, "pfd_table", lambda point, settled: table if settled == {"xbias.vg": 0.31} else None)
    monkeypatch.setattr(fit, "bias_state", lambda point, temp: {"xbias.vg": 0.3 + temp / 1e4})
    monkeypatch.setattr(fit, "bias_levels", lambda point, state: TAPS)
    monkeypatch.setattr(fit, "divider_delay", lambda point, frequency: 54e-12)
    monkeypatch.setattr(fit, "filter_values", lambda netlist, res_scale, cap_scale: (30e3, 4e-12, 0.2e-12))
    monkeypatch.setattr(fit, "start_tau", lambda netlist, res_scale, cap_scale: 320e-9)
    point.params = {"res_scale": 1.0, "cap_scale": 1.0}

    result = fit.loop_fit(point, 4.75e9)
    # model_tt's bands 0 and 1 run at 4.88 and 4.62 GHz at the search tap
    assert result.band == 0
    assert rings == [(0, 105.0, 0.665, fit.LEVELS), (1, 105.0, 0.665, (fit.SEARCH_LEVEL,))]
    assert pumps == [(105.0, (16,), True, fit.PUMP_IDLE)]
    fit.write_parameters(tmp_path / "loop.params", result.parameters, ["loop"])
    fitted = model.Fitted(fit.read_parameters(tmp_path / "loop.params"), point.vdd)
    assert fitted.pump(16, point.temp) == pytest.approx(15e-6, rel=1e-6)
    assert fitted.parameters["pump_trim_low"] == 0.0 and fitted.parameters["pump_trim_high"] == 0.0
    assert fitted.parameters["ring_start_tau_ns"] == pytest.approx(320.0)
    assert fitted.parameters["ring_start_share"] == pytest.approx(
        fit.start_share(coefficients, 0, 25.0, 0.7), rel=1e-3)
    assert fitted.frequency(0, 0.35, point.temp) == pytest.approx(
        fit.ring_frequency(coefficients, 0, 0.35, 25.0, 0.7), rel=1e-6)
    assert fitted.parameters["pfd_charge_fc_12"] == pytest.approx(GAIN * 200e-12 * 1e15)
    assert fitted.parameters["divider_delay_ps"] == pytest.approx(54.0)
