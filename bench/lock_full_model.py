"""The model from the start of bench/lock_full.py, set against that run: python3 bench/lock_full_model.py FOLDER
[PARAMETER_FILE]."""

import sys
from pathlib import Path

import numpy as np

import compare
import decks
import measure
import sim
from fitted import Fitted, fit as model_fit

FULL = {"band": 1, "temp": 1, "vdd": 1, "vstart": 1, "first": 1, "frequency": 1, "ref": None, "fb": None}


def model_lock(folder, name, fitted, path, record, vstart):
    """The model's reference and fb edges from VSTART on both filter nodes with the pump on, its reference as
    far ahead of its first fb edge (found with no reference) as the transistor run's was, and every later edge
    at the transistor run's spacing. Returns (ref, fb, vctrl at the end, the model's ring before the first edge)."""
    band, temp, vdd = int(record["band"]), record["temp"], record["vdd"]
    never = compare.EDGES_RELEASE + 4 * decks.TREF
    # the pump stays off here, as in lock_full.py's divider run, since fb alone would set the PFD's DN
    _, fb, _ = compare.model_edges(folder, f"{name}_probe", path, band, temp, vdd, vstart, pump_on=never, stop=never)
    if fb.size < 2:
        raise measure.MeasureError("the model gave fewer than two fb edges after rst_n")
    ring = decks.N / (fb[1] - fb[0])
    ahead = record["first"] - record["ref"][0]
    reference = record["ref"] - record["ref"][0] + fb[0] - ahead
    ref, fb, closing = compare.model_edges(folder, name, path, band, temp, vdd, vstart, reference,
                                        stop=reference[-1] + decks.TREF / 2)
    words = closing.split()
    if len(words) != 4 or words[0] != "vctrl":
        raise measure.MeasureError(f"the model's closing line {closing!r} gives no vctrl")
    return ref, fb, float(words[1]), ring


def lock_figures(ref, fb):
    """Lock test, lock time, static error and peak error of a run from its edges, as lock_full.py judges them."""
    errors = decks.response(ref, fb)
    final = float(np.mean(errors[-16:]))
    away = np.nonzero(np.abs(errors - final) > decks.LOCK_SPREAD)[0]
    lock_time = float(ref[min(away[-1] + 1, ref.size - 1)] - ref[0]) if away.size else 0.0
    return {"locked": int(decks.holds(ref, fb)), "lock_time_us": lock_time * 1e6, "phase_error_ps": final * 1e12,
            "peak_error_ps": float(np.max(np.abs(errors))) * 1e12}


def main(folder, path=None):
    folder = Path(folder).resolve()
    path = folder / "model.params" if path is None else Path(path)
    record = compare.read_record(folder / "lock_full_edges.txt", FULL)
    fitted = Fitted(model_fit.read_parameters(path), record["vdd"])
    band = int(record["band"])
    transistor = decks.response(record["ref"], record["fb"])

    # SAME RING FREQUENCY AND SAME CONTROL VOLTAGE
    # The first start is the comparison's: the model's ring at the core's frequency at the tap, so that both
    # loops start with the same frequency error. The second keeps the tap's voltage and carries the fit's error.
    vsame = fitted.lock_voltage(band, record["frequency"], record["temp"])
    if vsame is None:
        raise measure.MeasureError(f"band {band} of the model does not reach {record['frequency'] / 1e9:.4f} GHz")
    runs = {}
    for name, vstart in (("frequency", vsame), ("voltage", record["vstart"])):
        ref, fb, vctrl, ring = model_lock(folder, f"full_{name}", fitted, path, record, vstart)
        runs[name] = {"ref": ref, "fb": fb, "errors": decks.response(ref, fb), "vstart": vstart, "vctrl": vctrl,
                      "ring": ring}
    if abs(runs["frequency"]["ring"] / record["frequency"] - 1) > compare.MODEL_RING_TOLERANCE:
        raise measure.MeasureError(f"the model's ring at {vsame:.4f} V runs at {runs['frequency']['ring'] / 1e9:.5f} GHz, "
                                   f"not the core's {record['frequency'] / 1e9:.5f} GHz")

    count = min(transistor.size, *(run["errors"].size for run in runs.values()))
    np.savetxt(folder / "responses.txt",
               np.column_stack([transistor[:count]] + [run["errors"][:count] for run in runs.values()]) * 1e12, fmt="%.3f",
               header=f"phase error per reference cycle in ps (fb minus ref), band {band}: whole-transistor run; model "
                      f"from {vsame:.4f} V, where its ring runs at the core's {record['frequency'] / 1e9:.5f} GHz; model from "
                      f"{record['vstart']:.4f} V, the transistor run's start")
    peak = float(np.max(np.abs(transistor)))
    print(f"transistor_peak_error_ps = {peak * 1e12:.6g}")
    for name, run in runs.items():
        run.update(lock_figures(run["ref"], run["fb"]))
        percent, settled = compare.step_error_pct(transistor, run["errors"], 0)
        print(f"model_same_{name}_vstart_v = {run['vstart']:.6g}")
        print(f"model_same_{name}_ring_ghz = {run['ring'] / 1e9:.6g}")
        for key in ("locked", "lock_time_us", "phase_error_ps", "peak_error_ps"):
            print(f"model_same_{name}_{key} = {run[key]:.6g}")
        print(f"model_same_{name}_vctrl_v = {run['vctrl']:.6g}")
        print(f"step_error_pct_same_{name} = {percent:.6g}")
    print(f"transistor_settled_cycle = {settled}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        print("usage: lock_full_model.py FOLDER [PARAMETER_FILE]", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1], sys.argv[2] if len(sys.argv) == 3 else None))
    except (sim.SimulationError, measure.MeasureError) as error:
        print(f"lock-full model failed: {error}", file=sys.stderr)
        sys.exit(1)
