import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TARGET = 18.0  # counts per unit of P at code 16
RESULT = re.compile(r"^trim: done (\d) fail (\d) code (\d+) saturated (\d) gain (\d+)$", re.M)


def nominal(code):
    return (12 + code) / 28 if code <= 16 else 28 / (44 - code)


def nearest(gain_count, p):
    """(code, saturated) by the nominal law: the code whose half-code edges hold the goal, from the step at code 8."""
    goal = TARGET * p
    edges = [gain_count * nominal(j - 0.5) / nominal(8) for j in range(33)]
    if edges[0] >= goal:
        return 0, 1
    for j in range(1, 33):
        if edges[j] >= goal:
            return j - 1, 0
    return 31, 1


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    folder = tmp_path_factory.mktemp("trim")
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "trim.vvp"), str(ROOT / "tb" / "trim_tb.sv"),
                    str(ROOT / "rtl" / "pll_trim.sv")], check=True)

    def run(difference, p):
        done = subprocess.run(["vvp", "-n", str(folder / "trim.vvp"), f"+difference={difference}", f"+p={p}"],
                              capture_output=True, text=True, timeout=60)
        found = RESULT.search(done.stdout)
        assert done.returncode == 0 and found, done.stdout + done.stderr
        return tuple(int(value) for value in found.groups())
    return run


@pytest.mark.parametrize("difference, p", [(46, 3), (52, 4), (66, 4), (77, 4), (31, 3), (90, 4)])
def test_code_is_the_nearest_by_the_nominal_law(bench, difference, p):
    done, fail, code, saturated, gain = bench(difference, p)
    assert (done, fail) == (1, 0)
    assert abs(gain - difference) <= 1
    assert (code, saturated) == nearest(gain, p)
    assert saturated == 0


def test_known_codes():
    # 18 P at code 16 is 18 P x 20/28 = 51.4 counts at code 8 for P = 4, so 51 and 52 read code 16. Twice that
    # asks for half the current, 14/28, code 2. Code 0 saturates once 11.5/28 of the step at code 16 still
    # reaches the goal, from 126 counts, and code 31 once 28/12.5 of it falls short, below 23 counts.
    assert nearest(51, 4) == (16, 0)
    assert nearest(52, 4) == (16, 0)
    assert nearest(103, 4) == (2, 0)
    assert nearest(125, 4) == (0, 0)
    assert nearest(126, 4) == (0, 1)
    assert nearest(23, 4) == (31, 0)
    assert nearest(22, 4) == (31, 1)


@pytest.mark.parametrize("difference, p, end", [(130, 4, 0), (98, 3, 0), (22, 4, 31), (16, 3, 31)])
def test_gain_outside_the_range_saturates_at_an_end(bench, difference, p, end):
    done, fail, code, saturated, gain = bench(difference, p)
    assert (done, fail, code, saturated) == (1, 0, end, 1)
    assert nearest(gain, p) == (end, 1)


@pytest.mark.parametrize("difference", [0, -10])
def test_no_count_step_fails(bench, difference):
    done, fail, code, saturated, gain = bench(difference, 4)
    assert (done, fail, saturated) == (0, 1, 0)
