"""The model from the start of bench/lock_full.py, at the typical corner: python3 bench/lock_full_model.py FOLDER
[PARAMETER_FILE]."""

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np

import decks
import measure
import sim
from fitted import Fitted

sys.path.insert(0, str(sim.ROOT / "model"))

import fit  # noqa: E402

TYPICAL = sim.ROOT / "tests" / "cases" / "model_tt.params"


def main(folder, path):
    point = SimpleNamespace(folder=Path(folder).resolve(), temp=25.0, vdd=0.7)
    point.folder.mkdir(parents=True, exist_ok=True)
    fitted = Fitted(fit.read_parameters(path), point.vdd)
    band = fitted.band(decks.N * decks.FREF, point.temp)
    ref, fb = decks.model_steps(point, path, band, decks.FULL_PHASE_ERROR, decks.FULL_CYCLES, decks.FULL_CYCLES,
                                first_ratio=decks.N)
    errors = decks.response(ref, fb)
    final = float(np.mean(errors[-16:]))
    away = np.nonzero(np.abs(errors - final) > decks.LOCK_SPREAD)[0]
    lock_time = float(ref[min(away[-1] + 1, ref.size - 1)] - ref[0]) if away.size else 0.0
    vctrl = [line.split()[1] for line in (point.folder / "model_steps.log").read_text().splitlines()
             if line.startswith("vctrl ")]
    print(f"band = {band}")
    print(f"locked = {int(decks.holds(ref, fb))}")
    print(f"lock_time_us = {lock_time * 1e6:.6g}")
    print(f"phase_error_ps = {final * 1e12:.6g}")
    print(f"vctrl_v = {float(vctrl[-1]):.6g}")
    print(f"peak_error_ps = {np.max(np.abs(errors)) * 1e12:.6g}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        print("usage: lock_full_model.py FOLDER [PARAMETER_FILE]", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1], Path(sys.argv[2]) if len(sys.argv) == 3 else TYPICAL))
    except (sim.SimulationError, measure.MeasureError) as error:
        print(f"lock-full model failed: {error}", file=sys.stderr)
        sys.exit(1)
