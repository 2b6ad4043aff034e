import re
from dataclasses import dataclass

import numpy as np

import decks
import measure
import sim

PERIOD = 1 / decks.FREF
EDGE = 20e-12
FROM_TAP = 0.35  # sel 010, where the band search leaves the preset
CHORD_TAP = 1  # sel 001, the 0.275 V tap of the source moves below
LEAD = 50 * PERIOD  # the buffer takes about 200 ns to settle from the start state
FIRST_EDGE = 1e-9  # of the bias clock
DELAY = 100e-12  # logic outputs after the clock edge
CURRENT_WINDOW = 20e-9  # pump current, at the end of the force_up window
MAX_STEP = 100e-12

TRIM_RTL = sim.ROOT / "rtl" / "pll_trim.sv"
TRIM_PARAMETERS = ("WINDOW", "TAP_SETTLE", "FORCE_SETTLE", "CHORD_TAP", "CHORD_CODE")


@dataclass(frozen=True)
class Schedule:
    """Reference cycles from the move to the chord tap, as the gain calibration counts them."""
    open: int  # vctrl switch opens
    off_window: tuple  # pump off
    force: int  # cp_en and force_up rise
    on_window: tuple
    code: int


def trim_parameters(path=TRIM_RTL):
    """The gain calibration's parameter defaults in pll_trim, as {name: value}."""
    return sim.rtl_parameters(path, TRIM_PARAMETERS)


def schedule(path=TRIM_RTL):
    """The count schedule that pll_trim runs with its own parameter values."""
    values = trim_parameters(path)
    if values["CHORD_TAP"] != CHORD_TAP:
        raise sim.SimulationError(f"pll_trim counts at tap {values['CHORD_TAP']}, the bench at tap {CHORD_TAP}")
    counts = [values[name] for name in ("WINDOW", "TAP_SETTLE", "FORCE_SETTLE")]
    if not all(1 <= count <= 256 for count in counts) or not 0 <= values["CHORD_CODE"] <= 16:
        raise sim.SimulationError(f"pll_trim parameters out of range in {path}: {values}")
    opening = values["TAP_SETTLE"]
    force = opening + values["FORCE_SETTLE"] + values["WINDOW"]
    start = force + values["FORCE_SETTLE"]
    return Schedule(opening, (force - values["WINDOW"], force), force, (start, start + values["WINDOW"]),
                    values["CHORD_CODE"])


def edge_time(cycle):
    """Time of the clock edge CYCLE reference cycles after the move to the tap."""
    return FIRST_EDGE + LEAD + cycle * PERIOD


def windows(plan):
    """(start, stop) of the pump-off and force_up count windows, in seconds."""
    return tuple((edge_time(first), edge_time(last)) for first, last in (plan.off_window, plan.on_window))


def filter_resistor(netlist, res_scale):
    """R of the lpf cell in ohms, at the corner's res_scale."""
    found = re.search(r"(?ms)^\.subckt lpf .*?^\.ends", netlist.read_text())
    if not found:
        raise sim.SimulationError(f"no subcircuit lpf in {netlist}")
    card = re.search(r"(?mi)^R1\s+\S+\s+\S+\s+\{([0-9.]+(?:e[+-]?[0-9]+)?)([kmu]?)\*res_scale\}\s*$", found[0])
    if not card:
        raise sim.SimulationError(f"no R1 of the form value*res_scale in the lpf cell of {netlist}")
    return float(card[1]) * {"": 1.0, "k": 1e3, "m": 1e6, "u": 1e-6}[card[2].lower()] * res_scale


def window_mean(t, v, start, stop):
    """Mean of v over [start, stop], which must lie inside the waveform."""
    t, v = measure._waveform(t, v)
    if not t[0] <= start < stop <= t[-1]:
        raise measure.MeasureError("window outside the waveform")
    return float(measure.charges(t, v, np.array([start, stop]))[0] / (stop - start))


def step_error_pct(before, after, current, resistance):
    """Deviation of the vctrl step from current * resistance, in percent of it, as a magnitude."""
    values = np.array([before, after, current, resistance], float)
    if not np.all(np.isfinite(values)) or current <= 0 or resistance <= 0:
        raise measure.MeasureError("need finite levels and a positive current and resistance")
    return float(abs((after - before) / (current * resistance) - 1) * 100)


def step_source(name, cycle, rising):
    """PWL source that moves NAME one DELAY after the clock edge CYCLE cycles after the move."""
    time = edge_time(cycle) + DELAY
    before, after = ("0", "{vdd}") if rising else ("{vdd}", "0")
    return f"V{name} {name} 0 PWL(0 {before} {time:.6e} {before} {time + EDGE:.6e} {after})"


def deck(point, plan):
    """Preset holding vint at the 0.35 V tap with both switches closed and the pump off, then the gain calibration's
    sequence at the 0.275 V tap and the chord code. The bias starts at its operating point and its clock runs throughout."""
    state, spent = decks.bias_state(point, "cal_bias")
    trim = decks.tied(plan.code, 5)
    stop = edge_time(plan.on_window[1]) + 1e-9
    sources = "\n".join([step_source("sel1", 0, False), step_source("sel0", 0, True),
                         step_source("vctrl_en", plan.open, False), step_source("cp_en", plan.force, True),
                         step_source("force_up", plan.force, True)])

    body = f"""
.options rshunt=1e12
Vsupply vdd 0 {{vdd}}
Vclock_source clock_source 0 PULSE(0 {{vdd}} {FIRST_EDGE - EDGE / 2:.6e} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})
Xclock_drive vdd 0 clock_source clock clkdrv
Xbias vdd 0 clock iref vbn vbp 0 sel1 sel0 vref vlo vhi bias
Xcp vdd 0 vdd 0 pump iref {trim} cp_en force_up cp
* ammeter: the pump current into the filter
Vpump pump vctrl 0
Xlpf vctrl vint 0 lpf
Xpreset vdd 0 vctrl vint vref vdd vctrl_en preset
{sources}
{state} v(vint)={FROM_TAP} v(vctrl)={FROM_TAP} v(pump)={FROM_TAP}
.tran 1p {stop:.6e} 0 {MAX_STEP:.3e} uic
"""
    return body, spent


def main(point, name):
    plan = schedule()
    body, spent = deck(point, plan)
    table, seconds = sim.simulate(point, "cal_step", body, ["v(vctrl)", "v(vint)", "i(vpump)"],
                                  includes=[sim.ROOT / "bench" / "drivers.spice"])
    t = table["time"]
    off, on = windows(plan)
    before = {node: window_mean(t, table[f"v({node})"], *off) for node in ("vctrl", "vint")}
    after = {node: window_mean(t, table[f"v({node})"], *on) for node in ("vctrl", "vint")}
    current = window_mean(t, table["i(vpump)"], on[1] - CURRENT_WINDOW, on[1])
    resistance = filter_resistor(point.netlist, point.params["res_scale"])
    error = step_error_pct(before["vctrl"], after["vctrl"], current, resistance)
    sim.note(f"vint {before['vint'] * 1e3:.2f} to {after['vint'] * 1e3:.2f} mV, vctrl {before['vctrl'] * 1e3:.2f} to "
             f"{after['vctrl'] * 1e3:.2f} mV, pump {current * 1e6:.3f} uA at code {plan.code} into "
             f"{resistance / 1e3:.3f} kOhm, {spent + seconds:.1f} s")

    sim.figure("force_up_step_error_pct", error)
    sim.figure("step_mv", (after["vctrl"] - before["vctrl"]) * 1e3)
    sim.figure("icp_ua", current * 1e6)
    sim.figure("vint_shift_mv", abs(after["vint"] - before["vint"]) * 1e3)
    sim.figure("tap_mv", before["vint"] * 1e3)
