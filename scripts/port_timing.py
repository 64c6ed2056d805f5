#!/usr/bin/env python3
"""Input delays of the control logic's q, over and under ports on the transistor top level."""

import argparse
import csv
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from shudlx import loopbench, measure, spice  # noqa: E402

PS = 1e-12
BENCH = "port_timing"
CELLS = ["reference_buffer", "delay_stage", "duty_bias", "line_bias", "level_shifter", "sample_latch", "decode",
         "phase_detector", "charge_pump", "duty_detector", "duty_pump", "ptat_bias", "loop_filter", "xor3",
         "clock_buffer"]
WINDOW_MARGIN = 0.15

# The short line's phases are sampled 0.59T to 0.96T after a phase 0 edge, so none toggles in a
# steady run. Every third cycle its reference is high for 0.8T instead of half a period, which
# toggles the phases sampled between the two falling edges. The rising edge after such a cycle
# follows a short low time, so that cycle and the wide one are left out of the clk and flag figures.
ODD_CYCLE = 2

# The long line loses pulses at ss when it starts from the operating point at the window bottom,
# or when its reference is high for 0.3T, and at tt and ff the top level finds no operating point
# there. It starts at the preset instead and steps to the bottom as in the line bench, which
# toggles q on the way. Its figures come from the cycles after its settle cycles, once the bias has
# settled.
STEP_LEAD = 0.1e-9
STEP_RAMP = 50e-12

# override_enable drops for three cycles, which clears the flag that the condition sets on a clean
# cycle's clk_b edge and sets it again three cycles later. The logic drives it from its own ref_clk
# edge, here a quarter period after it.
ENABLE_DELAY = 0.25

# a logic flip-flop's input pin and its wire
INPUT_LOAD = 1e-15
SIGNALS = [f"q{k}" for k in range(1, 9)] + ["over", "under"]
COLUMNS = 3 + len(SIGNALS)


@dataclass
class Condition:
    name: str
    band: int
    frequency: float
    window_end: str
    cycles: int
    settle: int
    enable_low: tuple
    odd_width: float = None
    step_cycle: int = None

    @property
    def period(self):
        return 1 / self.frequency

    def vcntl(self, vdd):
        return WINDOW_MARGIN if self.window_end == "bottom" else vdd - WINDOW_MARGIN

    def clean_cycles(self):
        """Cycles whose reference edges and the edges before them are half a period apart."""
        cycles = range(self.settle, self.cycles)
        if self.odd_width is None:
            return list(cycles)
        return [n for n in cycles if n % 3 not in (ODD_CYCLE, (ODD_CYCLE + 1) % 3)]


# longest stage delay (band 3, window bottom, 320 MHz) and shortest (band 0, vdd - 0.15 V, 500 MHz)
CONDITIONS = [Condition("long", 3, 320e6, "bottom", cycles=13, settle=6, enable_low=(7, 10), step_cycle=1),
              Condition("short", 0, 500e6, "top", cycles=11, settle=2, enable_low=(4, 7), odd_width=0.8)]


# measurements

def edges_of(time, wave, level):
    """Every crossing of level either way, in time order."""
    both = np.concatenate([measure.crossings(time, wave, level, "rise"), measure.crossings(time, wave, level, "fall")])
    return np.sort(both)


def launch_delays(transitions, chain, within):
    """(reference edge index, delay) of each transition, traced back through its launching clocks.

    chain lists the edge times from the clock that launched the transitions back to the reference,
    which comes last. Each step takes the latest edge at or before the time reached, and a step of
    `within` or more means a missing or stray edge, which raises ValueError.
    """
    within = measure.checked_number("within", within, positive=True)
    transitions = np.atleast_1d(np.asarray(transitions, dtype=float))
    if transitions.size and not np.all(np.isfinite(transitions)):
        raise ValueError("transition times are not finite")
    if len(chain) < 1:
        raise ValueError("the chain needs at least the reference edges")
    steps = [measure.checked_vector(f"chain step {k}", edges) for k, edges in enumerate(chain)]
    for k, edges in enumerate(steps):
        if np.any(np.diff(edges) <= 0):
            raise ValueError(f"chain step {k} is not sorted in time")

    found = []
    for transition in transitions:
        reached = transition
        for k, edges in enumerate(steps):
            index = int(np.searchsorted(edges, reached, side="right")) - 1
            if index < 0:
                raise ValueError(f"the transition at {transition:.4e} s has no edge of chain step {k} before it")
            if reached - edges[index] >= within:
                raise ValueError(f"the transition at {transition:.4e} s reaches back {reached - edges[index]:.4e} s "
                                 f"to chain step {k}, past {within:.4e} s")
            reached = edges[index]
        found.append((index, float(transition - reached)))
    return found


def cycle_delays(found, cycles):
    """Delays of the (index, delay) pairs whose reference edge is in cycles."""
    cycles = set(cycles)
    return [delay for index, delay in found if index in cycles]


def extremes(delays):
    """(earliest, its name, latest, its name) over {name: delays}; names without delays are skipped."""
    earliest = latest = None
    for name, values in delays.items():
        values = np.asarray(values, dtype=float)
        if values.size == 0:
            continue
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{name} has delays that are not finite")
        if earliest is None or values.min() < earliest[0]:
            earliest = (float(values.min()), name)
        if latest is None or values.max() > latest[0]:
            latest = (float(values.max()), name)
    if earliest is None:
        raise ValueError("no transition to time")
    return earliest[0], earliest[1], latest[0], latest[1]


def port_figures(time, waves, vdd, condition):
    """Input delays of q and the flags and the clk timing from ref_clk, in s, with their signals.

    waves holds ref_clk, clk, clk_b and SIGNALS. The flags are launched by clk_b rising and are timed
    from ref_clk directly, in the condition's clean cycles. q is launched by clk rising, and toggles
    only while the line moves, so its delay is the clean cycles' ref_clk to clk delay plus the clk
    to q delay of every q edge after the first reference edge. Edges before it are the start from
    the operating point.
    """
    missing = [name for name in ["ref_clk", "clk", "clk_b"] + SIGNALS if name not in waves]
    if missing:
        raise ValueError(f"no waveform for {', '.join(missing)}")
    level = measure.checked_number("vdd", vdd, positive=True) / 2
    period = condition.period
    reference = measure.crossings(time, waves["ref_clk"], level, "rise")
    if reference.size != condition.cycles:
        raise ValueError(f"ref_clk rises {reference.size} times, {condition.cycles} expected")
    clock_rise = measure.crossings(time, waves["clk"], level, "rise")
    clock_fall = measure.crossings(time, waves["clk"], level, "fall")
    flag_clock = measure.crossings(time, waves["clk_b"], level, "rise")
    clean = condition.clean_cycles()
    first = reference[0]
    start = reference[condition.settle]

    def after(edges, moment):
        return edges[edges >= moment]

    rises = cycle_delays(launch_delays(after(clock_rise, start), [reference], period), clean)
    falls = cycle_delays(launch_delays(after(clock_fall, start), [clock_rise, reference], period), clean)
    if not rises or not falls:
        raise ValueError("no clk edge to time in the clean cycles")
    figures = {"clk_rise_min": min(rises), "clk_rise_max": max(rises),
               "clk_fall_min": min(falls), "clk_fall_max": max(falls)}

    clock_to_q = {name: [delay for _, delay in launch_delays(after(edges_of(time, waves[name], level), first),
                                                               [clock_rise], period)]
                  for name in SIGNALS if name.startswith("q")}
    flags = {name: cycle_delays(launch_delays(after(edges_of(time, waves[name], level), start),
                                              [flag_clock, clock_rise, reference], period), clean)
             for name in ("over", "under")}
    earliest, first_q, latest, last_q = extremes(clock_to_q)
    figures.update(clock_to_q_min=earliest, clock_to_q_max=latest, q_min=figures["clk_rise_min"] + earliest,
                   q_min_signal=first_q, q_max=figures["clk_rise_max"] + latest, q_max_signal=last_q,
                   q_transitions=sum(len(values) for values in clock_to_q.values()))
    earliest, first_flag, latest, last_flag = extremes(flags)
    figures.update(flag_min=earliest, flag_min_signal=first_flag, flag_max=latest, flag_max_signal=last_flag,
                   flag_transitions=sum(len(values) for values in flags.values()))

    lowest = min((figures["q_min"], first_q), (figures["flag_min"], first_flag))
    highest = max((figures["q_max"], last_q), (figures["flag_max"], last_flag))
    figures.update(input_min=lowest[0], input_min_signal=lowest[1], input_max=highest[0],
                   input_max_signal=highest[1])
    return figures


# decks

def reference_edges(condition):
    return loopbench.REFERENCE_FALL + condition.period / 2 + condition.period * np.arange(condition.cycles)


def reference_widths(condition):
    widths = []
    for n in range(condition.cycles):
        odd = condition.odd_width is not None and n % 3 == ODD_CYCLE
        widths.append((condition.odd_width if odd else 0.5) * condition.period)
    return widths


def reference_source(edges, widths):
    """ckref from the operating point with the reference high, as in the loop bench."""
    transitions = [(loopbench.REFERENCE_FALL, False)]
    for edge, width in zip(edges, widths):
        transitions += [(edge, True), (edge + width, False)]
    points = [(0.0, True)]
    for moment, level in transitions:
        points += [(moment, not level), (moment + loopbench.EDGE, level)]
    return spice.pwl_source("ck", "ck_source", points)


def enable_source(condition, edges):
    points = [(0.0, True)]
    for index, level in zip(condition.enable_low, (False, True)):
        moment = edges[index] + ENABLE_DELAY * condition.period
        points += [(moment, not level), (moment + loopbench.EDGE, level)]
    return spice.pwl_source("override", "override_source", points)


def vcntl_points(condition, vdd, edges):
    if condition.step_cycle is None:
        return [(0.0, condition.vcntl(vdd))]
    step = edges[condition.step_cycle] - STEP_LEAD
    return [(0.0, vdd / 2), (step - STEP_RAMP, vdd / 2), (step, condition.vcntl(vdd))]


def probes():
    return " ".join(["v(ref_clk)", "v(phase0_clock)", "v(xdut.xcore.clk_b)"] + [f"v({name})" for name in SIGNALS])


def deck_body(condition, vdd, name):
    """The loop bench's top level with vcntl and vduty held all run, and override_enable stepped."""
    edges = reference_edges(condition)
    stop = float(edges[-1] + condition.period)
    points = vcntl_points(condition, vdd, edges)
    deck = loopbench.Deck(name, edges, stop, points[0][1])

    # start switches held past the end, so the pumps never reach vcntl or vduty
    controls = loopbench.controls(condition.band, points, 2 * stop, [(0.0, vdd / 2)])
    fixed = "Roverride drive override_enable 1k"
    if fixed not in controls:
        raise ValueError("the loop bench's controls no longer tie override_enable high")
    controls = controls.replace(fixed, enable_source(condition, edges)
                                + "\nRoverride override_source override_enable 1k")

    loads = "\n".join(f"Cin_{signal} {signal} 0 {INPUT_LOAD:g}" for signal in SIGNALS + ["q9"])
    body = loopbench.TOP_BODY.format(
        root=spice.ROOT, controls=controls, logic_clocks=loopbench.LOGIC_CLOCKS + "\n" + loads,
        reference=reference_source(edges, reference_widths(condition)), source_ohms=loopbench.SOURCE_OHMS,
        transient=loopbench.transient(deck, points[0][1], probes(), f"v(vduty)={vdd / 2:.5f}"))
    return body, stop


def simulate(condition, vdd, header, netlist, workdir):
    name = condition.name
    body, stop = deck_body(condition, vdd, name)
    text = spice.deck_text(f"shudlx logic port timing, {name} line", body, header, netlist)
    folder = Path(workdir) / name
    log = spice.run(text, name, folder, stop_time=stop)
    # A transient operating point ignores .ic, so the line would not start at the held vcntl.
    if "Transient op started" in log:
        raise spice.SimulationError(f"{name}: the operating point fell back to a transient")
    time, values = spice.read_wrdata(folder / f"{name}.dat", COLUMNS)
    return port_figures(time, dict(zip(["ref_clk", "clk", "clk_b"] + SIGNALS, values)), vdd, condition)


# bench, run by signoff

def bench():
    header, netlist, workdir = spice.signoff_env()
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise ValueError("SIGNOFF_VDD is unset or not a number") from None
    with ThreadPoolExecutor(max_workers=min(spice.workers(1), len(CONDITIONS))) as pool:
        futures = {condition.name: pool.submit(simulate, condition, vdd, header, netlist, workdir)
                   for condition in CONDITIONS}
        results = {name: future.result() for name, future in futures.items()}

    for name, figures in results.items():
        for key, value in figures.items():
            if key.endswith("_signal"):
                print(f"{name} {key[:-len('_signal')]}: {value}", file=sys.stderr)
            elif key.endswith("_transitions"):
                print(f"{name}_{key} = {value}")
            else:
                print(f"{name}_{key}_ps = {value / PS:.2f}")
    print(f"input_delay_max_ps = {max(r['input_max'] for r in results.values()) / PS:.2f}")
    print(f"input_delay_min_ps = {min(r['input_min'] for r in results.values()) / PS:.2f}")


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


TABLE_KEYS = ["input_max", "input_min", "q_max", "q_min", "flag_max", "flag_min", "clk_fall_max", "clk_rise_max"]


def summary(out, corners):
    """A table of the figures of every corner from the runs' logs."""
    lines = []
    for corner in corners:
        log = Path(out) / "spec" / BENCH / corner / "command.log"
        found = spice.measures(log.read_text(errors="replace")) if log.is_file() else {}
        for condition in CONDITIONS:
            cells = []
            for key in TABLE_KEYS:
                value = found.get(f"{condition.name}_{key}_ps")
                if value is None:
                    raise ValueError(f"{log}: no {condition.name}_{key}_ps")
                cells.append(f"{value:.1f}")
            lines.append([corner, condition.name] + cells)
    header = ["corner", "line"] + TABLE_KEYS
    writer = csv.writer(sys.stdout)
    writer.writerow(header)
    writer.writerows(lines)


def launch(out, corners):
    out = Path(out).resolve()
    # signoff empties its --out folder, so the configuration lives beside it
    config = out.parent / f"{out.name}.toml"
    config.parent.mkdir(parents=True, exist_ok=True)
    config.write_text(configuration())
    # one deck at a time in each corner, so three corners make three simulations at once
    command = ["signoff", "sim", str(config), BENCH, "--corner", ",".join(corners), "-j", str(len(corners)),
               "--out", str(out)]
    status = subprocess.run(command, cwd=ROOT).returncode
    if status != 0:
        return status
    summary(out, corners)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/port_timing", help="signoff run folder")
    parser.add_argument("--corner", default="tt,ss,ff", help="corners, comma-separated, at most three")
    parser.add_argument("--bench", action="store_true", help="run as the signoff bench itself")
    args = parser.parse_args(argv)
    if args.bench:
        bench()
        return 0
    corners = [corner for corner in args.corner.split(",") if corner]
    if not 1 <= len(corners) <= 3:
        parser.error("give one to three corners")
    return launch(args.out, corners)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"port timing failed: {error}", file=sys.stderr)
        sys.exit(1)
