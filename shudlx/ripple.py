"""Ripple bench: the transistor loop near lock with 50 MHz on the supply, and the x9 edges against the reference.

The run starts at the transistor line's lock point, found open loop from one
held vcntl and the slope of the band's chain table, with the sine on the IP's
supply from time zero. Once the start error has died away, every rising edge
of clk9_p over the whole reference cycles that span two ripple periods is
compared with a T/9 grid tied to the reference edges, with one constant
offset fitted, so the static error's 8/9 sawtooth is included. The reference
runs at the rate that the bench gives in a Timing.
"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import loop, loopbench, measure, spice

OUTPUT_EDGES = loopbench.OUTPUT_EDGES

RIPPLE_FREQUENCY = 50e6
RIPPLE_PP = 0.010
# Largest time step of the ripple bench's decks. Its figures come from the edges of the line, which
# the supply moves, and at ss they came out within 0.1 ps at 3, 4 and 6 ps (dj_pp_ps 7.75, 7.82 and
# 7.71), at tt 4.51 and 4.40 ps at 3 and 4 ps, with the ripple run in about 80% of the time at
# 4 ps. At ff the lock-point deck stops at 4, 5 and 6 ps (time step too small, at the band inputs),
# so a corner whose lock-point deck stops so runs both decks at the loop bench's 3 ps.
STEP = 4e-12
FALLBACK_STEP = loopbench.STEP

# A rate that is not a multiple of 50 MHz puts a ripple period across a reference cycle, so the
# judged cycles are rounded up to cover both periods, and the settling check compares the first
# and last ripple period's worth of edges, which then overlap by a few edges.
RIPPLE_PERIODS = 2
# With the 3.7 pF loop capacitor the loop at ss takes out its start error of about 6 ps by 0.8 or
# so a cycle, and judged from cycle 7 the mean error still moved by 1.27 ps between the two ripple
# periods, 0.95 ps from cycle 8 (on fewer cycles). Ten cycles leave it under SETTLED_SHIFT.
SETTLE_CYCLES = 10

# The last judged edge reaches phase 9 about 0.4 ns after the next reference edge at 400 MHz, so the
# run stops a third of a period after that edge.
RUN_TAIL_SHARE = 1 / 3

# the loop bench's lock-point span and hold release, in its periods
POINT_SPAN_SHARE = loopbench.POINT_SPAN / loopbench.PERIOD
HOLD_RELEASE_CYCLES = (loopbench.HOLD_RELEASE - loopbench.FIRST_EDGE) / loopbench.PERIOD

# Lock point: vcntl held at the chains' lock voltage and the delay read on one edge. The first edges
# after the static start come through 15, 5 and 1 ps early (tt), so edge 2 is the one read. At tt the
# chain table's slope is 4% steeper than the top level's, and the start came out 0.19 mV below the
# one from two held values, which the settling cycles take out.
POINT_EDGE = 2

# The two judged ripple periods' mean errors may differ by this much. More means that the loop was
# still settling from its start. At 400 MHz the shift was about a third of this at tt, ss and ff, and
# at 345 MHz it is 0.14 ps at tt and ff and 0.62 ps at ss.
SETTLED_SHIFT = 1e-12

# Judged edges more than this share of a grid step off their slot belong to another slot.
SLOT_SHARE = 1 / 3

COLUMNS = loopbench.HOLD_COLUMNS
TABLE_COLUMNS = "edge,cycle,time_ns,error_ps"


@dataclass(frozen=True)
class Timing:
    """The reference at one rate, laid out as the loop bench lays out its own at 400 MHz."""
    rate: float

    def __post_init__(self):
        measure.checked_number("rate", self.rate, positive=True)

    @property
    def period(self):
        return 1 / self.rate

    @property
    def grid(self):
        return self.period / OUTPUT_EDGES

    @property
    def first_edge(self):
        return loopbench.REFERENCE_FALL + self.period / 2

    @property
    def hold_release(self):
        return self.first_edge + HOLD_RELEASE_CYCLES * self.period

    @property
    def point_span(self):
        return POINT_SPAN_SHARE * self.period

    @property
    def run_tail(self):
        return RUN_TAIL_SHARE * self.period

    @property
    def ripple_slots(self):
        """Output edges in one ripple period, rounded down."""
        return math.floor(OUTPUT_EDGES * self.rate / RIPPLE_FREQUENCY + 1e-6)

    @property
    def judged_cycles(self):
        """Fewest whole reference cycles that span RIPPLE_PERIODS ripple periods."""
        return math.ceil(RIPPLE_PERIODS * self.rate / RIPPLE_FREQUENCY - 1e-6)

    def reference_edges(self, cycles):
        return self.first_edge + self.period * np.arange(cycles)

    def reference_source(self, edges):
        """The reference high from time zero, falling once, then high for half of each period from each edge."""
        transitions = [(loopbench.REFERENCE_FALL, False)]
        for edge in edges:
            transitions += [(edge, True), (edge + self.period / 2, False)]
        points = [(0.0, True)]
        for time, level in transitions:
            points += [(time, not level), (time + loopbench.EDGE, level)]
        return spice.pwl_source("ck", "ck_source", points)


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


def top_deck(run, timing, band, start_points, hold_end, probes, step, ripple_pp, header, netlist, title):
    """The transistor top level as the loop bench builds it, at its own rate, step and supply."""
    controls = with_supply(loopbench.controls(band, start_points, hold_end), ripple_pp)
    transient = loopbench.TRANSIENT.format(v_start=f"{start_points[0][1]:.5f}", more_start="",
                                           step=f"{step:.4g}", stop=f"{run.stop:.6e}", name=run.name,
                                           probes=probes)
    body = loopbench.TOP_BODY.format(root=spice.ROOT, controls=controls, logic_clocks=loopbench.LOGIC_CLOCKS,
                                     reference=timing.reference_source(run.edges),
                                     source_ohms=loopbench.SOURCE_OHMS, transient=transient)
    return spice.deck_text(title, body, header, netlist)


def simulate(run, text, folder, columns):
    log = spice.run_or_shorter_step(text, run.name, folder, FALLBACK_STEP, stop_time=run.stop)
    if "Transient op started" in log:
        raise spice.SimulationError(f"{run.name}: the operating point fell back to a transient, which "
                                    f"ignores the start voltage; see {Path(folder) / run.name}.log")
    return loopbench.read_run(Path(folder) / f"{run.name}.dat", columns)


def point_delay(time, phases, vdd, timing, edge=POINT_EDGE):
    """Line delay of rising edge `edge` after release, checked against its reference edge."""
    edges = [measure.crossings(time, phase, vdd / 2, "rise") for phase in phases]
    edges[0] = edges[0][edges[0] >= loopbench.RELEASE]
    starts, delays = measure.chained_delays(edges)
    if starts.size <= edge:
        raise ValueError(f"{starts.size} edges came through the line, {edge + 1} needed")
    if abs(starts[edge] - timing.first_edge - edge * timing.period) > timing.period / 4:
        raise ValueError("the lock point's edge does not line up with the reference")
    return float(delays[edge])


def lock_voltage(v_held, delay, slope, period):
    """vcntl at which the delay is one period, from the delay at v_held and d ln D / d vcntl."""
    delay = measure.checked_number("delay", delay, positive=True)
    period = measure.checked_number("period", period, positive=True)
    if not slope < 0:
        raise ValueError(f"the delay must fall as vcntl rises, got a slope of {slope} per V")
    return float(v_held + np.log(period / delay) / slope)


def deck_step(folder, name):
    """The largest step of the deck that ran last in folder under name."""
    path = Path(folder) / f"{name}.sp"
    if not path.is_file():
        raise spice.SimulationError(f"missing {path}")
    return measure.checked_number("step", spice.largest_step(path.read_text(errors="replace")), positive=True)


def find_lock_point(timing, band, v_guess, slope, vdd, header, netlist, workdir, step=STEP):
    """vcntl where the transistor line's delay is one period, from the line held at v_guess.

    Returns that vcntl and the step the deck ran at, which is FALLBACK_STEP
    where it stopped at `step` with a time step too small.
    """
    edges = timing.reference_edges(POINT_EDGE + 2)
    run = Run("point", edges, edges[POINT_EDGE] + timing.point_span + loopbench.EDGE, v_guess)
    text = top_deck(run, timing, band, [(0.0, v_guess)], 2 * run.stop, f"{loopbench.phase_probes('xdut.')} v(vcntl)",
                    step, 0, header, netlist, "shudlx lock point, vcntl held, quiet supply")
    time, phases, _ = simulate(run, text, Path(workdir) / "point", loopbench.POINT_COLUMNS)
    delay = point_delay(time, phases, vdd, timing)
    v_lock = lock_voltage(v_guess, delay, slope, timing.period)
    ran_at = deck_step(Path(workdir) / "point", run.name)
    print(f"lock point: {v_guess:.4f} V {delay * 1e9:.4f} ns, slope {slope:.3f} per V, "
          f"ripple run from {v_lock:.4f} V at a {ran_at * 1e12:.3g} ps step", file=sys.stderr)
    return v_lock, ran_at


def ripple_run(timing, band, v_start, header, netlist, workdir, step=STEP, ripple_pp=RIPPLE_PP):
    """The closed loop from v_start, vcntl held as in the hold run, with the ripple on from time zero."""
    edges = timing.reference_edges(SETTLE_CYCLES + timing.judged_cycles + 1)
    run = Run("ripple", edges, edges[-1] + timing.run_tail, v_start)
    text = top_deck(run, timing, band, [(0.0, v_start)], timing.hold_release, loopbench.hold_probes(), step,
                    ripple_pp, header, netlist, "shudlx closed loop with supply ripple")
    return run, simulate(run, text, Path(workdir) / "ripple", COLUMNS)


def slot_errors(rises, first_slot, slots, grid, tolerance=None):
    """Each rising edge's time against its slot of a grid, for `slots` slots from first_slot.

    Slot m lies at first_slot + m * grid. Exactly one edge must fall within
    tolerance (SLOT_SHARE of a grid step unless given) of every slot, and
    none may fall between the slots, so a missing, doubled or stray edge
    fails. Returns the raw offsets t - slot.
    """
    rises = measure.checked_vector("rises", rises, 1)
    if np.any(np.diff(rises) <= 0):
        raise ValueError("rises must be sorted in time")
    first_slot = measure.checked_number("first_slot", first_slot)
    slots = measure.checked_count("slots", slots, 1)
    grid = measure.checked_number("grid", grid, positive=True)
    tolerance = SLOT_SHARE * grid if tolerance is None else measure.checked_number("tolerance", tolerance,
                                                                                   positive=True)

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


def figures(time, phases, others, vdd, timing, first_cycle=SETTLE_CYCLES, cycles=None, table=None):
    """The bench's figures from one ripple run, and the table of every judged edge."""
    vcntl, over, under, up, down, supply, output = others
    cycles = timing.judged_cycles if cycles is None else cycles
    loopbench.released(time, phases[0], vdd)
    reference = timing.reference_edges(first_cycle + cycles + 1)
    times, errors, lag = grid_errors(time, output, vdd / 2, reference, first_cycle, cycles, "rise")
    _, fall_errors, _ = grid_errors(time, output, vdd / 2, reference, first_cycle, cycles, "fall")

    rows, phase_errors = loop.cycles(time, phases, vcntl, over, under, up, down, vdd, timing.period,
                                     start=loopbench.RELEASE)
    if phase_errors.size < first_cycle + cycles:
        raise ValueError(f"{phase_errors.size} cycles came through the line, {first_cycle + cycles} needed")
    judged = phase_errors[first_cycle:first_cycle + cycles]
    flags = loopbench.flag_cycles([row[4] for row in rows], [row[5] for row in rows])

    slots = timing.ripple_slots
    if errors.size < slots:
        raise ValueError(f"{errors.size} judged edges, fewer than the {slots} of one ripple period")
    per_period = errors[:slots], errors[-slots:]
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
        write_table(times, errors, reference[first_cycle], timing.period, table)
        loop.write_table(rows, Path(table).with_name("ripple_cycles.csv"))
    return result


def write_table(times, errors, anchor, period, path):
    with open(path, "w") as table:
        table.write(TABLE_COLUMNS + "\n")
        for index, (moment, error) in enumerate(zip(times, errors)):
            table.write(f"{index},{int((moment - anchor) // period)},{moment * 1e9:.5f},{error * 1e12:.3f}\n")
