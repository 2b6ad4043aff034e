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
    ("slip_never_locks", HAND, "slip_never", 16, {}),
    ("slip_drops_lock", HAND, "slip_drop", 16, {}),
    ("registers", HAND, "registers", 16, {}),
]


class BenchError(Exception):
    pass


def fitted_sets(folder):
    """Parameter sets that the fit script wrote, one per corner: every set that is not hand-written."""
    return sorted(path.stem for path in folder.glob("*.params")
                  if "hand" not in path.stem and not path.stem.startswith("logic_"))


def case_list(folder):
    fitted = [(f"lock_n{divide}_{name}", name, "lock", divide, {}) for name in fitted_sets(folder)
              for divide in (12, 19)]
    return CASES + fitted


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


def summary(results):
    """failures and unreachable_flagged from {name: (kind, failed checks, flagged)}."""
    failures = sum(failed for _, failed, _ in results.values())
    unreachable = [flagged for kind, _, flagged in results.values() if kind == "unreachable"]
    return failures, int(bool(unreachable) and all(unreachable))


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
        if line.startswith("logic: "):
            print(line)
    try:
        return case_result(done.stdout, done.returncode)
    except BenchError as error:
        print(f"logic: {name}: FAIL the run did not finish cleanly ({error}), see {folder / 'run.log'}")
        return 1, 0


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
    failures, unreachable_flagged = summary(results)
    missed = [name for name, (_, failed, _) in results.items() if failed]
    print(f"logic: {len(results)} cases, {len(missed)} failed: {', '.join(missed) or 'none'}")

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
    print(f"reset_unknown_outputs = {unknown}")
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
