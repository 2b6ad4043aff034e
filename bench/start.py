import re

import numpy as np

import decks
import measure
import sim

SEQUENCER_RTL = sim.ROOT / "rtl" / "pll_seq.sv"
BIAS_WAIT = sim.rtl_parameters(SEQUENCER_RTL, ("BIAS_CYCLES",))["BIAS_CYCLES"] / decks.FREF  # bias_fast high throughout
EDGE = 20e-12
TAIL = 64e-9  # after bias_fast falls, for its charge injection
WINDOW = 4e-9  # at least two ring periods at vctrl 0
SNAP = 10e-12
BAND = 8  # the logic's reset band
# The ring at vctrl 0 runs at 1.3 to 2 ns, so 5 ps is far below its 50 steps a cycle. Trap integration stopped on a
# tiny step at the bias core's diode node (at 10 ps at tt, and at 5 ps at tt with the sparse solver and at ff with
# KLU), so the run uses gear with KLU. At tt the two methods gave the same vbnf error to 1e-4 of a percent.
MAX_STEP = 5e-12
FIXED = ("nfix0", "nfix1", "nfix2", "nfix3", "nfix4")
RETURN = "nsubm"  # returns the lvt copy's current into vbpr


def current_probes(instance="xvco"):
    return [f"@n.{instance}.{device}[ids]" for device in FIXED + (RETURN,)]


PROBES = ["v(vbn)", "v(xvco.vbnf)", "i(viref)"] + current_probes()


# MEASUREMENTS

def fixed_current(table, instance="xvco"):
    """Net current of the ring's fixed branch into vbpr: the slvt copies less the pmos return of the lvt copy,
    whose drain current the device model gives as negative."""
    probes = current_probes(instance)
    missing = [probe for probe in probes if probe not in table]
    if missing:
        raise measure.MeasureError(f"no {', '.join(missing)} in the table")
    fixed = sum(np.asarray(table[probe], float) for probe in probes[:-1])
    back = np.asarray(table[probes[-1]], float)
    if not (np.all(np.isfinite(fixed)) and np.all(np.isfinite(back))):
        raise measure.MeasureError("a device current is not a number")
    if np.any(back > 0):
        raise measure.MeasureError("the pmos return carries current of the wrong sign")
    return fixed + back


def settling_error_pct(t, v, final, start, stop, window=WINDOW):
    """Largest distance from FINAL of the mean of v over each window that ends at START, START + WINDOW and so on
    up to STOP, in percent of FINAL."""
    t, v = measure._waveform(t, v)
    if not np.isfinite(final) or final <= 0:
        raise measure.MeasureError("the final value must be positive")
    if window <= 0 or not t[0] <= start - window or not start <= stop <= t[-1]:
        raise measure.MeasureError("windows outside the waveform")
    count = int(np.floor((stop - start) / window + 1e-6))
    ends = np.minimum(start + window * np.arange(count + 1), stop)
    edges = np.concatenate([[start - window], ends])
    means = measure.charges(t, v, edges) / window
    return float(np.max(np.abs(means - final)) / final * 100)


# BENCH

def body(supply, fast, analysis, guess=""):
    lines = [".options method=gear rshunt=1e12 klu",
             f"Vdd vdd 0 {supply}",
             "Xbias vdd 0 0 iref vbn vbp 0 0 0 vref vlo vhi bias",
             "Viref iref iref_load 0",
             "Npump iref_load iref_load 0 0 nmos_lvt nfin=2 l=42n",
             f"Vfast_source fast_source 0 {fast}",
             "Xfast_drive vdd 0 fast_source bias_fast clkdrv",
             "Vctrl vctrl 0 0"]
    for bit in range(4):
        lines.append(f"Vband{bit} band{bit} 0 {'{vdd}' if BAND >> bit & 1 else '0'}")
    lines += ["Xvco vdd 0 vctrl vbn band3 band2 band1 band0 out bias_fast vco",
              "Npp clkb out vdd vdd pmos_slvt nfin=2 l=21n",
              "Npn clkb out 0 0 nmos_slvt nfin=2 l=21n",
              "Cpl clkb 0 {wire_cap}",
              f".save {' '.join(PROBES)}",
              guess, analysis]
    return "\n".join(lines)



def filter_guess(guess):
    """GUESS, a .nodeset card, with vbnf at its vbn."""
    found = re.search(r"\bv\(vbn\)=(\S+)", guess)
    if not guess.startswith(".nodeset ") or not found:
        raise measure.MeasureError("the bias guess sets no vbn")
    return f"{guess} v(xvco.vbnf)={found[1]}"


def final_state(point):
    """Every probe at the operating point of the same cells with bias_fast low, guided by the bias alone's operating
    point as in the ring bench."""
    # Without vbnf in the guess, gmin and source stepping both failed at ss and -40 C behind the 2.56 MOhm Rvbn.
    guess = filter_guess(decks.bias_guess(point, point.vdd, point.temp, "start"))
    table, seconds = sim.simulate(point, "start_op", body("{vdd}", "0", ".op", guess), PROBES,
                                  includes=[sim.ROOT / "bench" / "drivers.spice"])
    return {probe: float(table[probe][0]) for probe in PROBES}, fixed_current(table)[0], seconds


def cold_run(point):
    stop = BIAS_WAIT + TAIL
    fast = f"pwl(0 {{vdd}} {BIAS_WAIT:.6e} {{vdd}} {BIAS_WAIT + EDGE:.6e} 0)"
    analysis = f".tran 10p {stop:.6e} 0 {MAX_STEP:g} uic"
    return sim.simulate(point, "start_cold", body(f"pwl(0 0 {SNAP:g} {{vdd}})", fast, analysis), PROBES,
                        includes=[sim.ROOT / "bench" / "drivers.spice"])


def main(point, name):
    final, fixed_final, spent = final_state(point)
    table, seconds = cold_run(point)
    t, stop = table["time"], BIAS_WAIT + TAIL

    errors = {label: settling_error_pct(t, table[probe], final[probe], BIAS_WAIT, stop)
              for label, probe in (("vbnf", "v(xvco.vbnf)"), ("vbn", "v(vbn)"), ("iref", "i(viref)"))}
    errors["fixed"] = settling_error_pct(t, fixed_current(table), fixed_final, BIAS_WAIT, stop)
    at_wait = {label: settling_error_pct(t, table[probe], final[probe], BIAS_WAIT, BIAS_WAIT)
               for label, probe in (("vbnf", "v(xvco.vbnf)"), ("vbn", "v(vbn)"))}
    sim.note(f"final vbn {final['v(vbn)'] * 1e3:.2f} mV, vbnf {final['v(xvco.vbnf)'] * 1e3:.2f} mV, fixed current "
             f"{fixed_final * 1e6:.1f} uA; at {BIAS_WAIT * 1e9:.0f} ns vbnf {at_wait['vbnf']:.3g}% and vbn "
             f"{at_wait['vbn']:.3g}% away; {spent + seconds:.1f} s")

    sim.figure("vbnf_error_pct", errors["vbnf"])
    sim.figure("fixed_error_pct", errors["fixed"])
    sim.figure("vbn_error_pct", errors["vbn"])
    sim.figure("iref_error_pct", errors["iref"])
