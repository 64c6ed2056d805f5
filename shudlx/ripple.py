"""Ripple bench: the transistor loop near lock with 50 MHz on the supply, and the x9 edges against the reference.

The run starts at the transistor line's lock point, found open loop from one
held vcntl and the slope of the band's chain table, with the sine on the IP's
supply from time zero. Once the start error has died away, every rising edge
of clk9_p over two whole ripple periods is compared with a T/9 grid tied to
the reference edges, with one constant offset fitted, so the static error's
8/9 sawtooth is included.
"""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import loop, loopbench, measure, spice

PERIOD = loopbench.PERIOD
OUTPUT_EDGES = loopbench.OUTPUT_EDGES
GRID = PERIOD / OUTPUT_EDGES

RIPPLE_FREQUENCY = 50e6
RIPPLE_PP = 0.010
STEP = loopbench.STEP

# 400 MHz against 50 MHz puts one ripple period in exactly eight reference cycles.
RIPPLE_CYCLES = 8
RIPPLE_PERIODS = 2
JUDGED_CYCLES = RIPPLE_CYCLES * RIPPLE_PERIODS
# Judged from cycle 7, 8 or 9, the runs at tt, ss and ff gave the same dj_pp_ps, and from cycle 6 it
# rose by 0.6 ps at tt.
SETTLE_CYCLES = 7

# The last judged edge reaches phase 9 about 0.4 ns after the next reference edge, so the run stops
# a third of a period after that edge.
RUN_TAIL = PERIOD / 3

# Lock point: vcntl held at the chains' lock voltage and the delay read on one edge. The first edges
# after the static start come through 15, 5 and 1 ps early (tt), so edge 2 is the one read. At tt the
# chain table's slope is 4% steeper than the top level's, and the start came out 0.19 mV below the
# one from two held values, which the settling cycles take out.
POINT_EDGE = 2

# The two judged ripple periods' mean errors may differ by this much, about three times the
# shift seen at tt, ss and ff. More means that the loop was still settling from its start.
SETTLED_SHIFT = 1e-12

# Judged edges more than this far off their grid slot belong to another slot.
SLOT_TOLERANCE = GRID / 3

COLUMNS = loopbench.HOLD_COLUMNS
TABLE_COLUMNS = "edge,cycle,time_ns,error_ps"


@dataclass
class Run:
    name: str
    edges: np.ndarray
    stop: float
    v_start: float


def supply_lines(vdd_text, ripple_pp):
    """The IP's supply and the logic's drive level, a sine of ripple_pp peak to peak on both."""
    ripple_pp = measure.checked_number("ripple_pp", ripple_pp)
    if ripple_pp < 0:
        raise ValueError(f"ripple_pp must not be negative, got {ripple_pp}")
    if ripple_pp == 0:
        return f"Vdd vdd 0 {vdd_text}", f"Vdrive drive 0 {vdd_text}"
    source = f"sin({vdd_text} {ripple_pp / 2:.6g} {RIPPLE_FREQUENCY:.6g})"
    return f"Vdd vdd 0 {source}", f"Vdrive drive 0 {source}"


def with_supply(controls, ripple_pp):
    """The loop bench's controls with their two supply sources swapped for supply_lines."""
    lines = controls.split("\n")
    quiet = supply_lines("{vdd}", 0)
    for old, new in zip(quiet, supply_lines("{vdd}", ripple_pp)):
        if lines.count(old) != 1:
            raise ValueError(f"the controls hold {lines.count(old)} lines '{old}', 1 expected")
        lines[lines.index(old)] = new
    return "\n".join(lines)


def top_deck(run, band, start_points, hold_end, probes, step, ripple_pp, header, netlist, title):
    """The transistor top level as the loop bench builds it, at its own step and supply."""
    controls = with_supply(loopbench.controls(band, start_points, hold_end), ripple_pp)
    transient = loopbench.TRANSIENT.format(v_start=f"{start_points[0][1]:.5f}", more_start="",
                                           step=f"{step:.4g}", stop=f"{run.stop:.6e}", name=run.name,
                                           probes=probes)
    body = loopbench.TOP_BODY.format(root=spice.ROOT, controls=controls, logic_clocks=loopbench.LOGIC_CLOCKS,
                                     reference=loopbench.reference_source(run.edges),
                                     source_ohms=loopbench.SOURCE_OHMS, transient=transient)
    return spice.deck_text(title, body, header, netlist)


def simulate(run, text, folder, columns):
    log = spice.run(text, run.name, folder, stop_time=run.stop)
    if "Transient op started" in log:
        raise spice.SimulationError(f"{run.name}: the operating point fell back to a transient, which "
                                    f"ignores the start voltage; see {Path(folder) / run.name}.log")
    return loopbench.read_run(Path(folder) / f"{run.name}.dat", columns)


def point_delay(time, phases, vdd, edge=POINT_EDGE):
    """Line delay of rising edge `edge` after release, checked against its reference edge."""
    edges = [measure.crossings(time, phase, vdd / 2, "rise") for phase in phases]
    edges[0] = edges[0][edges[0] >= loopbench.RELEASE]
    starts, delays = measure.chained_delays(edges)
    if starts.size <= edge:
        raise ValueError(f"{starts.size} edges came through the line, {edge + 1} needed")
    if abs(starts[edge] - loopbench.FIRST_EDGE - edge * PERIOD) > PERIOD / 4:
        raise ValueError("the lock point's edge does not line up with the reference")
    return float(delays[edge])


def lock_voltage(v_held, delay, slope):
    """vcntl at which the delay is one period, from the delay at v_held and d ln D / d vcntl."""
    delay = measure.checked_number("delay", delay, positive=True)
    if not slope < 0:
        raise ValueError(f"the delay must fall as vcntl rises, got a slope of {slope} per V")
    return float(v_held + np.log(PERIOD / delay) / slope)


def find_lock_point(band, v_guess, slope, vdd, header, netlist, workdir, step=STEP):
    """vcntl where the transistor line's delay is one period, from the line held at v_guess."""
    edges = loopbench.reference_edges(POINT_EDGE + 2)
    run = Run("point", edges, edges[POINT_EDGE] + loopbench.POINT_SPAN + loopbench.EDGE, v_guess)
    text = top_deck(run, band, [(0.0, v_guess)], 2 * run.stop, f"{loopbench.phase_probes('xdut.')} v(vcntl)", step,
                    0, header, netlist, "shudlx lock point, vcntl held, quiet supply")
    time, phases, _ = simulate(run, text, Path(workdir) / "point", loopbench.POINT_COLUMNS)
    delay = point_delay(time, phases, vdd)
    v_lock = lock_voltage(v_guess, delay, slope)
    print(f"lock point: {v_guess:.4f} V {delay * 1e9:.4f} ns, slope {slope:.3f} per V, "
          f"ripple run from {v_lock:.4f} V", file=sys.stderr)
    return v_lock


def ripple_run(band, v_start, header, netlist, workdir, step=STEP, ripple_pp=RIPPLE_PP):
    """The closed loop from v_start, vcntl held as in the hold run, with the ripple on from time zero."""
    edges = loopbench.reference_edges(SETTLE_CYCLES + JUDGED_CYCLES + 1)
    run = Run("ripple", edges, edges[-1] + RUN_TAIL, v_start)
    text = top_deck(run, band, [(0.0, v_start)], loopbench.HOLD_RELEASE, loopbench.hold_probes(), step,
                    ripple_pp, header, netlist, "shudlx closed loop with supply ripple")
    return run, simulate(run, text, Path(workdir) / "ripple", COLUMNS)


def slot_errors(rises, first_slot, slots, grid=GRID, tolerance=SLOT_TOLERANCE):
    """Each rising edge's time against its slot of a grid, for `slots` slots from first_slot.

    Slot m lies at first_slot + m * grid. Exactly one edge must fall within
    tolerance of every slot, and none may fall between the slots, so a
    missing, doubled or stray edge fails. Returns the raw offsets t - slot.
    """
    rises = measure.checked_vector("rises", rises, 1)
    if np.any(np.diff(rises) <= 0):
        raise ValueError("rises must be sorted in time")
    first_slot = measure.checked_number("first_slot", first_slot)
    slots = measure.checked_count("slots", slots, 1)
    grid = measure.checked_number("grid", grid, positive=True)

    window = rises[(rises >= first_slot - grid / 2) & (rises < first_slot + (slots - 0.5) * grid)]
    index = np.round((window - first_slot) / grid).astype(int)
    if window.size != slots or np.any(index != np.arange(slots)):
        raise ValueError(f"{window.size} edges in {slots} grid slots, or an edge in the wrong slot")
    offsets = window - (first_slot + index * grid)
    if np.any(np.abs(offsets - np.median(offsets)) > tolerance):
        raise ValueError(f"an edge lies more than {tolerance * 1e12:.1f} ps from its slot")
    return window, offsets


def grid_errors(time, output, threshold, reference, first_cycle, cycles, edge="rise"):
    """Errors of the output's edges against reference edge n plus k T/9, one constant offset fitted.

    reference holds the rising edges of the ideal reference. The output's
    edges of reference cycles first_cycle to first_cycle + cycles - 1 are
    judged, each cycle's nine starting with the first edge after its
    reference edge, plus the median lag. Returns (times, errors, offset).
    """
    reference = measure.checked_vector("reference", reference, 2)
    first_cycle = measure.checked_count("first_cycle", first_cycle, 0)
    cycles = measure.checked_count("cycles", cycles, 1)
    if first_cycle + cycles >= reference.size:
        raise ValueError(f"cycles {first_cycle} to {first_cycle + cycles} need {first_cycle + cycles + 1} "
                         f"reference edges, got {reference.size}")
    period = np.diff(reference)
    if np.any(np.abs(period - period[0]) > 1e-15):
        raise ValueError("the reference must be a uniform grid")
    grid = period[0] / OUTPUT_EDGES

    edges = measure.crossings(time, output, threshold, edge)
    anchor = reference[first_cycle]
    later = edges[edges >= anchor]
    if later.size == 0:
        raise ValueError("no output edge after the first judged reference edge")
    lag = (later[0] - anchor) % grid
    times, offsets = slot_errors(edges, anchor + lag, OUTPUT_EDGES * cycles, grid)
    offset = float(np.mean(offsets))
    return times, offsets - offset, lag + offset


def figures(time, phases, others, vdd, first_cycle=SETTLE_CYCLES, cycles=JUDGED_CYCLES, table=None):
    """The bench's figures from one ripple run, and the table of every judged edge."""
    vcntl, over, under, up, down, supply, output = others
    loopbench.released(time, phases[0], vdd)
    reference = loopbench.reference_edges(first_cycle + cycles + 1)
    times, errors, lag = grid_errors(time, output, vdd / 2, reference, first_cycle, cycles, "rise")
    _, fall_errors, _ = grid_errors(time, output, vdd / 2, reference, first_cycle, cycles, "fall")

    rows, phase_errors = loop.cycles(time, phases, vcntl, over, under, up, down, vdd, PERIOD,
                                     start=loopbench.RELEASE)
    if phase_errors.size < first_cycle + cycles:
        raise ValueError(f"{phase_errors.size} cycles came through the line, {first_cycle + cycles} needed")
    judged = phase_errors[first_cycle:first_cycle + cycles]
    flags = loopbench.flag_cycles([row[4] for row in rows], [row[5] for row in rows])

    per_period = errors.reshape(RIPPLE_PERIODS, -1)
    shift = float(np.mean(per_period[-1]) - np.mean(per_period[0]))
    if abs(shift) > SETTLED_SHIFT:
        raise ValueError(f"the mean edge error moved by {shift * 1e12:.2f} ps from the first judged ripple "
                         f"period to the second, so the loop had not settled")
    result = {
        "dj_pp_ps": float(np.ptp(errors)) * 1e12,
        "dj_rms_ps": float(np.sqrt(np.mean(errors ** 2))) * 1e12,
        "dj_fall_pp_ps": float(np.ptp(fall_errors)) * 1e12,
        "static_phase_error_ps": float(np.mean(judged)) * 1e12,
        "phase9_error_pp_ps": float(np.ptp(judged)) * 1e12,
        "period_mean_shift_ps": shift * 1e12,
        "period_pp_shift_ps": float(np.ptp(per_period[-1]) - np.ptp(per_period[0])) * 1e12,
        "output_lag_ps": lag * 1e12,
        "flag_cycles": flags,
    }
    if table is not None:
        write_table(times, errors, reference[first_cycle], table)
        loop.write_table(rows, Path(table).with_name("ripple_cycles.csv"))
    return result


def write_table(times, errors, anchor, path):
    with open(path, "w") as table:
        table.write(TABLE_COLUMNS + "\n")
        for index, (moment, error) in enumerate(zip(times, errors)):
            table.write(f"{index},{int((moment - anchor) // PERIOD)},{moment * 1e9:.5f},{error * 1e12:.3f}\n")
