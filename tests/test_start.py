import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import sim  # noqa: E402
import start  # noqa: E402
from measure import MeasureError  # noqa: E402


def rising(tau, final=0.33, stop=400e-9):
    t = np.linspace(0, stop, 40001)
    return t, final * (1 - np.exp(-t / tau))


def table(fixed=(160e-6, 160e-6, 160e-6, 160e-6, 80e-6), back=-250e-6, points=3):
    probes = start.current_probes()
    rows = {probe: np.full(points, value) for probe, value in zip(probes, fixed)}
    rows[probes[-1]] = np.full(points, back)
    return rows


# SETTLING ERROR

def test_settling_error_of_an_exponential():
    # 30 ns: e^(-256/30) is 0.0197%, and the window's mean lies a little further out
    t, v = rising(30e-9)
    error = start.settling_error_pct(t, v, 0.33, 256e-9, 320e-9, 4e-9)
    exact = np.exp(-252e-9 / 30e-9) * 30e-9 / 4e-9 * (1 - np.exp(-4e-9 / 30e-9)) * 100
    assert error == pytest.approx(exact, rel=1e-3)
    assert 0.019 < error < 0.0215


def test_settling_error_catches_twice_the_time_constant():
    t, v = rising(60e-9)
    assert start.settling_error_pct(t, v, 0.33, 256e-9, 320e-9) > 1.0


def test_settling_error_takes_the_worst_window_either_way():
    t = np.linspace(0, 400e-9, 4001)
    kick = np.where((t > 300e-9) & (t < 304e-9), 0.01, 0.0)
    for sign in (1, -1):
        v = 0.33 + sign * kick
        assert start.settling_error_pct(t, v, 0.33, 256e-9, 320e-9) == pytest.approx(0.01 / 0.33 * 100, rel=0.02)
    # a final value set too high shows as an error, not as zero
    assert start.settling_error_pct(t, np.full_like(t, 0.33), 0.66, 256e-9, 320e-9) == pytest.approx(50.0)


def test_settling_error_fails_on_bad_input():
    t, v = rising(30e-9)
    for final, first, last in ((0.0, 256e-9, 320e-9), (float("nan"), 256e-9, 320e-9), (0.33, 256e-9, 500e-9),
                               (0.33, 1e-9, 320e-9)):
        with pytest.raises(MeasureError):
            start.settling_error_pct(t, v, final, first, last)
    with pytest.raises(MeasureError):
        start.settling_error_pct(t, np.where(t > 300e-9, np.nan, v), 0.33, 256e-9, 320e-9)


# FIXED CURRENT

def test_fixed_current_nets_the_return():
    assert start.fixed_current(table())[0] == pytest.approx(470e-6)


def test_fixed_current_fails_on_a_missing_or_garbled_device():
    rows = table()
    del rows["@n.xvco.nfix3[ids]"]
    with pytest.raises(MeasureError):
        start.fixed_current(rows)
    with pytest.raises(MeasureError):
        start.fixed_current(table(back=250e-6))
    rows = table()
    rows["@n.xvco.nfix0[ids]"][1] = np.nan
    with pytest.raises(MeasureError):
        start.fixed_current(rows)


# DECK

def test_bias_fast_falls_at_the_end_of_the_bias_wait():
    assert start.BIAS_WAIT == pytest.approx(96 * 4e-9)
    deck = start.body("{vdd}", "pwl(0 {vdd} 2.56e-07 {vdd} 2.5602e-07 0)", ".op")
    assert "Xfast_drive vdd 0 fast_source bias_fast clkdrv" in deck
    assert "Xvco vdd 0 vctrl vbn band3 band2 band1 band0 out bias_fast vco" in deck
    # band 8, the logic's reset band
    assert "Vband3 band3 0 {vdd}" in deck and "Vband0 band0 0 0" in deck


def test_settling_error_reaches_a_stop_at_the_waveform_end():
    # 1.256 us + 16 windows of 4 ns rounds past 1.32 us in floating point
    t = np.linspace(0, 1.32e-6, 132001)
    v = np.where(t > 1.318e-6, 0.34, 0.33)
    error = start.settling_error_pct(t, v, 0.33, 1.256e-6, 1.32e-6)
    assert error == pytest.approx(0.01 / 0.33 * 100 / 2, rel=0.02)


# OPERATING POINT GUESS

def test_filter_guess_copies_vbn():
    guess = start.filter_guess(".nodeset v(xbias.vn)=0.21 v(vbn)=0.3256 v(vbp)=0.41")
    assert guess.endswith(" v(xvco.vbnf)=0.3256")
    assert "v(xbias.vn)=0.21" in guess


def test_filter_guess_takes_vbn_not_a_neighbour():
    guess = start.filter_guess(".nodeset v(xbias.vbn2)=0.5 v(vbn)=0.33 v(vbnx)=0.6")
    assert guess.endswith(" v(xvco.vbnf)=0.33")


def test_filter_guess_fails_without_vbn():
    for guess in (".nodeset v(vbp)=0.41", "", "v(vbn)=0.33", ".ic v(vbn)=0.33"):
        with pytest.raises(MeasureError):
            start.filter_guess(guess)


def test_bias_wait_comes_from_the_sequencer(tmp_path):
    rtl = tmp_path / "pll_seq.sv"
    rtl.write_text("module pll_seq #(\n  parameter int BIAS_CYCLES = 40,  // wait\n  parameter int PRESET_CYCLES = 64\n);\n")
    assert sim.rtl_parameters(rtl, ("BIAS_CYCLES", "PRESET_CYCLES")) == {"BIAS_CYCLES": 40, "PRESET_CYCLES": 64}
    rtl.write_text("module pll_seq #(\n  parameter int BIAS_CYCLES = 4'hA\n);\n")
    with pytest.raises(sim.SimulationError):
        sim.rtl_parameters(rtl, ("BIAS_CYCLES",))
    with pytest.raises(sim.SimulationError):
        sim.rtl_parameters(rtl, ("PRESET_CYCLES",))
