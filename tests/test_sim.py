import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import sim  # noqa: E402


def corner(tmp_path, header_text):
    header = tmp_path / "header.spice"
    header.write_text(header_text)
    return sim.Corner("tt", "tt", 25.0, 0.7, tmp_path, header, tmp_path / "cells.spice", None, {})


def test_seeded_header_replaces_the_seed_only(tmp_path):
    point = corner(tmp_path, "* tt\n.include models.pm\n.option seed=1 reltol=1e-4\n.temp 25\n")
    text = sim.seeded_header(point, 7).read_text()
    assert ".option seed=7 reltol=1e-4" in text
    assert ".option seed=1" not in text and ".temp 25" in text
    assert sim.seeded_header(point, 8).read_text() != text


def test_seeded_header_without_a_seed_fails(tmp_path):
    with pytest.raises(sim.SimulationError):
        sim.seeded_header(corner(tmp_path, "* tt\n.temp 25\n"), 3)


def test_deck_uses_the_seeded_header_and_sets_mismatch(tmp_path):
    point = corner(tmp_path, ".option seed=1\n")
    nominal = sim.deck(point, "a", "R1 a 0 1k\n.tran 1p 1n", ["v(a)"]).read_text()
    seeded = sim.deck(point, "b", "R1 a 0 1k\n.tran 1p 1n", ["v(a)"], seed=4).read_text()
    assert ".param mismatch=0" in nominal and "header.spice" in nominal
    assert ".param mismatch=1" in seeded and "header_seed4.spice" in seeded


def test_read_rejects_a_garbled_table(tmp_path):
    path = tmp_path / "x.dat"
    path.write_text("time v(a)\n0 1\n1e-9\n")
    with pytest.raises((sim.SimulationError, ValueError)):
        sim.read(path)
    with pytest.raises(sim.SimulationError):
        sim.read(tmp_path / "missing.dat")


# PIPE MODE

RC = "V1 a 0 1\nR1 a b 1k\nC1 b 0 10p\n.ic v(b)=0\n.tran 10p 30n 0 10p uic"


def rc_corner(tmp_path):
    point = corner(tmp_path, "* header\n")
    point.netlist.write_text("* no cells\n")
    return point


def test_paused_run_stops_where_it_is_asked(tmp_path):
    pauses = []

    def decide(table):
        pauses.append(table["time"][-1])
        return 12e-9 if len(pauses) == 1 else None

    table, seconds = sim.simulate_paused(rc_corner(tmp_path), "rc", RC, ["v(b)"], ["v(b)"], 5e-9, decide)
    assert len(pauses) == 2
    assert 5e-9 < pauses[0] <= 5.011e-9 and 12e-9 < pauses[1] <= 12.011e-9
    assert table["time"][-1] == pauses[1]
    # RC of 10 ns charging from zero towards 1 V
    assert table["v(b)"][-1] == pytest.approx(1 - math.exp(-table["time"][-1] / 10e-9), abs=1e-4)
    assert seconds >= 0
    assert ".control" not in (tmp_path / "rc.sp").read_text()


def test_paused_run_ends_with_its_tran(tmp_path):
    table, _ = sim.simulate_paused(rc_corner(tmp_path), "rc", RC, ["v(b)"], ["v(b)"], 5e-9, lambda table: 40e-9)
    assert table["time"][-1] == pytest.approx(30e-9, rel=1e-9)
    assert table["v(b)"][-1] == pytest.approx(1 - math.exp(-3), abs=1e-4)


def test_paused_run_fails_on_a_deck_error(tmp_path):
    with pytest.raises(sim.SimulationError):
        sim.simulate_paused(rc_corner(tmp_path), "bad", RC + "\nX1 b 0 nosuch", ["v(b)"], ["v(b)"], 5e-9,
                            lambda table: None)


def test_paused_run_fails_on_a_pause_in_the_past(tmp_path):
    with pytest.raises(sim.SimulationError):
        sim.simulate_paused(rc_corner(tmp_path), "rc", RC, ["v(b)"], ["v(b)"], 5e-9, lambda table: 2e-9)


def test_children_cpu_counts_a_finished_child():
    import subprocess
    work = "import time\nx = 0\nwhile time.process_time() < 0.4:\n    x += 1\nprint(time.process_time())"
    before = sim.children_cpu()
    own = float(subprocess.run([sys.executable, "-c", work], capture_output=True, text=True, check=True).stdout)
    spent = sim.children_cpu() - before
    assert own >= 0.4
    assert own * 0.9 - 0.02 <= spent <= own * 1.1 + 0.2
