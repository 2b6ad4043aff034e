import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import compare  # noqa: E402
import fit  # noqa: E402
import lock_full_model  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
from fitted import Fitted  # noqa: E402

VDD = 0.7
TREF = 4e-9
CASES = Path(__file__).resolve().parent / "cases"
TYPICAL = CASES / "model_tt.params"


def needs_icarus():
    if not (shutil.which("iverilog") and shutil.which("vvp")):
        pytest.fail("iverilog or vvp is not installed")


# PER-CYCLE ERROR

RESPONSE = np.array([40, 30, 20, 10, 0, -10, -20, -30, -40, -35]) * 1e-12


def test_cycles_error_of_one_cycle_off_in_both_orders():
    early = RESPONSE.copy()
    early[0] += 8e-12
    late = RESPONSE.copy()
    late[-2] -= 6e-12
    assert compare.cycles_error_pct(RESPONSE, early) == pytest.approx(20, abs=1e-9)
    assert compare.cycles_error_pct(RESPONSE, late) == pytest.approx(15, abs=1e-9)
    # the transistors' own peak is the scale
    assert compare.cycles_error_pct(early, RESPONSE) == pytest.approx(100 * 8 / 48, abs=1e-9)
    assert compare.cycles_error_pct(late, RESPONSE) == pytest.approx(100 * 6 / 46, abs=1e-9)


def test_cycles_error_of_a_doubled_and_a_swapped_response():
    assert compare.cycles_error_pct(RESPONSE, 2 * RESPONSE) == pytest.approx(100, abs=1e-9)
    assert compare.cycles_error_pct(RESPONSE, -RESPONSE) == pytest.approx(200, abs=1e-9)
    assert compare.cycles_error_pct(RESPONSE, RESPONSE) == 0


@pytest.mark.parametrize("model", [RESPONSE[:9], np.array([]), np.where(np.arange(10) == 4, np.nan, RESPONSE),
                                   RESPONSE.reshape(2, 5)])
def test_cycles_error_missing_or_garbled_fails(model):
    with pytest.raises(measure.MeasureError):
        compare.cycles_error_pct(RESPONSE, model)
    with pytest.raises(measure.MeasureError):
        compare.cycles_error_pct(model, RESPONSE)


def test_cycles_error_without_a_transistor_error_fails():
    with pytest.raises(measure.MeasureError):
        compare.cycles_error_pct(np.zeros(10), RESPONSE)


def test_cycle_errors_take_the_ten_edges_after_the_pump():
    ref = 10e-9 + np.arange(12) * TREF
    errors = np.linspace(40e-12, -40e-12, 12)
    # the first edge comes before the pump
    assert compare.cycle_errors(ref, ref + errors, ref[0] + 0.4e-9) == pytest.approx(errors[1:11], abs=1e-18)
    with pytest.raises(measure.MeasureError):
        compare.cycle_errors(ref, ref + errors, ref[2] + 0.4e-9)
    with pytest.raises(measure.MeasureError):
        compare.cycle_errors(ref, (ref + errors)[:5], ref[0] + 0.4e-9)


# RECORD

def test_record_reads_back_what_it_wrote(tmp_path):
    record = {"band": 3, "temp": 25.0, "vdd": 0.7, "first": 7.53e-9, "frequency": 4.7512345678e9, "pump": 8.1e-9,
              "ref": np.array([7.7e-9, 8.9e-9, 12.9e-9]), "fb": np.array([7.53e-9, 11.55e-9])}
    compare.write_record(tmp_path / "record.txt", record)
    found = compare.read_record(tmp_path / "record.txt")
    assert found["band"] == 3 and found["frequency"] == pytest.approx(4.7512345678e9, rel=1e-11)
    assert found["ref"] == pytest.approx(record["ref"], rel=1e-11) and found["fb"].size == 2


@pytest.mark.parametrize("text", ["", "band 1\n", "band 1\ntemp 25\nvdd 0.7\nfirst 1e-9\nfrequency 4.7e9\npump 2e-9\nref 1e-9\n",
                                  "band 1 2\ntemp 25\nvdd 0.7\nfirst 1e-9\nfrequency 4.7e9\npump 2e-9\nref 1e-9\nfb 1e-9\n",
                                  "band 1\ntemp 25\nvdd 0.7\nfirst 1e-9\nfrequency x\npump 2e-9\nref 1e-9\nfb 1e-9\n",
                                  "band 1\ntemp 25\nvdd 0.7\nfirst nan\nfrequency 4e9\npump 2e-9\nref 1e-9\nfb 1e-9\n",
                                  "band 1\ntemp 25\nvdd 0.7\nfirst 1e-9\nfrequency 4e9\npump 2e-9\nref 1e-9\nfb 1e-9\nfb 2e-9\n"])
def test_record_missing_or_garbled_fails(tmp_path, text):
    (tmp_path / "record.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        compare.read_record(tmp_path / "record.txt")


def test_record_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        compare.read_record(tmp_path / "none.txt")


def test_cycles_record_from_a_table():
    t = np.linspace(0, 40e-9, 40001)
    ref_edges, fb_edges = [9e-9, 13.1e-9, 17.1e-9], [2e-9, 8.7e-9, 12.7e-9, 16.8e-9]
    wave = lambda edges: np.where(np.any([(t >= e) & (t < e + 1e-9) for e in edges], axis=0), VDD, 0.0)  # noqa: E731
    table = {"time": t, "v(ref)": wave([5e-9] + ref_edges), "v(xcore.fb)": wave(fb_edges)}
    plan = {"first": 8.7e-9, "frequency": 4.75e9, "pump": 9.3e-9}
    record = compare.cycles_record(table, VDD, plan, 2, 25.0)
    assert record["ref"] == pytest.approx([5e-9] + ref_edges, abs=2e-12) and record["fb"] == pytest.approx(fb_edges[1:], abs=2e-12)
    assert record["pump"] == 9.3e-9 and record["band"] == 2
    with pytest.raises(measure.MeasureError):
        compare.cycles_record({"time": t, "v(ref)": table["v(ref)"]}, VDD, plan, 2, 25.0)


# THE MODEL FROM A RECORD
# A record made by the model itself stands in for the transistor cycles, so the right model must give nearly
# nothing and a model with the pump, the ring's gain or the divider wrong must not.

def scaled(path, target, names, factor):
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and not words[0].startswith("#") and any(words[0].startswith(name) for name in names):
            line = f"{words[0]} {float(words[1]) * factor!r}"
        lines.append(line)
    target.write_text("\n".join(lines) + "\n")
    return target


@pytest.fixture(scope="module")
def made(tmp_path_factory):
    needs_icarus()
    folder = tmp_path_factory.mktemp("made")
    fitted = Fitted(fit.read_parameters(TYPICAL), VDD)
    band = fitted.band(19 * 250e6, 25.0)
    vstart = fitted.lock_voltage(band, 19 * 250e6, 25.0) + 0.002
    frequency = fitted.frequency(band, vstart, 25.0)
    never = compare.EDGES_RELEASE + 4 * TREF
    _, fb, _ = compare.model_edges(folder, "made_probe", TYPICAL, band, 25.0, VDD, vstart, pump_on=never, stop=never)
    placed = loop.placed_reference(fb[0], frequency, driver_delay=0.0)
    pump = fb[0] + 0.85e-9
    ref, fb_edges, _ = compare.model_edges(folder, "made", TYPICAL, band, 25.0, VDD, vstart, [fb[0] - 5.9e-9, fb[0] - 1.9e-9, *placed], pump,
                                        placed[-1] + TREF / 2)
    record = {"band": band, "temp": 25.0, "vdd": VDD, "first": fb[0], "frequency": frequency, "pump": pump, "ref": ref,
              "fb": fb_edges}
    return folder, record, vstart


def test_model_against_its_own_cycles(made):
    folder, record, vstart = made
    found = compare.compare_cycles(folder, TYPICAL, record)
    assert found["error_pct"] < 0.01 and found["vstart"] == pytest.approx(vstart, abs=1e-6)
    # fb late over the first cycles and early over the last
    assert found["transistor"][0] > 20e-12 and found["transistor"][-1] < -20e-12


@pytest.mark.parametrize("names", [("pump_current_ua", "pfd_charge_fc_"),
                                   ("ring_fixed_1", "ring_fixed_2", "ring_fixed_3", "ring_shape_")])
def test_model_with_a_doubled_pump_or_ring_gain_misses(made, tmp_path, names):
    folder, record, _ = made
    path = scaled(TYPICAL, tmp_path / "doubled.params", names, 2.0)
    assert compare.compare_cycles(folder, path, record)["error_pct"] > 20


def test_model_with_another_divide_ratio_fails(made):
    folder, record, _ = made
    with pytest.raises(measure.MeasureError):
        compare.compare_cycles(folder, TYPICAL, record, ratio=18)


def test_model_without_a_band_at_the_core_frequency_fails(made):
    folder, record, _ = made
    with pytest.raises(measure.MeasureError):
        compare.compare_cycles(folder, TYPICAL, {**record, "frequency": 20e9})


# WHOLE-TRANSISTOR LOCK AGAINST THE MODEL

def test_lock_comparison_of_the_model_with_itself(tmp_path, capsys):
    needs_icarus()
    fitted = Fitted(fit.read_parameters(TYPICAL), VDD)
    band = fitted.band(19 * 250e6, 25.0)
    never = compare.EDGES_RELEASE + 4 * TREF
    _, fb, _ = compare.model_edges(tmp_path, "probe", TYPICAL, band, 25.0, VDD, 0.35, pump_on=never, stop=never)
    reference = fb[0] - 0.25e-9 + np.arange(120) * TREF
    ref, fb_edges, _ = compare.model_edges(tmp_path, "made", TYPICAL, band, 25.0, VDD, 0.35, reference,
                                        stop=reference[-1] + TREF / 2)
    compare.write_record(tmp_path / "lock_full_edges.txt", {
        "band": band, "temp": 25.0, "vdd": VDD, "vstart": 0.35, "first": fb[0],
        "frequency": fitted.frequency(band, 0.35, 25.0), "ref": ref, "fb": fb_edges})
    assert lock_full_model.main(tmp_path, TYPICAL) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["step_error_pct_same_frequency"]) < 0.01
    rows = np.loadtxt(tmp_path / "responses.txt")
    assert rows.shape == (120, 3) and rows[0, 0] == pytest.approx(250, abs=10)
    assert float(printed["transistor_peak_error_ps"]) == pytest.approx(np.max(np.abs(rows[:, 0])), abs=1e-3)

    # a doubled pump moves the response
    doubled = scaled(TYPICAL, tmp_path / "doubled.params", ("pump_current_ua", "pfd_charge_fc_"), 2.0)
    lock_full_model.main(tmp_path, doubled)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["step_error_pct_same_frequency"]) > 20


def test_lock_comparison_without_its_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        lock_full_model.main(tmp_path, TYPICAL)


def test_cycles_model_reruns_a_bench_folder(made, tmp_path, capsys):
    import cycles_model

    _, record, _ = made
    compare.write_record(tmp_path / "cycles_transistor.txt", record)
    (tmp_path / "model.params").write_text(TYPICAL.read_text())
    assert cycles_model.main(tmp_path) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["cycles_model_error_pct"]) < 0.01
    (tmp_path / "cycles_transistor.txt").unlink()
    with pytest.raises(measure.MeasureError):
        cycles_model.main(tmp_path)
