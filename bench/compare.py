from pathlib import Path

import numpy as np

import measure
import sim
from decks import HOLD, N, P, TREF, TRIM, edges_of, model_run
from fitted import Fitted, fit


CYCLES = 10  # transistor cycles, fb late then early
CYCLES_RELEASE = 4e-9  # the clamps let go at 1 ns, and the pump is off until the reference is placed

WINDOW = (0.2, 0.5)  # where the settling run's cubic is fitted to the model's ring, which holds the loop


SETTLED_SHARE = 0.05
STAY_CYCLES = 4  # the least run of settled cycles that counts as staying


def settled_at(errors, start, stop):
    """Peak magnitude of ERRORS from START to STOP and the first cycle from which they stay within SETTLED_SHARE of
    it; fails unless they stay so for STAY_CYCLES before STOP."""
    errors = np.asarray(errors, float)
    if stop > errors.size or stop - start <= STAY_CYCLES:
        raise measure.MeasureError(f"the response holds {errors.size} cycles, not {stop}")
    part = np.abs(errors[start:stop])
    peak = float(part.max())
    if not peak > 0:
        raise measure.MeasureError("the response has no error to compare")
    outside = np.nonzero(part > SETTLED_SHARE * peak)[0]
    settled = start + int(outside[-1]) + 1
    if stop - settled < STAY_CYCLES:
        raise measure.MeasureError(f"the response does not stay within {SETTLED_SHARE:.0%} of its peak before cycle {stop}")
    return peak, settled


def step_error_pct(transistor, model, start, stop=None):
    """Largest difference of the model's response from the transistors' from cycle START until the transistors'
    stays within SETTLED_SHARE of its peak (sought before STOP), as a percentage of that peak."""
    transistor, model = np.asarray(transistor, float), np.asarray(model, float)
    stop = transistor.size if stop is None else stop
    peak, settled = settled_at(transistor, start, stop)
    if model.size <= settled or not np.all(np.isfinite(model[start:settled + 1])):
        raise measure.MeasureError(f"the model's response does not reach cycle {settled}")
    difference = np.abs(model[start:settled + 1] - transistor[start:settled + 1])
    return float(100 * difference.max() / peak), settled



def fitted_oscillator(fitted, band, temp, points=31):
    """Cubic f(vctrl) of the band in the fitted model over the window, for the settling run's oscillator, with its
    largest relative error against the model there and over the fitted span."""
    window = np.linspace(*WINDOW, points)
    frequencies = np.array([fitted.frequency(band, v, temp) for v in window])
    coefficients = np.polynomial.polynomial.polyfit(window, frequencies, 3)
    span = np.linspace(*fitted.span, 2 * points)
    errors = []
    for vctrl in (window, span):
        exact = np.array([fitted.frequency(band, v, temp) for v in vctrl])
        errors.append(float(np.max(np.abs(np.polynomial.polynomial.polyval(vctrl, coefficients) / exact - 1))))
    return coefficients, *errors


# TEN CYCLES ON THE MODEL
# The model takes the transistor cycles' state and edges. Its filter starts with both nodes at one voltage, and
# the pump and the reference edges come at the same times after fb's first edge as in the transistor run. The
# filter's voltage is the one at which the fitted ring runs at the frequency that the core's ring had before
# fb's first edge, not the fitted lock voltage itself. At one control voltage the two rings differ by the fit's
# error, and over ten cycles a 0.1% frequency error alone moves the phase by 40 ps, the size of the whole
# response. The comparison then holds the ring's gain, pump, filter and divide ratio, and the frequency offset
# is left to the model bench's fit error.

EDGE_BENCH = sim.ROOT / "model" / "edges_tb.sv"
EDGES_RELEASE = 20e-9  # rst_n of the model
MODEL_RING_TOLERANCE = 1e-5  # the model's ring against the core's, 0.4 ps over the ten cycles
FIRST_TOLERANCE = 0.01e-12
RECORD = {"band": 1, "temp": 1, "vdd": 1, "first": 1, "frequency": 1, "pump": 1, "ref": None, "fb": None}


def write_record(path, record):
    """Write RECORD ({name: number or sequence}) as one line a name: the name, then its values."""
    lines = []
    for name, values in record.items():
        values = np.atleast_1d(np.asarray(values, float))
        lines.append(" ".join([name] + [f"{value:.12e}" for value in values]))
    Path(path).write_text("\n".join(lines) + "\n")


def read_record(path, names=RECORD):
    """The record that write_record wrote, as {name: float or array}, with the count of each name in NAMES checked
    (None for any count of at least one)."""
    path = Path(path)
    if not path.exists():
        raise measure.MeasureError(f"no record {path}")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = np.array([float(word) for word in words[1:]])
        except ValueError:
            raise measure.MeasureError(f"{path} line {number} holds a word that is not a number") from None
        if words[0] in found or not values.size or not np.all(np.isfinite(values)):
            raise measure.MeasureError(f"{path} line {number} repeats {words[0]} or has no finite values")
        found[words[0]] = values
    for name, count in names.items():
        if name not in found:
            raise measure.MeasureError(f"{path} lacks {name}")
        if count is not None and found[name].size != count:
            raise measure.MeasureError(f"{path} gives {found[name].size} values of {name}, not {count}")
    return {name: float(values[0]) if names.get(name) == 1 else values for name, values in found.items()}


def cycles_record(table, vdd, plan, band, temp):
    """The transistor cycles' edges and state, for the model: fb's first edge, the ring's frequency before it,
    the time the pump came on, every reference edge after the start's clamps let go (the bias clock's, then the
    placed ones) and every fb edge after the counters' release."""
    for name in ("v(ref)", "v(xcore.fb)"):
        if name not in table:
            raise measure.MeasureError(f"the cycles run lacks {name}")
    t = table["time"]
    return {"band": band, "temp": temp, "vdd": vdd, "first": plan["first"], "frequency": plan["frequency"],
            "pump": plan["pump"],
            "ref": measure.crossings(t, table["v(ref)"], vdd / 2, "rise", start=HOLD),
            "fb": measure.crossings(t, table["v(xcore.fb)"], vdd / 2, "rise", start=CYCLES_RELEASE)}


def cycle_errors(ref, fb, pump):
    """fb minus ref of the CYCLES reference edges that follow PUMP, as judge_cycles takes them."""
    ref = np.asarray(ref, float)
    ref = ref[ref > pump][:CYCLES]
    if ref.size < CYCLES:
        raise measure.MeasureError(f"{ref.size} reference edges after the pump came on, fewer than {CYCLES}")
    errors = measure.phase_errors(ref, fb)
    if errors.size != CYCLES:
        raise measure.MeasureError(f"only {errors.size} of {CYCLES} reference edges pair with an fb edge")
    return errors


def cycles_error_pct(transistor, model):
    """Largest difference of the model's per-cycle errors from the transistors', as a percentage of the
    transistors' largest error."""
    transistor, model = np.asarray(transistor, float), np.asarray(model, float)
    if transistor.ndim != 1 or transistor.size == 0 or transistor.shape != model.shape:
        raise measure.MeasureError(f"{transistor.size} transistor and {model.size} model cycles, not one each alike")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise measure.MeasureError("a cycle's error is not a number")
    peak = float(np.max(np.abs(transistor)))
    if not peak > 0:
        raise measure.MeasureError("the transistor cycles have no error to compare")
    return float(100 * np.max(np.abs(model - transistor)) / peak)


def edges_run(folder, name, settings):
    """Build and run the edge bench in Icarus with SETTINGS as its parameters; returns the reference and fb edges
    in seconds and the bench's closing line."""
    output = model_run(folder, name, settings, "edges_tb", EDGE_BENCH)
    closing = [line for line in output.splitlines() if line.startswith("vctrl ")]
    return (*edges_of(output), closing[-1] if closing else "")


def model_edges(folder, name, path, band, temp, vdd, vstart, reference=(), pump_on=None, stop=None, ratio=N):
    """Reference and fb edges of the model from VSTART on both filter nodes, with the reference EDGES (seconds)
    and the pump on from PUMP_ON (from the start when None), N = RATIO, counters released at EDGES_RELEASE."""
    folder = Path(folder)
    edge_file = (folder / f"{name}_ref.txt").resolve()
    edge_file.write_text("".join(f"{edge * 1e12:.4f}\n" for edge in reference))
    settings = {"PARAMETER_FILE": f'"{Path(path).resolve()}"', "EDGE_FILE": f'"{edge_file}"' if len(reference) else '""',
                "BAND": int(band), "TRIM": TRIM, "P": P, "S": ratio - 4 * P, "TEMP": f"{temp:.1f}", "VDD": f"{vdd:.4f}",
                "VSTART": f"{vstart:.9f}", "RELEASE": f"{EDGES_RELEASE * 1e12:.1f}",
                "PUMP_ON": f"{pump_on * 1e12:.4f}" if pump_on is not None else "0.0",
                "STOP": f"{(stop if stop is not None else EDGES_RELEASE + 3 * TREF) * 1e12:.1f}"}
    return edges_run(folder, name, settings)


def model_cycles(folder, path, record, ratio=N):
    """The model's CYCLES errors from the transistor cycles' state and edges (RECORD, from cycles_record), with
    the filter voltage at which the model's ring runs at the core's frequency and its divider at RATIO. Returns
    (errors, that voltage, the model's ring frequency as N over its fb period)."""
    band, temp, vdd = int(record["band"]), record["temp"], record["vdd"]
    fitted = Fitted(fit.read_parameters(path), vdd)
    vstart = fitted.lock_voltage(band, record["frequency"], temp)
    if vstart is None:
        raise measure.MeasureError(f"band {band} of the model does not reach {record['frequency'] / 1e9:.4f} GHz "
                                   "over its fitted span")

    # fb's first edge with the pump off and no reference, which the same run with edges keeps
    never = EDGES_RELEASE + 4 * TREF
    _, fb, _ = model_edges(folder, "cycles_probe", path, band, temp, vdd, vstart, pump_on=never, stop=never, ratio=ratio)
    if fb.size < 2:
        raise measure.MeasureError("the model gave fewer than two fb edges after rst_n")
    # the core divides by N, so a model whose divider counts otherwise fails here
    ring = N / (fb[1] - fb[0])
    if abs(ring / record["frequency"] - 1) > MODEL_RING_TOLERANCE:
        raise measure.MeasureError(f"the model's fb period at {vstart:.4f} V is {(ring / record['frequency'] - 1) * 100:+.4f}% "
                                   f"off N periods of the core's ring at {record['frequency'] / 1e9:.5f} GHz")

    shift = fb[0] - record["first"]
    reference = np.asarray(record["ref"]) + shift
    ref, fb_edges, _ = model_edges(folder, "cycles_model", path, band, temp, vdd, vstart, reference,
                                   record["pump"] + shift, reference[-1] + TREF / 2, ratio=ratio)
    if fb_edges.size < 1 or abs(fb_edges[0] - fb[0]) > FIRST_TOLERANCE:
        raise measure.MeasureError("the model's first fb edge moved once the reference was placed")
    return cycle_errors(ref, fb_edges, record["pump"] + shift), vstart, ring


def compare_cycles(folder, path, record, ratio=N):
    """Per-cycle errors of the transistors and the model, and cycles_model_error_pct, with the model's start."""
    transistor = cycle_errors(record["ref"], record["fb"], record["pump"])
    modelled, vstart, ring = model_cycles(folder, path, record, ratio)
    return {"transistor": transistor, "model": modelled, "error_pct": cycles_error_pct(transistor, modelled),
            "vstart": vstart, "ring": ring}
