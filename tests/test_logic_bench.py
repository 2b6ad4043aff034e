import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

import logic_bench  # noqa: E402
from logic_bench import BenchError  # noqa: E402

CASE_OUTPUT = "logic: lock_n19: PASS\ncase_failures = 2\ncase_flagged = 1\n- Verilator: $finish at 6us\n"


# FIGURES

def test_figure_reads_its_own_line():
    assert logic_bench.figure("a = 1\nfailures = 7\nb = 3\n", "failures") == 7


def test_figure_ignores_prefixed_names():
    assert logic_bench.figure("case_failures = 5\nfailures = 0\n", "failures") == 0


@pytest.mark.parametrize("text", ["", "failures 3\n", "logic: failures\n", "failures = 1\nfailures = 1\n",
                                  "failures = 1.5\n", "failures = none\n", "failures =\n"])
def test_figure_missing_twice_or_garbled_fails(text):
    with pytest.raises(BenchError):
        logic_bench.figure(text, "failures")


# CASE RUNS

def test_case_result_known_answer():
    assert logic_bench.case_result(CASE_OUTPUT, 0) == (2, 1)


def test_case_result_crash_fails():
    with pytest.raises(BenchError):
        logic_bench.case_result(CASE_OUTPUT, 1)


@pytest.mark.parametrize("text", ["case_failures = 0\n", "case_flagged = 0\n", "case_failures = 0\ncase_flagged = 2\n",
                                  "case_failures = -1\ncase_flagged = 0\n"])
def test_case_result_incomplete_or_out_of_range_fails(text):
    with pytest.raises(BenchError):
        logic_bench.case_result(text, 0)


# SUMMARY

def test_summary_adds_unequal_failures():
    results = {"a": ("lock", 3, 0), "b": ("timeout", 0, 0), "c": ("lock", 1, 0)}
    assert logic_bench.summary(results) == (4, 0)


@pytest.mark.parametrize("order", [(1, 0), (0, 1)])
def test_summary_needs_every_unreachable_case_flagged(order):
    results = {f"u{i}": ("unreachable", 0, flagged) for i, flagged in enumerate(order)}
    assert logic_bench.summary(results) == (0, 0)


def test_summary_flags_when_every_unreachable_case_flagged():
    results = {"u0": ("unreachable", 0, 1), "u1": ("unreachable", 0, 1), "l": ("lock", 0, 0)}
    assert logic_bench.summary(results) == (0, 1)


def test_summary_without_unreachable_case_reads_zero():
    assert logic_bench.summary({"l": ("lock", 0, 0)}) == (0, 0)


# PARAMETER SETS

def test_fitted_sets_leave_out_hand_written(tmp_path):
    for name in ("model_hand_tt", "logic_slow_ring", "model_ss", "model_ff", "model_hand_unreachable"):
        (tmp_path / f"{name}.params").write_text("")
    (tmp_path / "notes.txt").write_text("")
    assert logic_bench.fitted_sets(tmp_path) == ["model_ff", "model_ss"]


def test_every_case_names_a_set_that_exists():
    folder = Path(logic_bench.SETS)
    names = [case[0] for case in logic_bench.case_list(folder)]
    assert len(names) == len(set(names))
    for case in logic_bench.case_list(folder):
        assert (folder / f"{case[1]}.params").is_file()
