"""Mismatch bench: 9x period deviation over seeded threshold draws, both wraps at the judged line delays."""

import argparse
import math
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from shudlx import measure, spice  # noqa: E402
from shudlx.mismatch import draw_per_instance  # noqa: E402

PS = 1e-12
PERIOD = 2.5e-9
EDGE = 30e-12
SOURCE_OHMS = 100
REFERENCE_FALL = 20e-12
FIRST_EDGE = REFERENCE_FALL + PERIOD / 2
SPINE_LOAD = 30e-15
SENSES = ("rise", "fall")

# the bands that the search chooses at 400 MHz (loop bench)
BANDS = {"tt": 1, "ss": 2, "ff": 2}

# judged line delays (rising, falling): the static phase error limits of the main and the duty loop
CONDITIONS = ((10 * PS, 7 * PS), (-10 * PS, -7 * PS))

# Placed runs judge the second reference cycle. Its stage delays sit 0.3 ps a stage off the settled
# ones at tt, the same in every stage, and the placement scales every stage to the judged delay
# anyway. A 4 ps step moves no stage or shifter edge by more than 0.06 ps against 1 ps.
PLACED_SETTLE = 1
PLACED_STEP = 4e-12
# Probes only choose where a seed runs, but a 6 ps step lost the transient on node xref.ck_b at ff.
PROBE_STEP = 4e-12
# A probe ends 1.5 periods after the last reference edge it reads. The slowest line, at the low
# coarse point at ss, reaches its phase 9 timing tap 1.4 periods after that edge.
PROBE_REACH = 1.5

# Searched runs skip two cycles, whose line delay is still 13 and 3.5 ps early at tt, and judge three.
SEARCH_SETTLE = 2
SEARCH_CYCLES = 3
SEARCH_STEP = 2e-12
SEARCH_TOLERANCE = 0.5 * PS
SEARCH_ROUNDS = 4

# lock point: the line's delay either side of the preset
COARSE_POINTS = (-0.02, 0.02)
# knob steps of the searched runs' slope matrix
VCNTL_STEP = 0.01
VDUTY_STEP = 0.04
VDUTY_SPAN = 0.12

# Each wrap's mismatch budget (rms at the worst corner), and the example split of the architecture,
# section Budgets: stage delay in % of T/9, the other blocks per edge. The split gives 3.6 ps rms
# to a period inside the line.
WRAP_BUDGET = 4.2 * PS
STAGE_BUDGET_PCT = 1.1
EDGE_BUDGETS = {"amplifier": 1.2 * PS, "inverter": 0.5 * PS, "combiner": 0.7 * PS}
INSIDE_EXAMPLE = 3.6 * PS

# A seed whose probe at the nominal lock point lands farther than this from T on either edge is
# probed again at its corrected point, and placed from that second probe.
LANDING_LIMIT = 20 * PS

# The shifter's amplifier edge is read where its output crosses 0.45 V at 0.7 V, near the middle of
# its swing (0.28 to 0.70 V at tt) and where the output inverters trip, so that an inverter's own
# offset stays in the inverter's part.
AMPLIFIER_LEVEL = 0.45 / 0.7

SEED_BASE = 2000
SEEDS = {"placed": 10, "search": 30, "compare": 3}
MISMATCH_CELLS = ("reference_buffer", "delay_stage", "duty_bias", "line_bias", "level_shifter", "xor3", "clock_buffer")
WORKERS = 2


class MeasurementError(RuntimeError):
    pass


# edge lists

def edge_list(name, edges):
    try:
        edges = np.asarray(edges, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not numeric") from None
    if edges.ndim != 1:
        raise MeasurementError(f"{name} is not a list of edge times")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{name} is not a sorted list of edge times")
    return edges


def nearest(name, edges, times, reach=PERIOD / 4):
    """The edge nearest to each of times, which must lie within reach of it."""
    edges = edge_list(name, edges)
    times = np.asarray(times, dtype=float)
    if edges.size == 0:
        raise MeasurementError(f"{name}: no edges")
    index = np.searchsorted(edges, times)
    before = edges[np.maximum(index - 1, 0)]
    after = edges[np.minimum(index, edges.size - 1)]
    found = np.where(np.abs(times - before) <= np.abs(after - times), before, after)
    if np.any(np.abs(found - times) > reach):
        raise MeasurementError(f"{name}: no edge within {reach / PS:.0f} ps of {float(np.max(times)):.4e} s")
    return found


def first_after(name, edges, times):
    """The first edge after each of times."""
    edges = edge_list(name, edges)
    index = np.searchsorted(edges, times, side="right")
    if np.any(index >= edges.size):
        raise MeasurementError(f"{name}: an edge is missing after {float(np.max(times)):.4e} s")
    return edges[index]


def period_deviation(toggles):
    """Worst 9x period against the mean, in % with its sign.

    toggles are the output's crossings of both senses in time order. A period runs from one
    toggle to the next but one, so rising and falling periods alternate and both are judged.
    A toggle that the combiner swallowed shows as a period half as long again.
    """
    toggles = edge_list("toggles", toggles)
    if toggles.size < 3:
        raise MeasurementError(f"{toggles.size} toggles, too few for a period")
    periods = toggles[2:] - toggles[:-2]
    deviations = (periods - np.mean(periods)) / np.mean(periods) * 100
    return float(deviations[np.argmax(np.abs(deviations))])


def window_toggles(toggles, start, cycles):
    """The toggles of `cycles` reference periods from start, and one more to close the last period.

    Returns the toggles and the number missing against 18 a cycle.
    """
    toggles = edge_list("toggles", toggles)
    end = start + cycles * PERIOD - 5 * PS
    inside = toggles[(toggles >= start) & (toggles < end)]
    after = toggles[toggles >= end][:2]
    if inside.size < 2 or after.size < 2:
        raise MeasurementError("the run ended before the last judged period")
    return np.concatenate([inside, after]), 18 * cycles - inside.size


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasurementError("no figures, or figures that are not numbers")
    return max(values, key=abs)


def interpolate_voltage(voltages, delays, target):
    """Control voltage at which the line delay is target, from two held points."""
    (v_low, v_high), (d_low, d_high) = voltages, delays
    if not all(math.isfinite(x) for x in (v_low, v_high, d_low, d_high, target)):
        raise MeasurementError("a held point that is not a number")
    if not (v_low < v_high and d_low > d_high):
        raise MeasurementError(f"the delay does not fall from {v_low:.4f} V to {v_high:.4f} V")
    return v_low + (target - d_low) * (v_high - v_low) / (d_high - d_low)


# placement at the judged line delays
#
# edges[sense] holds one reference edge's path, in seconds: "reference" (its absolute time), "line"
# (the ten line outputs from the reference edge), "tap" and "tap_b" (phases 1 to 9 from their line
# outputs), "timing" (phases 0 and 9 from theirs), "amplifier" (the amplifier output behind tap and
# timing of shifters 0 to 9, from their line outputs), "amplifier_b" (the one behind tap_b of shifters
# 1 to 9) and "combiner" (each output toggle from the midpoint of its tap and tap_b).

EDGE_SIZES = {"line": 10, "tap": 9, "tap_b": 9, "timing": 2, "amplifier": 10, "amplifier_b": 9, "combiner": 9}


def checked_edges(edges):
    try:
        checked = {}
        for sense in SENSES:
            path = edges[sense]
            entry = {"reference": float(path["reference"])}
            for name, size in EDGE_SIZES.items():
                values = np.asarray(path[name], dtype=float)
                if values.shape != (size,):
                    raise MeasurementError(f"{sense} {name}: {values.size} edges, not {size}")
                entry[name] = values
            if not all(np.all(np.isfinite(value)) for value in entry.values()):
                raise MeasurementError(f"{sense}: an edge that is not a number")
            if np.any(np.diff(entry["line"]) <= 0):
                raise MeasurementError(f"{sense}: line outputs out of order")
            checked[sense] = entry
    except (KeyError, TypeError, ValueError) as error:
        if isinstance(error, MeasurementError):
            raise
        raise MeasurementError(f"incomplete or garbled edge set: {error!r}") from None
    return checked


def line_delay(edges, sense):
    """Phase 9 against phase 0 at the timing taps, as the detectors see them."""
    path = checked_edges(edges)[sense]
    return float(path["line"][9] + path["timing"][1] - path["line"][0] - path["timing"][0])


def stage_delays(edges, sense):
    """Delays of stages 1 to 9."""
    return np.diff(checked_edges(edges)[sense]["line"])


def place(edges, rise, fall):
    """The edge set with the line delays moved to rise and fall.

    vcntl scales every stage, and the duty skew moves every stage's rising and falling delays
    apart, so each sense's stages 1 to 9 are scaled together until its delay meets the target.
    The shifters and the combiner keep their measured edges.
    """
    edges = checked_edges(edges)
    placed = {}
    for sense, target in zip(SENSES, (rise, fall)):
        path = dict(edges[sense])
        stages = np.diff(path["line"])
        fixed = line_delay(edges, sense) - np.sum(stages)
        scale = (target - fixed) / np.sum(stages)
        if not 0.5 < scale < 2:
            raise MeasurementError(f"{sense}: a delay of {target / PS:.1f} ps is {scale:.2f} times the run's")
        path["line"] = path["line"][0] + np.concatenate([[0], np.cumsum(stages * scale)])
        placed[sense] = path
    return placed


def arrivals(edges, sense):
    """Output toggles of phases 1 to 9 from their reference edge."""
    path = checked_edges(edges)[sense]
    return path["line"][1:] + (path["tap"] + path["tap_b"]) / 2 + path["combiner"]


def labelled_periods(edges):
    """Each 9x period by sense and phase: phase k to phase k + 1, and phase 9 to the next phase 1."""
    periods = {}
    for sense in SENSES:
        times = arrivals(edges, sense)
        for k in range(1, 9):
            periods[(sense, k)] = float(times[k] - times[k - 1])
        periods[(sense, 9)] = float(PERIOD + times[0] - times[8])
    return periods


def output_toggles(edges, cycles=2):
    """The placed output toggles of both senses in time order, from the first rising phase 1 on."""
    edges = checked_edges(edges)
    toggles = np.sort(np.concatenate([edges[sense]["reference"] + n * PERIOD + arrivals(edges, sense)
                                      for sense in SENSES for n in range(-1, cycles + 1)]))
    start = edges["rise"]["reference"] + arrivals(edges, "rise")[0]
    return toggles[toggles >= start][:18 * cycles + 2]


def placed_deviation(edges):
    """Worst period against the mean in %, signed, as the output gives it, over one cycle."""
    return period_deviation(output_toggles(edges, 1))


# edges of one run

class Waves:
    def __init__(self, time, columns, vdd):
        self.time = time
        self.vdd = vdd
        self.reference, self.line = columns[0], columns[1:11]
        if len(columns) == len(FIRST_EDGE_PROBES):
            self.taps = self.taps_b = self.output = self.amplifiers = self.amplifiers_b = None
            self.timing = (columns[11], columns[12])
        elif len(columns) == len(PROBES):
            self.taps, self.taps_b = columns[11:20], columns[20:29]
            self.timing = (columns[29], columns[30])
            self.output = columns[31]
            self.amplifiers, self.amplifiers_b = columns[32:42], columns[42:51]
        else:
            raise MeasurementError(f"{len(columns)} columns, neither a probe's nor a run's")

    def cross(self, value, level, sense):
        return measure.crossings(self.time, value, level, sense)


LINE_PROBES = ["v(ref_p,ref_n)"] + [f"v(o{k}_p,o{k}_n)" for k in range(10)]
TIMING_PROBES = ["v(phase0)", "v(phase9)"]
# amplifier outputs: out_b drives tap and timing, out_a drives tap_b
AMPLIFIER_PROBES = [f"v(xshift{k}.out_b)" for k in range(10)] + [f"v(xshift{k}.out_a)" for k in range(1, 10)]
PROBES = (LINE_PROBES + [f"v(tap{k})" for k in range(1, 10)] + [f"v(tap{k}_b)" for k in range(1, 10)]
          + TIMING_PROBES + ["v(clk9_p,clk9_n)"] + AMPLIFIER_PROBES)
FIRST_EDGE_PROBES = LINE_PROBES + TIMING_PROBES


def opposite(sense):
    return "fall" if sense == "rise" else "rise"


def chain(waves, sense, starts):
    """Edge times of every block along the path of each reference edge in starts.

    Returns a dict of arrays, one entry per reference edge: the line outputs, the
    taps and their complements, the two timing taps and the amplifier outputs behind them.
    An amplifier edge is the one of its sense nearest to its line output's, because at its trip
    level it can come before the line's zero crossing as well as after it.
    """
    half = waves.vdd / 2
    found = {"reference": np.asarray(starts, dtype=float)}
    previous = found["reference"]
    for k in range(10):
        previous = first_after(f"line {k}", waves.cross(waves.line[k], 0, sense), previous)
        found[f"line{k}"] = previous
    for k in range(1, 10):
        found[f"tap{k}"] = first_after(f"tap {k}", waves.cross(waves.taps[k - 1], half, sense), found[f"line{k}"])
        found[f"tap{k}_b"] = first_after(f"tap {k} complement", waves.cross(waves.taps_b[k - 1], half,
                                                                             opposite(sense)), found[f"line{k}"])
    for k, value in zip((0, 9), waves.timing):
        found[f"timing{k}"] = first_after(f"timing {k}", waves.cross(value, half, sense), found[f"line{k}"])
    level = waves.vdd * AMPLIFIER_LEVEL
    for k in range(10):
        found[f"amplifier{k}"] = nearest(f"amplifier {k}", waves.cross(waves.amplifiers[k], level, opposite(sense)),
                                         found[f"line{k}"])
    for k in range(1, 10):
        found[f"amplifier{k}_b"] = nearest(f"amplifier {k} complement",
                                           waves.cross(waves.amplifiers_b[k - 1], level, sense), found[f"line{k}"])
    return found


def pair_toggles(launches, toggles, spread=10 * PS):
    """The output toggle of each launch, or None where two launches take one toggle.

    Each launch takes the toggle nearest to it plus the combiner's delay. That delay is the
    densest cluster of the delays from every launch to the toggles of the next two spacings, since
    the right pairs share one delay and the wrong ones take up the phase errors, which reach tens of
    ps under mismatch, so that the first toggle after a launch can be its neighbour's.
    """
    toggles = edge_list("toggles", toggles)
    launches = np.asarray(launches, dtype=float)
    reach = 2 * PERIOD / 18
    delays = np.sort(np.concatenate([toggles[(toggles > launch) & (toggles < launch + reach)] - launch
                                     for launch in launches]))
    if delays.size == 0:
        return None
    counts = np.searchsorted(delays, delays + spread, side="right") - np.arange(delays.size)
    first = int(np.argmax(counts))
    typical = float(np.median(delays[first:first + counts[first]]))
    index = np.clip(np.searchsorted(toggles, launches + typical), 1, toggles.size - 1)
    nearer = np.abs(toggles[index - 1] - launches - typical) <= np.abs(toggles[index] - launches - typical)
    index = np.where(nearer, index - 1, index)
    if np.unique(index).size != index.size:
        return None
    return toggles[index]


def run_figures(waves, settle, cycles):
    """Line delays, the output's period deviation and the block edges of the judged cycles of one run.

    The judged cycles start at rising reference edge `settle`, each with the falling edge half a
    period before it. The edges are averaged over the judged cycles.
    """
    first = FIRST_EDGE + settle * PERIOD - PERIOD / 4
    rises = waves.cross(waves.reference, 0, "rise")
    falls = waves.cross(waves.reference, 0, "fall")
    rises = rises[rises > first][:cycles]
    falls = falls[falls > first - PERIOD / 2][:cycles]
    if rises.size < cycles or falls.size < cycles:
        raise MeasurementError("the run ended before the judged cycles")
    paths = {sense: chain(waves, sense, starts) for sense, starts in (("rise", rises), ("fall", falls))}

    # output toggle of every tap edge, launched halfway between tap and tap_b
    toggles = np.sort(np.concatenate([waves.cross(waves.output, 0, "rise"), waves.cross(waves.output, 0, "fall")]))
    launches = {(sense, k): (found[f"tap{k}"] + found[f"tap{k}_b"]) / 2
                for sense, found in paths.items() for k in range(1, 10)}
    keys = list(launches)
    paired = pair_toggles(np.concatenate([launches[key] for key in keys]), toggles)

    # 18 periods a cycle from the first judged phase 1 on, both senses
    start = paths["rise"]["tap1"][0] if paired is None else paired[keys.index(("rise", 1)) * cycles]
    judged, missing = window_toggles(toggles, start, cycles)
    figures = {"deviation": period_deviation(judged), "missing": missing}
    for sense, found in paths.items():
        delay = found["timing9"] - found["timing0"]
        figures[f"delay_{sense}"] = float(np.mean(delay))
        figures[f"spread_{sense}"] = float(np.ptp(delay))

    # the same periods from the line phases, before the shifters and the combiner
    edges = np.sort(np.concatenate([waves.cross(value, 0, sense) for value in waves.line[1:] for sense in SENSES]))
    phases, _ = window_toggles(edges, paths["rise"]["line1"][0], cycles)
    figures["line_deviation"] = period_deviation(phases)

    # block edges, averaged over the judged cycles; a run that lost a toggle has no combiner edges
    if missing or paired is None:
        figures["edges"] = None
        return figures
    edges = {}
    for sense, found in paths.items():
        reference = found["reference"]
        edges[sense] = {
            "reference": float(reference[0]),
            "line": np.array([np.mean(found[f"line{k}"] - reference) for k in range(10)]),
            "tap": np.array([np.mean(found[f"tap{k}"] - found[f"line{k}"]) for k in range(1, 10)]),
            "tap_b": np.array([np.mean(found[f"tap{k}_b"] - found[f"line{k}"]) for k in range(1, 10)]),
            "timing": np.array([np.mean(found[f"timing{k}"] - found[f"line{k}"]) for k in (0, 9)]),
            "amplifier": np.array([np.mean(found[f"amplifier{k}"] - found[f"line{k}"]) for k in range(10)]),
            "amplifier_b": np.array([np.mean(found[f"amplifier{k}_b"] - found[f"line{k}"]) for k in range(1, 10)]),
            "combiner": np.array([np.mean(paired[keys.index((sense, k)) * cycles:][:cycles] - launches[(sense, k)])
                                  for k in range(1, 10)]),
        }
    figures["edges"] = checked_edges(edges)
    return figures


def first_delay(waves, edge=0, sense="rise"):
    """Line delay of one of the reference's first edges of a sense (0 the first), at the timing taps."""
    starts = waves.cross(waves.reference, 0, sense)[edge:edge + 1]
    if starts.size == 0:
        raise MeasurementError(f"no {sense} reference edge {edge}")
    previous = starts
    found = {}
    for k in range(10):
        previous = first_after(f"line {k}", waves.cross(waves.line[k], 0, sense), previous)
        found[k] = previous
    timing = [first_after(f"timing {k}", waves.cross(value, waves.vdd / 2, sense), found[k])
              for k, value in zip((0, 9), waves.timing)]
    return float(timing[1][0] - timing[0][0])


# decks

def circuit(band, vcntl, vduty=None, combiner=True):
    """Reference buffer, line, bias, duty skew, shifters, timing loads and the combiner into its spines.

    Without the combiner, the deck keeps the line's loads and those of the timing taps, phases 0
    and 9, and drops the combiner, the xor3 load on tap 0 and the loads of phases 1 to 8.
    """
    # The band inputs are sources. Tied through 1 kOhm, node band0 stopped a placed run at ff with
    # its time step too small, while its ripple stayed below 0.2 mV.
    lines = [
        "Vdd vdd 0 {vdd}",
        f"Vband0 band0 0 {'{vdd}' if band & 1 else '0'}",
        f"Vband1 band1 0 {'{vdd}' if band & 2 else '0'}",
        f"Vcntl vcntl 0 {vcntl:.6f}",
        "Vduty vduty 0 {vdd/2}" if vduty is None else f"Vduty vduty 0 {vduty:.6f}",
        "* reference through its source resistance, real edges",
        f"Vck ck_source 0 pulse({{vdd}} 0 {REFERENCE_FALL:.4e} {EDGE:.4e} {EDGE:.4e} {PERIOD / 2 - EDGE:.6e} "
        f"{PERIOD:.6e})",
        f"Rck ck_source ckref {SOURCE_OHMS}",
        "Xref ckref ref_p ref_n ref_clk vdd 0 reference_buffer",
        "Cref_clk ref_clk 0 2f",
        "Xline ref_p ref_n vbn vbp skew_p skew_n band0 band1",
        "+ o0_p o0_n o1_p o1_n o2_p o2_n o3_p o3_n o4_p o4_n o5_p o5_n o6_p o6_n o7_p o7_n o8_p o8_n o9_p o9_n",
        "+ vdd 0 delay_line",
        "Xbias vcntl vbn vbp vdd 0 line_bias",
        "Xduty_bias vduty skew_p skew_n vdd 0 duty_bias",
    ]
    if combiner:
        lines += [
            "Xtap0 tap0 tap0_b vdd 0 0 vdd tap0_load tap0_load_b vdd 0 xor3",
            "Xcombiner tap1 tap1_b tap2 tap2_b tap3 tap3_b tap4 tap4_b tap5 tap5_b tap6 tap6_b tap7 tap7_b",
            "+ tap8 tap8_b tap9 tap9_b clk9_p clk9_n vdd 0 combiner",
            f"Cspine_p clk9_p 0 {{{SPINE_LOAD}*cscale}}",
            f"Cspine_n clk9_n 0 {{{SPINE_LOAD}*cscale}}",
        ]
    for k in range(10):
        lines.append(f"Xshift{k} o{k}_p o{k}_n tap{k} tap{k}_b phase{k} vdd 0 level_shifter")

    # timing loads of the top level
    # Every timing tap drives a clock buffer (phase 0 the sampling clock, the others a dummy) and the
    # input inverter of its sample latch. Phase 0 and phase 9 also drive a detector input, here the
    # input inverter of a latch as well; sample_latch and the detectors are not cells of this bench.
    for k in range(10) if combiner else (0, 9):
        lines += [f"Xclock{k} phase{k} clock{k} vdd 0 clock_buffer",
                  f"Nlatch{k}_p latch{k} phase{k} vdd vdd pmos_lvt nfin=2 l=20n",
                  f"Nlatch{k}_n latch{k} phase{k} 0 0 nmos_lvt nfin=2 l=20n",
                  f"Clatch{k} latch{k} 0 {{wire_cap}}", f"Cclock{k} clock{k} 0 1f"]
    for k in (0, 9):
        lines += [f"Ndetector{k}_p detector{k} phase{k} vdd vdd pmos_lvt nfin=2 l=20n",
                  f"Ndetector{k}_n detector{k} phase{k} 0 0 nmos_lvt nfin=2 l=20n",
                  f"Cdetector{k} detector{k} 0 {{wire_cap}}"]

    # wire load of the top-level nets
    nets = ["ref_p", "ref_n", "vbn", "vbp", "skew_p", "skew_n"] + (["tap0_load", "tap0_load_b"] if combiner else [])
    nets += [f"o{k}_{side}" for k in range(10) for side in "pn"]
    nets += [f"{name}{k}" for name in ("tap", "phase") for k in range(10)] + [f"tap{k}_b" for k in range(10)]
    lines += [f"Cw_{net} {net} 0 {{wire_cap}}" for net in nets]
    return "\n".join(lines)


def control(name, stop, step, solver="klu", probes=PROBES, nodeset=""):
    # 1 GOhm at every node, as in the loop bench
    return "\n".join(([nodeset] if nodeset else []) + [
        f".option {solver} rshunt=1e9",
        f".tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        ".control", "run",
        f"wrdata {name}.dat {' '.join(probes)}",
        "let sim_end = time[length(time)-1]", "print sim_end", ".endc"])


def attempts(step):
    """(solver, step) of each try of a deck that stops in its transient with its time step too small.

    At ff such decks stopped on node ckref just after a reference edge, and the sparse solver at the
    same step stopped as well, so the next try halves the step and the last changes the solver too.
    """
    return (("klu", step), ("klu", step / 2), ("sparse", step / 2))


# A deck whose operating point is not found runs again with vduty this much higher, then with the
# sparse solver, and last with the sparse solver started from the nominal circuit's operating point.
# At ss, seed 2007's placed deck found none with either solver, while 0.1 mV higher KLU found it.
# KLU also lost the nominal deck at vcntl = 0.330 V exactly (tt), where sparse found it.
OPERATING_POINT_SHIFT = 1e-4


def nodeset(text):
    """A .nodeset card of the external nodes in an ngspice 'print all' listing of an operating point.

    Device-internal nodes (with '#') and branch currents are left to the solver.
    """
    values = []
    for line in text.splitlines():
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 3 or words[1] != "=":
            raise MeasurementError(f"operating point listing: unparsed line {line.strip()!r}")
        node, value = words[0], words[2]
        try:
            number = float(value)
        except ValueError:
            raise MeasurementError(f"operating point listing: {node} = {value!r}") from None
        if not math.isfinite(number):
            raise MeasurementError(f"operating point listing: {node} = {value}")
        if "#" in node or "(" in node:
            continue
        values.append(f"+ v({node})={number:.6e}")
    if not values:
        raise MeasurementError("operating point listing without a node voltage")
    return "\n".join([".nodeset"] + values)


def run_stop(settle, cycles):
    """End of a run whose judged window closes after settle + cycles reference cycles."""
    return FIRST_EDGE + (settle + cycles + 0.5) * PERIOD


class Bench:
    def __init__(self, header, netlist, workdir, vdd, sigma, band):
        self.header, self.workdir, self.vdd, self.sigma, self.band = header, Path(workdir), vdd, sigma, band
        self.cells = (Path(netlist).read_text() + "\n"
                      + (spice.ROOT / "circuits/delay_line.sp").read_text() + "\n"
                      + (spice.ROOT / "circuits/combiner.sp").read_text())

    def simulate(self, name, seed, vcntl, vduty, stop, step, combiner=True):
        """One run; seed None is the nominal circuit, with the same private copies and no draw."""
        sigma = 0.0 if seed is None else self.sigma
        probes = PROBES if combiner else FIRST_EDGE_PROBES
        path = self.workdir / f"{name}.spice"
        tries = list(attempts(step))
        solver, attempt_step = tries.pop(0)
        shift = 0.0
        start = ""
        while True:
            knob = vduty if not shift else (self.vdd / 2 if vduty is None else vduty) + shift
            text, _ = draw_per_instance(self.cells + "\n" + circuit(self.band, vcntl, knob, combiner),
                                        MISMATCH_CELLS, sigma, 0 if seed is None else seed)
            path.write_text(text)
            deck = spice.deck_text(f"mismatch bench, {name}",
                                   control(name, stop, attempt_step, solver, probes, start), self.header, path)
            try:
                spice.run(deck, name, self.workdir, stop_time=stop)
                break
            except spice.SimulationError:
                log = (self.workdir / f"{name}.log").read_text(errors="replace")
                if "Timestep too small" not in log:
                    raise
                if "initial timepoint" in log:
                    if not shift:
                        shift = OPERATING_POINT_SHIFT
                        print(f"{name}: no operating point with {solver}, running again with vduty "
                              f"{shift * 1e3:.1f} mV higher", file=sys.stderr)
                        continue
                    if solver == "sparse":
                        if start:
                            raise
                        print(f"{name}: no operating point with sparse, running again from the nominal "
                              "circuit's operating point", file=sys.stderr)
                        start = self.nominal_point(name, vcntl, knob, combiner)
                        continue
                    print(f"{name}: no operating point with {solver}, running again with sparse", file=sys.stderr)
                    solver = "sparse"
                    continue
                if not tries:
                    raise
                print(f"{name}: time step too small with {solver} at {attempt_step * 1e12:.1f} ps, "
                      "running again", file=sys.stderr)
                solver, attempt_step = tries.pop(0)
        time, columns = spice.read_wrdata(self.workdir / f"{name}.dat", len(probes))
        return Waves(time, columns, self.vdd)

    def nominal_point(self, name, vcntl, vduty, combiner):
        """The .nodeset card of the nominal circuit's operating point at the same knobs."""
        path = self.workdir / f"{name}_nominal.spice"
        text, _ = draw_per_instance(self.cells + "\n" + circuit(self.band, vcntl, vduty, combiner),
                                    MISMATCH_CELLS, 0.0, 0)
        path.write_text(text)
        listing = self.workdir / f"{name}_nominal.txt"
        listing.unlink(missing_ok=True)
        body = "\n".join([".option sparse rshunt=1e9", ".op", ".control", "run", "set width=400",
                          f"print all > {listing.name}", ".endc"])
        spice.run(spice.deck_text(f"mismatch bench, {name} nominal operating point", body, self.header, path),
                  f"{name}_nominal", self.workdir)
        if not listing.is_file():
            raise MeasurementError(f"{name}: the nominal operating point wrote no {listing.name}")
        return nodeset(listing.read_text())

    def placed_run(self, name, seed, vcntl, vduty=None):
        waves = self.simulate(name, seed, vcntl, vduty, run_stop(PLACED_SETTLE, 1), PLACED_STEP)
        return dict(run_figures(waves, PLACED_SETTLE, 1), vcntl=vcntl,
                    vduty=self.vdd / 2 if vduty is None else vduty)

    def searched_run(self, name, seed, vcntl, vduty):
        waves = self.simulate(name, seed, vcntl, vduty, run_stop(SEARCH_SETTLE, SEARCH_CYCLES), SEARCH_STEP)
        return run_figures(waves, SEARCH_SETTLE, SEARCH_CYCLES)

    def probe(self, name, seed, vcntl, vduty=None, fall=True):
        """Delays of the first rising edge and the second falling one (the first leaves the operating point).

        Without fall, the run ends after the rising edge and returns its delay alone. Probes carry no
        combiner, which halves their time. Against the full circuit their first edges moved by up to
        1.1 ps at tt and ss, and the seeds' lock points by up to 0.1 mV of vcntl and 0.6 mV of vduty.
        """
        last = FIRST_EDGE + PERIOD / 2 if fall else FIRST_EDGE
        waves = self.simulate(name, seed, vcntl, vduty, last + PROBE_REACH * PERIOD, PROBE_STEP, combiner=False)
        rise = first_delay(waves, 0, "rise")
        return np.array([rise, first_delay(waves, 1, "fall")]) if fall else np.array([rise])


# judged figures of one seed

def placed_figures(run):
    """Deviation and labelled periods of a placed run at each judged condition."""
    if run["edges"] is None:
        raise MeasurementError("the run lost an output toggle, so its edges cannot be placed")
    result = {}
    for rise, fall in CONDITIONS:
        edges = place(run["edges"], PERIOD + rise, PERIOD + fall)
        result[(rise, fall)] = {"deviation": placed_deviation(edges), "periods": labelled_periods(edges),
                                "edges": edges}
    return result


def searched_figures(run):
    """The same from a run already at its judged condition, with no placement."""
    if run["edges"] is None:
        return {"deviation": run["deviation"], "periods": None, "edges": None}
    return {"deviation": run["deviation"], "periods": labelled_periods(run["edges"]), "edges": run["edges"]}


def duty_error(run):
    return run["delay_fall"] - run["delay_rise"]


def amplifier_edges(path, name):
    """The amplifier edges behind one kind of shifter output (tap, tap_b or timing) of a path."""
    if name == "tap":
        return path["amplifier"][1:]
    if name == "timing":
        return path["amplifier"][[0, 9]]
    return path["amplifier_b"]


def block_errors(seeds, nominal):
    """rms edge errors of the stages (placed), shifters and combiner against the nominal circuit.

    seeds and nominal map each condition to a judged edge set. Each shifter edge is split into its
    amplifier edge and the output inverter after it, and the two parts add up to it edge by edge.
    """
    errors = {"stage": [], "shifter": [], "amplifier": [], "inverter": [], "combiner": []}
    for condition, reference in nominal.items():
        reference = checked_edges(reference)
        for edges in seeds:
            edges = checked_edges(edges[condition])
            for sense in SENSES:
                errors["stage"] += list(stage_delays(edges, sense) - stage_delays(reference, sense))
                for name in ("tap", "tap_b", "timing"):
                    total = edges[sense][name] - reference[sense][name]
                    amplifier = amplifier_edges(edges[sense], name) - amplifier_edges(reference[sense], name)
                    errors["shifter"] += list(total)
                    errors["amplifier"] += list(amplifier)
                    errors["inverter"] += list(total - amplifier)
                errors["combiner"] += list(edges[sense]["combiner"] - reference[sense]["combiner"])
    result = {}
    for name, values in errors.items():
        values = np.asarray(values, dtype=float)
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise MeasurementError(f"no {name} edge errors")
        result[name] = float(np.sqrt(np.mean(values ** 2)))
    return result


def period_spread(seeds, nominal):
    """rms of the rising wraps, the falling wraps and the periods inside the line against nominal.

    seeds is a list of maps from condition to labelled periods, nominal one such map. Each period
    is taken against the nominal circuit's same period at the same condition, so the static part
    that the judged delays put on a wrap stays out.
    """
    spread = {"rise_wrap": [], "fall_wrap": [], "inside": []}
    try:
        for periods in seeds:
            for condition, reference in nominal.items():
                for sense in SENSES:
                    for k in range(1, 10):
                        error = float(periods[condition][(sense, k)]) - float(reference[(sense, k)])
                        spread[f"{sense}_wrap" if k == 9 else "inside"].append(error)
    except (KeyError, TypeError, ValueError) as error:
        raise MeasurementError(f"incomplete or garbled periods: {error!r}") from None
    result = {}
    for name, values in spread.items():
        values = np.asarray(values, dtype=float)
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise MeasurementError(f"no {name} periods")
        result[name] = float(np.sqrt(np.mean(values ** 2)))
    return result


def period_kinds(periods):
    """Worst deviation in % of the rising wrap, the falling wrap and the other periods."""
    mean = PERIOD / 9
    kinds = {"rise_wrap": [], "fall_wrap": [], "other": []}
    for (sense, k), period in periods.items():
        name = f"{sense}_wrap" if k == 9 else "other"
        kinds[name].append((period - mean) / mean * 100)
    return {name: worst(values) for name, values in kinds.items()}


# signoff

def corner_number(name, header, param):
    """A corner figure from the environment, else from the header's .param line."""
    value = os.environ.get(name)
    if value is None:
        for line in Path(header).read_text().splitlines():
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".param":
                for word in words[1:]:
                    if word.lower().startswith(param + "="):
                        value = word.split("=", 1)[1]
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is unset or not a number") from None
    if not math.isfinite(number) or number < 0:
        raise MeasurementError(f"{name} = {value} is not usable")
    return number


def needs_second_probe(delays):
    """Whether a probe's first edges (rising, falling) land farther than the limit from T."""
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (2,) or not np.all(np.isfinite(delays)):
        raise MeasurementError(f"a probe gave {delays!r}, not a rising and a falling delay")
    return bool(np.any(np.abs(delays - PERIOD) > LANDING_LIMIT))


def corrected_point(coarse, first, knob, vdd, vcntl, vduty, delays):
    """vcntl and vduty at which a seed's first edges meet the nominal ones at its lock point.

    delays are the seed's first edges (rising, falling) probed at (vcntl, vduty). coarse holds the
    nominal tuning points, first the nominal first edges at the lock point with zero skew, and knob
    their moves per volt of vduty. vduty takes out the seed's D_fall - D_rise against the nominal,
    and the seed's tuning curve is the nominal one scaled by its rising delay over the nominal's
    at the probed vcntl, with the rising move of the new vduty taken in.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (2,) or not np.all(np.isfinite(delays)) or not math.isfinite(vduty):
        raise MeasurementError("a probe without a rising and a falling delay")
    (v_low, v_high), (d_low, d_high) = coarse
    skew = (delays[1] - delays[0]) - (first[1] - first[0])
    target = vduty - skew / (knob[1] - knob[0])
    target = float(np.clip(target, vdd / 2 - VDUTY_SPAN, vdd / 2 + VDUTY_SPAN))
    rise = delays[0] + knob[0] * (target - vduty)
    nominal = d_low + (vcntl - v_low) * (d_high - d_low) / (v_high - v_low)
    return interpolate_voltage(*coarse, PERIOD * nominal / rise), target


def solve(matrix, error):
    """Knob move (vcntl, vduty) that takes the delays (rise, fall) by error."""
    matrix = np.asarray(matrix, dtype=float)
    if not np.all(np.isfinite(matrix)) or abs(np.linalg.det(matrix)) < 1e-30:
        raise MeasurementError("the knobs do not move the two delays independently")
    return np.linalg.solve(matrix, np.asarray(error, dtype=float))


class Corner:
    """The nominal lock point and what every mode shares at one corner."""

    def __init__(self, pool, bench, vdd):
        self.pool, self.bench, self.vdd = pool, bench, vdd
        self.low, self.high = 0.15, vdd - 0.15

        # Nominal lock point, from the line's first rising edge either side of the preset. That edge
        # comes through about 13 ps early at tt, which leaves the runs as near the lock point as needed.
        coarse = [vdd / 2 + step for step in COARSE_POINTS]
        delays = [delay[0] for delay in pool.map(lambda item: bench.probe(f"coarse{item[0]}", None, item[1],
                                                                          fall=False), enumerate(coarse))]
        self.coarse = (coarse, delays)
        self.vcntl = interpolate_voltage(coarse, delays, PERIOD)
        if not self.low <= self.vcntl <= self.high:
            raise MeasurementError(f"the nominal lock point {self.vcntl:.4f} V is outside the window")
        print("lock point: " + ", ".join(f"{v:.4f} V {d * 1e9:.4f} ns" for v, d in zip(coarse, delays))
              + f", so {self.vcntl:.4f} V")

        # the duty knob there, nominal
        points = (vdd / 2, vdd / 2 + VDUTY_STEP)
        self.first, skewed = pool.map(lambda item: bench.probe(f"knob{item[0]}", None, self.vcntl, item[1]),
                                      enumerate(points))
        self.knob = (skewed - self.first) / VDUTY_STEP
        self.slope = (delays[1] - delays[0]) / (coarse[1] - coarse[0])
        if not (self.knob[1] - self.knob[0] < 0 and self.slope < 0):
            raise MeasurementError("the knobs move the line delays the wrong way")
        print(f"duty knob: D_rise {self.knob[0] / PS * 1e-3:+.3f} ps/mV, D_fall {self.knob[1] / PS * 1e-3:+.3f} ps/mV; "
              f"first edges D_fall - D_rise {(self.first[1] - self.first[0]) / PS:+.2f} ps")

    def corrected(self, seed, vcntl, vduty, delays):
        """The point at which a seed's first edges meet the nominal ones, from its probe at (vcntl, vduty)."""
        vcntl, vduty = corrected_point(self.coarse, self.first, self.knob, self.vdd, vcntl, vduty, delays)
        if not self.low <= vcntl <= self.high:
            raise MeasurementError(f"seed {seed} locks at {vcntl:.4f} V, outside the window")
        return vcntl, vduty

    def lock_point(self, seed):
        """A seed's own lock point of both loops, from its first edges at the nominal one.

        Mismatch in the line bias moves every stage alike, by up to 8% at tt, so the seed's
        tuning curve is taken as the nominal one scaled by the ratio of the two first rising edges.
        Its duty error, up to 115 ps at tt, is taken out with the nominal knob, because at zero skew
        the falling wrap can come within a few ps of its neighbour and the combiner swallows it.
        A seed that lands far from T is probed again at the point found, and placed from there.

        Returns vcntl, vduty, the seed's duty error against nominal at zero skew, and its landing:
        the first probe's D_rise - T and D_fall - T, and the second probe's or None.
        """
        if seed is None:
            return self.vcntl, None, 0.0, None
        delays = self.bench.probe(f"probe{seed}", seed, self.vcntl)
        skew = (delays[1] - delays[0]) - (self.first[1] - self.first[0])
        vcntl, vduty = self.corrected(seed, self.vcntl, self.vdd / 2, delays)
        print(f"seed {seed}: first edges {delays[0] * 1e9:.4f} ns rising, {delays[1] * 1e9:.4f} ns falling at the "
              f"nominal lock point, so {vcntl:.4f} V, vduty {vduty:.4f} V")
        landing = [delays - PERIOD, None]
        if needs_second_probe(delays):
            again = self.bench.probe(f"reprobe{seed}", seed, vcntl, vduty)
            landing[1] = again - PERIOD
            vcntl, vduty = self.corrected(seed, vcntl, vduty, again)
            print(f"seed {seed}: probed again, first edges {again[0] * 1e9:.4f} ns rising, {again[1] * 1e9:.4f} ns "
                  f"falling, so {vcntl:.4f} V, vduty {vduty:.4f} V")
        return vcntl, vduty, skew, landing

    def placed_at_lock(self, seed):
        """A placed run at the lock point, with the seed's duty error against nominal at zero skew."""
        vcntl, vduty, skew, landing = self.lock_point(seed)
        run = self.bench.placed_run("nominal" if seed is None else f"seed{seed}", seed, vcntl, vduty)
        return dict(run, vduty=self.vdd / 2 if vduty is None else vduty, skew=skew, landing=landing)

    def placed(self, seeds):
        """Nominal and seeds, each once at its own lock point, placed at both conditions."""
        names = [None] + list(seeds)
        return dict(zip(names, self.pool.map(self.placed_at_lock, names)))

    def slopes(self):
        """Delays (rise, fall) against (vcntl, vduty), nominal, from two placed runs beside the lock point."""
        points = [(self.vcntl, None), (self.vcntl + VCNTL_STEP, None), (self.vcntl, self.vdd / 2 + VDUTY_STEP)]
        runs = list(self.pool.map(lambda item: self.bench.placed_run(f"slope{item[0]}", None, *item[1]),
                                  enumerate(points)))
        delays = np.array([[run["delay_rise"], run["delay_fall"]] for run in runs])
        matrix = np.column_stack([(delays[1] - delays[0]) / VCNTL_STEP, (delays[2] - delays[0]) / VDUTY_STEP])
        print(f"slopes: rise {matrix[0, 0] / PS * 1e-3:+.1f} ps/mV {matrix[0, 1] / PS * 1e-3:+.2f} ps/mV of vduty, "
              f"fall {matrix[1, 0] / PS * 1e-3:+.1f} ps/mV {matrix[1, 1] / PS * 1e-3:+.2f} ps/mV of vduty")
        return matrix, dict(runs[0], skew=0.0)

    def search(self, name, seed, start, matrix, targets):
        """Searched runs until both delays land within tolerance of targets (rise, fall).

        start is a placed run of the seed at the lock point with zero skew; the nominal early
        error of its second cycle is not known, so the first searched run usually misses by a few
        ps and the next lands.
        """
        knobs = np.array([start["vcntl"], start["vduty"]])
        delays = np.array([start["delay_rise"], start["delay_fall"]])
        for attempt in range(SEARCH_ROUNDS):
            knobs = knobs + solve(matrix, np.asarray(targets) - delays)
            if not (self.low <= knobs[0] <= self.high and abs(knobs[1] - self.vdd / 2) <= VDUTY_SPAN):
                raise MeasurementError(f"{name} needs vcntl {knobs[0]:.4f} V and vduty {knobs[1]:.4f} V, "
                                       "outside the knobs' range")
            run = self.bench.searched_run(f"{name}_{attempt}", seed, *knobs)
            delays = np.array([run["delay_rise"], run["delay_fall"]])
            miss = delays - np.asarray(targets)
            print(f"{name} round {attempt}: vcntl {knobs[0]:.4f} V, vduty {knobs[1]:.4f} V, "
                  f"misses {miss[0] / PS:+.2f} ps rising, {miss[1] / PS:+.2f} ps falling")
            if np.all(np.abs(miss) <= SEARCH_TOLERANCE):
                return run, knobs
        raise MeasurementError(f"{name} did not land within {SEARCH_TOLERANCE / PS:.1f} ps")

    def searched(self, seeds, matrix, start_runs):
        """Each seed searched to both conditions, two seeds' searches at a time."""
        jobs = {}
        for seed in [None] + list(seeds):
            for rise, fall in CONDITIONS:
                name = f"{'nominal' if seed is None else f'seed{seed}'}_{'plus' if rise > 0 else 'minus'}"
                jobs[(seed, (rise, fall))] = self.pool.submit(self.search, name, seed, start_runs[seed], matrix,
                                                              (PERIOD + rise, PERIOD + fall))
        return {key: future.result()[0] for key, future in jobs.items()}


def landings(seeds, runs):
    """Each seed's probes and placed run against T on both edges, and the worst placed landing."""
    for seed in seeds:
        run = runs[seed]
        first, second = run["landing"]
        again = ("not probed again" if second is None else
                 f"probed again, landed {second[0] / PS:+.1f} ps, {second[1] / PS:+.1f} ps")
        print(f"seed {seed} landing (D_rise - T, D_fall - T): probe at the nominal lock point {first[0] / PS:+.1f} ps, "
              f"{first[1] / PS:+.1f} ps, {again}, placed run {(run['delay_rise'] - PERIOD) / PS:+.1f} ps, "
              f"{(run['delay_fall'] - PERIOD) / PS:+.1f} ps")
    print(f"reprobed_seeds = {sum(runs[seed]['landing'][1] is not None for seed in seeds)}")
    print(f"landing_rise_ps = {worst(runs[seed]['delay_rise'] - PERIOD for seed in seeds) / PS:.2f}")
    print(f"landing_fall_ps = {worst(runs[seed]['delay_fall'] - PERIOD for seed in seeds) / PS:.2f}")


def report(nominal, seeds, duty, tag=""):
    """Figures of one mode. nominal and seeds map condition to figures; seeds is a list of those."""
    deviations = [figures[condition]["deviation"] for figures in seeds for condition in figures]
    print(f"period_deviation_nominal{tag}_pct = {abs(worst(f['deviation'] for f in nominal.values())):.3f}")
    print(f"period_deviation{tag}_pct = {abs(worst(deviations)):.3f}")
    print(f"period_deviation_signed{tag}_pct = {worst(deviations):.3f}")
    kinds = [period_kinds(figures[condition]["periods"]) for figures in seeds for condition in figures
             if figures[condition]["periods"] is not None]
    for kind in ("rise_wrap", "fall_wrap", "other"):
        if kinds:
            print(f"{kind}_deviation{tag}_pct = {worst(k[kind] for k in kinds):.3f}")
    print(f"duty_error{tag}_ps = {worst(duty) / PS:.2f}")
    usable = [figures for figures in seeds if all(f["edges"] is not None for f in figures.values())]
    if len(usable) != len(seeds):
        print(f"seeds that lost an output toggle{tag}: {len(seeds) - len(usable)}")
    if usable:
        errors = block_errors([{c: f["edges"] for c, f in figures.items()} for figures in usable],
                              {c: f["edges"] for c, f in nominal.items()})
        stage_pct = errors["stage"] / (PERIOD / 9) * 100
        print(f"stage_edge_rms{tag}_ps = {errors['stage'] / PS:.3f}")
        print(f"stage_sigma{tag}_pct = {stage_pct:.3f}")
        print(f"shifter_edge_rms{tag}_ps = {errors['shifter'] / PS:.3f}")
        print(f"amplifier_edge_rms{tag}_ps = {errors['amplifier'] / PS:.3f}")
        print(f"inverter_edge_rms{tag}_ps = {errors['inverter'] / PS:.3f}")
        print(f"combiner_edge_rms{tag}_ps = {errors['combiner'] / PS:.3f}")
        print(f"blocks against the example split: stage {stage_pct:.2f}% (budget {STAGE_BUDGET_PCT:.1f}%), "
              + ", ".join(f"{label} {errors[name] / PS:.2f} ps ({EDGE_BUDGETS[name] / PS:.1f} ps)"
                          for name, label in (("amplifier", "amplifier edge"), ("inverter", "output inverter"),
                                              ("combiner", "combiner path"))))
        print(f"shifter split: amplifier and inverter {math.hypot(errors['amplifier'], errors['inverter']) / PS:.2f} ps "
              f"in quadrature, the whole shifter edge {errors['shifter'] / PS:.2f} ps")

    # each wrap and the periods inside the line against the nominal's, in ps and in % of T/9
    spread_seeds = [figures for figures in seeds if all(f["periods"] is not None for f in figures.values())]
    if len(spread_seeds) != len(seeds):
        print(f"seeds without placed periods{tag}: {len(seeds) - len(spread_seeds)}")
    if not all(f["periods"] is not None for f in nominal.values()):
        print(f"the nominal run{tag} lost an output toggle, so the wraps have no spread against it")
    elif spread_seeds:
        spread = period_spread([{c: f["periods"] for c, f in figures.items()} for figures in spread_seeds],
                               {c: f["periods"] for c, f in nominal.items()})
        names = {"rise_wrap": "rise_wrap_rms", "fall_wrap": "fall_wrap_rms", "inside": "inside_period_rms"}
        for kind, name in names.items():
            print(f"{name}{tag}_ps = {spread[kind] / PS:.3f}")
            print(f"{name}{tag}_pct = {spread[kind] / (PERIOD / 9) * 100:.3f}")
        print(f"wrap_rms_max{tag}_ps = {max(spread['rise_wrap'], spread['fall_wrap']) / PS:.3f}")
        print(f"wraps against their budget of {WRAP_BUDGET / PS:.1f} ps rms: rising {spread['rise_wrap'] / PS:.2f} ps, "
              f"falling {spread['fall_wrap'] / PS:.2f} ps, and the periods inside the line "
              f"{spread['inside'] / PS:.2f} ps ({INSIDE_EXAMPLE / PS:.1f} ps in the example split)")


def main():
    parser = argparse.ArgumentParser(description="9x period deviation under mismatch")
    parser.add_argument("--mode", choices=sorted(SEEDS), default="placed",
                        help="placed: one run a seed, wraps placed at the judged delays (CI); search: vcntl and "
                             "vduty searched a seed and condition; compare: both on the same seeds")
    parser.add_argument("--seeds", type=int)
    # decks run side by side, as many as signoff gives the bench cores; MISMATCH_WORKERS sets it by hand
    parser.add_argument("--workers", type=int, default=int(os.environ.get("MISMATCH_WORKERS", spice.workers(WORKERS))))
    arguments = parser.parse_args()
    count = SEEDS[arguments.mode] if arguments.seeds is None else arguments.seeds
    if count < 1 or arguments.workers < 1:
        raise MeasurementError("seeds and workers must be positive")
    seeds = list(range(SEED_BASE, SEED_BASE + count))

    header, netlist, workdir = spice.signoff_env()
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = corner_number("SIGNOFF_VDD", header, "vdd")
    sigma = corner_number("SIGNOFF_SIGMA_VT", header, "sigma_vt")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in BANDS:
        raise MeasurementError(f"no band for corner {corner!r}")
    bench = Bench(header, netlist, workdir, vdd, sigma, BANDS[corner])

    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        corner_runs = Corner(pool, bench, vdd)
        placed = corner_runs.placed(seeds) if arguments.mode in ("placed", "compare") else None
        if arguments.mode in ("search", "compare"):
            matrix, nominal_start = corner_runs.slopes()
            starts = placed if placed is not None else {None: nominal_start}
            if placed is None:
                starts.update(zip(seeds, pool.map(corner_runs.placed_at_lock, seeds)))
            searched = corner_runs.searched(seeds, matrix, starts)
        else:
            starts = placed

    # duty error before the correction: the seed's first edges against nominal, plus nominal's own
    duty = [starts[seed]["skew"] + duty_error(starts[None]) for seed in seeds]
    for seed, error in zip(seeds, duty):
        run = starts[seed]
        print(f"seed {seed} at {run['vcntl']:.4f} V, vduty {run['vduty']:.4f} V: D_rise - T "
              f"{(run['delay_rise'] - PERIOD) / PS:+.2f} ps, D_fall - T {(run['delay_fall'] - PERIOD) / PS:+.2f} ps, "
              f"D_fall - D_rise at zero skew {error / PS:+.2f} ps, run's own deviation {run['deviation']:+.2f} %")
    landings(seeds, starts)

    if placed is not None:
        nominal = placed_figures(placed[None])
        figures = []
        for seed in seeds:
            if placed[seed]["edges"] is None:
                # A swallowed toggle at the lock point cannot be placed, and the run's own deviation,
                # which reads it as a period half as long again, stands for both conditions.
                print(f"seed {seed}: an output toggle lost at the lock point")
                figures.append({condition: searched_figures(placed[seed]) for condition in CONDITIONS})
            else:
                figures.append(placed_figures(placed[seed]))
        # the placement's bookkeeping: placed at its own delays, a run gives its own output back
        # magnitudes, because two periods equally long and short either way can swap the signed worst
        own = [abs(placed_deviation(place(run["edges"], run["delay_rise"], run["delay_fall"]))) - abs(run["deviation"])
               for run in placed.values() if run["edges"] is not None]
        for seed, result in zip(seeds, figures):
            print(f"seed {seed} placed: " + ", ".join(f"{'plus' if c[0] > 0 else 'minus'} {f['deviation']:+.2f} %"
                                                     for c, f in result.items()))
        print(f"placement_self_check_pct = {abs(worst(own)):.3f}")
        report(nominal, figures, duty)

    if arguments.mode in ("search", "compare"):
        nominal_searched = {c: searched_figures(searched[(None, c)]) for c in CONDITIONS}
        figures_searched = [{c: searched_figures(searched[(seed, c)]) for c in CONDITIONS} for seed in seeds]
        for seed, result in zip(seeds, figures_searched):
            print(f"seed {seed} searched: " + ", ".join(
                f"{'plus' if c[0] > 0 else 'minus'} {f['deviation']:+.2f} %" for c, f in result.items()))
        report(nominal_searched, figures_searched, duty, "_searched" if arguments.mode == "compare" else "")

    if arguments.mode == "compare":
        # The placement is judged at the delays that each searched run reached, so that the search's
        # own landing error, up to its 0.5 ps tolerance, does not enter the gap.
        worst_gap, worst_period = [], []
        for seed, full in zip(seeds, figures_searched):
            if placed[seed]["edges"] is None:
                raise MeasurementError(f"seed {seed}: the placed run lost a toggle, nothing to compare")
            for condition in CONDITIONS:
                run = searched[(seed, condition)]
                if full[condition]["periods"] is None:
                    raise MeasurementError(f"seed {seed}: the searched run lost a toggle, no periods to compare")
                edges = place(placed[seed]["edges"], run["delay_rise"], run["delay_fall"])
                mine, periods = placed_deviation(edges), labelled_periods(edges)
                gaps = [(periods[key] - full[condition]["periods"][key]) / (PERIOD / 9) * 100 for key in periods]
                worst_gap.append(mine - full[condition]["deviation"])
                worst_period.append(worst(gaps))
                print(f"seed {seed} {'plus' if condition[0] > 0 else 'minus'}: worst period placed {mine:+.3f} %, "
                      f"searched {full[condition]['deviation']:+.3f} %, largest period gap {worst(gaps):+.3f} %")
        print(f"compare_worst_gap_pct = {abs(worst(worst_gap)):.3f}")
        print(f"compare_period_gap_pct = {abs(worst(worst_period)):.3f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulation_cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.1f}")
    print(f"seeds = {count}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, ValueError) as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
