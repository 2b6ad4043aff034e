import math
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "pll_core.sv"
SMOKE = ROOT / "model" / "smoke_tb.sv"
HAND = ROOT / "tests" / "cases" / "model_hand_tt.params"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def icarus(folder, parameters, top="smoke_tb"):
    """Compile and run a bench in Icarus; returns the finished process."""
    binary = folder / "bench.vvp"
    defines = [f"-P{top}.{name}={value}" for name, value in parameters.items()]
    subprocess.run([tool("iverilog"), "-g2012", "-o", str(binary), "-s", top, *defines, str(MODEL), str(SMOKE)],
                   check=True, cwd=folder)
    return subprocess.run([tool("vvp"), "-n", str(binary)], cwd=folder, capture_output=True, text=True, timeout=300)


def verilator(folder, parameters, top="smoke_tb"):
    defines = [f"-G{name}={value}" for name, value in parameters.items()]
    subprocess.run([tool("verilator"), "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                    "--top-module", top, "--Mdir", str(folder / "obj_dir"), "-o", "bench", *defines,
                    str(MODEL), str(SMOKE)], check=True, cwd=folder, capture_output=True)
    return subprocess.run([str(folder / "obj_dir" / "bench")], cwd=folder, capture_output=True, text=True, timeout=300)


def quoted(path):
    return f'"{path}"'


@pytest.mark.parametrize("simulator", [icarus, verilator])
def test_closed_loop_locks_at_n19(tmp_path, simulator):
    done = simulator(tmp_path, {"PARAMETER_FILE": quoted(HAND)})
    assert done.returncode == 0, done.stdout + done.stderr
    assert "smoke: PASS" in done.stdout
    line = next(text for text in done.stdout.splitlines() if text.startswith("smoke: fb edges"))
    vctrl = float(line.split("vctrl ")[1].split()[0])
    # band 1 of the hand set reaches 4.75 GHz at 0.364 V
    assert vctrl == pytest.approx(0.364, abs=0.003)


@pytest.mark.parametrize("p, s, band", [(3, 0, 10), (3, 2, 7), (4, 1, 4)])
def test_every_fb_cycle_holds_n_ring_cycles(tmp_path, p, s, band):
    # the smoke bench fails unless each judged fb period holds exactly 4P + S ring cycles
    done = icarus(tmp_path, {"PARAMETER_FILE": quoted(HAND), "P": p, "S": s, "BAND": band})
    assert done.returncode == 0, done.stdout + done.stderr
    assert "smoke: PASS" in done.stdout


def test_unreachable_ring_does_not_lock(tmp_path):
    done = icarus(tmp_path, {"PARAMETER_FILE": quoted(ROOT / "tests" / "cases" / "model_hand_unreachable.params"),
                             "BAND": 0})
    assert done.returncode != 0
    assert "smoke: PASS" not in done.stdout
    line = next(text for text in done.stdout.splitlines() if text.startswith("smoke: fb edges"))
    # the pump drives vctrl to the rail and no further
    assert float(line.split("vctrl ")[1].split()[0]) == pytest.approx(0.7, abs=1e-6)


@pytest.mark.parametrize("corner, band, temp, vdd", [("tt", 1, 25.0, 0.7), ("ss", 0, 105.0, 0.665),
                                                     ("ff", 3, -40.0, 0.735)])
def test_fitted_files_lock_at_n19(tmp_path, corner, band, temp, vdd):
    path = ROOT / "tests" / "cases" / f"model_{corner}.params"
    done = icarus(tmp_path, {"PARAMETER_FILE": quoted(path), "BAND": band, "TEMP": temp, "VDD": vdd})
    assert done.returncode == 0, done.stdout + done.stderr
    assert "smoke: PASS" in done.stdout


def edited(tmp_path, change):
    lines = HAND.read_text().splitlines()
    path = tmp_path / "edited.params"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("filter_c2_pf")], "lacks parameter filter_c2_pf"),
    (lambda lines: lines + ["filter_c3_pf 1.0"], "unknown parameter filter_c3_pf"),
    (lambda lines: lines + ["filter_r_ohm 9000"], "filter_r_ohm is given twice"),
    (lambda lines: [line.replace("8600", "8.6k") for line in lines], "is not one name and one number"),
    (lambda lines: [line.replace("pfd_error_ps_07     5", "pfd_error_ps_07  -5") for line in lines],
     "must rise strictly"),
    (lambda lines: [line for line in lines if not line.startswith("pump_trim_")] + ["pump_trim_step 0.03"],
     "unknown parameter pump_trim_step"),
    (lambda lines: [line for line in lines if not line.startswith("pump_trim_high")], "lacks parameter pump_trim_high"),
    (lambda lines: [line.replace("ring_start_share         0.545", "ring_start_share 1.2") for line in lines],
     "fixed share is out of range"),
])
def test_bad_parameter_file_stops_the_model(tmp_path, change, message):
    done = icarus(tmp_path, {"PARAMETER_FILE": quoted(edited(tmp_path, change))})
    assert done.returncode != 0
    assert message in done.stdout + done.stderr
    assert "smoke: PASS" not in done.stdout


def test_missing_parameter_file_stops_the_model(tmp_path):
    done = icarus(tmp_path, {"PARAMETER_FILE": quoted(tmp_path / "none.params")})
    assert done.returncode != 0
    assert "cannot open parameter file" in done.stdout + done.stderr


# RING START

START = ROOT / "model" / "start_tb.sv"
WINDOW = 50e-9


def start_frequencies(folder, fast_until):
    binary = folder / "start.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-o", str(binary), "-s", "start_tb",
                    f"-Pstart_tb.PARAMETER_FILE={quoted(HAND)}", f"-Pstart_tb.FAST_UNTIL={fast_until}", str(MODEL),
                    str(START)], check=True, cwd=folder)
    done = subprocess.run([tool("vvp"), "-n", str(binary)], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    found = {}
    for line in done.stdout.splitlines():
        if line.startswith("start: window"):
            words = line.split()
            found[float(words[2]) * 1e-12] = float(words[5])
    assert len(found) == 4, done.stdout
    return found


def test_ring_starts_with_the_fixed_current_missing(tmp_path):
    # the hand set's share of 0.545 and Rvbn Cvbn of 320 ns, averaged over each 50 ns window
    found = start_frequencies(tmp_path, 0.0)
    settled = found[3e-6]
    for start, frequency in found.items():
        tau = 320e-9
        missing = tau / WINDOW * (math.exp(-start / tau) - math.exp(-(start + WINDOW) / tau))
        assert frequency / settled == pytest.approx(1 - 0.545 * missing, abs=0.006)
    assert found[50e-9] / settled == pytest.approx(0.568, abs=0.006)


def test_bias_fast_settles_the_ring_within_the_bias_wait(tmp_path):
    found = start_frequencies(tmp_path, 256000.0)
    settled = found[3e-6]
    for frequency in found.values():
        assert frequency / settled == pytest.approx(1.0, abs=0.006)
