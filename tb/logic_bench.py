import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "logic"
SETS = ROOT / "tests" / "cases"
HAND = "model_hand_tt"
SLOW_RING = "model_hand_unreachable"

sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import measure  # noqa: E402
from fitted import BANDWIDTH_ROW, Fitted, loop_point  # noqa: E402

BANDWIDTH = BANDWIDTH_ROW  # MHz
CROSSINGS = ("_rc_high", "_rc_low")  # passive spread against the corner's own
CORNER_ENDS = {"tt": {"temp": 25, "vdd": 0.7}, "ss": {"temp": 105, "vdd": 0.665}, "ff": {"temp": -40, "vdd": 0.735}}
LOOP_LINE = re.compile(r"^logic: (\S+): loop divide (\d+) band (\d+) trim (\d+) vint (\S+) flags ([0-9a-f]+)$")
LOCK_VOLTAGE_TOLERANCE = 0.01  # V, vint in lock against the fitted form's lock point

# name, parameter set, kind, N, further plusargs
CASES = [
    ("lock_n12_hand_tt", HAND, "lock", 12, {}),
    ("lock_n19_hand_tt", HAND, "lock", 19, {}),
    ("lock_n19_hand_tt_105c_0v665", HAND, "lock", 19, {"temp": 105, "vdd": 0.665}),
    ("lock_n12_hand_tt_m40c_0v735", HAND, "lock", 12, {"temp": -40, "vdd": 0.735}),
    ("cold_n19_fb_1ns", HAND, "lock", 19, {"fb_delay": 1000}),
    ("cold_n19_fb_2ns", HAND, "lock", 19, {"fb_delay": 2000}),
    ("cold_n19_fb_2p5ns", HAND, "lock", 19, {"fb_delay": 2500}),
    ("cold_n19_fb_3ns", HAND, "lock", 19, {"fb_delay": 3000}),
    ("cold_n19_fb_3p5ns", HAND, "lock", 19, {"fb_delay": 3500}),
    ("cold_n17_fb_1p5ns", HAND, "lock", 17, {"fb_delay": 1500}),
    ("restart_n12_to_n19", HAND, "restart", 19, {}),
    ("timeout_band15_n19", HAND, "timeout", 19, {"band": 15}),
    ("slip_loop_band7_n19", HAND, "slip_loop", 19, {"band": 7}),
    ("unreachable_n19_slow_ring", SLOW_RING, "unreachable", 19, {}),
    ("edge_outside_n18_slow_ring", SLOW_RING, "unreachable", 18, {}),
    ("edge_guard_n17_slow_ring", SLOW_RING, "unreachable", 17, {}),
    ("edge_inside_n16_slow_ring", SLOW_RING, "lock", 16, {}),
    ("saturate_low_n19_gain_high", "model_hand_gain_high", "lock", 19, {"saturate": 0}),
    ("saturate_high_n19_gain_low", "model_hand_gain_low", "lock", 19, {"saturate": 31}),
    ("slow_start_n19_hand_tt", HAND, "slow_start", 19, {"bias_slow": 1}),
    ("slip_never_locks", HAND, "slip_never", 16, {}),
    ("slip_drops_lock", HAND, "slip_drop", 16, {}),
    ("registers", HAND, "registers", 16, {}),
]

# Known misses. Their failures are printed and counted apart, and one that passes must leave the list.
LISTED_MISSES = {
    "slow_start_n19_hand_tt": "the band check recounts both candidate bands with the fixed current settled, so the "
                              "model's slow start moves neither the band nor the lock",
    "lock_n12_model_ss_rc_low": "a count step of 30 at P = 3 resolves 3.3% and the trim's steps are 4.5% near code "
                                "22, so the trimmed gain lands 6.3% under the target against the 6% check",
}


class BenchError(Exception):
    pass


def fitted_sets(folder):
    """Parameter sets that the fit script wrote, one per corner or crossing: every set that is not hand-written."""
    return sorted(path.stem for path in folder.glob("*.params")
                  if "hand" not in path.stem and not path.stem.startswith("logic_"))


def crossing_sets(folder):
    """Sets at a passive crossing, fitted or derived by hand."""
    return sorted(path.stem for path in folder.glob("*.params") if path.stem.endswith(CROSSINGS))


def crossing_ends(name):
    """Temperature and supply of the corner that a crossing set's name holds."""
    corners = [corner for corner in CORNER_ENDS if f"_{corner}_" in f"_{name}_"]
    if len(corners) != 1:
        raise BenchError(f"crossing set {name} names no single corner of {', '.join(CORNER_ENDS)}")
    return CORNER_ENDS[corners[0]]


def case_list(folder):
    """Every case: the fixed list, then a lock at N = 12 and 19 for each fitted set and each crossing set, the
    crossings at their corner's temperature and supply."""
    names = sorted(set(fitted_sets(folder)) | set(crossing_sets(folder)))
    generated = [(f"lock_n{divide}_{name}", name, "lock", divide,
                  dict(crossing_ends(name)) if name.endswith(CROSSINGS) else {})
                 for name in names for divide in (12, 19)]
    return CASES + generated


def loop_figures(text):
    """(N, band, trim, vint) of every loop line of a case's output."""
    found = []
    for line in text.splitlines():
        match = LOOP_LINE.match(line)
        if match:
            found.append((int(match[2]), int(match[3]), int(match[4]), float(match[5])))
    return found


def trimmed_bandwidth(parameters, vdd, temp, divide, band, trim, vint):
    """The loop point of the fitted form at the case's band and trim, and its lock voltage against VINT."""
    fitted = Fitted(parameters, vdd)
    row = loop_point(fitted, divide, band, trim, temp)
    if abs(row["vlock"] - vint) > LOCK_VOLTAGE_TOLERANCE:
        raise BenchError(f"vint {vint:.3f} V in lock, {row['vlock']:.3f} V by the fitted form")
    return row


def bandwidth_check(name, path, extra, figures):
    """Failed checks of the trimmed bandwidth of each lock in FIGURES, printed."""
    failed = 0
    parameters = fit.read_parameters(path)
    for divide, band, trim, vint in figures:
        try:
            row = trimmed_bandwidth(parameters, extra.get("vdd", 0.7), extra.get("temp", 25.0), divide, band, trim,
                                    vint)
        except (BenchError, measure.MeasureError) as error:
            print(f"logic: {name}: FAIL trimmed bandwidth not found ({error})")
            failed += 1
            continue
        # a saturated trim leaves the gain off target by design
        saturated = "saturate" in extra
        inside = BANDWIDTH[0] <= row["bw_mhz"] <= BANDWIDTH[1]
        print(f"logic: {name}: trimmed bandwidth {row['bw_mhz']:.2f} MHz, margin {row['pm_deg']:.1f} deg at N = "
              f"{divide}, band {band}, trim {trim}, lock {vint:.3f} V"
              + (", saturated, so not held to the window" if saturated else "" if inside else
                 f": FAIL outside {BANDWIDTH[0]:g} to {BANDWIDTH[1]:g} MHz"))
        failed += not (inside or saturated)
    return failed


def figure(text, name):
    """The one value printed as 'name = integer'; anything else is an error."""
    found = [line.split("=", 1)[1].strip() for line in text.splitlines()
             if line.split("=", 1)[0].strip() == name and "=" in line]
    if len(found) != 1:
        raise BenchError(f"{name} printed {len(found)} times")
    try:
        return int(found[0])
    except ValueError:
        raise BenchError(f"{name} is not an integer: {found[0]!r}") from None


def case_result(text, returncode):
    """(failed checks, flagged) of one case run."""
    if returncode != 0:
        raise BenchError(f"exit code {returncode}")
    failures, flagged = figure(text, "case_failures"), figure(text, "case_flagged")
    if failures < 0 or flagged not in (0, 1):
        raise BenchError(f"case_failures {failures} and case_flagged {flagged} out of range")
    return failures, flagged


def summary(results, listed=()):
    """failures, unreachable_flagged and listed_misses from {name: (kind, failed checks, flagged)}. A LISTED case
    counts in listed_misses when it fails and as one failure when it passes."""
    failures = sum(failed for name, (_, failed, _) in results.items() if name not in listed)
    failures += sum(1 for name, (_, failed, _) in results.items() if name in listed and not failed)
    missed = sum(1 for name, (_, failed, _) in results.items() if name in listed and failed)
    unreachable = [flagged for kind, _, flagged in results.values() if kind == "unreachable"]
    return failures, int(bool(unreachable) and all(unreachable)), missed


def run_case(binary, case):
    name, parameters, kind, divide, extra = case
    folder = BUILD / "cases" / name
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(SETS / f"{parameters}.params", folder / "case.params")
    arguments = [f"+case={name}", f"+kind={kind}", f"+divide={divide}"]
    arguments += [f"+{key}={value}" for key, value in extra.items()]
    done = subprocess.run([str(binary), *arguments], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    for line in done.stdout.splitlines():
        if line.startswith("logic: ") and not LOOP_LINE.match(line):
            print(line)
    try:
        failed, flagged = case_result(done.stdout, done.returncode)
    except BenchError as error:
        print(f"logic: {name}: FAIL the run did not finish cleanly ({error}), see {folder / 'run.log'}")
        return 1, 0
    figures = loop_figures(done.stdout)
    if kind in ("lock", "restart") and not failed and not figures:
        print(f"logic: {name}: FAIL no loop line to take the bandwidth from")
        return 1, flagged
    return failed + bandwidth_check(name, SETS / f"{parameters}.params", extra, figures), flagged


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    log = BUILD / "build.log"
    with log.open("w") as output:
        built = subprocess.run(["make", "-s", "logic-build"], cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
    if built.returncode != 0:
        print(log.read_text()[-3000:], file=sys.stderr)
        print(f"logic bench: the build failed, see {log}", file=sys.stderr)
        return 1

    cases = case_list(SETS)
    if not fitted_sets(SETS):
        print("logic: no fitted parameter sets under tests/cases yet, so only the hand-written sets run")
    results = {}
    for case in cases:
        failed, flagged = run_case(BUILD / "logic_tb", case)
        results[case[0]] = (case[2], failed, flagged)
    failures, unreachable_flagged, listed_misses = summary(results, LISTED_MISSES)
    missed = [name for name, (_, failed, _) in results.items() if failed]
    print(f"logic: {len(results)} cases, {len(missed)} failed: {', '.join(missed) or 'none'}")
    for name, reason in LISTED_MISSES.items():
        if name not in results:
            print(f"logic: listed miss {name} did not run")
            failures += 1
        elif results[name][1]:
            print(f"logic: listed miss {name}: {reason}")
        else:
            print(f"logic: listed miss {name} passed and must leave the list")

    reset = subprocess.run(["vvp", "-n", str(BUILD / "reset.vvp")], cwd=BUILD, capture_output=True, text=True)
    (BUILD / "reset.log").write_text(reset.stdout + reset.stderr)
    for line in reset.stdout.splitlines():
        if line.startswith("reset: "):
            print(line)
    try:
        if reset.returncode != 0:
            raise BenchError(f"exit code {reset.returncode}")
        unknown = figure(reset.stdout, "reset_unknown_outputs")
    except BenchError as error:
        print(f"logic bench: the reset test did not finish cleanly ({error})", file=sys.stderr)
        return 1

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"failures = {failures}")
    print(f"unreachable_flagged = {unreachable_flagged}")
    print(f"listed_misses = {listed_misses}")
    print(f"reset_unknown_outputs = {unknown}")
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
