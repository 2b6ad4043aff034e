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
