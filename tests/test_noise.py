import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import noise  # noqa: E402
import sim  # noqa: E402

LOOP = {"icp_a": 15e-6, "r_ohm": 8.6e3, "c1_f": 11e-12, "c2_f": 0.44e-12, "kvco_hz_per_v": 5.9e9, "n": 19,
        "fref_hz": 250e6, "band": 1, "vctrl_v": 0.38}


# INTEGRAL

def test_flat_spectrum_integrates_to_level_times_span():
    f = np.logspace(4, math.log10(125e6), 50)
    assert noise.integrate(f, np.full(f.size, 3e-12)) == pytest.approx(3e-12 * (125e6 - 1e4), rel=1e-9)


def test_inverse_square_spectrum_integrates_exactly():
    f = np.logspace(4, math.log10(125e6), 7)
    level = 2e-3  # rad^2 Hz
    assert noise.integrate(f, level / f ** 2) == pytest.approx(level * (1 / 1e4 - 1 / 125e6), rel=1e-9)


def test_inverse_frequency_segment_uses_the_logarithm():
    f = np.array([1e4, 1e6])
    assert noise.integrate(f, 5e-9 / f) == pytest.approx(5e-9 * math.log(100), rel=1e-9)


def test_jitter_of_a_known_phase_spectrum():
    # -100 dBc/Hz flat over 1 MHz: S = 2e-10 rad^2/Hz, phase 1.414e-2 rad rms at 1 GHz is 2.25 ps
    f = np.array([1e6, 2e6])
    expected = math.sqrt(2e-10 * 1e6) / (2 * math.pi * 1e9) * 1e12
    assert noise.jitter_ps(f, np.full(2, 2e-10), 1e9) == pytest.approx(expected, rel=1e-9)
    assert noise.dbc(np.array([2e-10]))[0] == pytest.approx(-100, abs=1e-9)


@pytest.mark.parametrize("f, psd", [
    ([1e4], [1.0]),
    ([1e4, 1e3], [1.0, 1.0]),
    ([1e4, 1e5], [1.0, float("nan")]),
    ([1e4, 1e5], [1.0, 0.0]),
    ([1e4, 1e5, 1e6], [1.0, 1.0]),
])
def test_integral_rejects_garbled_spectra(f, psd):
    with pytest.raises(noise.NoiseError):
        noise.integrate(f, psd)


# LOOP

def second_order(damping):
    """C2 = 0 and no delay: G = wn^2 (1 + s 2 damping / wn) / s^2, with wn^2 = Icp Kvco / (N C1)."""
    loop = dict(LOOP, c2_f=0.0, fref_hz=1e18)
    natural = math.sqrt(loop["icp_a"] * loop["kvco_hz_per_v"] / (loop["n"] * loop["c1_f"]))
    loop["r_ohm"] = 2 * damping / (natural * loop["c1_f"])
    return loop, natural / (2 * math.pi)


def test_ring_is_high_passed_by_the_loop():
    loop, natural = second_order(1.0)
    gains = noise.transfers(np.array([natural / 1000, natural, natural * 1000]), loop)["ring"]
    # s^2 / (s^2 + 2 z wn s + wn^2): (f/fn)^2 far below, 1 / (2 z) at fn, 1 far above
    assert gains[0] == pytest.approx(1e-6, rel=1e-2)
    assert gains[1] == pytest.approx(0.5, rel=1e-6)
    assert gains[2] == pytest.approx(1.0, rel=1e-2)


def test_pump_is_low_passed_by_the_loop():
    loop, natural = second_order(1.0)
    gains = noise.transfers(np.array([natural / 1000, natural, natural * 1000]), loop)["pump"]
    inband = 2 * math.pi * loop["n"] / loop["icp_a"]
    assert gains[0] == pytest.approx(inband, rel=1e-3)
    assert gains[1] == pytest.approx(inband * math.sqrt(5) / 2, rel=1e-6)
    assert gains[2] < inband / 100


def test_resistor_voltage_reaches_the_output_through_kvco():
    loop, natural = second_order(1.0)
    f = np.array([natural * 1000])
    # far above the loop, a series voltage in R appears on vctrl and is integrated by the ring
    expected = 2 * math.pi * loop["kvco_hz_per_v"] / (2 * math.pi * f[0])
    assert noise.transfers(f, loop)["resistor"][0] == pytest.approx(expected, rel=1e-2)


def test_open_loop_carries_the_half_period_delay():
    f = np.array([5e6, 40e6])
    with_delay = noise.open_loop(f, noise.checked_loop(LOOP))
    without = noise.open_loop(f, noise.checked_loop(dict(LOOP, fref_hz=1e18)))
    assert np.angle(with_delay / without) == pytest.approx(-math.pi * f / 250e6, rel=1e-9)
    assert np.abs(with_delay / without) == pytest.approx(1.0, rel=1e-12)


def test_bandwidth_of_the_plan_loop():
    # the plan's loop at Kvco/f = 1.25 /V gives about 9.8 MHz with the delay
    loop = noise.checked_loop(dict(LOOP, kvco_hz_per_v=1.25 * 4.75e9))
    assert noise.bandwidth_hz(loop) / 1e6 == pytest.approx(9.8, abs=0.5)


@pytest.mark.parametrize("change", [
    {"icp_a": None},
    {"r_ohm": -8.6e3},
    {"kvco_hz_per_v": "fast"},
    {"n": float("inf")},
    {"band": 16},
    {"band": 1.5},
    {"extra": 1.0},
])
def test_loop_parameters_must_be_complete_and_physical(change):
    loop = dict(LOOP)
    for key, value in change.items():
        if value is None:
            del loop[key]
        else:
            loop[key] = value
    with pytest.raises(noise.NoiseError):
        noise.checked_loop(loop)


# IMPULSE SENSITIVITY

def kicked_edges(period, kicks, step_of, count=120, start=0.1e-9):
    """Rising edges of a perfect ring that each kick moves by step_of(phase) seconds from its next edge on,
    with the phase of each kick after the edge before it."""
    edges = start + period * np.arange(count)
    phases = []
    for kick in kicks:
        phases.append((kick - edges[edges < kick][-1]) / period)
        edges[edges > kick] += step_of(phases[-1])
    return edges, np.array(phases)


def test_isf_is_recovered_from_a_synthetic_phase_table():
    period, charge = 210e-12, 0.3e-15
    kicks = 0.5e-9 + period * (3 + 1 / 30) * np.arange(30)

    def step(phase):
        return -0.8e-12 * math.sin(2 * math.pi * phase) - 0.1e-12

    edges, expected_phases = kicked_edges(period, kicks, step)
    steps, phases, found = noise.phase_steps(edges, kicks)
    assert found == pytest.approx(period, rel=1e-3)
    assert phases == pytest.approx(expected_phases, abs=1e-3)
    assert steps == pytest.approx([step(phase) for phase in expected_phases], abs=0.02e-12)

    sorted_phases, sens = noise.sensitivity(steps, phases, period, charge)
    assert np.all(np.diff(sorted_phases) > 0)
    # an earlier edge is a phase advance: 0.8 ps of 210 ps for 0.3 fC
    peak = 2 * math.pi * 0.8e-12 / period / charge
    assert sens.max() == pytest.approx(peak + 2 * math.pi * 0.1e-12 / period / charge, rel=0.03)
    assert sorted_phases[np.argmax(sens)] == pytest.approx(0.25, abs=0.04)


def test_phase_steps_reject_kicks_without_clean_edges():
    period = 210e-12
    kicks = 0.5e-9 + period * 1.2 * np.arange(10)
    with pytest.raises(noise.NoiseError):
        noise.phase_steps(kicked_edges(period, kicks, lambda phase: 0.0)[0], kicks)


@pytest.mark.parametrize("edges", [[], [1e-9, 2e-9], [1e-9, 3e-9, 2e-9, 4e-9, 5e-9], [1e-9, float("nan"), 3e-9, 4e-9]])
def test_phase_steps_reject_garbled_edges(edges):
    with pytest.raises(noise.NoiseError):
        noise.phase_steps(edges, [1.5e-9, 2.5e-9, 3.5e-9])


# CYCLOSTATIONARY SUM

def test_white_noise_enters_through_the_rms_and_flicker_through_the_mean():
    phases = np.arange(8) / 8
    sens = np.where(phases < 0.5, 2.0, -1.0) * 1e15
    f = np.array([1e6])
    ones = np.ones((8, 1))
    white, flicker = noise.stage_phase_noise(f, phases, sens, {"device": 4e-24 * ones}, {"device": 9e-24 * ones})
    omega = 2 * math.pi * 1e6
    assert white[0] == pytest.approx(3 * 2.5e30 * 4e-24 / omega ** 2, rel=1e-9)
    assert flicker[0] == pytest.approx(3 * (0.5e15 * 3e-12) ** 2 / omega ** 2, rel=1e-9)


def test_flicker_of_a_device_that_conducts_in_one_half_is_not_cancelled():
    phases = np.arange(8) / 8
    sens = np.where(phases < 0.5, 1.0, -1.0) * 1e15
    half = np.where(phases < 0.5, 1.0, 0.0)[:, None] * 1e-24
    _, split = noise.stage_phase_noise(np.array([1e6]), phases, sens, {"up": 0 * half, "down": 0 * half},
                                       {"up": half, "down": half[::-1]})
    assert split[0] > 0


def test_cycle_weights_need_sorted_phases():
    assert noise.cycle_weights(np.array([0.0, 0.25, 0.5, 0.75])) == pytest.approx([0.25] * 4)
    assert noise.cycle_weights(np.array([0.1, 0.2, 0.6])).sum() == pytest.approx(1.0)
    with pytest.raises(noise.NoiseError):
        noise.cycle_weights(np.array([0.5, 0.2, 0.6]))


# NETLIST HELPERS

def test_exposed_copy_brings_out_inner_nodes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco vdd vss out\nN1 r1 r3 vss vss nmos_lvt nfin=2 l=42n\n.ends\n")
    text = noise.exposed(netlist, "vco", "vco_probe", ("r1", "r3"), ["ikick vss r1 0"])
    assert text.startswith(".subckt vco_probe vdd vss out r1 r3\n")
    assert text.endswith("ikick vss r1 0\n.ends\n")
    with pytest.raises(sim.SimulationError):
        noise.exposed(netlist, "vco", "vco_probe", ("r9",))


def test_instance_connects_by_port_name_and_fails_on_a_missing_one(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cp vdd vss trim4 trim3 trim2 trim1 trim0 out\n.ends\n")
    connections = {"vdd": "vdd", "vss": "0", "out": "x"}
    connections.update(noise.code_levels("trim", ["trim4", "trim3", "trim2", "trim1", "trim0"], 16))
    assert noise.instance(netlist, "cp", "xcp", connections) == "xcp vdd 0 vdd 0 0 0 0 x cp"
    with pytest.raises(sim.SimulationError):
        noise.instance(netlist, "cp", "xcp", {"vdd": "vdd"})


def test_device_noise_needs_device_vectors():
    table = {"frequency": np.ones(3), "onoise_spectrum": np.ones(3), "onoise_n.xvco.npi1": np.full(3, 2.0),
             "onoise_n.xvco.npi1_1overf": np.ones(3)}
    totals, flickers = noise.device_noise(table, "n.xvco.")
    assert totals["n.xvco.npi1"] == pytest.approx([4.0] * 3) and flickers["n.xvco.npi1"] == pytest.approx([1.0] * 3)
    with pytest.raises(noise.NoiseError):
        noise.device_noise({"frequency": np.ones(3), "onoise_spectrum": np.ones(3)}, "n.xvco.")


# NGSPICE LOG

def fake_ngspice(monkeypatch, text, code=0):
    def run(command, cwd, stdout, **options):
        stdout.write(text)
        return sim.subprocess.CompletedProcess(command, code)
    monkeypatch.setattr(sim.subprocess, "run", run)


@pytest.mark.parametrize("stepping", ["Note: Dynamic gmin stepping completed", "Note: Source stepping completed"])
def test_singular_matrix_resolved_by_stepping_passes(monkeypatch, tmp_path, stepping):
    fake_ngspice(monkeypatch, f"Warning: singular matrix:  check node n.xvco.nop#t\n\n{stepping}\n")
    assert sim.run(tmp_path / "a.sp") >= 0


@pytest.mark.parametrize("text, code", [
    ("Warning: singular matrix:  check node n.xvco.nop#t\n", 0),
    ("Note: Dynamic gmin stepping completed\nError: gmin stepping failed\n", 0),
    ("Note: Dynamic gmin stepping completed\nsimulation(s) aborted\n", 0),
    ("", 1),
])
def test_noise_run_fails_on_an_unresolved_error(monkeypatch, tmp_path, text, code):
    fake_ngspice(monkeypatch, text, code)
    with pytest.raises(sim.SimulationError):
        sim.run(tmp_path / "a.sp")


def test_a_false_operating_point_fails():
    noise.check_currents({"vhold_r1": -3.5e-4, "vhold_vbpr": 1e-6}, "deck")
    for current in (-2.8e7, float("nan")):
        with pytest.raises(noise.NoiseError):
            noise.check_currents({"vhold_r1": current}, "deck")


def test_an_unknown_corner_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.corner_point("nokit", tmp_path / "point", tmp_path)


def test_pump_noise_follows_the_trimmed_current():
    f = np.logspace(4, math.log10(125e6), 50)
    found = {"frequency_hz": f, "ring_white": 1e-2 / f ** 2, "ring_flicker": 1e3 / f ** 3, "ring_bias": 1e-2 / f ** 2,
             "pump": np.full(f.size, 1e-26), "pump_current_a": 15e-6, "temp_k": 300.0}
    plain = noise.combine(found, LOOP)["curves"]["pump"]
    doubled = noise.combine(found, dict(LOOP, icp_a=30e-6))["curves"]["pump"]
    # twice the noise current, through half the in-band gain from pump current to output phase
    assert doubled[0] / plain[0] == pytest.approx(0.5, rel=1e-3)


# PHYSICAL BOUNDS

SHOT = 2 * 1.602176634e-19  # 2q


@pytest.mark.parametrize("currents", [{"vdd": -2e-3, "vhold_r1": 1e-3}, {"vdd": 1e-3, "vhold_r1": -2e-3}])
def test_white_noise_is_bounded_by_the_shot_noise_of_every_source(currents):
    # 3 mA in all, whatever the signs
    bound = noise.SHOT_BOUND * SHOT * 3e-3
    noise.check_density(np.array([0.1, 0.8]) * bound, currents, "deck")
    with pytest.raises(noise.NoiseError):
        noise.check_density(np.array([0.1, 1.25]) * bound, currents, "deck")


def test_the_stage_deck_with_a_false_pivot_order_fails():
    # stage decks 7 and 8 of the model bench at ss in the run of commit f13e2b4, with 0.68 mA in the held sources
    currents = {"vhold_r1": 4.08e-4, "vhold_r2": -1.42e-4, "vhold_r3": -1.23e-4, "vhold_vbpr": 6.0e-6,
                "vhold_vbnr": 1.7e-6}
    noise.check_density(np.full(25, 7.8e-12 ** 2), currents, "noise_stage7")
    with pytest.raises(noise.NoiseError):
        noise.check_density(np.full(25, 1.69e-5 ** 2), currents, "noise_stage8")


@pytest.mark.parametrize("white, currents", [
    (np.full(3, 1e-24), {}),
    (np.full(3, 1e-24), {"vdd": 0.0}),
    (np.full(3, 1e-24), {"vdd": float("nan")}),
    (np.array([1e-24, float("nan"), 1e-24]), {"vdd": 1e-3}),
    (np.array([]), {"vdd": 1e-3}),
])
def test_density_check_fails_on_missing_or_garbled_input(white, currents):
    with pytest.raises(noise.NoiseError):
        noise.check_density(white, currents, "deck")


VCO = """.subckt vco vdd vss vctrl vbn band3 band2 band1 band0 out
Nps1 ps1 vbpr vdd vdd pmos_lvt nfin=2 l=42n
Npi1 r1 r3 ps1 vdd pmos_lvt nfin=2 l=42n
Nni1 r1 r3 ns1 vss nmos_lvt nfin=2 l=42n
Nns1 ns1 vbnr vss vss nmos_lvt nfin=2 l=42n
Nni2 r2 r1 vss vss nmos_lvt nfin=2 l=42n
.ends
"""


def stage_run(monkeypatch, tmp_path, white_each):
    """held_noise on a fake ring whose two devices each give WHITE_EACH times the bound into r1, and one of them
    a flicker part ten times the bound, with 3 mA in the deck's sources."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(VCO)
    point = sim.Corner("tt", "tt", 25.0, 0.7, tmp_path, tmp_path / "header.spice", netlist, None, {})
    time = np.linspace(0, 1e-9, 11)
    table = {"time": time, "v(vbn)": np.full(11, 0.33)}
    table.update({f"v(xvco.{node})": np.full(11, 0.35) for node in ("ps1", "vbpr", "r1", "r3", "ns1", "vbnr", "r2")})
    bound = noise.SHOT_BOUND * SHOT * 3e-3
    flicker = 10 * bound * np.ones(noise.NOISE_GRID.size)
    white = white_each * bound * np.ones(noise.NOISE_GRID.size)
    output = {"frequency": noise.NOISE_GRID, "onoise_spectrum": np.sqrt(2 * white + flicker),
              "onoise_n.xvco.npi1": np.sqrt(white + flicker), "onoise_n.xvco.npi1_1overf": np.sqrt(flicker),
              "onoise_n.xvco.nni1": np.sqrt(white)}
    currents = {"vhold_r1": 4e-4, "vhold_r2": -4e-4, "vhold_r3": 2e-4, "vhold_vbpr": 0.0, "vhold_vbnr": 0.0,
                "vdd": -2e-3}
    monkeypatch.setattr(noise, "noise_tables", lambda *args, **options: ([output], currents, 0.0))
    return noise.held_noise(point, LOOP, table, [0.2e-9, 0.5e-9, 0.8e-9])


def test_held_noise_bounds_the_white_sum_of_all_devices(monkeypatch, tmp_path):
    white, flicker, _ = stage_run(monkeypatch, tmp_path, 0.4)
    assert set(white) == {"n.xvco.npi1", "n.xvco.nni1"} and white["n.xvco.nni1"].shape == (3, noise.NOISE_GRID.size)
    with pytest.raises(noise.NoiseError):
        stage_run(monkeypatch, tmp_path, 0.625)


def test_an_output_phase_of_a_radian_fails():
    f = np.logspace(4, math.log10(125e6), 50)
    found = {"frequency_hz": f, "ring_white": 1e-2 / f ** 2, "ring_flicker": 1e3 / f ** 3, "ring_bias": 1e-2 / f ** 2,
             "pump": np.full(f.size, 1e-26), "pump_current_a": 15e-6, "temp_k": 300.0}
    plain = noise.combine(found, LOOP)["jitter_ps"] * 1e-12 * 2 * math.pi * 19 * 250e6  # rad rms

    def scaled(phase):
        power = (phase / plain) ** 2
        return dict(found, temp_k=300.0 * power, pump=found["pump"] * power,
                    **{key: found[key] * power for key in ("ring_white", "ring_flicker", "ring_bias")})

    assert noise.combine(scaled(0.95), LOOP)["jitter_ps"] == pytest.approx(0.95 / (2 * math.pi * 4.75e9) * 1e12)
    with pytest.raises(noise.NoiseError):
        noise.combine(scaled(1.05), LOOP)


# DECKS

def test_every_noise_deck_asks_for_sturdy_pivots_before_its_first_analysis():
    for held in ([], ["vhold"]):
        lines = noise.noise_control([("v(sense)", "vhold")], "deck", held).splitlines()
        first = min(index for index, line in enumerate(lines) if line.split()[0] in ("op", "noise"))
        assert lines.index("option pivrel=0.1") < first


def test_nodeset_names_the_probe_ports_at_the_top():
    text = noise.nodeset({"vbpr": 0.28, "ns1": 0.03, "r1": 0.1}, ["vbpr", "ns1", "r1"])
    assert text == ".nodeset v(vbpr)=0.28 v(xvco.ns1)=0.03 v(r1)=0.1\n"


BIAS_CELL = ".subckt bias vdd vss ref iref vbn vbp sel2 sel1 sel0 vref vlo vhi\n.ends\n"


def test_ring_deck_starts_its_bias_from_the_given_state(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(BIAS_CELL)

    class Point:
        pass

    point = Point()
    point.netlist = netlist
    deck = noise.ring_deck(point, LOOP, 1e-9, False, ".nodeset v(xbias.vg)=0.3 v(vbn)=0.33")
    lines = deck.splitlines()
    assert ".options rshunt=1e12" in lines and ".nodeset v(xbias.vg)=0.3 v(vbn)=0.33" in lines
    assert lines.index(".nodeset v(xbias.vg)=0.3 v(vbn)=0.33") < lines.index(".tran 1p 1.000000000e-09 0 1e-12")


def test_bias_start_is_the_unclocked_state_as_a_nodeset(monkeypatch):
    monkeypatch.setattr(noise.decks, "bias_state", lambda point, name: (".ic v(xbias.vg)=0.3 v(vdd)={vdd}", 1.5))
    assert noise.bias_start(None) == (".nodeset v(xbias.vg)=0.3 v(vdd)={vdd}", 1.5)
