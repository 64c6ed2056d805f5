"""Transistor loop bench: lock from the window bottom, then a reference phase step near lock."""

import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import loop, measure, spice

FREQUENCY = 400e6
PERIOD = 1 / FREQUENCY
STEP = 2e-12
EDGE = 30e-12
SOURCE_OHMS = 100

# The run starts from the operating point with the reference high, so the line holds a static
# high level and the first rising edge samples the falling wave in flight, which reads as the
# steady pattern of that delay. The sample latches come out of the operating point low, so
# preset must hold the flags clear until phase 0 has fallen once.
REFERENCE_FALL = 20e-12
FIRST_EDGE = REFERENCE_FALL + PERIOD / 2
PRESET_END = 0.85e-9

# While preset holds it pulls vcntl towards vdd / 2 with this time constant (lock deck at tt with the
# 1 pF filter, 0.128 V to 0.177 V in 0.715 ns), so each deck starts that much further out to reach
# its voltage at release. With the 2.5 pF filter the lock deck lands 3 mV (tt) and 20 mV (ss) below
# the limiter's low end, still on the flat bottom of the tuning curve; the bench prints v_start.
PRESET_PULL = 2.8e-9

# Lock deck: at ss (2.5 pF) the loop locked at cycle 18 after 14 cycles of over, and its error
# still fell by about 0.79 a cycle at cycle 33 (0.45 ps), so the drift of an 8-cycle window falls
# below 0.05 ps a cycle near cycle 34, and 44 cycles leave a whole window after it.
LOCK_CYCLES = 44
POWER_CYCLES = 8

# Step deck
PHASE_STEP = 0.05 * PERIOD
SETTLE_CYCLES = 12
AFTER_CYCLES = 16
BASELINE_CYCLES = 4

# Settling rule of the static error
DRIFT_LIMIT = 0.05e-12
DRIFT_WINDOW = 8

COLUMNS = 16

BODY = """
.include {root}/circuits/delay_line.sp
.include {root}/circuits/combiner.sp
.include {root}/circuits/shudlx.sp

Vdd vdd 0 {{vdd}}
Vdrive drive 0 {{vdd}}

* reference through its source resistance, real edges
{reference}
Rck ck_source ckref {source_ohms}

* band and mode codes held where the logic would hold them
Rband0 {band0} band0 1k
Rband1 {band1} band1 1k
Roverride drive override_enable 1k

* preset only until phase 0 has fallen
Vpreset preset_source 0 pwl(0 {{vdd}} {preset_end} {{vdd}} {preset_fall} 0)
Rpreset preset_source preset 1k

Xdut ckref band0 band1 override_enable preset clk9_p clk9_n ref_clk over under
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 vcntl vdd 0 shudlx
Cspine_p clk9_p 0 30f
Cspine_n clk9_n 0 30f
Cref_clk ref_clk 0 2f

.ic v(vcntl)={v_start}
* The floating band capacitors leave the DC matrix singular, and ngspice then falls back to a
* transient operating point that ignores .ic. 1 GOhm to ground at every node is 0.35 nA at vcntl,
* about 0.03 ps of static error; 100 GOhm still failed at ff.
.option rshunt=1e9
.tran {step} {stop}
.control
run
let sim_end = time[length(time)-1]
print sim_end
wrdata {name}.dat {phases} v(vcntl) v(over) v(under) v(xdut.up) v(xdut.down) i(vdd)
.endc
"""


@dataclass
class Deck:
    name: str
    edges: np.ndarray
    stop: float
    v_start: float
    wall_seconds: float = None


@dataclass
class Handle:
    band: int
    v_lock: float
    vdd: float
    window: tuple
    workdir: Path
    lock: Deck
    step: Deck
    executor: ThreadPoolExecutor
    futures: dict = field(default_factory=dict)


def reference_edges(cycles, step=0.0, step_cycle=None):
    """Rising edges of the reference, moved `step` later from edge `step_cycle` on."""
    edges = FIRST_EDGE + PERIOD * np.arange(cycles)
    if step_cycle is not None:
        edges[step_cycle:] += step
    return edges


def reference_source(edges):
    """Reference that starts high, falls once, then rises at each edge for half a period."""
    points = [(0.0, True), (REFERENCE_FALL, True), (REFERENCE_FALL + EDGE, False)]
    for edge in edges:
        fall = edge + PERIOD / 2
        points += [(edge, False), (edge + EDGE, True), (fall, True), (fall + EDGE, False)]
    return spice.pwl_source("ck", "ck_source", points)


def initial_voltage(target, vdd):
    """vcntl at the operating point that preset's pull leaves at `target` on release."""
    return max(0.0, vdd / 2 - (vdd / 2 - target) * np.exp((PRESET_END + EDGE / 2) / PRESET_PULL))


def deck_body(deck, band, vdd):
    if band not in (0, 1, 2, 3):
        raise ValueError(f"band must be 0 to 3, got {band!r}")
    phases = " ".join(f"v(xdut.phase{k})" for k in range(10))
    return BODY.format(root=spice.ROOT, reference=reference_source(deck.edges), source_ohms=SOURCE_OHMS,
                       band0="drive" if band & 1 else "0", band1="drive" if band & 2 else "0",
                       preset_end=PRESET_END, preset_fall=PRESET_END + EDGE,
                       v_start=f"{initial_voltage(deck.v_start, vdd):.4f}",
                       step=STEP, stop=f"{deck.stop:.6e}", name=deck.name, phases=phases)


def start_voltage(window):
    """The lock deck starts at the limiter's low end, the slowest line that the pump can leave."""
    low, high = (float(value) for value in window)
    if not 0 < low < high:
        raise ValueError(f"window must be (low, high) with 0 < low < high, got {window!r}")
    return low


def start(band, v_lock, vdd, window, header, netlist, workdir):
    """Start the lock deck and the step deck in the background and return at once."""
    workdir = Path(workdir)
    v_start = start_voltage(window)
    if not window[0] <= v_lock <= window[1]:
        raise ValueError(f"v_lock {v_lock} V lies outside the window {window}")

    # spare edges, so that the last cycles counted have passed the line
    lock_edges = reference_edges(LOCK_CYCLES + 3)
    lock = Deck("lock", lock_edges, lock_edges[-1] + PERIOD / 2, v_start)
    step_edges = reference_edges(SETTLE_CYCLES + AFTER_CYCLES + 2, PHASE_STEP, SETTLE_CYCLES)
    step = Deck("step", step_edges, step_edges[-1] + PERIOD / 2, float(v_lock))

    executor = ThreadPoolExecutor(max_workers=2)
    handle = Handle(band, float(v_lock), float(vdd), tuple(window), workdir, lock, step, executor)
    for deck in (lock, step):
        text = spice.deck_text(f"shudlx closed loop, {deck.name} deck", deck_body(deck, band, vdd), header, netlist)
        handle.futures[deck.name] = executor.submit(_run, deck, text, workdir / deck.name)
    return handle


def _run(deck, text, folder):
    began = clock.monotonic()
    log = spice.run(text, deck.name, folder, stop_time=deck.stop)
    deck.wall_seconds = clock.monotonic() - began
    if "Transient op started" in log:
        raise spice.SimulationError(f"{deck.name}: the operating point fell back to a transient, which "
                                    f"ignores the start voltage; see {folder / deck.name}.log")
    return read_run(folder / f"{deck.name}.dat")


def read_run(path):
    """(time, phases 0 to 9, vcntl, over, under, up, down, supply current) of one deck."""
    try:
        time, columns = spice.read_wrdata(path, COLUMNS)
    except ValueError as error:
        raise spice.SimulationError(f"{path}: {error}") from None
    if time.size < 2 or np.any(np.diff(time) < 0) or not all(np.all(np.isfinite(c)) for c in columns):
        raise spice.SimulationError(f"{path}: time is not in order or values are not finite")
    return time, columns[:10], columns[10:]


def finish(handle, predict):
    """Wait for both decks, measure them and return the bench's figures."""
    done, _ = wait(handle.futures.values())
    handle.executor.shutdown()
    failures = [future.exception() for future in done if future.exception() is not None]
    if failures:
        raise failures[0]
    for deck in (handle.lock, handle.step):
        print(f"{deck.name} deck: {deck.wall_seconds / 60:.1f} min wall time", file=sys.stderr)

    figures = lock_figures(handle.futures["lock"].result(), handle.vdd, handle.workdir / "lock.csv")
    figures["band"] = handle.band
    if predict is not None:
        figures["step_error_pct"] = step_figure(handle.futures["step"].result(), handle.vdd, predict)
    return figures


def lock_figures(run, vdd, table):
    time, phases, (vcntl, over, under, up, down, supply) = run
    released(time, phases[0], vdd)
    rows, errors = loop.cycles(time, phases, vcntl, over, under, up, down, vdd, PERIOD, start=PRESET_END + EDGE)
    loop.write_table(rows, table)

    locked, cycle = measure.lock_cycle(errors, PERIOD)
    figures = {"locked": int(locked), "lock_cycles": cycle, "v_start": rows[0][2],
               "flag_cycles": flag_cycles([row[4] for row in rows], [row[5] for row in rows])}
    tail, slope = settled_tail(errors, cycle)
    if locked and tail is not None:
        figures["static_phase_error_ps"] = abs(measure.static_phase_error(errors, tail)[0]) * 1e12
    figures["settle_slope_ps_per_cycle"] = slope * 1e12
    figures["power_mw"] = measure.mean_power(time, -supply, vdd, time[-1] - POWER_CYCLES * PERIOD, time[-1],
                                             PERIOD) * 1e3
    return figures


def released(time, phase0, vdd):
    """Check that phase 0 fell while preset held, so that no flag was set from the latches' start state."""
    falls = measure.crossings(time, phase0, vdd / 2, "fall")
    if falls.size == 0 or falls[0] > PRESET_END:
        raise ValueError(f"phase 0 had not fallen when preset was released at {PRESET_END * 1e9:g} ns")


def flag_cycles(over, under):
    """Cycles in which over or under held, from the flags read once a cycle (0 or 1 each)."""
    over = measure._vector("over", over)
    under = measure._vector("under", under)
    if over.size != under.size:
        raise ValueError(f"{over.size} over values for {under.size} under values")
    if not np.all(np.isin(over, (0, 1))) or not np.all(np.isin(under, (0, 1))):
        raise ValueError("flags must be 0 or 1")
    return int(np.count_nonzero((over > 0) | (under > 0)))


def window_slopes(errors, window=DRIFT_WINDOW):
    """Least-squares slope, per cycle, of every run of `window` consecutive errors."""
    errors = measure._vector("errors", errors, window)
    steps = np.arange(window) - (window - 1) / 2
    runs = np.lib.stride_tricks.sliding_window_view(errors, window)
    return runs @ steps / np.sum(steps ** 2)


def settled_tail(errors, start=0, limit=DRIFT_LIMIT, window=DRIFT_WINDOW):
    """First cycle from `start` on after which every window's drift stays below `limit`.

    Returns (tail start, slope over the tail), or (None, slope of the last
    window) when the run ends before the drift has fallen that far.
    """
    errors = measure._vector("errors", errors, window)
    if int(start) != start or start < 0:
        raise ValueError(f"start must be a cycle index, got {start!r}")
    start = int(start)
    limit = measure._number("limit", limit, positive=True)
    slopes = window_slopes(errors, window)

    fast = np.flatnonzero(np.abs(slopes) >= limit)
    tail = max(start, int(fast[-1]) + 1 if fast.size else 0)
    if errors.size - tail < window:
        return None, float(slopes[-1])
    steps = np.arange(errors.size - tail)
    return tail, float(np.polyfit(steps, errors[tail:], 1)[0])


def step_errors(time, phases, vdd, step):
    """Phase error of every cycle of the step deck, and the index of the cycle that takes the step.

    Each error is phase 9 against the next phase 0 edge, so the cycle whose
    reference period is stretched by the step reads about -step.
    """
    step = measure._number("step", step, positive=True)
    released(time, phases[0], vdd)
    edges = [measure.crossings(time, phase, vdd / 2, "rise") for phase in phases]
    edges[0] = edges[0][edges[0] >= PRESET_END + EDGE]
    starts, delays = measure.chained_delays(edges)
    if starts.size < 3:
        raise ValueError(f"{starts.size} cycles came through the line")
    periods = np.diff(starts)
    errors = measure.phase_errors(delays[:-1], periods)

    stretched = np.flatnonzero(periods > PERIOD + step / 2)
    if stretched.size != 1:
        raise ValueError(f"{stretched.size} reference periods carry the step, 1 expected")
    return errors, int(stretched[0])


def step_error_pct(measured, predicted, step, measured_settled, predicted_settled):
    """Largest gap between the two responses after the step, each from its own settled value, in % of the step."""
    measured = measure._vector("measured", measured)
    predicted = measure._vector("predicted", predicted)
    step = measure._number("step", step, positive=True)
    if measured.size != predicted.size:
        raise ValueError(f"{measured.size} measured cycles for {predicted.size} predicted")
    gap = (measured - measure._number("measured_settled", measured_settled)) \
        - (predicted - measure._number("predicted_settled", predicted_settled))
    return float(np.max(np.abs(gap)) / step * 100)


def step_figure(run, vdd, predict):
    time, phases, _ = run
    errors, index = step_errors(time, phases, vdd, PHASE_STEP)
    if index < BASELINE_CYCLES:
        raise ValueError(f"the step came at cycle {index}, before the loop had settled")
    after = errors[index:]
    predicted = np.asarray(predict(PHASE_STEP, after.size), dtype=float)
    predicted_settled = float(np.mean(np.asarray(predict(0.0, BASELINE_CYCLES), dtype=float)))
    return step_error_pct(after, predicted, PHASE_STEP, np.mean(errors[index - BASELINE_CYCLES:index]),
                          predicted_settled)
