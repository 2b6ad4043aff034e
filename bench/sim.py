"""ngspice runs for the benches, in the folder and at the corner that signoff gives."""

import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "spice" / "pll_core.spice"
BEHAVIOURAL = ROOT / "bench" / "behavioural.spice"

# ngspice keeps going after many of these, and can exit 0 after an aborted run
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix|"
                     r"unknown (parameter|subckt|model)|could not find|unable to open|no such command|"
                     r"undefined parameter|measure .* failed|doAnalyses: iteration limit", re.I | re.M)


# Newton passes through a singular matrix at some operating points (the FinFETs' thermal nodes float, or nodes are
# held by .ic), and gmin or source stepping then converges. That warning is dropped before the log check only when
# stepping completed; an operating point that does not converge still fails on its own message.
PASSED_SINGULAR = re.compile(r"^Warning: singular matrix:.*$", re.M)
STEPPING_DONE = re.compile(r"Dynamic gmin stepping completed|Source stepping completed")

WRDATA_SETTINGS = ("set wr_singlescale", "set wr_vecnames", "option numdgt=12")
MARK = "@@DONE"


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    folder: Path
    header: Path
    netlist: Path
    seed: int | None
    params: dict = field(default_factory=dict)


def corner():
    """The point that signoff runs, from its SIGNOFF_* variables."""
    env = os.environ
    missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
               if not env.get(key)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    params = {name: float(env[f"SIGNOFF_{name.upper()}"]) for name in ("res_scale", "cap_scale", "wire_cap", "vth_sigma")}
    return Corner(env["SIGNOFF_CORNER"], env.get("SIGNOFF_PROCESS", env["SIGNOFF_CORNER"]), float(env["SIGNOFF_TEMP"]),
                  float(env["SIGNOFF_VDD"]), Path(env["SIGNOFF_DIR"]), Path(env["SIGNOFF_HEADER"]),
                  Path(env["SIGNOFF_NETLIST"]), int(env["SIGNOFF_SEED"]) if env.get("SIGNOFF_SEED") else None, params)


def seeded_header(point, seed):
    """A copy of the corner's header that draws mismatch sample SEED. ngspice keeps the first .option seed that it
    reads, which is the header's, and evaluates agauss while it reads the netlist, so a later seed has no effect."""
    text = point.header.read_text()
    if not re.search(r"(?m)^\.option seed=\S+", text):
        raise SimulationError(f"{point.header} sets no seed to replace")
    path = point.folder / f"header_seed{seed}.spice"
    path.write_text(re.sub(r"(?m)^\.option seed=\S+", f".option seed={seed}", text))
    return path


def deck(point, name, body, probes, includes=(), seed=None, temp=None, vdd=None):
    """Write NAME.sp: header, cells, the body and a control block that saves PROBES to NAME.dat. With PROBES None
    the deck has no control block, for a run in pipe mode (run_paused)."""
    header = point.header if seed is None else seeded_header(point, seed)
    lines = [f"* {name}", f'.include "{header}"', f'.include "{point.netlist}"']
    lines += [f'.include "{path}"' for path in includes]
    if temp is not None:
        lines.append(f".temp {temp}")
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    lines.append(f".param mismatch={0 if seed is None else 1}")
    # The default charge tolerance is far above a FinFET node's charge, and a PFD run then stops on a tiny step.
    # The scaled ring with the switched-capacitor bias needs more than the default 100 Newton steps for its first
    # operating point at ff, and every stepping method fails once those run out.
    lines.append(".options method=trap chgtol=1e-17 itl1=500")
    lines.append(body.strip())
    control = [".end"]
    if probes is not None:
        control = [".control", *WRDATA_SETTINGS, "run", f"wrdata {name}.dat {' '.join(probes)}", ".endc", ".end"]
    path = point.folder / f"{name}.sp"
    path.write_text("\n".join(lines + control) + "\n")
    return path


def children_cpu():
    """User and system CPU seconds of every child process waited for so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def checked(path, code, before):
    """CPU seconds of the ngspice run of PATH since BEFORE (getrusage of the children); fails on a non-zero exit
    CODE or on any error that its log shows."""
    spent = children_cpu() - before
    log = path.with_suffix(".log")
    text = log.read_text(errors="replace")
    if PASSED_SINGULAR.search(text) and not STEPPING_DONE.search(text):
        raise SimulationError(f"{path.name}: singular matrix without stepping; see {log}")
    bad = FAILURE.search(PASSED_SINGULAR.sub("", text))
    if code or bad:
        raise SimulationError(f"{path.name}: {bad[0].strip() if bad else f'exit {code}'}; see {log}")
    return spent


def run(path):
    """Run one deck on one thread; fail on any error that the log shows. Returns CPU seconds."""
    before = children_cpu()
    log = path.with_suffix(".log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=out, stderr=subprocess.STDOUT,
                              env=os.environ | {"OMP_NUM_THREADS": "1"})
    return checked(path, done.returncode, before)


def run_paused(path, probes, watch, first, decide):
    """Run a deck without a control block in pipe mode, on one thread. ngspice pauses at the first time point past
    FIRST; at each pause the WATCH vectors go to NAME_watch.dat and DECIDE(table) gives the next pause, or None to
    stop there, or the next pause with a list of commands (such as alter) to give before resuming. The run also
    stops where its .tran ends. PROBES then go to NAME.dat. Fails on any error that the output shows, as run does,
    and returns CPU seconds."""
    before = children_cpu()
    log = path.with_suffix(".log")
    watched = path.with_name(f"{path.stem}_watch.dat")
    with open(log, "w") as out:
        ngspice = subprocess.Popen(["ngspice", "-p", path.name], cwd=path.parent, stdin=subprocess.PIPE,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   env=os.environ | {"OMP_NUM_THREADS": "1"})

        def command(text):
            # ngspice prints no end to a command's output, so each command is followed by an echo of MARK
            try:
                ngspice.stdin.write(f"{text}\necho {MARK}\n")
                ngspice.stdin.flush()
            except BrokenPipeError:
                raise SimulationError(f"{path.name}: ngspice ended before '{text}'; see {log}") from None
            lines = []
            for line in ngspice.stdout:
                out.write(line)
                if line.strip() == MARK:
                    break
                lines.append(line)
            else:
                raise SimulationError(f"{path.name}: ngspice ended during '{text}'; see {log}")
            bad = FAILURE.search("".join(lines))
            if bad:
                raise SimulationError(f"{path.name}: {bad[0].strip()} after '{text}'; see {log}")

        try:
            for setting in WRDATA_SETTINGS:
                command(setting)

            pause, start = first, "run"
            while pause is not None:
                command(f"stop when time > {pause:.12g}")
                command(start)
                start = "resume"
                command(f"wrdata {watched.name} {' '.join(watch)}")
                command("delete all")
                table = read(watched)
                now = table["time"][-1]
                if now <= pause:
                    break
                pause = decide(table)
                if isinstance(pause, tuple):
                    pause, changes = pause
                    for change in changes:
                        command(change)
                if pause is not None and pause <= now:
                    raise SimulationError(f"{path.name}: next pause {pause:.6g} s is not after {now:.6g} s")

            command(f"wrdata {path.stem}.dat {' '.join(probes)}")
            ngspice.stdin.write("quit\n")
            ngspice.stdin.close()
            out.write(ngspice.stdout.read())
            code = ngspice.wait()
        finally:
            if ngspice.poll() is None:
                ngspice.kill()
                ngspice.wait()
            ngspice.stdout.close()
    return checked(path, code, before)


def read(path):
    """The table that wrdata wrote, as {vector name: array}."""
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    with open(path) as handle:
        names = handle.readline().split()
        rows = np.loadtxt(handle, ndmin=2)
    if not names or rows.size == 0 or rows.shape[1] != len(names):
        raise SimulationError(f"{path}: no data, or columns unlike its header")
    if not np.all(np.isfinite(rows)):
        raise SimulationError(f"{path}: a value is not a number")
    return {name: rows[:, index] for index, name in enumerate(names)}


def simulate(point, name, body, probes, **options):
    """Write, run and read one deck. Returns (table, cpu seconds)."""
    path = deck(point, name, body, probes, **options)
    seconds = run(path)
    return read(path.with_suffix(".dat")), seconds


def simulate_paused(point, name, body, probes, watch, first, decide, **options):
    """Write and run one deck in pipe mode (run_paused) and read its probes. Returns (table, cpu seconds)."""
    path = deck(point, name, body, None, **options)
    seconds = run_paused(path, probes, watch, first, decide)
    return read(path.with_suffix(".dat")), seconds


def rtl_parameters(path, names):
    """Default values of the named plain decimal parameters of an RTL file, as {name: value}."""
    text = path.read_text()
    values = {}
    for name in names:
        pattern = rf"(?m)^\s*parameter\s+(?:int|logic\s*\[\d+:\d+\])\s+{name}\s*=\s*(?:\d+'d)?(\d+)\s*,?\s*(?://.*)?$"
        found = re.findall(pattern, text)
        if len(found) != 1:
            raise SimulationError(f"no single parameter {name} of a plain decimal value in {path}")
        values[name] = int(found[0])
    return values


def figure(name, value):
    """One figure as signoff reads it."""
    print(f"{name} = {value:.6g}")


def note(text):
    print(text, file=sys.stderr)
