import re

import numpy as np

import loop
import measure
import sim

PERIOD = 1 / loop.FREF
EDGE = 20e-12
TAP = 0.35  # sel 010
TRIM = 16
OPEN = 40e-9  # vctrl switch opens
FORCE = 250e-9  # force_up rises; the buffer takes about 200 ns to settle from the start, and longer after the step at ss
STOP = 700e-9
WINDOW = 20e-9  # each level is the mean over the last WINDOW before FORCE and before STOP
MAX_STEP = 100e-12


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


def deck(point):
    """Preset holding vint at the 0.35 V tap with both switches closed, then the vctrl switch opened at OPEN and
    force_up raised at FORCE. The bias starts at its operating point and its clock runs throughout."""
    state, spent = loop.bias_state(point, "cal_bias")
    trim = loop.tied(TRIM, 5)

    body = f"""
.options rshunt=1e12
Vsupply vdd 0 {{vdd}}
Vclock_source clock_source 0 PULSE(0 {{vdd}} {1e-9 - EDGE / 2:.6e} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})
Xclock_drive vdd 0 clock_source clock clkdrv
Xbias vdd 0 clock iref vbn vbp 0 vdd 0 vref vlo vhi bias
Xcp vdd 0 vdd 0 pump iref {trim} vdd force_up cp
* ammeter: the pump current into the filter
Vpump pump vctrl 0
Xlpf vctrl vint 0 lpf
Xpreset vdd 0 vctrl vint vref vdd vctrl_en preset
Vvctrl_en vctrl_en 0 PWL(0 {{vdd}} {OPEN:.6e} {{vdd}} {OPEN + EDGE:.6e} 0)
Vforce force_up 0 PWL(0 0 {FORCE:.6e} 0 {FORCE + EDGE:.6e} {{vdd}})
{state} v(vint)={TAP} v(vctrl)={TAP} v(pump)={TAP}
.tran 1p {STOP:.6e} 0 {MAX_STEP:.3e} uic
"""
    return body, spent


def main(point, name):
    body, spent = deck(point)
    table, seconds = sim.simulate(point, "cal_step", body, ["v(vctrl)", "v(vint)", "i(vpump)"],
                                  includes=[sim.ROOT / "bench" / "drivers.spice"])
    t = table["time"]
    before = {node: window_mean(t, table[f"v({node})"], FORCE - WINDOW, FORCE) for node in ("vctrl", "vint")}
    after = {node: window_mean(t, table[f"v({node})"], STOP - WINDOW, STOP) for node in ("vctrl", "vint")}
    current = window_mean(t, table["i(vpump)"], STOP - WINDOW, STOP)
    resistance = filter_resistor(point.netlist, point.params["res_scale"])
    error = step_error_pct(before["vctrl"], after["vctrl"], current, resistance)
    sim.note(f"vint {before['vint'] * 1e3:.2f} to {after['vint'] * 1e3:.2f} mV, vctrl {before['vctrl'] * 1e3:.2f} to "
             f"{after['vctrl'] * 1e3:.2f} mV, pump {current * 1e6:.3f} uA into {resistance / 1e3:.3f} kOhm, "
             f"{spent + seconds:.1f} s")

    sim.figure("force_up_step_error_pct", error)
    sim.figure("step_mv", (after["vctrl"] - before["vctrl"]) * 1e3)
    sim.figure("icp_ua", current * 1e6)
    sim.figure("vint_shift_mv", abs(after["vint"] - before["vint"]) * 1e3)
    sim.figure("tap_mv", before["vint"] * 1e3)
