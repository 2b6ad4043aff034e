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
    assert logic_bench.summary(results) == (4, 0, 0)


@pytest.mark.parametrize("order", [(1, 0), (0, 1)])
def test_summary_needs_every_unreachable_case_flagged(order):
    results = {f"u{i}": ("unreachable", 0, flagged) for i, flagged in enumerate(order)}
    assert logic_bench.summary(results) == (0, 0, 0)


def test_summary_flags_when_every_unreachable_case_flagged():
    results = {"u0": ("unreachable", 0, 1), "u1": ("unreachable", 0, 1), "l": ("lock", 0, 0)}
    assert logic_bench.summary(results) == (0, 1, 0)


def test_summary_without_unreachable_case_reads_zero():
    assert logic_bench.summary({"l": ("lock", 0, 0)}) == (0, 0, 0)


def test_summary_counts_a_listed_miss_apart():
    results = {"a": ("lock", 2, 0), "s": ("slow_start", 3, 0)}
    assert logic_bench.summary(results, {"s": "reason"}) == (2, 0, 1)
    assert logic_bench.summary(results, {"a": "reason"}) == (3, 0, 1)


def test_summary_fails_a_listed_miss_that_passes():
    results = {"a": ("lock", 0, 0), "s": ("slow_start", 0, 0)}
    assert logic_bench.summary(results, {"s": "reason"}) == (1, 0, 0)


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


def test_crossing_sets_get_lock_cases_at_their_corner(tmp_path):
    for name in ("model_tt", "model_hand_ff_rc_high", "model_ss_rc_low", "model_hand_tt"):
        (tmp_path / f"{name}.params").write_text("")
    generated = {case[0]: case for case in logic_bench.case_list(tmp_path)[len(logic_bench.CASES):]}
    assert sorted(generated) == sorted(f"lock_n{divide}_{name}" for divide in (12, 19)
                                       for name in ("model_tt", "model_hand_ff_rc_high", "model_ss_rc_low"))
    assert generated["lock_n19_model_hand_ff_rc_high"][4] == {"temp": -40, "vdd": 0.735}
    assert generated["lock_n12_model_ss_rc_low"][4] == {"temp": 105, "vdd": 0.665}
    assert generated["lock_n12_model_tt"][4] == {}


def test_crossing_set_without_a_corner_fails(tmp_path):
    (tmp_path / "model_rc_high.params").write_text("")
    with pytest.raises(BenchError):
        logic_bench.case_list(tmp_path)


# TRIMMED BANDWIDTH

LOOP_OUTPUT = ("logic: a: loop divide 19 band 1 trim 12 vint 0.36401 flags 01\n"
               "logic: a: lock 4.8 us\nlogic: a: loop divide 12 band 11 trim 13 vint 0.35800 flags 81\n")


def test_loop_figures_read_every_loop_line():
    assert logic_bench.loop_figures(LOOP_OUTPUT) == [(19, 1, 12, 0.36401), (12, 11, 13, 0.358)]
    assert logic_bench.loop_figures("logic: a: loop divide 19 band 1 trim x vint 0.3 flags 01\n") == []


def hand_parameters():
    return logic_bench.fit.read_parameters(Path(logic_bench.SETS) / "model_hand_tt.params")


def test_trimmed_bandwidth_grows_with_the_trim():
    # band 1 holds N = 19 at 0.364 V in the typical set
    low = logic_bench.trimmed_bandwidth(hand_parameters(), 0.7, 25.0, 19, 1, 8, 0.364)
    high = logic_bench.trimmed_bandwidth(hand_parameters(), 0.7, 25.0, 19, 1, 24, 0.364)
    assert 5 < low["bw_mhz"] < high["bw_mhz"] < 20
    # the pump goes from 20/28 to 28/20 of code 16, 1.96 times the gain, and the bandwidth follows it
    assert high["bw_mhz"] / low["bw_mhz"] == pytest.approx(2.0, abs=0.2)


def test_trimmed_bandwidth_off_the_lock_point_fails():
    with pytest.raises(BenchError):
        logic_bench.trimmed_bandwidth(hand_parameters(), 0.7, 25.0, 19, 1, 16, 0.30)
    with pytest.raises(logic_bench.measure.MeasureError):
        logic_bench.trimmed_bandwidth(hand_parameters(), 0.7, 25.0, 19, 15, 16, 0.364)


def test_bandwidth_check_counts_a_loop_outside_the_window(capsys):
    path = Path(logic_bench.SETS) / "model_hand_tt.params"
    inside = logic_bench.bandwidth_check("a", path, {}, [(19, 1, 12, 0.364)])
    # code 0 leaves the loop at 12/28 of its design gain, below 8 MHz
    outside = logic_bench.bandwidth_check("b", path, {}, [(19, 1, 0, 0.364), (19, 1, 12, 0.364)])
    assert (inside, outside) == (0, 1)
    assert logic_bench.bandwidth_check("c", path, {"saturate": 0}, [(19, 1, 0, 0.364)]) == 0
    assert "FAIL outside 8 to 12 MHz" in capsys.readouterr().out
