#!/usr/bin/env python3
"""Relock of the transistor top level after four missing reference pulses, with the logic's RTL in the loop."""

import argparse
import csv
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.measure import MeasurementError  # noqa: E402
from shudlx import behavioural_line, loopbench, measure, spice  # noqa: E402

PS = 1e-12
BENCH = "relock"
CELLS = ["reference_buffer", "delay_stage", "duty_bias", "line_bias", "level_shifter", "sample_latch", "decode",
         "phase_detector", "charge_pump", "duty_detector", "duty_pump", "ptat_bias", "loop_filter", "xor3",
         "clock_buffer"]
PERIOD = loopbench.PERIOD
OUTPUT_EDGES = loopbench.OUTPUT_EDGES

# reference slots: six pulses in lock, four missing, then forty cycles and one spare edge that closes the last
BEFORE = 6
MISSING = 4
AFTER = 40
SLOTS = BEFORE + MISSING + AFTER + 1
GAP = tuple(range(BEFORE, BEFORE + MISSING))

# The logic's clock is gated off until half a period after the first reference edge, so that its
# first edge sees q from the latches' first sample rather than their operating point.
LOGIC_START = loopbench.FIRST_EDGE + PERIOD / 2
# the sequencer's lock pattern, q8 down to q1
LOCK_PATTERN = (1, 1, 1, 1, 0, 0, 0, 0)
# runt thresholds, as shares of vdd
RUNT_LOW = 0.2
RUNT_HIGH = 0.8

LOGIC_INPUTS = ["ref_clk", "logic_enable", "phase0_clock", "phase9_clock"] + [f"q{k}" for k in range(1, 10)] \
    + ["over", "under"]
LOGIC_OUTPUTS = ["release", "zero", "locked", "loss", "preset", "state2", "state1", "state0"]

# The sequencer starts in LOCKED, as after 32 cycles of the lock pattern with the duty loop released,
# and the watchdog with a fresh window. The state is set once the inputs have settled from the
# operating point, before the first gated clock edge.
LOGIC_WRAPPER = """`timescale 1ps/1ps
module relock_logic (
    input  logic ref_clk, enable, phase0_clock, phase9_clock,
    input  logic q1, q2, q3, q4, q5, q6, q7, q8, q9, over, under,
    output logic duty_release, duty_zero, locked, loss_of_lock, preset, state2, state1, state0
);

    logic [1:0] band;
    logic       override_enable;
    logic [5:0] control;
    logic [10:0] status;

    shudlx_logic logic_core (
        .ref_clk        (ref_clk & enable),
        .reset_n        (1'b1),
        .phase0_clock   (phase0_clock & enable),
        .phase9_clock   (phase9_clock & enable),
        .q              ({{q9, q8, q7, q6, q5, q4, q3, q2, q1}}),
        .over           (over),
        .under          (under),
        .write_enable   (1'b0),
        .write_data     (6'd0),
        .band           (band),
        .preset         (preset),
        .override_enable(override_enable),
        .duty_release   (duty_release),
        .duty_zero      (duty_zero),
        .control        (control),
        .status         (status)
    );

    assign locked = status[0];
    assign loss_of_lock = status[1];
    assign {{state2, state1, state0}} = status[9:7];

    initial begin
        #{settle};
        logic_core.reset_sync.first = 1'b1;
        logic_core.reset_sync.reset_sync_n = 1'b1;
        logic_core.q_sample = 8'b11110000;
        logic_core.over_sample = 1'b0;
        logic_core.under_sample = 1'b0;
        logic_core.override_disable = 1'b0;
        logic_core.band_override_enable = 1'b0;
        logic_core.band_override = 2'd0;
        logic_core.duty_disable = 1'b0;
        logic_core.sequencer.state = 3'd3;
        logic_core.sequencer.preset = 1'b0;
        logic_core.sequencer.band = 2'd{band};
        logic_core.sequencer.direction = 2'd0;
        logic_core.sequencer.timer = 8'd0;
        logic_core.sequencer.lock_run = 6'd31;
        logic_core.sequencer.away = 3'd0;
        logic_core.sequencer.restarts = 2'd0;
        logic_core.sequencer.locked = 1'b1;
        logic_core.sequencer.loss_of_lock = 1'b0;
        logic_core.sequencer.search_failed = 1'b0;
        logic_core.sequencer.duty_release = 1'b1;
        logic_core.sequencer.duty_zero = 1'b0;
        logic_core.watchdog.window = 4'd0;
        logic_core.watchdog.line_fault = 1'b0;
        logic_core.watchdog.phase0_activity.counter.count = 3'd0;
        logic_core.watchdog.phase0_activity.first = 3'd0;
        logic_core.watchdog.phase0_activity.synced = 3'd0;
        logic_core.watchdog.phase0_activity.previous = 3'd0;
        logic_core.watchdog.phase0_activity.count = 5'd0;
        logic_core.watchdog.phase9_activity.counter.count = 3'd0;
        logic_core.watchdog.phase9_activity.first = 3'd0;
        logic_core.watchdog.phase9_activity.synced = 3'd0;
        logic_core.watchdog.phase9_activity.previous = 3'd0;
        logic_core.watchdog.phase9_activity.count = 5'd0;
    end

endmodule
"""
LOGIC_SETTLE_PS = 100

# d_cosim answers after its own delay, 1 ns unless set, which would move duty_release by that much.
# ngspice cuts trtol from 7 to 1 once XSPICE devices are in a deck, so xtrtol keeps the loop bench's.
# The input bridges switch at one level, because a bridge with a band between in_low and in_high
# passes x on the way, and Verilog takes 0 to x and x to 1 as two rising edges of ref_clk.
LOGIC_DECK = """
* control logic: the RTL in Icarus, its clocks gated until the start
.option xtrtol=7
Vlogic_enable logic_enable 0 pwl(0 0 {enable_at:.6e} 0 {enable_end:.6e} {{vdd}})
Alogic_in [{inputs}] [{digital_inputs}] logic_adc
.model logic_adc adc_bridge(in_low={low:.4f} in_high={high:.4f} rise_delay=1p fall_delay=1p)
Alogic [{digital_inputs}] [{digital_outputs}] logic_rtl
.model logic_rtl d_cosim simulation="ivlng" sim_args=["relock_logic.vvp"] delay=1e-12
Alogic_out [{digital_outputs}] [{outputs}] logic_dac
.model logic_dac dac_bridge(out_low=0 out_high={vdd:.4f} out_undef=0 t_rise=20p t_fall=20p)
{loads}"""


# measurements

def lock_pattern(bits):
    """bits are q8 down to q1, as the sequencer reads them."""
    return tuple(int(bit) for bit in bits) == LOCK_PATTERN


def relock_slot(slots, patterns, after):
    """First slot after `after` from which every later sampled pattern is the lock pattern, or None.

    slots and patterns are the logic's samples in time order, one per reference edge.
    """
    slots = [int(slot) for slot in slots]
    if len(slots) != len(patterns) or not slots:
        raise ValueError(f"{len(slots)} slots for {len(patterns)} patterns")
    if any(later <= earlier for earlier, later in zip(slots, slots[1:])):
        raise ValueError("slots must rise")
    later = [(slot, pattern) for slot, pattern in zip(slots, patterns) if slot > after]
    if not later:
        raise ValueError(f"no sample after slot {after}")
    found = None
    for slot, pattern in reversed(later):
        if not lock_pattern(pattern):
            break
        found = slot
    return found


def slot_of(times, reference, lead=0.0, span=PERIOD / 2):
    """Reference slot of each time: the reference edge (moved by lead) at most span before it.

    reference holds the present edges by slot ({slot: time}); a time that
    follows no edge within span raises ValueError.
    """
    slots = sorted(reference)
    edges = np.array([reference[slot] + lead for slot in slots])
    found = []
    for moment in np.atleast_1d(np.asarray(times, dtype=float)):
        index = int(np.searchsorted(edges, moment, side="right")) - 1
        if index < 0 or moment - edges[index] >= span:
            raise ValueError(f"the edge at {moment:.4e} s follows no reference edge within {span:.3e} s")
        found.append(slots[index])
    if len(set(found)) != len(found):
        raise ValueError("two edges fall to one reference slot")
    return found


def slot_delays(time, phases, vdd, reference):
    """{slot: (D_rise, D_fall)} of the line, each edge followed from phase 0 to phase 9.

    The rising edge of a slot leaves with its reference edge and the falling
    edge half a period later. A slot with one sense missing is left out.
    """
    found = {}
    for sense, lead in (("rise", 0.0), ("fall", PERIOD / 2)):
        edges = [measure.crossings(time, phase, vdd / 2, sense) for phase in phases]
        edges[0] = edges[0][edges[0] >= loopbench.RELEASE]
        starts, delays = measure.chained_delays(edges)
        for slot, delay in zip(slot_of(starts, reference, lead), delays):
            found.setdefault(slot, {})[sense] = float(delay)
    return {slot: (values["rise"], values["fall"]) for slot, values in sorted(found.items()) if len(values) == 2}


def duty_change(delays, before, start):
    """Worst change of D_fall - D_rise from its value at slot `before`, over slots from start on.

    Returns (change with its sign, slot). A missing slot `before`, or no slot from start on, raises ValueError.
    """
    if before not in delays:
        raise ValueError(f"no delays at slot {before}")
    reference = delays[before][1] - delays[before][0]
    changes = [(fall - rise - reference, slot) for slot, (rise, fall) in delays.items() if slot >= start]
    if not changes:
        raise ValueError(f"no delays from slot {start} on")
    return max(changes, key=lambda change: abs(change[0]))


def pulses(time, wave, vdd):
    """(start, end, level) of every pulse between successive vdd/2 crossings, level 1 for a high pulse."""
    rises = measure.crossings(time, wave, vdd / 2, "rise")
    falls = measure.crossings(time, wave, vdd / 2, "fall")
    edges = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    for (_, first), (_, second) in zip(edges, edges[1:]):
        if first == second:
            raise ValueError("crossings of vdd/2 do not alternate")
    return [(start, end, level) for (start, level), (end, _) in zip(edges, edges[1:])]


def runts(time, wave, vdd, low=RUNT_LOW, high=RUNT_HIGH):
    """Times of the excursions that cross one runt threshold and return without reaching the other."""
    time, wave = measure._waveform(time, wave)
    bottom, top = low * vdd, high * vdd
    found = []
    state = None
    for moment, value in zip(time, wave):
        if value <= bottom:
            if state is not None and state[0] == "low" and state[2]:
                found.append(state[1])
            state = ("low", None, False)
        elif value >= top:
            if state is not None and state[0] == "high" and state[2]:
                found.append(state[1])
            state = ("high", None, False)
        elif state is not None and not state[2]:
            state = (state[0], moment, True)
    return found


def output_slots(time, wave, vdd, nominal, offset):
    """Rising edges at vdd/2, runts and the shortest pulse of the x9 output in each slot's window.

    nominal is the reference edge time of every slot, missing ones included.
    The window of slot k runs from nominal[k] + offset to nominal[k + 1] +
    offset, so the last slot only closes a window.
    """
    nominal = measure.checked_vector("nominal", nominal, 2)
    rises = measure.crossings(time, wave, vdd / 2, "rise")
    widths = pulses(time, wave, vdd)
    runt_times = np.array(runts(time, wave, vdd))
    rows = []
    for slot in range(nominal.size - 1):
        start, end = nominal[slot] + offset, nominal[slot + 1] + offset
        if end > time[-1]:
            break
        inside = [pulse_end - pulse_start for pulse_start, pulse_end, _ in widths
                  if start <= pulse_start and pulse_end <= end]
        rows.append({"slot": slot, "edges": int(np.count_nonzero((rises >= start) & (rises < end))),
                     "runts": int(np.count_nonzero((runt_times >= start) & (runt_times < end))),
                     "shortest": min(inside) if inside else None})
    return rows


def output_offset(time, wave, vdd, start):
    """Window offset from a clean slot: its first output rise after start, less half an output period."""
    rises = measure.crossings(time, wave, vdd / 2, "rise", start=start)
    if rises.size == 0:
        raise ValueError("no output edge after the clean slot's phase 0 edge")
    return rises[0] - PERIOD / (2 * OUTPUT_EDGES)


def logic_samples(time, waves, vdd, reference):
    """The logic's view at each ref_clk rising edge: slot, q8 to q1, over, under, and its outputs after the edge."""
    level = vdd / 2
    clock = measure.crossings(time, waves["ref_clk"], level, "rise", start=LOGIC_START)
    slots = slot_of(clock, reference)
    after = np.minimum(clock + PERIOD / 4, time[-1])
    rows = []
    for index, (slot, edge) in enumerate(zip(slots, clock)):
        row = {"slot": slot, "q": tuple(int(np.interp(edge, time, waves[f"q{k}"]) >= level) for k in range(8, 0, -1))}
        for name in ("over", "under"):
            row[name] = int(np.interp(edge, time, waves[name]) >= level)
        for name in LOGIC_OUTPUTS:
            row[name] = int(np.interp(after[index], time, waves[f"logic_{name}"]) >= level)
        row["state"] = 4 * row["state2"] + 2 * row["state1"] + row["state0"]
        rows.append(row)
    return rows


def figures(time, waves, vdd, nominal, gap=GAP):
    """Every figure of the relock run and one row a slot, from its waveforms.

    waves holds phase0 to phase9, q1 to q8, over, under, ref_clk, clk9_p and
    the logic_ outputs. nominal holds the reference edge time of every slot.
    """
    missing = [name for name in [f"phase{k}" for k in range(10)] + [f"q{k}" for k in range(1, 9)]
               + ["over", "under", "ref_clk", "clk9_p"] + [f"logic_{name}" for name in LOGIC_OUTPUTS]
               if name not in waves]
    if missing:
        raise ValueError(f"no waveform for {', '.join(missing)}")
    nominal = measure.checked_vector("nominal", nominal, 2)
    gap = sorted(gap)
    if not gap or gap[0] < 2 or gap[-1] >= nominal.size - 2:
        raise ValueError(f"the gap {gap} leaves no slot before or after it")
    reference = {slot: float(nominal[slot]) for slot in range(nominal.size) if slot not in gap}
    first_back = gap[-1] + 1

    samples = logic_samples(time, waves, vdd, reference)
    if any(row["preset"] or row["state"] not in (3, 4) for row in samples):
        raise ValueError("the logic left LOCKED and LOST (a restart or a fault)")
    relock = relock_slot([row["slot"] for row in samples], [row["q"] for row in samples], gap[-1])
    if relock is None:
        raise ValueError("the lock pattern does not hold at the end of the run")

    delays = slot_delays(time, [waves[f"phase{k}"] for k in range(10)], vdd, reference)
    # The last edges launched before the gap are still in the line when phase 9 meets no phase 0 edge
    # and the pump runs, so the value before the gap comes from the last slot out of the line by then.
    before = max((slot for slot, (_, fall) in delays.items()
                  if slot < gap[0] and nominal[slot] + PERIOD / 2 + fall <= nominal[gap[0]]), default=None)
    if before is None:
        raise ValueError("no delays before the gap")
    end = max(delays)
    change, worst_slot = duty_change(delays, before, relock)

    errors = [delays[slot][0] - PERIOD for slot in sorted(delays) if slot >= first_back]
    _, error_cycle = measure.lock_cycle(errors, PERIOD, hold=1)
    error_relock = sorted(s for s in delays if s >= first_back)[error_cycle] if error_cycle < len(errors) else None

    clean = measure.crossings(time, waves["phase0"], vdd / 2, "rise", start=nominal[1])
    if clean.size == 0:
        raise ValueError("phase 0 does not rise after the first reference edge")
    offset = output_offset(time, waves["clk9_p"], vdd, clean[0]) - nominal[1]
    outputs = output_slots(time, waves["clk9_p"], vdd, nominal, offset)
    checked = [row for row in outputs if row["slot"] >= 1]
    bad = [row for row in checked if row["edges"] != OUTPUT_EDGES or row["runts"]]
    shortest = min((row["shortest"] for row in checked if row["shortest"] is not None), default=None)

    after_gap = [row for row in samples if row["slot"] > gap[-1]]
    low = next((row["slot"] for row in samples if not row["release"]), None)
    back = next((row["slot"] for row in samples if low is not None and row["slot"] > low and row["release"]), None)
    lost = next((row["slot"] for row in samples if row["loss"]), None)
    relocked = next((row["slot"] for row in after_gap if lost is not None and row["slot"] > lost and row["locked"]),
                    None)

    def skew(slot):
        rise, fall = delays[slot]
        return fall - rise

    found = {"relock_cycle": relock - first_back,
             "relock_error_cycle": None if error_relock is None else error_relock - first_back,
             "duty_before_ps": skew(before) / PS,
             "duty_relock_ps": skew(relock) / PS if relock in delays else None,
             "duty_end_ps": skew(end) / PS,
             "duty_change_max_ps": change / PS,
             "duty_change_cycle": worst_slot - first_back,
             "fall_error_end_ps": (delays[end][1] - PERIOD) / PS,
             "rise_error_end_ps": (delays[end][0] - PERIOD) / PS,
             "duty_release_low_cycle": None if low is None else low - first_back,
             "duty_release_back_cycle": None if back is None else back - first_back,
             "loss_of_lock_cycle": None if lost is None else lost - first_back,
             "locked_again_cycle": None if relocked is None else relocked - first_back,
             "flag_cycles": sum(1 for row in after_gap if row["over"] or row["under"]),
             "output_bad_cycles": len(bad),
             "output_runts": sum(row["runts"] for row in checked),
             "shortest_pulse_ps": None if shortest is None else shortest / PS}
    table = []
    by_slot = {row["slot"]: row for row in samples}
    counts = {row["slot"]: row for row in outputs}
    for slot in range(nominal.size):
        sample = by_slot.get(slot, {})
        output = counts.get(slot, {})
        rise, fall = delays.get(slot, (None, None))
        table.append({"cycle": slot - first_back, "reference": int(slot not in gap),
                      "q8_q1": "".join(str(bit) for bit in sample["q"]) if sample else "",
                      "over": sample.get("over", ""), "under": sample.get("under", ""),
                      "duty_release": sample.get("release", ""), "locked": sample.get("locked", ""),
                      "d_rise_ps": "" if rise is None else f"{rise / PS:.2f}",
                      "d_fall_ps": "" if fall is None else f"{fall / PS:.2f}",
                      "skew_ps": "" if rise is None else f"{(fall - rise) / PS:.2f}",
                      "output_edges": output.get("edges", ""), "runts": output.get("runts", ""),
                      "shortest_ps": "" if output.get("shortest") is None else f"{output['shortest'] / PS:.1f}"})
    found["bad_cycles"] = [row["slot"] - first_back for row in bad]
    return found, table


# deck

def nominal_edges():
    return loopbench.FIRST_EDGE + PERIOD * np.arange(SLOTS)


def logic_text(vdd, band, workdir):
    """Compile the wrapper and the RTL into workdir, and return the deck's logic lines."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    wrapper = workdir / "relock_logic.sv"
    wrapper.write_text(LOGIC_WRAPPER.format(settle=LOGIC_SETTLE_PS, band=band))
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    command = ["iverilog", "-g2012", "-s", "relock_logic", "-o", str(workdir / "relock_logic.vvp"), str(wrapper)]
    result = subprocess.run(command + [str(path) for path in sources], capture_output=True, text=True)
    if result.returncode != 0:
        raise spice.SimulationError(f"iverilog failed: {result.stderr.strip()}")
    inputs = " ".join(LOGIC_INPUTS)
    return LOGIC_DECK.format(enable_at=LOGIC_START, enable_end=LOGIC_START + loopbench.EDGE, inputs=inputs,
                             digital_inputs=" ".join(f"d_{name}" for name in LOGIC_INPUTS),
                             digital_outputs=" ".join(f"d_logic_{name}" for name in LOGIC_OUTPUTS),
                             outputs=" ".join(f"logic_{name}" for name in LOGIC_OUTPUTS),
                             low=vdd / 2, high=vdd / 2, vdd=vdd,
                             loads="\n".join(f"Rlogic_{name} logic_{name} 0 1meg" for name in LOGIC_OUTPUTS))


def duty_controls(text):
    """The loop bench's held duty controls with duty_release and duty_zero taken from the logic.

    duty_release is also pulled low until the start switch lets go, as the hold run holds it.
    """
    swaps = [(r"^Vduty_release duty_release_source 0 pwl\(.*\)\n", ""),
             (r"^Rduty_release duty_release_source duty_release 1k$",
              "Rduty_release logic_release duty_release 1k\nSduty_release duty_release 0 hold 0 start_switch"),
             (r"^Rduty_zero 0 duty_zero 1k$", "Rduty_zero logic_zero duty_zero 1k")]
    for pattern, replacement in swaps:
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
        if count != 1:
            raise ValueError(f"the loop bench's duty controls no longer hold {pattern!r}")
    return text


def probes():
    return (f"{loopbench.phase_probes('xdut.')} " + " ".join(f"v(q{k})" for k in range(1, 9))
            + " v(over) v(under) v(ref_clk) v(clk9_p) v(vcntl) v(vduty) v(duty_release) "
            + " ".join(f"v(logic_{name})" for name in LOGIC_OUTPUTS))


PROBE_NAMES = [f"phase{k}" for k in range(10)] + [f"q{k}" for k in range(1, 9)] \
    + ["over", "under", "ref_clk", "clk9_p", "vcntl", "vduty", "duty_release"] + [f"logic_{n}" for n in LOGIC_OUTPUTS]


def deck_body(band, vdd, v_hold, u_hold, workdir):
    nominal = nominal_edges()
    edges = np.array([edge for slot, edge in enumerate(nominal) if slot not in GAP])
    deck = loopbench.Deck(BENCH, edges, edges[-1] + PERIOD / 2, v_hold)
    controls = duty_controls(loopbench.controls(band, [(0.0, v_hold)], loopbench.HOLD_RELEASE, [(0.0, u_hold)]))
    body = loopbench.TOP_BODY.format(
        root=spice.ROOT, controls=controls,
        logic_clocks=loopbench.LOGIC_CLOCKS + "\n" + logic_text(vdd, band, workdir),
        reference=loopbench.reference_source(edges), source_ohms=loopbench.SOURCE_OHMS,
        transient=loopbench.transient(deck, v_hold, probes(), f"v(vduty)={u_hold:.5f}"))
    return body, deck


# bench, run by signoff

def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bench():
    from model import blocks as blk
    from model import loop

    header, netlist, workdir = spice.signoff_env()
    bench_module = model_bench()
    vdd = bench_module.corner_number("vdd")
    spice.priority = spice.FOREGROUND

    # the loop bench's block measurements, search and lock point
    blocks, _ = bench_module.measure_blocks(vdd, header, netlist, workdir, spice.workers(1), loop_only=True)
    band, failed = loop.choose_band(blocks, 1 / PERIOD)
    if failed:
        raise MeasurementError(f"the search fails at {1e-6 / PERIOD:.0f} MHz")
    v_lock = blk.vcntl_for(blocks, band, PERIOD)
    if v_lock is None:
        raise MeasurementError(f"band {band} does not reach {PERIOD * 1e9:.3f} ns")
    low, high = blocks.window
    line_vcntl = np.linspace(low, high, int(np.ceil((high - low) / bench_module.LINE_GRID)) + 1)
    line = (line_vcntl, blk.delay(blocks, band, line_vcntl))
    point = loopbench.lock_point(band, v_lock, vdd, blocks.window, behavioural_line.Skew.from_blocks(blocks, band),
                                 line, header, netlist, workdir)

    folder = Path(workdir) / BENCH
    body, deck = deck_body(band, vdd, point["v_hold"], point["vduty_hold"], folder)
    text = spice.deck_text("shudlx relock run, transistors from lock, four missing reference pulses",
                           body, header, netlist)
    log = spice.run(text, BENCH, folder, stop_time=deck.stop, niceness=spice.FOREGROUND)
    if "Transient op started" in log:
        raise spice.SimulationError(f"{BENCH}: the operating point fell back to a transient")
    time, values = spice.read_wrdata(folder / f"{BENCH}.dat", len(PROBE_NAMES))
    waves = dict(zip(PROBE_NAMES, values))
    found, table = figures(time, waves, vdd, nominal_edges())

    with open(folder / "relock.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(table[0]))
        writer.writeheader()
        writer.writerows(table)
    print(f"band {band}, lock point {point['v_hold']:.4f} V, vduty {point['vduty_hold']:.4f} V", file=sys.stderr)
    print("cycles with a wrong output count or a runt, counted from the first edge back: "
          + (", ".join(str(cycle) for cycle in found.pop("bad_cycles")) or "none"), file=sys.stderr)
    for row in table:
        print(" ".join(f"{key} {value}" for key, value in row.items()), file=sys.stderr)
    for name, value in found.items():
        if value is None:
            print(f"{name} has no value", file=sys.stderr)
        else:
            print(f"{name} = {value:.6g}")


# outside CI: signoff runs the bench from a configuration of its own

def configuration():
    cells = ", ".join(f'"{cell}"' for cell in CELLS)
    return f"""include = "{ROOT / 'signoff' / 'shudlx.toml'}"

[[bench]]
name = "{BENCH}"
command = "python3 {Path(__file__).resolve()} --bench"
cell = [{cells}]
minutes = 90
"""


def launch(out, corner):
    out = Path(out).resolve()
    # signoff empties its --out folder, so the configuration lives beside it
    config = out.parent / f"{out.name}.toml"
    config.parent.mkdir(parents=True, exist_ok=True)
    config.write_text(configuration())
    command = ["signoff", "sim", str(config), BENCH, "--corner", corner, "--out", str(out)]
    return subprocess.run(command, cwd=ROOT).returncode


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/relock", help="signoff run folder")
    parser.add_argument("--corner", default="tt", help="one corner")
    parser.add_argument("--bench", action="store_true", help="run as the signoff bench itself")
    args = parser.parse_args(argv)
    if args.bench:
        bench()
        return 0
    if "," in args.corner:
        parser.error("give one corner")
    return launch(args.out, args.corner)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasurementError, ValueError) as error:
        print(f"relock run failed: {error}", file=sys.stderr)
        sys.exit(1)
