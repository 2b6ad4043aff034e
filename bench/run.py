"""Entry point of every command bench: python3 bench/run.py BENCH."""

import importlib
import resource
import sys
import time

import measure
import sim

MODULES = {"ring": "ring", "hold": "ring", "start": "start", "pfdcp": "pfdcp", "div": "div", "bias": "bias", "win": "win",
           "loop": "loop", "model": "model", "cal": "cal"}


def main(argv):
    if len(argv) != 2 or argv[1] not in MODULES:
        print(f"usage: run.py {{{'|'.join(MODULES)}}}", file=sys.stderr)
        return 2
    name = argv[1]
    module = importlib.import_module(MODULES[name])
    start = time.process_time()
    try:
        point = sim.corner()
        point.folder.mkdir(parents=True, exist_ok=True)
        module.main(point, name)
    except (sim.SimulationError, measure.MeasureError) as error:
        print(f"bench {name} failed: {error}", file=sys.stderr)
        return 1
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    sim.figure("cpu_s", time.process_time() - start + children.ru_utime + children.ru_stime)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
