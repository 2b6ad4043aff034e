import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import measure
import noise
import sim
from decks import FREF, TREF
from fitted import BANDWIDTH_ROW, Fitted, loop_point

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import fit  # noqa: E402

RATIOS = fit.RATIOS
TEMPERATURE_ENDS = (-40.0, 105.0)
SUPPLY_ENDS = (0.665, 0.735)
HELD_ENDS = tuple((temp, vdd) for temp in TEMPERATURE_ENDS for vdd in SUPPLY_ENDS)
WINDOW = (0.2, 0.5)  # V, the control window
MODEL = sim.ROOT / "model" / "pll_core.sv"
SMOKE = sim.ROOT / "model" / "smoke_tb.sv"
HARNESS = sim.ROOT / "tb" / "model_tb.sv"

# A die's junction moves a few degrees per millisecond at most. The ramp runs about a thousand times faster to
# bound the run, and still moves the ring by under 10 MHz/us at 4.75 GHz, which a 10 MHz loop tracks within a
# few ps of phase, far inside the lock detector's two counts.
RAMP_RATE = 5.0  # C per us of model time
SUPPLY_PERIOD = 4.0  # us, one triangle between 0.665 and 0.735 V; also the dwell at each temperature end
LOCK_CYCLES = 3100  # reset release to lock or failure, with the harness's own register accesses
RUN_WORKERS = 2


# ROWS

def worst_index(values, low, high):
    """Index of the value that lies worst against a row of LOW to HIGH: least margin inside, or furthest outside."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("no value, or a value that is not a number")
    return int(np.argmin(np.minimum(values - low, high - values)))


def worst_against(values, low, high):
    return float(np.asarray(values, float)[worst_index(values, low, high)])


# LOCK POINTS FROM THE FITTED MODEL

def trimmed_loops(fitted, chosen, ratios=RATIOS, ends=TEMPERATURE_ENDS):
    """Loop points at each temperature end with the band and trim that the logic chose at each end, the same end
    included. CHOSEN maps (N, temperature) to the logic's summary."""
    rows = []
    for ratio in ratios:
        for calibration_temp in ends:
            for temp in ends:
                picked = chosen[ratio, calibration_temp]
                row = loop_point(fitted, ratio, picked["band"], picked["trim"], temp)
                rows.append({**row, "calibration_temp": calibration_temp, "temp": temp})
    return rows


def held_loops(fitted, chosen, ratios=RATIOS, ends=HELD_ENDS):
    """Loop points at every (temperature, supply) end of ENDS with the band and trim that the logic chose at each
    end, the same end included. CHOSEN maps (N, temperature, supply) to the logic's summary."""
    missing = [(ratio, *end) for ratio in ratios for end in ends if (ratio, *end) not in chosen]
    if missing:
        raise measure.MeasureError("no logic run at " + ", ".join(f"N = {ratio}, {temp:g} C, {vdd:g} V"
                                                                  for ratio, temp, vdd in missing))
    rows = []
    for ratio in ratios:
        for trim_temp, trim_vdd in ends:
            picked = chosen[ratio, trim_temp, trim_vdd]
            for temp, vdd in ends:
                row = loop_point(fitted, ratio, picked["band"], picked["trim"], temp, vdd)
                rows.append({**row, "trim_temp": trim_temp, "trim_vdd": trim_vdd, "temp": temp, "vdd": vdd})
    return rows


def held_worst(rows, low=BANDWIDTH_ROW[0], high=BANDWIDTH_ROW[1]):
    """{figure: row} for the held figures: the bandwidth that lies worst against LOW to HIGH, the lowest and
    highest bandwidth and the least margin."""
    if not rows:
        raise measure.MeasureError("no held loop point")
    bandwidths = np.array([row["bw_mhz"] for row in rows], float)
    margins = np.array([row["pm_deg"] for row in rows], float)
    if not np.all(np.isfinite(bandwidths)) or not np.all(np.isfinite(margins)):
        raise measure.MeasureError("a held loop point's bandwidth or margin is not a number")
    return {"bw_held_mhz": rows[worst_index(bandwidths, low, high)], "bw_held_low_mhz": rows[int(np.argmin(bandwidths))],
            "bw_held_high_mhz": rows[int(np.argmax(bandwidths))], "pm_held_deg": rows[int(np.argmin(margins))]}


def held_pair(row):
    return (f"N = {row['ratio']}, trimmed at {row['trim_temp']:g} C and {row['trim_vdd']:g} V, run at "
            f"{row['temp']:g} C and {row['vdd']:g} V")


def noise_loop(fitted, row, temp):
    """The loop as the noise estimate takes it, at a loop point's lock voltage with its trimmed pump."""
    p = fitted.parameters
    return {"icp_a": fitted.pump(row["trim"], temp), "r_ohm": p["filter_r_ohm"], "c1_f": p["filter_c1_pf"] * 1e-12,
            "c2_f": p["filter_c2_pf"] * 1e-12, "kvco_hz_per_v": row["kvco"], "n": row["ratio"], "fref_hz": FREF,
            "band": row["band"], "vctrl_v": row["vlock"]}


# LOGIC RUNS
# The harness closes pll_top (the real logic around the model) with the corner's parameter file. Every run is a
# cold start from reset at one temperature, and a ramp run goes on with the band and trim held.

SUMMARY = re.compile(r"^model_tb: divide (\d+) temp (\S+) vdd (\S+) state (\d+) locked ([01]) band (\d+) "
                     r"trim (\d+) gain (\d+) flags ([0-9a-f]+)$")
TRACE_COLUMNS = ("time_ns", "phase", "rst_n", "locked", "state", "temp_c", "vdd", "vctrl_low", "vctrl_high")


def build_harness(folder):
    """Verilator build of the harness, the model and the logic; returns the binary."""
    if shutil.which("verilator") is None:
        raise sim.SimulationError("verilator is not installed")
    sources = [HARNESS, MODEL] + sorted((sim.ROOT / "rtl").glob("*.sv"))
    folder.mkdir(parents=True, exist_ok=True)
    # -O0 because the compile, not the runs, is the larger cost
    built = subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                            "--timescale", "1ps/1fs", "--build-jobs", "1", "--top-module", "model_tb", f"-I{HARNESS.parent}",
                            "--Mdir", str(folder / "obj"), "-o", "../model_tb",
                            "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0", *map(str, sources)],
                           capture_output=True, text=True)
    (folder / "build.log").write_text(built.stdout + built.stderr)
    binary = folder / "model_tb"
    if built.returncode or not binary.exists():
        raise sim.SimulationError(f"the harness did not build; see {folder / 'build.log'}")
    return binary


def ramp_cycles():
    """Reference cycles of a ramp run, cold start included."""
    leg = (TEMPERATURE_ENDS[1] - TEMPERATURE_ENDS[0]) / RAMP_RATE
    return LOCK_CYCLES + round((2 * leg + 2 * SUPPLY_PERIOD) * 1e-6 / TREF) + 200


def logic_run(binary, folder, parameters, ratio, temp, vdd, ramp):
    """One harness run; returns its summary and the path of its trace."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(parameters, folder / "case.params")
    limit = ramp_cycles() if ramp else LOCK_CYCLES + 100
    arguments = [f"+divide={ratio}", f"+temp={temp:g}", f"+vdd={vdd:.4f}", f"+ramp={int(ramp)}",
                 f"+rate={RAMP_RATE:g}", f"+supply_period={SUPPLY_PERIOD:g}", f"+cycles={limit}"]
    done = subprocess.run([str(binary), *arguments], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode or "model_tb: done" not in done.stdout:
        raise sim.SimulationError(f"the harness run did not finish; see {folder / 'run.log'}")
    return run_summary(done.stdout), folder / "trace.txt"


def run_summary(text):
    """band, trim, gain, state, locked and flags from the harness's summary line."""
    found = [SUMMARY.match(line.strip()) for line in text.splitlines() if line.startswith("model_tb: divide")]
    if len(found) != 1 or found[0] is None:
        raise measure.MeasureError("the harness printed no single summary line of the expected form")
    words = found[0].groups()
    return {"ratio": int(words[0]), "temp": float(words[1]), "vdd": float(words[2]), "state": int(words[3]),
            "locked": int(words[4]), "band": int(words[5]), "trim": int(words[6]), "gain": int(words[7]),
            "flags": int(words[8], 16)}


def read_trace(path):
    """The harness's trace as a dict of columns; fails on a missing file, header or column, an unparsed line, or
    time that does not rise."""
    path = Path(path)
    if not path.exists():
        raise measure.MeasureError(f"no trace {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].lstrip("# ").split() != list(TRACE_COLUMNS):
        raise measure.MeasureError(f"{path} lacks the trace header")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise measure.MeasureError(f"{path} line {number} is not a row of numbers") from None
        if len(values) != len(TRACE_COLUMNS) or not all(np.isfinite(values)):
            raise measure.MeasureError(f"{path} line {number} does not hold {len(TRACE_COLUMNS)} numbers")
        rows.append(values)
    if not rows:
        raise measure.MeasureError(f"{path} holds no rows")
    table = dict(zip(TRACE_COLUMNS, np.array(rows).T))
    if np.any(np.diff(table["time_ns"]) <= 0):
        raise measure.MeasureError(f"time does not rise in {path}")
    for name in ("rst_n", "locked"):
        if not np.all(np.isin(table[name], (0, 1))):
            raise measure.MeasureError(f"{name} is not 0 or 1 in every row of {path}")
    return table


def cold_start_us(trace):
    """Reset release to the first cycle with lock-detect high, in us."""
    released = np.nonzero(trace["rst_n"] == 1)[0]
    if not released.size:
        raise measure.MeasureError("reset is never released in the trace")
    locked = np.nonzero((trace["locked"] == 1) & (np.arange(trace["locked"].size) > released[0]))[0]
    if not locked.size:
        raise measure.MeasureError("lock-detect never rises after reset release")
    return float(trace["time_ns"][locked[0]] - trace["time_ns"][released[0]]) / 1e3


def ramp_figures(trace, window=WINDOW):
    """Falls of lock-detect over the ramp, counting a ramp that starts unlocked as one, and the least distance of
    vctrl inside the window in mV (negative outside)."""
    ramp = trace["phase"] == 1
    if not np.any(ramp):
        raise measure.MeasureError("the trace holds no ramp")
    locked = np.concatenate(([1.0], trace["locked"][ramp]))
    drops = int(np.sum((locked[:-1] == 1) & (locked[1:] == 0)))
    margin = np.minimum(trace["vctrl_low"][ramp] - window[0], window[1] - trace["vctrl_high"][ramp])
    return drops, float(np.min(margin) * 1e3)


def locked_runs(summaries, vdd):
    """The summaries of the runs that locked, keyed by (N, temperature, supply), and a note of each run that did
    not. Fails, naming every run that did not lock, when one of them ran at the corner's supply VDD."""
    unlocked = {key: (f"N = {key[0]}, {key[1]:g} C, {key[2]:g} V (state {summary['state']}, band {summary['band']}, "
                      f"trim {summary['trim']}, gain count {summary['gain']}, flags {summary['flags']:02x})")
                for key, summary in summaries.items() if not summary["locked"]}
    if any(key[2] == vdd for key in unlocked):
        raise measure.MeasureError("the logic did not lock the model at " + "; ".join(unlocked.values()))
    return {key: summary for key, summary in summaries.items() if key not in unlocked}, unlocked


def run_all(jobs, workers=RUN_WORKERS):
    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(lambda job: job(), jobs))


# CLOSED LOOP IN THE MODEL

def closed_loop(point, path, band):
    """1 when the SystemVerilog model with the fitted parameters locks at N = 19 from the 0.35 V preset in
    Icarus, 0 when its bench finds it unlocked; any other failure stops the bench."""
    tools = [shutil.which(name) for name in ("iverilog", "vvp")]
    if None in tools:
        raise sim.SimulationError("iverilog or vvp is not installed")
    binary = point.folder / "closed_loop.vvp"
    settings = {"PARAMETER_FILE": f'"{path}"', "BAND": band, "TEMP": f"{point.temp:.1f}", "VDD": f"{point.vdd:.4f}"}
    built = subprocess.run([tools[0], "-g2012", "-s", "smoke_tb", "-o", str(binary),
                            *[f"-Psmoke_tb.{key}={value}" for key, value in settings.items()], str(MODEL), str(SMOKE)],
                           capture_output=True, text=True)
    if built.returncode:
        raise sim.SimulationError(f"iverilog failed: {built.stderr.strip()}")
    done = subprocess.run([tools[1], "-n", str(binary)], capture_output=True, text=True, cwd=point.folder, timeout=600)
    (point.folder / "closed_loop.log").write_text(done.stdout + done.stderr)
    for line in done.stdout.splitlines():
        if line.startswith("smoke: fb edges"):
            sim.note(f"model closed loop at N = 19, band {band}: {line[7:]}")
    if done.returncode == 0 and "smoke: PASS" in done.stdout:
        return 1
    if "FATAL" in done.stdout + done.stderr and "smoke:" in done.stdout + done.stderr and "pll_core:" not in done.stdout + done.stderr:
        return 0
    raise sim.SimulationError(f"the model's closed loop did not finish; see {point.folder / 'closed_loop.log'}")


def cpu_seconds():
    """CPU of this process and its finished children."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + children.ru_utime + children.ru_stime


def main(point, name):
    spent = {}
    mark = cpu_seconds()
    result = fit.corner_fit(point)
    for line in result.notes:
        sim.note(line)
    path = point.folder / "model.params"
    fit.write_parameters(path, result.parameters, [
        f"Generated by model/fit.py through `signoff sim signoff/pll.toml model --corner {point.name}`; do not edit.",
        f"Fitted at {point.temp:g} C, {point.vdd:g} V, res_scale {point.params['res_scale']:g} and cap_scale "
        f"{point.params['cap_scale']:g}."])
    parameters = fit.read_parameters(path)
    fitted = Fitted(parameters, point.vdd)
    sim.note(f"ring fit: held-out band error {result.held_out_error_pct:.2f}%, largest fitted error "
             f"{result.residual_pct:.2f}%, block runs {result.cpu_s:.0f} CPU s")
    spent["fit"] = cpu_seconds() - mark

    # logic cold starts at every end, ramps from the cold end
    mark = cpu_seconds()
    runs = point.folder / "logic"
    binary = build_harness(runs / "harness")
    temps = sorted(set(TEMPERATURE_ENDS) | {point.temp})
    keys = [(ratio, temp, point.vdd) for temp in temps for ratio in RATIOS]
    keys += [(ratio, *end) for end in HELD_ENDS for ratio in RATIOS if (ratio, *end) not in keys]
    jobs = [lambda ratio=ratio, temp=temp, vdd=vdd: logic_run(
                binary, runs / f"n{ratio}_t{temp:g}_v{vdd * 1000:.0f}", path, ratio, temp, vdd,
                temp == TEMPERATURE_ENDS[0] and vdd == point.vdd)
            for ratio, temp, vdd in keys]
    found = dict(zip(keys, run_all(jobs)))
    spent["logic"] = cpu_seconds() - mark

    starts, drops, margins = {}, {}, {}
    for (ratio, temp, vdd), (summary, trace_path) in found.items():
        if not summary["locked"]:
            continue
        trace = read_trace(trace_path)
        starts[ratio, temp, vdd] = cold_start_us(trace)
        sim.note(f"logic at N = {ratio}, {temp:g} C, {vdd:g} V: lock {starts[ratio, temp, vdd]:.3f} us after reset, "
                 f"band {summary['band']}, trim {summary['trim']}, gain count {summary['gain']}, flags "
                 f"{summary['flags']:02x}")
        if temp == TEMPERATURE_ENDS[0] and vdd == point.vdd:
            drops[ratio], margins[ratio] = ramp_figures(trace)
            sim.note(f"ramp at N = {ratio}: {drops[ratio]} falls of lock-detect, least vctrl margin "
                     f"{margins[ratio]:.1f} mV")
    chosen, unlocked = locked_runs({key: summary for key, (summary, _) in found.items()}, point.vdd)
    slowest = max(starts, key=starts.get)
    sim.note(f"longest cold start over every run, supply ends included: {starts[slowest]:.3f} us at N = {slowest[0]}, "
             f"{slowest[1]:g} C, {slowest[2]:g} V")

    # The loop trimmed and run at the same end is judged too, because the calibration chord's gain does not move
    # with temperature as the loop's own gain does.
    rows = trimmed_loops(fitted, {(ratio, temp): chosen[ratio, temp, point.vdd] for ratio in RATIOS
                                  for temp in TEMPERATURE_ENDS})
    for row in rows:
        sim.note(f"N = {row['ratio']}, trimmed by the logic at {row['calibration_temp']:g} C and run at "
                 f"{row['temp']:g} C: band {row['band']}, trim {row['trim']}, lock {row['vlock']:.3f} V, Kvco "
                 f"{row['kvco'] / 1e9:.2f} GHz/V, {row['bw_mhz']:.2f} MHz, {row['pm_deg']:.1f} deg")
    bandwidths = [row["bw_mhz"] for row in rows]

    # a run that did not lock at a supply end, or a band that does not hold its N at another end, leaves the held
    # figures unprinted, so their rows fail as not measured while the others stand
    try:
        if unlocked:
            raise measure.MeasureError("the logic did not lock the model at " + "; ".join(unlocked.values()))
        held = held_loops(fitted, chosen)
        held_worst_rows = held_worst(held)
    except measure.MeasureError as error:
        held, held_worst_rows = [], {}
        sim.note(f"held figures FAILED: {error}")
    for row in held:
        sim.note(f"held {held_pair(row)}: band {row['band']}, trim {row['trim']}, lock {row['vlock']:.3f} V, Kvco/f "
                 f"{row['kvco'] / (row['ratio'] * FREF):.3f} /V, {row['bw_mhz']:.2f} MHz, {row['pm_deg']:.1f} deg")
    for name, row in held_worst_rows.items():
        value = row["pm_deg"] if name == "pm_held_deg" else row["bw_mhz"]
        sim.note(f"{name} {value:.2f} from {held_pair(row)}")

    # jitter at the corner's temperature, for the N of least bandwidth there
    mark = cpu_seconds()
    here = [loop_point(fitted, ratio, chosen[ratio, point.temp, point.vdd]["band"],
                       chosen[ratio, point.temp, point.vdd]["trim"], point.temp) for ratio in RATIOS]
    worst = min(here, key=lambda row: (row["bw_mhz"], -row["ratio"]))
    # a failed estimate leaves jitter_ps unprinted, so its row fails as not measured while the others stand
    try:
        jitter = noise.estimate(point, noise_loop(fitted, worst, point.temp))
        sim.note(f"jitter estimate at N = {worst['ratio']} ({worst['bw_mhz']:.2f} MHz, trim {worst['trim']}), from "
                 "simulated sensitivities and device noise applied to the fitted loop: "
                 + ", ".join(f"{source} {value:.2f} ps" for source, value in jitter["shares_ps"].items()))
    except (sim.SimulationError, measure.MeasureError) as error:
        jitter = None
        sim.note(f"jitter estimate at N = {worst['ratio']} FAILED: {error}")
    spent["noise"] = cpu_seconds() - mark

    mark = cpu_seconds()
    locked = closed_loop(point, path, fitted.band(RATIOS[-1] * FREF, point.temp))
    spent["smoke"] = cpu_seconds() - mark

    sim.figure("bw_mhz", worst_against(bandwidths, *BANDWIDTH_ROW))
    sim.figure("bw_low_mhz", min(bandwidths))
    sim.figure("bw_high_mhz", max(bandwidths))
    sim.figure("pm_deg", min(row["pm_deg"] for row in rows))
    for name, row in held_worst_rows.items():
        sim.figure(name, row["pm_deg"] if name == "pm_held_deg" else row["bw_mhz"])
    if jitter is not None:
        sim.figure("jitter_ps", jitter["jitter_ps"])
        sim.figure("jitter_n", worst["ratio"])
        for source, value in jitter["shares_ps"].items():
            sim.figure(f"jitter_{source}_ps", value)
        for part, value in jitter["ring_parts_ps"].items():
            sim.figure(f"jitter_ring_{part}_ps", value)
    sim.figure("ramp_lock_drops", sum(drops.values()))
    sim.figure("ramp_margin_mv", min(margins.values()))
    sim.figure("cold_start_us", max(seconds for (_, _, vdd), seconds in starts.items() if vdd == point.vdd))
    sim.figure("model_locked", locked)
    sim.figure("fit_error_pct", result.held_out_error_pct)
    for part, seconds in spent.items():
        sim.figure(f"{part}_cpu_s", seconds)
