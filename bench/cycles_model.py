"""The model side of the loop bench's ten transistor cycles, run again from a bench folder's record:
python3 bench/cycles_model.py FOLDER [PARAMETER_FILE [N]]."""

import sys
from pathlib import Path

import compare
import decks
import measure
import sim


def main(folder, path=None, ratio=decks.N):
    folder = Path(folder).resolve()
    record = compare.read_record(folder / "cycles_transistor.txt")
    work = folder / "cycles_model"
    work.mkdir(exist_ok=True)
    found = compare.compare_cycles(work, folder / "model.params" if path is None else Path(path), record, ratio)
    print(f"model_vstart_v = {found['vstart']:.6g}")
    print(f"transistor_errors_ps = {' '.join(f'{error * 1e12:.1f}' for error in found['transistor'])}")
    print(f"model_errors_ps = {' '.join(f'{error * 1e12:.1f}' for error in found['model'])}")
    sim.figure("cycles_model_error_pct", found["error_pct"])
    return 0


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3, 4) or (len(sys.argv) == 4 and not sys.argv[3].isdigit()):
        print("usage: cycles_model.py FOLDER [PARAMETER_FILE [N]]", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else None,
                      int(sys.argv[3]) if len(sys.argv) > 3 else decks.N))
    except (sim.SimulationError, measure.MeasureError) as error:
        print(f"cycles model failed: {error}", file=sys.stderr)
        sys.exit(1)
