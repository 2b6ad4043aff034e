import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import datasheet  # noqa: E402

LIMITS = """
[[spec]]
name = "range_low"
figure = "ring.cover_low_ghz"
max = 3.0
unit = "GHz"

[[spec]]
name = "bandwidth"
figure = "model.bw_mhz"
min = 8
max = 12
unit = "MHz"

[[spec]]
name = "range_low_2x"
figure = "ring.cover_low_ghz"
max = 3.0
unit = "GHz"
stretch = true
"""

PROJECT = """
[[spec]]
name = "force_up"
figure = "pfdcp.force_up_error_pct"
max = 3
unit = "%"
"""

VALUES = [
    ("range_low", "tt temp=-40", 2.0, "GHz"),
    ("range_low", "ss temp=105", 2.8, "GHz"),
    ("range_low", "ff temp=105", 2.5, "GHz"),
    ("bandwidth", "tt", 10.0, "MHz"),
    ("bandwidth", "ss", 11.5, "MHz"),
    ("bandwidth", "ff", 8.2, "MHz"),
    ("range_low_2x", "tt temp=-40 wire_cap=3e-16", 2.1, "GHz"),
    ("range_low_2x", "ss temp=105 wire_cap=3e-16", 2.7, "GHz"),
    ("range_low_2x", "ff temp=105 wire_cap=3e-16", 2.5, "GHz"),
    ("force_up", "tt", 0.4, "%"),
]

TEMPLATE = "Run: @RUN@\n@BINDING_ROWS@\n@OTHER_ROWS@\n@POWER@\n@JITTER@\n@WIRE_LOAD@\n@DOUBLED_MISSES@\n"

POWER = {"bias": 0.1, "pfd": 0.02, "cp": 0.03, "preset": 0.0, "win": 0.01, "vco": 1.5, "obuf": 0.3, "presc": 0.1,
         "cnt": 0.04}


def write_run(folder, values=VALUES, status=None, stretch="met", power=POWER, jitter_drop=None):
    folder.mkdir(parents=True, exist_ok=True)
    configs = (folder / "pll.limits.toml", folder / "pll.toml")
    configs[0].write_text(LIMITS)
    configs[1].write_text(PROJECT)
    run = folder / "run"
    (run / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},{unit},schematic" for row, where, value, unit in values]
    (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    status = status or {"range_low": "pass", "bandwidth": "pass", "force_up": "pass"}
    items = [{"name": name, "status": verdict, "text": ""} for name, verdict in status.items()]
    notes = [f"stretch row range_low_2x, {stretch} on the schematic: 2.7 GHz"]
    (run / "report.json").write_text(json.dumps({"checks": {"spec": {"items": items, "notes": notes}}}))
    loop = run / "spec" / "loop" / "tt"
    loop.mkdir(parents=True)
    figures = {"power_mw": sum(power.values()), **{f"power_{block}_mw": value for block, value in power.items()}}
    loop.joinpath("command.log").write_text("a note\n" + "".join(f"{k} = {v}\n" for k, v in figures.items()))
    for corner in datasheet.CORNERS:
        model = run / "spec" / "model" / corner
        model.mkdir(parents=True)
        figures = {"jitter_ps": 3.2, "jitter_n": 19, "jitter_ring_ps": 2.8, "jitter_pump_ps": 0.4,
                   "jitter_resistor_ps": 1.4, "jitter_ring_white_ps": 1.5, "jitter_ring_flicker_ps": 0.5,
                   "jitter_ring_bias_ps": 2.1}
        if jitter_drop:
            del figures[jitter_drop]
        model.joinpath("command.log").write_text("".join(f"{k} = {v}\n" for k, v in figures.items()))
    template = folder / "datasheet.in.md"
    template.write_text(TEMPLATE)
    return run, template, configs


def test_worst_is_nearest_the_bound_in_either_order():
    row = {"name": "range_low", "max": 3.0}
    values = [("a", 2.0, "GHz"), ("b", 2.8, "GHz")]
    assert datasheet.worst(row, values)[0] == "b"
    assert datasheet.worst(row, values[::-1])[0] == "b"
    lower = {"name": "range_high", "min": 4.75}
    assert datasheet.worst(lower, [("a", 5.2, ""), ("b", 5.0, "")])[0] == "b"
    assert datasheet.worst(lower, [("b", 5.0, ""), ("a", 5.2, "")])[0] == "b"


def test_worst_of_a_window_takes_the_nearer_edge():
    row = {"name": "bandwidth", "min": 8, "max": 12}
    assert datasheet.worst(row, [("tt", 10.0, ""), ("ss", 11.5, ""), ("ff", 8.2, "")])[0] == "ff"
    assert datasheet.worst(row, [("tt", 10.0, ""), ("ss", 12.1, ""), ("ff", 8.2, "")])[0] == "ss"


def test_datasheet_fills_every_table(tmp_path):
    run, template, configs = write_run(tmp_path)
    text = datasheet.build(run, "the test run", template, configs)
    assert "Run: the test run" in text and "@" not in text
    assert "| range_low | at most 3 GHz | 2.8 GHz | ss temp=105 | ring | schematic | met |" in text
    assert "| bandwidth | at least 8 and at most 12 MHz | 8.2 MHz | ff | model | model | met |" in text
    assert "| force_up | at most 3 % | 0.4 % | tt | pfdcp | schematic | met |" in text
    assert "| range_low | ss temp=105 | 2.8 GHz | 2.7 GHz | -0.1 | -3.57 |" in text
    assert "| range_low | tt temp=-40 | 2 GHz | 2.1 GHz | +0.1 | +5.00 |" in text
    assert "| vco | 1.5000 | 71.4% |" in text
    assert "| tt | 19 | 2.80 | 0.40 | 1.40 | 1.50 | 0.50 | 2.10 | 3.20 |" in text
    assert "Every row is met at the doubled load." in text


def test_binding_rows_leave_out_project_and_stretch_rows(tmp_path):
    run, template, configs = write_run(tmp_path)
    rows = datasheet.read_rows(configs)
    assert [name for name, row in rows.items() if row["binding"]] == ["range_low", "bandwidth"]


def test_open_and_missed_rows_are_told_apart(tmp_path):
    run, template, configs = write_run(tmp_path, status={"range_low": "fail", "bandwidth": "pass", "force_up": "pass"})
    report = json.loads((run / "report.json").read_text())
    report["checks"]["spec"]["items"].append({"name": "force_up", "status": "fail", "text": "", "pending": "why"})
    (run / "report.json").write_text(json.dumps(report))
    status = datasheet.read_status(run / "report.json")
    assert status["range_low"] == "missed" and status["force_up"] == "open"
    assert status["range_low_2x"] == "met (stretch)"


def test_doubled_miss_needs_a_cause_in_the_template(tmp_path):
    run, template, configs = write_run(tmp_path, stretch="missed")
    with pytest.raises(datasheet.DatasheetError, match="range_low_2x"):
        datasheet.build(run, "run", template, configs)
    template.write_text(TEMPLATE + "`range_low_2x` misses because of the test.\n")
    text = datasheet.build(run, "run", template, configs)
    assert "- `range_low_2x`: 2.7 at ss temp=105 wire_cap=3e-16" in text


def test_doubled_value_without_its_nominal_point_fails(tmp_path):
    values = [entry for entry in VALUES if entry[:2] != ("range_low", "ff temp=105")]
    run, template, configs = write_run(tmp_path, values=values)
    with pytest.raises(datasheet.DatasheetError, match="ff temp=105"):
        datasheet.build(run, "run", template, configs)


def test_missing_or_garbled_inputs_fail(tmp_path):
    run, template, configs = write_run(tmp_path / "a", jitter_drop="jitter_pump_ps")
    with pytest.raises(datasheet.DatasheetError, match="jitter_pump_ps"):
        datasheet.build(run, "run", template, configs)

    run, template, configs = write_run(tmp_path / "b")
    (run / "spec" / "values.csv").write_text("row,where,value,unit\nrange_low,tt,fast,GHz\n")
    with pytest.raises(datasheet.DatasheetError, match="no number"):
        datasheet.build(run, "run", template, configs)

    run, template, configs = write_run(tmp_path / "c")
    (run / "spec" / "loop" / "tt" / "command.log").unlink()
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.build(run, "run", template, configs)

    run, template, configs = write_run(tmp_path / "d")
    template.write_text(TEMPLATE.replace("@POWER@\n", ""))
    with pytest.raises(datasheet.DatasheetError, match="@POWER@"):
        datasheet.build(run, "run", template, configs)
