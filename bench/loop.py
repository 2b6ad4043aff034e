"""Closed loop: lock in the two-run form, with spur and power."""

import itertools
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

import decks
import measure
import sim
# every name that moved to decks stays reachable as loop.NAME
from decks import (
    ANALOG, BIAS_NETS, CORE_INCLUDES, DIGITAL, DRIVER_DELAY, FIT_POINTS, FREF, HOLD, HOLD_CONDUCTANCE, HOLD_CYCLES,
    JUDGED_CYCLES, LOCK_SPREAD, LOCK_TOLERANCE, MODEL, N, P, PFD_CLEARED, PLACING_RUNS, PLACING_TOLERANCE,
    PRESET_LEAD, PRESET_TAP, PROBE_RELEASE, RELEASE, RING_KICK, S, SCALES, STEP_BENCH, STEP_DELAY, SWITCHED, TREF,
    TRIM, WARMUP, bias_at_dc, bias_state, bits, choose_band, clamps, core_deck, divider, edges_of,
    filter_capacitors, fit, holds, inner_nodes, judge_settle, levels, model_run, model_steps, only, oscillator,
    operating_point, release, response, search_band, sources, spur, start_state, state_card, tied)
from compare import (
    CYCLES, CYCLES_RELEASE, EDGES_RELEASE, MODEL_RING_TOLERANCE, SETTLED_SHARE, WINDOW, compare_cycles, cycles_record, fitted_oscillator,
    settled_at, step_error_pct, write_record)
from fitted import Fitted
from measure import state_samples

sys.path.insert(0, str(sim.ROOT / "model"))

import fit as model_fit  # noqa: E402

SETTLE_CYCLES = 400  # the most the settling run simulates
LEAST_STEP = 64  # earliest reference edge after which N may step from 18 to 19 in the settling run
STEP_MARGIN = 1.25  # the step follows the model's settling from the preset by this factor, plus a pause
PROBE_CYCLES = 200
PROBE_ERROR = 0.45e-9  # the settling run's first error is near this
PAUSE_CYCLES = 8
SPUR_SEED = 4  # the PFD-pump bench's seed whose zero moved furthest from the nominal one at tt
SPUR_CYCLES = 48
OFFSET = 40e-12  # fb late, then early, in the transistor cycles
JUDGED_ERROR = 20e-12  # least error at which a transistor cycle's correction is judged
LEAST_JUDGED = 5


# STARTING STATE

CLOCKED = {"xbias": "bias", "xcp": "cp", "xpreset": "preset", "xwin": "win", "xlpf": "lpf"}


def preset_state(point, vref, name):
    """Operating point of the preset holding the filter at VREF, as {node: volts} for its own nodes, the filter's
    and vint and vctrl. The state run's clamps on the filter would push its buffer hard against them, and the
    buffer, compensated for the filter's capacitance, takes tens of nanoseconds to come back."""
    nodes = [f"{instance}.{node}" for instance in ("xpreset", "xlpf") for node in inner_nodes(point.netlist, CLOCKED[instance])]
    nodes += ["vctrl", "vint"]
    body = f"""
.options rshunt=1e12
vdd vdd 0 {{vdd}}
vpreset_en preset_en 0 {{vdd}}
vvctrl_en vctrl_en 0 {{vdd}}
vref vref 0 {vref:.6g}
xlpf vctrl vint 0 lpf
xpreset vdd 0 vctrl vint vref preset_en vctrl_en preset
.op
"""
    table, seconds = sim.simulate(point, name, body, [f"v({node})" for node in nodes])
    return {node: float(table[f"v({node})"][0]) for node in nodes}, seconds


def clocked_state(point, band, vctrl, preset, name, prefix="", ring=False, lead=None):
    """.ic card and clamps of the bias, pump, preset, comparators and filter as they run with the bias clock, at
    the phase that a run whose clock first rises at LEAD (CLOCK_LEAD unless given) has at t = 0. The cells run
    alone for STATE_CYCLES from the operating point of bias_at_dc, the pump off and the filter held at VCTRL by
    bench clamps, with the preset buffer on when PRESET, and then takes the preset's own state from preset_state;
    fails unless the last two samples of every node outside the preset agree within STATE_DRIFT. Every node but
    the filter's two bench nodes goes under PREFIX (such as "xcore."), and with RING the card also holds the ring's
    converter at its operating point at VCTRL."""
    nodes = [f"{instance}.{node}" for instance, cell in CLOCKED.items() for node in inner_nodes(point.netlist, cell)]
    nodes += list(BIAS_NETS) + ["vctrl", "vint"]
    stop = STATE_CYCLES * TREF + 10e-12
    lead = CLOCK_LEAD if lead is None else lead
    if not 0 < lead < TREF / 2:
        raise measure.MeasureError("the state must be taken while the bias clock is low")
    held = "\n".join(f"bkeep{index} {node} 0 i='(v({node}) - {vctrl:.6g}) * {HOLD_CONDUCTANCE:g}'"
                     for index, node in enumerate(("vctrl", "vint")))
    chosen = only(levels(band, {"cp_en": 0, "preset_en": int(preset), "vctrl_en": int(preset)}),
                  ("trim4", "trim3", "trim2", "trim1", "trim0", "cp_en", "force_up", "preset_en", "vctrl_en",
                   "sel2", "sel1", "sel0"))
    dc = operating_point(point, band, vctrl, ("xbias", "xvco") if ring else ("xbias",))
    bias = [pair for pair in dc if not pair[0].startswith("xvco.")]
    body = f"""
vdd vdd 0 {{vdd}}
vdrv vdrv 0 {{vdd}}
vclockin clockin 0 pulse(0 {{vdd}} {lead} 15p 15p {TREF / 2 - 15e-12} {TREF})
xclockdrv vdrv 0 clockin clock clkdrv
{sources(chosen)}
vupb upb 0 {{vdd}}
vdn dn 0 0
xbias vdd 0 clock iref vbn vbp sel2 sel1 sel0 vref vlo vhi bias
xcp vdd 0 upb dn vctrl iref trim4 trim3 trim2 trim1 trim0 cp_en force_up cp
xlpf vctrl vint 0 lpf
xpreset vdd 0 vctrl vint vref preset_en vctrl_en preset
xwin vdd 0 vint vlo vhi vbn below above win
{state_card(bias + [(node, f"{vctrl:.6g}") for node in ("vctrl", "vint")])}
{held}
.options method=gear
.tran 10p {stop:.6e} 0 10p uic
"""
    table, seconds = sim.simulate(point, name, body, [f"v({node})" for node in nodes],
                                  includes=[sim.ROOT / "bench" / "drivers.spice"])
    last, before = state_samples(table, nodes, [STATE_CYCLES * TREF, (STATE_CYCLES - 1) * TREF])
    # an idle preset's nodes have no bias and drift; a working one's come from preset_state
    moved = np.where([node.startswith("xpreset.") for node in nodes], 0.0, np.abs(last - before))
    if moved.max() > STATE_DRIFT:
        worst = int(np.argmax(moved))
        raise measure.MeasureError(f"{nodes[worst]} still moves {moved[worst] * 1e3:.2f} mV a cycle after {STATE_CYCLES} "
                                   "cycles of the bias clock")
    found = dict(zip(nodes, last))
    if preset:
        held_op, spent = preset_state(point, found["vref"], f"{name}_preset")
        found.update(held_op)
        seconds += spent
    pairs = [(node if node in ("vctrl", "vint") else f"{prefix}{node}", f"{value:.6g}")
             for node, value in found.items()]
    pairs += [(f"{prefix}{node}", value) for node, value in dc if node.startswith("xvco.")]
    return state_card(pairs, prefix), seconds


# SETTLING RUN: transistor phase detector, pump, filter, bias; fitted oscillator and divider

def first_hold(ref, fb, since=0):
    """Index of the first reference edge at which the lock test holds over the edges ending there, judging only
    edges after edge SINCE, or None."""
    edges = []
    for name, values in (("reference", ref), ("fb", fb)):
        values = np.asarray(values, float)
        if values.ndim != 1 or not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
            raise measure.MeasureError(f"{name} edges must be finite and rising in time")
        edges.append(values)
    ref, fb = edges
    for index in range(since + JUDGED_CYCLES, ref.size):
        if holds(ref[:index + 1], fb):
            return index
    return None


def settle_deck(band, coefficients, delay, state, start, stop, preset=True, phase=-0.25, step=None):
    """Deck of the settling run: the reference from START, the pump on and the preset released PRESET_LEAD before
    it (the preset stays off when PRESET is false), and the fitted oscillator's phase starting at PHASE. With STEP,
    N is 18 until STEP_DELAY after reference edge STEP and 19 from then on."""
    enable = start - 0.5e-9
    c0, c1, c2, c3 = coefficients
    opened = release(start - PRESET_LEAD)
    extra = opened if preset else {**opened, "preset_en": 0, "vctrl_en": 0}
    if step is not None:
        change = start + DRIVER_DELAY + step * TREF + STEP_DELAY
        extra["s0"] = f"pwl(0 0 {change:.6e} 0 {change + 10e-12:.6e} {{vdd}})"
    chosen = levels(band, extra)
    return f"""
vdd vdd 0 {{vdd}}
vdrv vdrv 0 {{vdd}}
vrefin refin 0 pulse(0 {{vdd}} {start} 15p 15p {TREF / 2 - 15e-12} {TREF})
xrefdrv vdrv 0 refin ref clkdrv
vclockin clockin 0 pulse(0 {{vdd}} {start - BIAS_CLOCK_CYCLES * TREF} 15p 15p {TREF / 2 - 15e-12} {TREF})
xclockdrv vdrv 0 clockin clock clkdrv
ven en 0 pwl(0 0 {enable} 0 {enable + 10e-12} {{vdd}})
{sources(chosen)}
xbias vdd 0 clock iref vbn vbp sel2 sel1 sel0 vref vlo vhi bias
xpfd vdd 0 ref fb up upb dn dnb pfd
xcp vdd 0 upb dn vctrl iref trim4 trim3 trim2 trim1 trim0 cp_en force_up cp
xlpf vctrl vint 0 lpf
xpreset vdd 0 vctrl vint vref preset_en vctrl_en preset
xwin vdd 0 vint vlo vhi vbn below above win
xosc vdd 0 vctrl en p2 p1 p0 s1 s0 fb bvcodiv c0={c0} c1={c1} c2={c2} c3={c3} td={delay}
.ic v(xosc.phi)={phase:.6g}
{state}
* trap stops on a tiny step at the reference edges here, above a 2 ps step
* a larger step than 10 ps can span the PFD's switching at an fb edge, and once Newton fails there every retry fails
.options method=gear
.tran 10p {stop} 0 10p uic
"""


# The pump reference's switched capacitor runs some 60 mV off bias_at_dc's state on iref, and the kick as its clock
# starts throws the taps by up to 30 mV, which the preset's buffer is slow to take back out of vint. The settling
# runs therefore start from the running state of the bias, pump, preset and comparators (clocked_state), with the
# bias clock in the same phase, and give it BIAS_CLOCK_CYCLES before the reference starts.
CLOCK_LEAD = 1e-9  # first rising edge of the bias clock in the clocked runs
BIAS_CLOCK_CYCLES = 2
SETTLE_START = CLOCK_LEAD + BIAS_CLOCK_CYCLES * TREF
STATE_CYCLES = 24  # the pump reference settles in about 16 cycles at ss and 10 at tt and ff
STATE_DRIFT = 1e-3  # most that any node may move between the state run's last two samples
SETTLE_INCLUDES = (sim.ROOT / "bench" / "behavioural.spice", sim.ROOT / "bench" / "drivers.spice")


def settle(point, band, coefficients, delay, state, step):
    """The settling run from the preset at N = 18, with N stepped to 19 after reference edge STEP, paused
    every PAUSE_CYCLES reference cycles to look for lock; it stops HOLD_CYCLES after the first edge past the step at
    which the lock test holds, or at SETTLE_CYCLES."""
    start = SETTLE_START
    body = settle_deck(band, coefficients, delay, state, start, start + SETTLE_CYCLES * TREF, step=step)

    # pauses fall mid-cycle, clear of the reference edges
    pauses = (start + (PAUSE_CYCLES * count + 0.5) * TREF for count in itertools.count(1))
    ending = []

    def next_pause(table):
        now = table["time"][-1]
        if not ending:
            ref = measure.crossings(table["time"], table["v(ref)"], point.vdd / 2, "rise")
            fb = measure.crossings(table["time"], table["v(fb)"], point.vdd / 2, "rise")
            found = first_hold(ref, fb, step) if ref.size > step + JUDGED_CYCLES else None
            if found is None:
                return next(pauses)
            # Stop half a cycle past the last held edge, so that its fb edge is in the run whether early or late
            ending.append(ref[found] + (HOLD_CYCLES + 0.5) * TREF)
        return ending[0] if ending[0] > now else None

    table, seconds = sim.simulate_paused(point, "settle", body, ["v(ref)", "v(fb)", "v(vctrl)", "v(vint)", "i(vdd)"],
                                         ["v(ref)", "v(fb)"], next(pauses), next_pause, includes=SETTLE_INCLUDES)
    return table, seconds


def starting_phase(error, delay, coefficients):
    """Phase of the fitted oscillator at t = 0 that puts its first fb edge ERROR after the settling run's first
    reference edge, with the loop at lock (the oscillator at N times the reference from its enable)."""
    enable = SETTLE_START - 0.5e-9
    edge = SETTLE_START + DRIVER_DELAY + error
    return delay * coefficients[0] / N - (edge - enable) / TREF


def seeded_settle(point, band, coefficients, delay, state, error):
    """The settling run again with the pump's mismatch of SPUR_SEED, started where the nominal run ended (STATE at
    its control voltage, fb ERROR after ref) and run for SPUR_CYCLES, so that the pump's mismatch sets the ripple
    of the last HOLD_CYCLES."""
    start = SETTLE_START
    body = settle_deck(band, coefficients, delay, state, start, start + SPUR_CYCLES * TREF, preset=False,
                       phase=starting_phase(error, delay, coefficients))
    return sim.simulate(point, f"settle_seed{SPUR_SEED}", body, ["v(ref)", "v(fb)", "v(vctrl)", "v(vint)"],
                        includes=SETTLE_INCLUDES, seed=SPUR_SEED)


def judge_seeded(table, vdd, coefficients):
    """Phase error over the last HOLD_CYCLES and the spur of the seeded run."""
    missing = [name for name in ("v(ref)", "v(fb)", "v(vctrl)") if name not in table]
    if missing:
        raise measure.MeasureError(f"the seeded settling run lacks {', '.join(missing)}")
    ref = measure.crossings(table["time"], table["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(table["time"], table["v(fb)"], vdd / 2, "rise")
    errors = measure.phase_errors(ref[-HOLD_CYCLES:], fb)
    if errors.size < HOLD_CYCLES:
        raise measure.MeasureError(f"only {errors.size} of the last {HOLD_CYCLES} reference edges pair with an fb edge")
    return {"phase_error_ps": float(np.mean(errors)) * 1e12, **spur(table, coefficients)}


# COMPARISON
# Both responses are the phase error of each reference cycle, fb minus ref, with the edges paired in order from
# the first of each, so a response can run past half a period.

def step_edge(errors):
    """Reference edge after which N steps, from the model's response to the preset: the cycle from which it stays
    within SETTLED_SHARE of its peak, times STEP_MARGIN, plus one pause, in whole pauses and no earlier than
    LEAST_STEP."""
    _, settled = settled_at(errors, 0, len(errors))
    return max(LEAST_STEP, PAUSE_CYCLES * int(np.ceil((STEP_MARGIN * settled + PAUSE_CYCLES) / PAUSE_CYCLES)))


# TEN CYCLES ON TRANSISTORS, started in lock

CYCLE_PROBES = ("v(ref)", "v(xcore.fb)", "v(xcore.osc)", "v(vint)", "v(vctrl)", "i(vdd)")


FIRST_LOOK = CYCLES_RELEASE + 2e-9  # fb's first edge comes about 3.5 ns after the counters' release
LOOK_STEP = 0.25e-9
# The core's bias is clocked by ref. Left silent until fb's first edge, ref starved the pump reference's switched
# capacitor for two cycles, and iref fell 9.5 mV from its clocked state at tt before the pump came on. So ref
# carries the bias clock of the cycles' own state until the first look for fb. Its last edge sets UP ahead of fb's
# first edge, which then clears the PFD, and the bias misses one charge before the first placed edge.
CYCLES_LEAD = 1.5e-9  # the state is taken half a nanosecond after the clock falls
PFD_CLEARED_BEFORE = 0.1e-9  # least time from the last bias clock edge to fb's first edge
PUMP_DELAY = 0.6e-9
RING_FROM = HOLD + 2e-9  # the ring's frequency is taken from here to fb's first edge
CYCLES_STOP = CYCLES_RELEASE + 20e-9 + (CYCLES + 2) * TREF  # the run ends at its last pause, long before this
# KLU and a looser truncation error save about a quarter of the run's CPU, and nearly every step then sits at the
# 2 ps limit. The ring runs some 0.01% slower, but the reference is placed from the same run, so each cycle's error
# moves by about a picosecond.
CYCLES_OPTIONS = "klu trtol=14 chgtol=3e-17"
CYCLES_TAIL = 0.1e-9  # simulated past the last reference edge, which the driver passes on within 20 ps


def placed_reference(first, frequency, driver_delay=DRIVER_DELAY):
    """Reference edges of the transistor cycles, from fb's first edge and the ring's frequency in the core. The
    first five put ref OFFSET ahead of fb (fb late) and the last six OFFSET behind it (fb early), each at the middle
    of its group, for a ring that keeps its frequency; the edges within a group are one reference period apart."""
    if not (np.isfinite(first) and np.isfinite(frequency)) or frequency <= 0:
        raise measure.MeasureError("fb's first edge and the ring's frequency must be finite and positive")
    period = N / frequency
    second = first + period
    edges = []
    for group, sign in ((range(CYCLES // 2), 1), (range(CYCLES // 2, CYCLES + 1), -1)):
        middle = (group[0] + group[-1]) / 2
        anchor = second + middle * (period - TREF) - driver_delay - sign * OFFSET
        edges += [anchor + k * TREF for k in group]
    return np.array(edges)


def bias_clock_edges(lead=CYCLES_LEAD, before=FIRST_LOOK):
    """Rising edges of the bias clock that ref carries until the first look for fb: LEAD and every period after,
    up to BEFORE."""
    return lead + TREF * np.arange(int(np.ceil((before - lead) / TREF)))


def reference_wave(edges):
    """PWL points of the reference source, rising at each of EDGES and high for half a period or until the next
    edge's half-way point."""
    points = [(0.0, 0.0)]
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or edges.size == 0 or np.any(np.diff(edges) <= 30e-12) or edges[0] <= 0:
        raise measure.MeasureError("the reference edges must rise in time after t = 0")
    for edge, after in zip(edges, np.append(edges[1:], np.inf)):
        high = min(TREF / 2, (after - edge) / 2)
        points += [(edge, 0.0), (edge + 15e-12, 1.0), (edge + high, 1.0), (edge + high + 15e-12, 0.0)]
    return points


# The supply meters stay at the corner where power is judged. At ss and ff the PFD's metered supply stopped the
# cycles run on a timestep too small.
POWER_CORNER = "tt"


def cycles(point, band, state):
    """Ten reference cycles on the whole core. The pump stays off until fb's first edge after the counters'
    release, and ref carries the bias clock of STATE (bias_clock_edges) until the first look for it, which also
    leaves the PFD cleared by that fb edge. Then the pump comes on and the reference takes the edges that
    placed_reference gives from that fb edge and the ring's frequency so far."""
    clock = bias_clock_edges()
    wave = " ".join(f"{time:.6e} {value * point.vdd:.6g}" for time, value in reference_wave(clock))
    metered = point.name == POWER_CORNER
    body = core_deck(band, CYCLES_RELEASE, f"pwl({wave})", CYCLES_STOP,
                     decks.metered_state(state) if metered else state, {"cp_en": 0}, CYCLES_OPTIONS)
    plan = {}

    def next_pause(table):
        now = table["time"][-1]
        if "edges" not in plan:
            fb = measure.crossings(table["time"], table["v(xcore.fb)"], point.vdd / 2, "rise", start=CYCLES_RELEASE)
            if fb.size == 0:
                if now > CYCLES_STOP - (CYCLES + 2) * TREF:
                    raise measure.MeasureError("fb gave no edge after the counters' release")
                return now + LOOK_STEP
            osc = measure.crossings(table["time"], table["v(xcore.osc)"], point.vdd / 2, "rise", start=RING_FROM)
            if osc.size < N:
                raise measure.MeasureError(f"only {osc.size} ring edges before fb's first edge")
            if not clock[-1] < fb[0] - PFD_CLEARED_BEFORE:
                raise measure.MeasureError(f"fb's first edge at {fb[0] * 1e9:.3f} ns does not follow the bias clock's "
                                           f"last edge at {clock[-1] * 1e9:.3f} ns, so it leaves the PFD set")
            plan["frequency"] = (osc.size - 1) / (osc[-1] - osc[0])
            plan["edges"] = placed_reference(fb[0], plan["frequency"])
            plan["first"] = fb[0]
            wave = reference_wave(np.append(clock, plan["edges"]))
            levels_text = " ".join(f"{time:.6e} {value * point.vdd:.6g}" for time, value in wave)
            return now + PUMP_DELAY, [f"alter @vrefin[pwl] = [ {levels_text} ]"]
        if "pump" not in plan:
            plan["pump"] = now
            return plan["edges"][-1] + CYCLES_TAIL, [f"alter vcp_en dc = {point.vdd:.6g}"]
        return None

    probes = list(CYCLE_PROBES) + ["v(xcore.iref)"] + (decks.meter_probes() if metered else [])
    includes = decks.metered_includes(point.folder) if metered else CORE_INCLUDES
    table, seconds = sim.simulate_paused(point, "cycles", body, probes, ["v(xcore.fb)", "v(xcore.osc)"],
                                         FIRST_LOOK, next_pause, includes=includes)
    return table, seconds, plan


def reference_levels(table, vdd, since):
    """The core's pump reference (iref) at each reference edge after SINCE, as the cycles run left it."""
    for name in ("v(ref)", "v(xcore.iref)"):
        if name not in table:
            raise measure.MeasureError(f"the cycles run lacks {name}")
    ref = measure.crossings(table["time"], table["v(ref)"], vdd / 2, "rise", start=since)
    if ref.size == 0:
        raise measure.MeasureError("no reference edge after the pump came on")
    return np.interp(ref, table["time"], table["v(xcore.iref)"])


def judge_cycles(table, vdd, capacitors, since=0.0, metered=False):
    """Count, per-cycle correction and power of the transistor cycles, from the first reference edge after SINCE.
    Each cycle's error is fb minus ref, and its correction the charge into the filter (C1, C2 = CAPACITORS) from a
    quarter period before its reference edge to a quarter period before the next."""
    missing = [name for name in CYCLE_PROBES if name not in table]
    if missing:
        raise measure.MeasureError(f"the cycles run lacks {', '.join(missing)}")
    t = table["time"]
    ref = measure.crossings(t, table["v(ref)"], vdd / 2, "rise", start=since)
    fb = measure.crossings(t, table["v(xcore.fb)"], vdd / 2, "rise")
    osc = measure.crossings(t, table["v(xcore.osc)"], vdd / 2, "rise")
    if fb.size < CYCLES + 1 or ref.size < CYCLES + 1:
        raise measure.MeasureError(f"{fb.size} fb and {ref.size} reference edges, fewer than {CYCLES + 1}")
    counts = [int(np.count_nonzero((osc > a) & (osc <= b))) for a, b in zip(fb[:CYCLES], fb[1:CYCLES + 1])]

    # error and charge of each cycle
    errors = measure.phase_errors(ref[:CYCLES], fb)
    if errors.size != CYCLES:
        raise measure.MeasureError(f"only {errors.size} of {CYCLES} reference edges pair with an fb edge")
    marks = ref[:CYCLES + 1] - TREF / 4
    if marks[0] < t[0]:
        raise measure.MeasureError("the first cycle starts before the run")
    c1, c2 = capacitors
    charges = (c1 * np.diff(np.interp(marks, t, table["v(vint)"]))
               + c2 * np.diff(np.interp(marks, t, table["v(vctrl)"])))
    judged = np.abs(errors) >= JUDGED_ERROR
    sign_ok = np.count_nonzero(judged) >= LEAST_JUDGED and np.all(errors[judged] * charges[judged] > 0)

    half = CYCLES // 2
    window = (ref[half], ref[-1])
    power = measure.mean_power(t, table["i(vdd)"], vdd, *window)
    blocks = block_power(table, vdd, window, power) if metered else {}
    return {"count_ok": int(all(count == N for count in counts)), "counts": counts, "sign_ok": int(sign_ok),
            "judged": int(np.count_nonzero(judged)), "late": int(np.count_nonzero(judged & (errors > 0))),
            "early": int(np.count_nonzero(judged & (errors < 0))), "errors_ps": [round(float(e) * 1e12, 1) for e in errors],
            "charges_fc": [round(float(q) * 1e15, 2) for q in charges], "power_mw": float(power) * 1e3,
            "block_power_mw": {block: float(watts) * 1e3 for block, watts in blocks.items()}}


def block_power(table, vdd, window, total):
    """Each block's mean power over WINDOW from its supply meter. The meters must add up to the core's TOTAL,
    else a block is unmetered or a meter is misread."""
    found = {}
    for block, probe in zip(decks.METERED_BLOCKS, decks.meter_probes()):
        if probe not in table:
            raise measure.MeasureError(f"the cycles run lacks {probe}")
        found[block] = measure.mean_power(table["time"], -table[probe], vdd, *window)
    if abs(sum(found.values()) - total) > 0.01 * abs(total):
        raise measure.MeasureError(f"the blocks draw {sum(found.values()) * 1e3:.4f} mW against the core's "
                                   f"{total * 1e3:.4f} mW")
    return found


def main(point, name):
    target = N * FREF

    # MODEL FIT AT THE CORNER
    result = model_fit.loop_fit(point, target)
    for line in result.notes:
        sim.note(line)
    path = point.folder / "model.params"
    model_fit.write_parameters(path, result.parameters, [
        f"Generated by model/fit.py through `signoff sim signoff/pll.toml loop --corner {point.name}`; do not edit.",
        f"Holds band {result.band} at code 16, {point.temp:g} C and {point.vdd:g} V only."])
    fitted = Fitted(model_fit.read_parameters(path), point.vdd)
    band = result.band
    vlock = fitted.lock_voltage(band, target, point.temp)
    if vlock is None:
        raise measure.MeasureError(f"band {band} does not reach {target / 1e9:.3f} GHz over the fitted span")
    coefficients, window_error, span_error = fitted_oscillator(fitted, band, point.temp)
    delay = fitted.parameters["divider_delay_ps"] * 1e-12
    sim.note(f"model fit: band {band}, lock estimate {vlock:.4f} V, divider delay {delay * 1e12:.1f} ps, cubic "
             f"within {window_error * 100:.3f}% of the fitted ring over the window and {span_error * 100:.3f}% over "
             f"its span, fitted ring within {result.residual_pct:.2f}% of the band's run")

    # WHERE N STEPS
    # The model's own settling from the preset places the step, so that the transistors' response to the preset
    # has settled before it at every corner.
    before = sim.children_cpu()
    probe = response(*model_steps(point, path, band, PROBE_ERROR, PROBE_CYCLES + PAUSE_CYCLES, PROBE_CYCLES))
    step = step_edge(probe)
    spent_model = sim.children_cpu() - before
    sim.note(f"model from the preset: within {SETTLED_SHARE:.0%} of its peak from cycle {settled_at(probe, 0, probe.size)[1]}, "
             f"so N steps after reference edge {step}")

    # SETTLING RUN AND THE MODEL FROM THE SAME START
    flat, spent_state = clocked_state(point, band, PRESET_TAP, True, "state_preset")
    table, spent_settle = settle(point, band, coefficients, delay, flat, step)
    spent_settle += spent_state
    settled = judge_settle(table, point.vdd, coefficients, step)
    sim.note(f"settling run: {settled}")
    # the reference driver can glitch as the uic start settles, long before its first edge
    begun = SETTLE_START - 1e-9
    transistor = response(measure.crossings(table["time"], table["v(ref)"], point.vdd / 2, "rise", start=begun),
                          measure.crossings(table["time"], table["v(fb)"], point.vdd / 2, "rise", start=begun))
    before = sim.children_cpu()
    modelled = response(*model_steps(point, path, band, transistor[0], step, transistor.size))
    spent_model += sim.children_cpu() - before
    np.savetxt(point.folder / "responses.txt", np.column_stack((transistor[:modelled.size], modelled[:transistor.size])) * 1e12,
               fmt="%.3f", header=f"phase error per reference cycle in ps (fb minus ref): settling run, model; N steps after edge {step}")

    vfinal = settled["vctrl_v"]
    held, spent_state = clocked_state(point, band, vfinal, False, "state_final")
    table, spent_seeded = seeded_settle(point, band, coefficients, delay, held, settled["phase_error_ps"] * 1e-12)
    spent_seeded += spent_state
    seeded = judge_seeded(table, point.vdd, coefficients)
    sim.note(f"settling run with seed {SPUR_SEED} from its end state: {seeded}")

    # TEN CYCLES ON THE WHOLE CORE
    capacitors = filter_capacitors(point.netlist, point.params["cap_scale"])
    core, spent_state = clocked_state(point, band, vlock, False, "state_cycles", "xcore.", ring=True,
                                      lead=CYCLES_LEAD)
    table, spent_cycles, plan = cycles(point, band, core)
    spent_cycles += spent_state
    counted = judge_cycles(table, point.vdd, capacitors, plan["pump"], point.name == POWER_CORNER)
    sim.note("pump reference at the cycles' reference edges: "
             f"{[round(float(level) * 1e3, 1) for level in reference_levels(table, point.vdd, plan['pump'])]} mV")
    sim.note(f"ring in the core {plan['frequency'] / 1e9:.4f} GHz at {vlock:.4f} V, "
             f"{(plan['frequency'] / target - 1) * 100:+.2f}% from the fit, fb's first edge at {plan['first'] * 1e9:.3f} ns")
    sim.note(f"transistor cycles: {counted}")

    # TEN CYCLES ON THE MODEL
    record = cycles_record(table, point.vdd, plan, band, point.temp)
    write_record(point.folder / "cycles_transistor.txt", record)
    before = sim.children_cpu()
    compared = compare_cycles(point.folder, path, record)
    spent_model += sim.children_cpu() - before
    np.savetxt(point.folder / "cycles_responses.txt", np.column_stack((compared["transistor"], compared["model"])) * 1e12,
               fmt="%.3f", header="phase error per reference cycle in ps (fb minus ref): transistor cycles, model")
    sim.note(f"model cycles from {compared['vstart']:.4f} V, where its ring runs at {compared['ring'] / 1e9:.5f} GHz "
             f"({compared['vstart'] - vlock:+.4f} V from the lock estimate): errors "
             f"{[round(float(e) * 1e12, 1) for e in compared['model']]} ps against "
             f"{[round(float(e) * 1e12, 1) for e in compared['transistor']]} ps")

    sim.figure("band", band)
    sim.figure("settle_locked", settled["locked"])
    sim.figure("settle_cycles", settled["cycles"])
    sim.figure("settle_lock_time_us", settled["lock_time_us"])
    sim.figure("settle_phase_error_ps", settled["phase_error_ps"])
    sim.figure("settle_vctrl_v", settled["vctrl_v"])
    sim.figure("settle_cpu_s", spent_settle)
    sim.figure("cycles_count_ok", counted["count_ok"])
    sim.figure("cycles_sign_ok", counted["sign_ok"])
    sim.figure("cycles_late_judged", counted["late"])
    sim.figure("cycles_early_judged", counted["early"])
    sim.figure("cycles_cpu_s", spent_cycles)
    sim.figure("locked", int(settled["locked"] and counted["count_ok"] and counted["sign_ok"]))
    sim.figure("spur_nominal_dbc", settled["spur_dbc"])
    sim.figure(f"spur_seed{SPUR_SEED}_dbc", seeded["spur_dbc"])
    sim.figure("seeded_cpu_s", spent_seeded)
    sim.figure("spur_dbc", max(settled["spur_dbc"], seeded["spur_dbc"]))
    sim.figure("power_mw", counted["power_mw"])
    for block, milliwatts in counted["block_power_mw"].items():
        sim.figure(f"power_{block}_mw", milliwatts)
    sim.figure("fit_cpu_s", result.cpu_s)
    sim.figure("model_cpu_s", spent_model)

    # COMPARISON WITH THE MODEL
    phase_pct, phase_settled = step_error_pct(transistor, modelled, 0, step + 1)
    freq_pct, freq_settled = step_error_pct(transistor, modelled, step + 1)
    sim.note(f"phase step: transistor peak {np.max(np.abs(transistor[:step + 1])) * 1e12:.0f} ps, model peak "
             f"{np.max(np.abs(modelled[:step + 1])) * 1e12:.0f} ps, within 5% from cycle {phase_settled}; "
             f"frequency step: transistor peak {np.max(np.abs(transistor[step + 1:])) * 1e12:.0f} ps, model peak "
             f"{np.max(np.abs(modelled[step + 1:])) * 1e12:.0f} ps, within 5% from cycle {freq_settled}")
    sim.figure("step_edge", step)
    sim.figure("phase_step_settled_cycle", phase_settled)
    sim.figure("freq_step_settled_cycle", freq_settled)
    sim.figure("phase_step_error_pct", phase_pct)
    sim.figure("freq_step_error_pct", freq_pct)
    sim.figure("cycles_model_error_pct", compared["error_pct"])
