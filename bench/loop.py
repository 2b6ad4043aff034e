"""Closed loop: lock in the two-run form, with spur and power."""

import re

import numpy as np

import measure
import sim

FREF = 250e6
TREF = 1 / FREF
N = 19  # power and lock are judged at the highest N
P, S = 4, 3
PRESET_TAP = 0.35  # sel 010
SETTLE_CYCLES = 300
JUDGED_CYCLES = 64
LOCK_TOLERANCE = 60e-12  # the specification's static phase error
LOCK_SPREAD = 10e-12
FIT_POINTS = (0.15, 0.25, 0.35, 0.45, 0.55)
OFFSET = 40e-12  # fb late, then early, in the transistor cycles
DRIVER_DELAY = 8e-12  # reference driver, source to ref
CYCLES = 10

DIGITAL = ("band3", "band2", "band1", "band0", "trim3", "trim2", "trim1", "trim0", "cp_en", "force_up", "preset_en",
           "sel2", "sel1", "sel0", "p2", "p1", "p0", "s1", "s0")


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def levels(band, extra=None):
    """DC levels of the core's control pins: the band, default trim, pump on, preset tap 0.35 V, N = 19."""
    chosen = dict(zip(DIGITAL, bits(band, 4) + bits(8, 4) + [1, 0, 0] + bits(2, 3) + bits(P, 3) + bits(S, 2)))
    chosen.update(extra or {})
    return chosen


def sources(chosen):
    """A DC source for each 0/1 level, or the given source text."""
    lines = []
    for name, value in chosen.items():
        level = value if isinstance(value, str) else ("{vdd}" if value else "0")
        lines.append(f"v{name} {name} 0 {level}")
    return "\n".join(lines)


def only(chosen, names):
    return {name: value for name, value in chosen.items() if name in names}


# OSCILLATOR

def oscillator(point, band, vctrl, name):
    """Frequency of the ring in one band at one control voltage, loaded by the output buffer and prescaler.
    The bias starts at its operating point; the .ic only kicks the ring off its metastable point."""
    body = f"""
vdd vdd 0 {{vdd}}
vctrl vctrl 0 {vctrl}
{sources(only(levels(band), ('band3', 'band2', 'band1', 'band0', 'sel2', 'sel1', 'sel0')))}
vmc mc 0 0
xbias vdd 0 iref vbn vbp sel2 sel1 sel0 vref vlo vhi bias
Nload iref iref 0 0 nmos_lvt nfin=2 l=42n
xvco vdd 0 vctrl vbn band3 band2 band1 band0 osc vco
xobuf vdd 0 osc clk_out obuf
xpresc vdd 0 osc mc pout presc
Cload clk_out 0 50f
.ic v(xvco.r1)=0 v(xvco.r2)={{vdd}}
.tran 1p 4n 0 2p
"""
    table, seconds = sim.simulate(point, name, body, ["v(osc)"])
    return measure.frequency(table["time"], table["v(osc)"], point.vdd / 2, start=1e-9), seconds


def choose_band(point, target):
    """The band that centres the target at the preset tap."""
    found, seconds = {}, 0.0
    for band in range(16):
        found[band], spent = oscillator(point, band, PRESET_TAP, f"band{band}")
        seconds += spent
    band = min(found, key=lambda code: abs(found[code] - target))
    sim.note("band scan at 0.35 V: " + ", ".join(f"{code}:{found[code] / 1e9:.3f}" for code in sorted(found)))
    return band, seconds


def fit(point, band):
    """Cubic f(vctrl) of the chosen band over the fit points."""
    frequencies, seconds = [], 0.0
    for vctrl in FIT_POINTS:
        frequency, spent = oscillator(point, band, vctrl, f"fit{int(vctrl * 1000)}")
        frequencies.append(frequency)
        seconds += spent
    coefficients = np.polynomial.polynomial.polyfit(FIT_POINTS, frequencies, 3)
    return coefficients, frequencies, seconds


# STARTING STATE
# The bias takes about 80 ns to start from zero, while the divider and the PFD have no usable operating point and
# neither has the pump at ff. The runs that start from zero (uic) therefore set the bias and the ring's converter
# from an operating point of those two cells alone, with the ring held at a kick, and give the pump and comparators
# WARMUP to settle before the counters or the reference start.

ANALOG = {"xbias": "bias", "xvco": "vco"}
BIAS_NETS = ("iref", "vbn", "vbp", "vref", "vlo", "vhi")
WARMUP = 8e-9
# the PFD's flops cleared: its reset loop also has a metastable operating point
RING_KICK = {("xvco", "r1"), ("xvco", "r2")}
PFD_CLEARED = {"qu": 0, "qd": 0, "fu_qb": 1, "fd_qb": 1, "r1": 1, "rstb": 1, "rst": 0}


def inner_nodes(netlist, cell):
    text = netlist.read_text()
    found = re.search(rf"(?ms)^\.subckt {cell} (.*?)\n(.*?)^\.ends", text)
    if not found:
        raise sim.SimulationError(f"no subcircuit {cell} in {netlist}")
    nodes = set()
    for line in found[2].split("\n"):
        words = line.split()
        if words and words[0][0] in "NnRrCc":
            nodes.update(words[1:5] if words[0][0] in "Nn" else words[1:3])
    return sorted(nodes - set(found[1].split()))


def start_state(point, band, vctrl, prefix, instances):
    """.ic card that puts the bias (and the ring's converter when "xvco" is listed) of the instances under PREFIX
    (such as "xcore.") at their operating point, with the filter at VCTRL, and clears the PFD's flops when "xpfd"
    is listed."""
    nodes = [f"{instance}.{node}" for instance in instances if instance in ANALOG
             for node in inner_nodes(point.netlist, ANALOG[instance]) if (instance, node) not in RING_KICK]
    nodes += list(BIAS_NETS) * ("xbias" in instances)
    body = f"""
vdd vdd 0 {{vdd}}
{sources(only(levels(band), ('band3', 'band2', 'band1', 'band0', 'sel2', 'sel1', 'sel0')))}
vctrl vctrl 0 {vctrl}
xbias vdd 0 iref vbn vbp sel2 sel1 sel0 vref vlo vhi bias
Nload iref iref 0 0 nmos_lvt nfin=2 l=42n
xvco vdd 0 vctrl vbn band3 band2 band1 band0 osc vco
.ic v(xvco.r1)=0 v(xvco.r2)={{vdd}}
.op
"""
    table, _ = sim.simulate(point, "start_op", body, [f"v({node})" for node in nodes])
    pairs = [(f"{prefix}{node}", f"{table[f'v({node})'][0]:.6g}") for node in nodes]
    pairs += [(node, f"{vctrl:.6g}") for node in ("vctrl", "vint")]  # brought out of the core to the bench
    # under uic a capacitor to a supply that is not listed starts as if the supply were at 0 V
    pairs.append(("vdd", "{vdd}"))
    if "xpfd" in instances:
        pairs += [(f"{prefix}xpfd.{node}", "{vdd}" if high else "0") for node, high in PFD_CLEARED.items()]
    return ".ic " + " ".join(f"v({node})={value}" for node, value in pairs)


# DIVIDER

def core_deck(band, release, ref_source, stop, state, extra=None):
    """The whole core on transistors from STATE (start_state), counters released at RELEASE."""
    return f"""
vdd vdd 0 {{vdd}}
vdrv vdrv 0 {{vdd}}
vrefin refin 0 {ref_source}
xrefdrv vdrv 0 refin ref clkdrv
vrst rst_n 0 pwl(0 0 {release} 0 {release + 10e-12} {{vdd}})
{sources(levels(band, extra))}
xcore vdd 0 ref clk_out vctrl vint band3 band2 band1 band0 trim3 trim2 trim1 trim0 cp_en force_up preset_en
+ sel2 sel1 sel0 rst_n p2 p1 p0 s1 s0 below above pcnt3 pcnt2 pcnt1 pcnt0 pll_core
Cload clk_out 0 50f
{state}
.tran 1p {stop} 0 2p uic
"""


CORE_INCLUDES = (sim.CORE, sim.ROOT / "bench" / "drivers.spice")
RELEASE = WARMUP


def divider(point, band, state):
    """With the pump off and no reference, the first fb edge after rst_n, the fb delay after its oscillator edge
    and the ring's frequency in the whole core. The cycles run repeats this start exactly, so its first fb edge
    falls at the same time."""
    body = core_deck(band, RELEASE, "0", RELEASE + 2 * N / 4.75e9 + 2e-9, state, {"cp_en": 0})
    table, seconds = sim.simulate(point, "divider", body, ["v(xcore.osc)", "v(xcore.fb)"], includes=CORE_INCLUDES)
    osc = measure.crossings(table["time"], table["v(xcore.osc)"], point.vdd / 2, "rise")
    fb = measure.crossings(table["time"], table["v(xcore.fb)"], point.vdd / 2, "rise", start=RELEASE)
    if fb.size < 2:
        raise measure.MeasureError("the divider gave fewer than two fb edges after reset")
    counted = np.count_nonzero((osc > fb[0]) & (osc <= fb[1]))
    if counted != N:
        raise measure.MeasureError(f"the divider counts {counted} oscillator cycles per fb cycle, not {N}")
    delay = fb[0] - osc[osc < fb[0]][-1]
    ring = (np.count_nonzero(osc > RELEASE) - 1) / (osc[-1] - osc[osc > RELEASE][0])
    return fb[0], delay, ring, seconds


# SETTLING RUN: transistor phase detector, pump, filter, bias; fitted oscillator and divider

def settle(point, band, coefficients, delay, state, tap=PRESET_TAP):
    start = WARMUP + 4e-9
    enable = start - 0.5e-9
    stop = start + SETTLE_CYCLES * TREF
    c0, c1, c2, c3 = coefficients
    chosen = levels(band, {"cp_en": f"pwl(0 0 {WARMUP} 0 {WARMUP + 10e-12} {{vdd}})",
                                 "preset_en": f"pwl(0 {{vdd}} {WARMUP} {{vdd}} {WARMUP + 10e-12} 0)"})
    body = f"""
vdd vdd 0 {{vdd}}
vdrv vdrv 0 {{vdd}}
vrefin refin 0 pulse(0 {{vdd}} {start} 15p 15p {TREF / 2 - 15e-12} {TREF})
xrefdrv vdrv 0 refin ref clkdrv
ven en 0 pwl(0 0 {enable} 0 {enable + 10e-12} {{vdd}})
{sources(chosen)}
xbias vdd 0 iref vbn vbp sel2 sel1 sel0 vref vlo vhi bias
xpfd vdd 0 ref fb up upb dn dnb pfd
xcp vdd 0 upb dn vctrl iref trim3 trim2 trim1 trim0 cp_en force_up cp
xlpf vctrl vint 0 lpf
xpreset vdd 0 vctrl vint vref preset_en preset
xwin vdd 0 vint vlo vhi vbn below above win
xosc vdd 0 vctrl en fb bvcodiv c0={c0} c1={c1} c2={c2} c3={c3} n={N} td={delay}
.ic v(xosc.phi)=-0.25
{state}
* trap stops on a tiny step at the reference edges here, above a 2 ps step
.options method=gear
.tran 10p {stop} 0 10p uic
"""
    table, seconds = sim.simulate(point, "settle", body, ["v(ref)", "v(fb)", "v(vctrl)", "v(vint)", "i(vdd)"],
                                  includes=[sim.ROOT / "bench" / "behavioural.spice", sim.ROOT / "bench" / "drivers.spice"])
    return table, seconds


def judge_settle(table, vdd, coefficients):
    t = table["time"]
    ref = measure.crossings(t, table["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(t, table["v(fb)"], vdd / 2, "rise")
    errors = measure.phase_errors(ref[-JUDGED_CYCLES:], fb)
    locked = measure.settled(ref, fb, JUDGED_CYCLES, LOCK_TOLERANCE) and np.ptp(errors) < LOCK_SPREAD
    final = float(np.mean(errors[-16:]))
    all_errors = measure.phase_errors(ref, fb)
    # last reference edge still away from the final error by more than the spread
    away = np.nonzero(np.abs(all_errors - final) > LOCK_SPREAD)[0]
    lock_time = ref[min(away[-1] + 1, ref.size - 1)] - ref[0] if away.size else 0.0
    window = t[-1] - 16 * TREF
    vctrl = float(np.mean(table["v(vctrl)"][t > window]))
    ripple = measure.tone(t, table["v(vctrl)"], FREF, window - 1e-12, 16)
    kvco = float(np.polynomial.polynomial.polyval(vctrl, np.polynomial.polynomial.polyder(coefficients)))
    return {"locked": int(locked), "phase_error_ps": final * 1e12, "lock_time_us": lock_time * 1e6, "vctrl_v": vctrl,
            "ripple_uv": ripple * 1e6, "kvco_ghz_per_v": kvco / 1e9, "spur_dbc": measure.spur_dbc(ripple, kvco, FREF)}


# TEN CYCLES ON TRANSISTORS, started in lock

def cycles(point, band, first, driver_delay, state):
    """Ten reference cycles from the first fb edge: ref leads fb by OFFSET for five cycles (fb late, pump up),
    then lags it by OFFSET (fb early, pump down)."""
    edges = [first - driver_delay - OFFSET + k * TREF for k in range(CYCLES // 2)]
    edges += [first - driver_delay + OFFSET + k * TREF for k in range(CYCLES // 2, CYCLES + 1)]
    wave = ["0 0"]
    for edge in edges:
        wave += [f"{edge:.6e} 0", f"{edge + 15e-12:.6e} {{vdd}}", f"{edge + TREF / 2:.6e} {{vdd}}",
                 f"{edge + TREF / 2 + 15e-12:.6e} 0"]
    body = core_deck(band, RELEASE, f"pwl({' '.join(wave)})", edges[-1] + TREF / 2, state)
    table, seconds = sim.simulate(point, "cycles", body, ["v(ref)", "v(xcore.fb)", "v(xcore.osc)", "v(vint)", "i(vdd)"],
                                  includes=CORE_INCLUDES)
    return table, seconds


def judge_cycles(table, vdd):
    t = table["time"]
    ref = measure.crossings(t, table["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(t, table["v(xcore.fb)"], vdd / 2, "rise")
    osc = measure.crossings(t, table["v(xcore.osc)"], vdd / 2, "rise")
    if fb.size < CYCLES + 1 or ref.size < CYCLES + 1:
        raise measure.MeasureError(f"{fb.size} fb and {ref.size} reference edges, fewer than {CYCLES + 1}")
    counts = [np.count_nonzero((osc > a) & (osc <= b)) for a, b in zip(fb[:CYCLES], fb[1:CYCLES + 1])]
    errors = measure.phase_errors(ref, fb)
    vint = np.interp(ref, t, table["v(vint)"])
    half = CYCLES // 2
    rise = vint[half] - vint[0]
    fall = vint[-1] - vint[half]
    late, early = np.mean(errors[:half]), np.mean(errors[half:])
    sign_ok = late > 0 and early < 0 and rise > 0 and fall < 0
    window = (ref[half], ref[-1])
    power = measure.mean_power(t, table["i(vdd)"], vdd, *window)
    return {"count_ok": int(all(count == N for count in counts)), "counts": counts, "sign_ok": int(sign_ok),
            "rise_mv": rise * 1e3, "fall_mv": fall * 1e3, "late_ps": late * 1e12, "early_ps": early * 1e12,
            "power_mw": power * 1e3}


def main(point, name):
    target = N * FREF
    band, spent_scan = choose_band(point, target)
    coefficients, frequencies, spent_fit = fit(point, band)
    vlock = measure.control_for(FIT_POINTS, frequencies, target)
    if vlock is None:
        raise measure.MeasureError(f"band {band} does not reach {target / 1e9:.3f} GHz over the fit points")
    # The ring runs a little slower in the whole core than in the fit's deck; one correction step fixes the
    # lock estimate and moves the fitted curve onto the core's ring.
    analog = ("xbias", "xcp", "xpreset", "xwin", "xvco", "xpfd")
    first, delay, ring, spent_div = divider(point, band, start_state(point, band, vlock, "xcore.", analog))
    slope = np.polynomial.polynomial.polyval(vlock, np.polynomial.polynomial.polyder(coefficients))
    coefficients[0] += ring - np.polynomial.polynomial.polyval(vlock, coefficients)
    vlock += (target - ring) / slope
    core = start_state(point, band, vlock, "xcore.", analog)
    first, delay, ring, spent = divider(point, band, core)
    spent_div += spent
    sim.note(f"band {band}, lock estimate {vlock:.4f} V, ring in the core {ring / 1e9:.4f} GHz, first fb edge "
             f"{first * 1e9:.3f} ns, delay {delay * 1e12:.1f} ps")

    flat = start_state(point, band, PRESET_TAP, "", ("xbias", "xcp", "xpreset", "xwin", "xpfd"))
    table, spent_settle = settle(point, band, coefficients, delay, flat)
    settled = judge_settle(table, point.vdd, coefficients)
    sim.note(f"settling run: {settled}")

    table, spent_cycles = cycles(point, band, first, DRIVER_DELAY, core)
    counted = judge_cycles(table, point.vdd)
    sim.note(f"transistor cycles: {counted}")

    sim.figure("band", band)
    sim.figure("settle_locked", settled["locked"])
    sim.figure("settle_lock_time_us", settled["lock_time_us"])
    sim.figure("settle_phase_error_ps", settled["phase_error_ps"])
    sim.figure("settle_vctrl_v", settled["vctrl_v"])
    sim.figure("settle_cpu_s", spent_settle)
    sim.figure("cycles_count_ok", counted["count_ok"])
    sim.figure("cycles_sign_ok", counted["sign_ok"])
    sim.figure("cycles_cpu_s", spent_cycles)
    sim.figure("locked", int(settled["locked"] and counted["count_ok"] and counted["sign_ok"]))
    sim.figure("spur_dbc", settled["spur_dbc"])
    sim.figure("power_mw", counted["power_mw"])
