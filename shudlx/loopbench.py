"""Loop bench at 400 MHz: the settling run, the lock point and the hold run."""

import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import behavioural_line, loop, measure, spice

FREQUENCY = 400e6
PERIOD = 1 / FREQUENCY
# A 3 ps step moves the static error by 0.16 ps at most against 2 ps (tt, ss and ff). At 4 ps the
# settling and lock-point runs stopped at ff (time step too small).
STEP = 3e-12
EDGE = 30e-12
SOURCE_OHMS = 100

# The run starts from the operating point with the reference high, so the line holds a static
# high level and the first rising edge samples the falling wave in flight, which reads as the
# steady pattern of that delay. The sample latches come out of the operating point low, so
# preset must hold the flags clear until phase 0 has fallen once.
REFERENCE_FALL = 20e-12
FIRST_EDGE = REFERENCE_FALL + PERIOD / 2
PRESET_END = 0.85e-9
RELEASE = PRESET_END + EDGE
# The start switch lets go after preset has, so that it also takes the preset switch's charge,
# which moved vcntl by 0.8 mV (about 10 ps of error at tt) when both let go together.
HOLD_END = PRESET_END + 0.1e-9

# Settling run: its length follows the model's settling from the same start at the corner, a
# whole drift window past the cycle from which the model's drift stays under DRIFT_LIMIT, and
# SETTLE_CYCLES at least. The model settles a little later than the transistors, whose pump
# moves more charge for a small error than Icp (at tt the transistor run had settled by cycle 44
# where the model takes 49), so the run needs no margin of its own.
SETTLE_CYCLES = 44
# the most cycles the model is run for, and the longest settling run
SETTLE_MOST = 120

# The first rising edge after the static start comes through the line 6 to 16 ps early.
FIRST_EDGE_CYCLES = 1

# time that a lock-point run goes on past the edge it reads, so that the edge is through the line
POINT_SPAN = 1.2 * PERIOD

# Lock point of both loops: vcntl held at the model's lock point and vduty either side of it, the
# rising and falling edges 1 measured at the first vduty and edges 6 at the second. Falling edge k
# leaves half a period after rising edge k. The change waits for falling edge 1 to leave the line.
# duty_bias filters vduty with a pole near 4 ns, and in a chain of eleven stages at tt the skew
# took about 9 ns to reach 95% of an 8 mV step, so the second edges leave 8 to 9.4 ns after the
# change. vcntl is not moved as well, because D_fall / D_rise also depends on it.
DUTY_POINT_OFFSET = 0.004
DUTY_POINT_CHANGE = FIRST_EDGE + 2.75 * PERIOD
DUTY_POINT_EDGES = (1, 6)

# Hold run: vcntl held through the detector's answer to the first edge, then three cycles in lock,
# the one that takes the phase step and six after it. The line's first three edges come through
# 15, 5 and 1 ps early at a held vcntl (tt), and ten cycles are too few to fit a static error,
# which comes from the settling run.
PHASE_STEP = 0.05 * PERIOD
HOLD_RELEASE = FIRST_EDGE + 1.3 * PERIOD
HOLD_BEFORE = 5
HOLD_AFTER = 6
BASELINE_CYCLES = 3
POWER_CYCLES = 8
OUTPUT_EDGES = 9

# Settling rule of the static error
DRIFT_LIMIT = 0.05e-12
DRIFT_WINDOW = 8

SETTLE_COLUMNS = 17
HOLD_COLUMNS = 17
POINT_COLUMNS = 11
# the hold and lock-point runs of the loop bench also probe vduty
DUTY_PROBE = " v(vduty)"

CONTROLS = """
Vdd vdd 0 {{vdd}}
Vdrive drive 0 {{vdd}}

* band and mode codes held where the logic would hold them
Rband0 {band0} band0 1k
Rband1 {band1} band1 1k
Roverride drive override_enable 1k
{duty_controls}

* preset only until phase 0 has fallen
Vpreset preset_source 0 pwl(0 {{vdd}} {preset_end} {{vdd}} {preset_fall} 0)
Rpreset preset_source preset 1k

* vcntl held at the start voltage until release, so that preset's pull leaves no error
{start_source}
Shold vcntl vstart hold 0 start_switch
Vhold hold 0 pwl(0 1 {hold_end} 1 {hold_fall} 0)
.model start_switch sw vt=0.5 vh=0 ron=10 roff=1e12
"""

# clock pins of the logic's Gray counters, equal on phase 0 and phase 9
LOGIC_CLOCKS = """Cphase0_clock phase0_clock 0 1f
Cphase9_clock phase9_clock 0 1f"""

SETTLE_BODY = """
.include {root}/circuits/loop_core.sp
{line}
{controls}
Xline vcntl vduty {phases} tap0_b behavioural_line
Xcore {phases} tap0_b band0 band1 override_enable preset over under
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 vcntl phase0_clock phase9_clock duty_release duty_zero vduty vdd 0 loop_core
{logic_clocks}
{transient}"""

TOP_BODY = """
.include {root}/circuits/delay_line.sp
.include {root}/circuits/combiner.sp
.include {root}/circuits/loop_core.sp
.include {root}/circuits/shudlx.sp
{controls}
* reference through its source resistance, real edges
{reference}
Rck ck_source ckref {source_ohms}

Xdut ckref band0 band1 override_enable preset clk9_p clk9_n ref_clk over under
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 vcntl phase0_clock phase9_clock duty_release duty_zero vduty vdd 0 shudlx
Cspine_p clk9_p 0 30f
Cspine_n clk9_n 0 30f
Cref_clk ref_clk 0 2f
{logic_clocks}
{transient}"""

TRANSIENT = """
.ic v(vcntl)={v_start} {more_start}
* The floating band capacitors leave the DC matrix singular, and ngspice then falls back to a
* transient operating point that ignores .ic. 1 GOhm to ground at every node is 0.35 nA at vcntl,
* about 0.03 ps of static error; 100 GOhm still failed at ff.
.option rshunt=1e9
* KLU gives the Sparse solver's phase errors to 0.001 ps here, in three quarters of the time
.option klu
.tran {step} {stop}
.control
run
let sim_end = time[length(time)-1]
print sim_end
wrdata {name}.dat {probes}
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
    settle: Deck
    executor: ThreadPoolExecutor
    skew: behavioural_line.Skew
    line: tuple
    futures: dict = field(default_factory=dict)
    hold: Deck = None
    point: dict = None


def reference_edges(cycles, step=0.0, step_cycle=None):
    """Rising edges of the reference, moved `step` later from edge `step_cycle` on."""
    edges = FIRST_EDGE + PERIOD * np.arange(cycles)
    if step_cycle is not None:
        edges[step_cycle:] += step
    return edges


def reference_transitions(edges):
    """(time, level) of a reference that starts high, falls once, then is high for half of each period."""
    transitions = [(REFERENCE_FALL, 0)]
    for edge in edges:
        transitions += [(edge, 1), (edge + PERIOD / 2, 0)]
    return transitions


def reference_source(edges):
    points = [(0.0, True)]
    for time, level in reference_transitions(edges):
        points += [(time, not level), (time + EDGE, bool(level))]
    return spice.pwl_source("ck", "ck_source", points)


# The logic raises duty_release 32 cycles after lock, past the settling run's 44 cycles, and keeps
# duty_zero high until then, so the duty pump holds vduty at its zero level through the run.
ZERO_SKEW_CONTROLS = """* duty loop held at zero skew, as the logic holds it before its first release
Rduty_release 0 duty_release 1k
Rduty_zero drive duty_zero 1k"""

# duty_zero stays low, so that the zero switch does not fight the start switch
HELD_DUTY_CONTROLS = """* duty pump released at {release}, vduty held at its start until then
Vduty_release duty_release_source 0 pwl({release_points})
Rduty_release duty_release_source duty_release 1k
Rduty_zero 0 duty_zero 1k
Vduty_start vduty_start 0 pwl({duty_points})
Sduty vduty vduty_start hold 0 start_switch"""


def points_text(points):
    return " ".join(f"{time:.6e} {volts:.5f}" for time, volts in points)


def controls(band, start_points, hold_end, duty_points=None):
    """Band code, preset, the duty loop's controls and the start hold.

    start_points are the (time, volts) of the held vcntl. With duty_points,
    vduty is held through them by the same switch and the duty pump is
    released when it lets go; without, the duty loop stays at zero skew.
    """
    if band not in (0, 1, 2, 3):
        raise ValueError(f"band must be 0 to 3, got {band!r}")
    if duty_points is None:
        duty = ZERO_SKEW_CONTROLS
    else:
        release = [(0.0, False), (hold_end, False), (hold_end + EDGE, True)]
        duty = HELD_DUTY_CONTROLS.format(
            release=f"{hold_end:.6e}", duty_points=points_text(duty_points),
            release_points=" ".join(f"{time:.6e} {'{vdd}' if level else 0}" for time, level in release))
    return CONTROLS.format(band0="drive" if band & 1 else "0", band1="drive" if band & 2 else "0",
                           duty_controls=duty, preset_end=PRESET_END, preset_fall=PRESET_END + EDGE,
                           start_source=f"Vstart vstart 0 pwl({points_text(start_points)})",
                           hold_end=f"{hold_end:.6e}", hold_fall=f"{hold_end + EDGE:.6e}")


def phase_probes(prefix):
    return " ".join(f"v({prefix}phase{k})" for k in range(10))


def settle_body(deck, band, vdd, line_vcntl, line_delays, line_lag, skew):
    """The settling run: loop core on transistors around the behavioural line."""
    transitions = reference_transitions(deck.edges)
    line = behavioural_line.subcircuit(line_vcntl, line_delays, line_lag, vdd, transitions, skew)
    phases = " ".join(f"phase{k}" for k in range(10))
    probes = f"{phase_probes('')} v(vcntl) v(over) v(under) v(xcore.up) v(xcore.down) i(vdd) v(vduty)"
    start = behavioural_line.initial_conditions("xline", deck.v_start).removeprefix(".ic ")
    return SETTLE_BODY.format(root=spice.ROOT, line=line, controls=controls(band, [(0.0, deck.v_start)], HOLD_END),
                              phases=phases, logic_clocks=LOGIC_CLOCKS,
                              transient=transient(deck, deck.v_start, probes, start))


def transient(deck, v_start, probes, more_start=""):
    return TRANSIENT.format(v_start=f"{v_start:.5f}", more_start=more_start, step=STEP, stop=f"{deck.stop:.6e}",
                            name=deck.name, probes=probes)


def top_body(deck, band, start_points, hold_end, probes, duty_points):
    """The transistor top level, vcntl and vduty held through their points until hold_end."""
    return TOP_BODY.format(root=spice.ROOT, controls=controls(band, start_points, hold_end, duty_points),
                           logic_clocks=LOGIC_CLOCKS, reference=reference_source(deck.edges), source_ohms=SOURCE_OHMS,
                           transient=transient(deck, start_points[0][1], probes,
                                               f"v(vduty)={duty_points[0][1]:.5f}"))


def hold_probes():
    return (f"{phase_probes('xdut.')} v(vcntl) v(over) v(under) v(xdut.xcore.up) v(xdut.xcore.down) i(vdd)"
            " v(clk9_p)")


def start_voltage(window):
    """The settling run starts at the limiter's low end, the slowest line that the pump can leave."""
    low, high = (float(value) for value in window)
    if not 0 < low < high:
        raise ValueError(f"window must be (low, high) with 0 < low < high, got {window!r}")
    return low


def log_slope(line_vcntl, line_delays, vcntl):
    """d ln D / d vcntl of the line's table at vcntl, from the segment that holds it."""
    points = measure.checked_vector("line vcntl", line_vcntl, 2)
    logs = np.log(measure.checked_vector("line delays", line_delays, 2))
    if points.size != logs.size or np.any(np.diff(points) <= 0) or np.any(np.diff(logs) >= 0):
        raise ValueError("the line table must give a delay that falls as vcntl rises")
    index = int(np.clip(np.searchsorted(points, vcntl) - 1, 0, points.size - 2))
    return float((logs[index + 1] - logs[index]) / (points[index + 1] - points[index]))


def model_point(v_lock, vdd, skew, line_vcntl, line_delays):
    """The model's lock point (vcntl, vduty): D_fall = D_rise at vduty, and D_rise = T at vcntl.

    v_lock puts the zero-skew delay at T. The rising share at the duty lock
    point moves it along the line's table, log-linear between its points.
    """
    offset = skew.lock()
    if offset is None:
        raise ValueError("the model's skew cannot bring D_fall to D_rise")
    rise, _ = skew.shares(offset)
    return float(v_lock - np.log1p(rise) / log_slope(line_vcntl, line_delays, v_lock)), vdd / 2 + offset


def start(band, v_lock, vdd, window, line_vcntl, line_delays, line_lag, skew, header, netlist, workdir,
          settle_cycles=SETTLE_CYCLES):
    """Start the settling run, and the lock-point run followed by the hold run, and return at once.

    The settling run takes the transistor samplers, decode, detectors, pumps
    and filter around the behavioural line on the model's tuning curve and
    skew (a behavioural_line.Skew), from the window bottom until the error has
    settled. The hold run is the whole transistor top level, started at the
    vcntl and vduty where the lock-point run puts the line's rising and
    falling delays at one period, and takes a reference phase step.
    """
    workdir = Path(workdir)
    v_start = start_voltage(window)
    if not window[0] <= v_lock <= window[1]:
        raise ValueError(f"v_lock {v_lock} V lies outside the window {window}")

    # spare edges, so that the last cycles counted have passed the line
    edges = reference_edges(settle_cycles + 3)
    settle = Deck("settle", edges, edges[-1] + PERIOD / 2, v_start)
    settle_text = spice.deck_text("shudlx settling run, behavioural line",
                                  settle_body(settle, band, vdd, line_vcntl, line_delays, line_lag, skew),
                                  header, netlist)

    executor = ThreadPoolExecutor(max_workers=spice.workers(2))
    handle = Handle(band, float(v_lock), float(vdd), tuple(window), workdir, settle, executor, skew,
                    (line_vcntl, line_delays))
    handle.futures["settle"] = executor.submit(_run, settle, settle_text, workdir / "settle", SETTLE_COLUMNS)
    handle.futures["hold"] = executor.submit(_hold, handle, header, netlist)
    return handle


def _run(deck, text, folder, columns):
    began = clock.monotonic()
    try:
        log = spice.run(text, deck.name, folder, stop_time=deck.stop, niceness=spice.FOREGROUND)
    except spice.SimulationError:
        # KLU lost the hold deck's operating point at tt once, where the sparse solver found it
        log = (Path(folder) / f"{deck.name}.log").read_text(errors="replace")
        if "initial timepoint" not in log or "\n.option klu\n" not in text:
            raise
        print(f"{deck.name}: no operating point with klu, running again with sparse", file=sys.stderr)
        text = text.replace("\n.option klu\n", "\n.option sparse\n")
        log = spice.run(text, deck.name, folder, stop_time=deck.stop, niceness=spice.FOREGROUND)
    deck.wall_seconds = clock.monotonic() - began
    if "Transient op started" in log:
        raise spice.SimulationError(f"{deck.name}: the operating point fell back to a transient, which "
                                    f"ignores the start voltage; see {folder / deck.name}.log")
    return read_run(folder / f"{deck.name}.dat", columns)


def lock_point(band, v_lock, vdd, window, skew, line, header, netlist, workdir):
    """The transistor lock point of both loops from the open-loop run in workdir/point.

    Returns {"v_hold", "vduty_hold", "wall_seconds"}, the start of the hold run.
    """
    v_model, u_model = model_point(v_lock, vdd, skew, *line)
    if not window[0] <= v_model <= window[1]:
        raise ValueError(f"the model's lock point {v_model:.4f} V lies outside the window {window}")
    duties = (u_model - DUTY_POINT_OFFSET, u_model + DUTY_POINT_OFFSET)
    edges = reference_edges(DUTY_POINT_EDGES[1] + 2)
    point = Deck("point", edges, edges[DUTY_POINT_EDGES[1]] + PERIOD / 2 + POINT_SPAN + EDGE, v_model)
    duty_held = [(0.0, duties[0]), (DUTY_POINT_CHANGE, duties[0]), (DUTY_POINT_CHANGE + EDGE, duties[1])]
    text = spice.deck_text("shudlx lock point, vcntl and vduty held",
                           top_body(point, band, [(0.0, v_model)], 2 * point.stop,
                                    f"{phase_probes('xdut.')} v(vcntl)" + DUTY_PROBE, duty_held), header, netlist)
    run = _run(point, text, Path(workdir) / "point", POINT_COLUMNS + 1)
    slope = log_slope(*line, v_model)
    v_hold, u_hold, delays = duty_lock_point(run, vdd, v_model, duties, slope)
    print(f"lock point at {v_model:.4f} V: rising, falling {delays[0] * 1e9:.4f}, {delays[1] * 1e9:.4f} ns at "
          f"vduty {duties[0]:.4f} V, {delays[2] * 1e9:.4f}, {delays[3] * 1e9:.4f} ns at {duties[1]:.4f} V; "
          f"hold run from {v_hold:.4f} V, vduty {u_hold:.4f} V (model vduty {u_model:.4f} V)", file=sys.stderr)
    if not window[0] <= v_hold <= window[1]:
        raise ValueError(f"the lock point {v_hold:.4f} V lies outside the window {window}")
    if not skew.offsets[0] <= u_hold - vdd / 2 <= skew.offsets[-1]:
        raise ValueError(f"the duty lock point {u_hold:.4f} V lies beyond the skew table")
    return {"v_hold": v_hold, "vduty_hold": u_hold, "wall_seconds": point.wall_seconds}


def _hold(handle, header, netlist):
    """Find the transistor lock point open loop, then run the hold deck from it."""
    handle.point = lock_point(handle.band, handle.v_lock, handle.vdd, handle.window, handle.skew, handle.line,
                              header, netlist, handle.workdir)
    v_hold, u_hold = handle.point["v_hold"], handle.point["vduty_hold"]

    edges = reference_edges(HOLD_BEFORE + HOLD_AFTER + 2, PHASE_STEP, HOLD_BEFORE)
    handle.hold = Deck("hold", edges, edges[-1] + PERIOD / 2, v_hold)
    text = spice.deck_text("shudlx hold run, transistors from lock",
                           top_body(handle.hold, handle.band, [(0.0, v_hold)], HOLD_RELEASE,
                                    hold_probes() + DUTY_PROBE, [(0.0, u_hold)]), header, netlist)
    return _run(handle.hold, text, handle.workdir / "hold", HOLD_COLUMNS + 1)


def point_delays(time, phases, vdd, sense):
    """Line delays of edges DUTY_POINT_EDGES in one sense, each checked against its reference edge."""
    edges = [measure.crossings(time, phase, vdd / 2, sense) for phase in phases]
    edges[0] = edges[0][edges[0] >= RELEASE]
    starts, delays = measure.chained_delays(edges)
    first, second = DUTY_POINT_EDGES
    if starts.size <= second:
        raise ValueError(f"{starts.size} {sense} edges came through the line, {second + 1} needed")
    lead = 0.0 if sense == "rise" else PERIOD / 2
    for k in DUTY_POINT_EDGES:
        if abs(starts[k] - FIRST_EDGE - lead - k * PERIOD) > PERIOD / 4:
            raise ValueError(f"the lock point's {sense} edge {k} does not line up with the reference")
    return delays[first], delays[second]


def duty_lock_point(run, vdd, vcntl, duties, slope):
    """vcntl and vduty at which the line's rising and falling delays are one period.

    The run holds vcntl and vduty at duties[0], then at duties[1]. Both
    delays are taken as linear in vduty, so the duty lock point is where
    D_fall / D_rise - 1 crosses zero, and D_rise there is interpolated the
    same way. slope is d ln D / d vcntl of the model's tuning curve, which
    moves vcntl from the held value to D_rise = T. Returns (vcntl, vduty, the
    rising and falling delays at the first vduty, then at the second).
    """
    time, phases, _ = run
    rise_low, rise_high = point_delays(time, phases, vdd, "rise")
    fall_low, fall_high = point_delays(time, phases, vdd, "fall")
    u_low, u_high = duties
    if not u_low < u_high:
        raise ValueError(f"held vduty {duties} V must rise")
    if not slope < 0:
        raise ValueError(f"the delay must fall as vcntl rises, got a slope of {slope} per V")

    gaps = fall_low / rise_low - 1, fall_high / rise_high - 1
    if not gaps[1] < gaps[0]:
        raise ValueError(f"D_fall / D_rise did not fall as vduty rose ({gaps[0]:.5f} to {gaps[1]:.5f})")
    share = gaps[0] / (gaps[0] - gaps[1])
    u_lock = u_low + share * (u_high - u_low)
    rise = rise_low + share * (rise_high - rise_low)
    v_lock = vcntl + np.log(PERIOD / rise) / slope
    return float(v_lock), float(u_lock), tuple(float(d) for d in (rise_low, fall_low, rise_high, fall_high))


def read_run(path, columns):
    """(time, phases 0 to 9, the other probes) of one deck."""
    try:
        time, values = spice.read_wrdata(path, columns)
    except ValueError as error:
        raise spice.SimulationError(f"{path}: {error}") from None
    if time.size < 2 or np.any(np.diff(time) < 0) or not all(np.all(np.isfinite(c)) for c in values):
        raise spice.SimulationError(f"{path}: time is not in order or values are not finite")
    return time, values[:10], values[10:]


def finish(handle, predict):
    """Wait for both runs, measure them and return the bench's figures, each named by its run."""
    wait(handle.futures.values())
    handle.executor.shutdown()
    failures = [future.exception() for future in handle.futures.values() if future.exception() is not None]
    if failures:
        raise failures[0]
    for deck in (handle.settle, handle.hold):
        print(f"{deck.name} run: {deck.wall_seconds / 60:.1f} min wall time", file=sys.stderr)
    print(f"point run: {handle.point['wall_seconds'] / 60:.1f} min wall time", file=sys.stderr)

    figures = settle_figures(handle.futures["settle"].result(), handle.vdd, handle.workdir / "settle.csv")
    figures.update(hold_figures(handle.futures["hold"].result(), handle.vdd, predict,
                                handle.workdir / "hold.csv"))
    figures["hold_v_start"] = handle.point["v_hold"]
    figures["hold_vduty_start"] = handle.point["vduty_hold"]
    figures["band"] = handle.band
    figures["locked"] = int(figures["settle_locked"] == 1 and figures["hold_in_lock"] == 1
                            and figures["hold_output_edges_ok"] == 1 and figures["hold_correction_ok"] == 1)
    return figures


def settle_figures(run, vdd, table):
    time, phases, (vcntl, over, under, up, down, _, vduty) = run
    released(time, phases[0], vdd)
    rows, errors = loop.cycles(time, phases, vcntl, over, under, up, down, vdd, PERIOD, start=RELEASE)
    loop.write_table(rows, table)
    _, falls, _ = wrap_errors(time, phases, vdd, "fall")
    print(f"settle run: vduty {np.min(vduty):.4f} to {np.max(vduty):.4f} V, falling wrap error of the last "
          f"cycle {falls[-1] * 1e12:.2f} ps", file=sys.stderr)

    locked, cycle = measure.lock_cycle(errors, PERIOD)
    figures = {"settle_locked": int(locked), "settle_lock_cycles": cycle, "settle_v_start": rows[0][2],
               "settle_flag_cycles": flag_cycles([row[4] for row in rows], [row[5] for row in rows])}
    tail, slope = settled_tail(errors, cycle)
    if locked and tail is not None:
        figures["static_phase_error_ps"] = abs(measure.static_phase_error(errors, tail)[0]) * 1e12
    figures["settle_slope_ps_per_cycle"] = slope * 1e12
    return figures


def hold_figures(run, vdd, predict, table):
    """Lock held from the start, nine output edges a cycle, the correction of the step, and power."""
    time, phases, (vcntl, over, under, up, down, supply, output, vduty) = run
    errors, index = step_errors(time, phases, vdd, PHASE_STEP)
    if index < FIRST_EDGE_CYCLES + BASELINE_CYCLES:
        raise ValueError(f"the step came at cycle {index}, before {BASELINE_CYCLES} cycles in lock")
    rows, _ = loop.cycles(time, phases, vcntl, over, under, up, down, vdd, PERIOD, start=RELEASE)
    loop.write_table(rows, table)
    falls = fall_errors(time, phases, vdd, index)
    print("hold run: falling wrap errors (ps) " + " ".join(f"{error * 1e12:.2f}" for error in falls)
          + f", vduty {vduty[0]:.4f} V at the start and {vduty[-1]:.4f} V at the end", file=sys.stderr)

    before = errors[FIRST_EDGE_CYCLES:index]
    figures = {"hold_first_edge_error_ps": errors[0] * 1e12,
               "hold_start_error_ps": before[0] * 1e12,
               "hold_lock_error_ps": np.max(np.abs(before)) * 1e12,
               "hold_in_lock": int(np.all(np.abs(before) <= measure.LOCK_TOLERANCE * PERIOD)),
               "hold_duty_error_ps": np.max(np.abs(falls[FIRST_EDGE_CYCLES:index])) * 1e12,
               "hold_output_edges_ok": int(output_edges_ok(time, phases[0], output, vdd, (index, index + 1))),
               "hold_correction_ok": int(correction_ok(errors, index))}
    figures["power_mw"] = measure.mean_power(time, -supply, vdd, time[-1] - POWER_CYCLES * PERIOD, time[-1],
                                             PERIOD) * 1e3
    if predict is not None:
        figures["step_error_pct"] = step_figure(errors, index, predict)
    return figures


def released(time, phase0, vdd):
    """Check that phase 0 fell while preset held, so that no flag was set from the latches' start state."""
    falls = measure.crossings(time, phase0, vdd / 2, "fall")
    if falls.size == 0 or falls[0] > PRESET_END:
        raise ValueError(f"phase 0 had not fallen when preset was released at {PRESET_END * 1e9:g} ns")


def flag_cycles(over, under):
    """Cycles in which over or under held, from the flags read once a cycle (0 or 1 each)."""
    over = measure.checked_vector("over", over)
    under = measure.checked_vector("under", under)
    if over.size != under.size:
        raise ValueError(f"{over.size} over values for {under.size} under values")
    if not np.all(np.isin(over, (0, 1))) or not np.all(np.isin(under, (0, 1))):
        raise ValueError("flags must be 0 or 1")
    return int(np.count_nonzero((over > 0) | (under > 0)))


def settle_length(errors, period=PERIOD, limit=DRIFT_LIMIT, window=DRIFT_WINDOW, shortest=SETTLE_CYCLES):
    """Cycles of the settling run from the model's errors of each cycle from the same start.

    A cycle without an error (nan, a missing edge in a stall) counts as a
    whole period off. The model must settle within its errors.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < window:
        raise ValueError(f"the model's settling needs {window} cycles or more")
    errors = np.where(np.isfinite(errors), errors, period)
    tail, slope = settled_tail(errors, 0, limit, window)
    if tail is None:
        raise ValueError(f"the model has not settled within {errors.size} cycles (drift {slope * 1e12:.3f} ps a "
                         f"cycle at the end)")
    return max(int(shortest), tail + window)


def window_slopes(errors, window=DRIFT_WINDOW):
    """Least-squares slope, per cycle, of every run of `window` consecutive errors."""
    errors = measure.checked_vector("errors", errors, window)
    steps = np.arange(window) - (window - 1) / 2
    runs = np.lib.stride_tricks.sliding_window_view(errors, window)
    return runs @ steps / np.sum(steps ** 2)


def settled_tail(errors, start=0, limit=DRIFT_LIMIT, window=DRIFT_WINDOW):
    """First cycle from `start` on after which every window's drift stays below `limit`.

    Returns (tail start, slope over the tail), or (None, slope of the last
    window) when the run ends before the drift has fallen that far.
    """
    errors = measure.checked_vector("errors", errors, window)
    if int(start) != start or start < 0:
        raise ValueError(f"start must be a cycle index, got {start!r}")
    start = int(start)
    limit = measure.checked_number("limit", limit, positive=True)
    slopes = window_slopes(errors, window)

    fast = np.flatnonzero(np.abs(slopes) >= limit)
    tail = max(start, int(fast[-1]) + 1 if fast.size else 0)
    if errors.size - tail < window:
        return None, float(slopes[-1])
    steps = np.arange(errors.size - tail)
    return tail, float(np.polyfit(steps, errors[tail:], 1)[0])


def wrap_errors(time, phases, vdd, sense):
    """Phase 0 edges of one sense after preset, the error of phase 9 against the next one, and their periods."""
    released(time, phases[0], vdd)
    edges = [measure.crossings(time, phase, vdd / 2, sense) for phase in phases]
    edges[0] = edges[0][edges[0] >= PRESET_END + EDGE]
    starts, delays = measure.chained_delays(edges)
    if starts.size < 3:
        raise ValueError(f"{starts.size} {sense} cycles came through the line")
    periods = np.diff(starts)
    return starts, measure.phase_errors(delays[:-1], periods), periods


def stretched_cycle(periods, step):
    stretched = np.flatnonzero(periods > PERIOD + step / 2)
    if stretched.size != 1:
        raise ValueError(f"{stretched.size} reference periods carry the step, 1 expected")
    return int(stretched[0])


def step_errors(time, phases, vdd, step):
    """Phase error of every cycle of the step deck, and the index of the cycle that takes the step.

    Each error is phase 9 against the next phase 0 edge, so the cycle whose
    reference period is stretched by the step reads about -step.
    """
    step = measure.checked_number("step", step, positive=True)
    _, errors, periods = wrap_errors(time, phases, vdd, "rise")
    return errors, stretched_cycle(periods, step)


def fall_errors(time, phases, vdd, index):
    """Falling wrap error of every cycle of the step deck: phase 9 falling against the next phase 0 falling.

    Cycle k's falling edge leaves half a period after its rising edge, so the
    falling periods must take the step at the rising one's cycle index.
    """
    rises = measure.crossings(time, phases[0], vdd / 2, "rise")
    rises = rises[rises >= PRESET_END + EDGE]
    starts, errors, periods = wrap_errors(time, phases, vdd, "fall")
    if rises.size == 0 or abs(starts[0] - rises[0] - PERIOD / 2) > PERIOD / 4:
        raise ValueError("the first falling edge of phase 0 is not half a period after its rising edge")
    if stretched_cycle(periods, PHASE_STEP) != index:
        raise ValueError(f"the falling edges take the step at another cycle than {index}")
    return errors


def step_error_pct(measured, predicted, step, measured_settled, predicted_settled):
    """Largest gap between the two responses after the step, each from its own settled value, in % of the step."""
    measured = measure.checked_vector("measured", measured)
    predicted = measure.checked_vector("predicted", predicted)
    step = measure.checked_number("step", step, positive=True)
    if measured.size != predicted.size:
        raise ValueError(f"{measured.size} measured cycles for {predicted.size} predicted")
    gap = (measured - measure.checked_number("measured_settled", measured_settled)) \
        - (predicted - measure.checked_number("predicted_settled", predicted_settled))
    return float(np.max(np.abs(gap)) / step * 100)


def step_figure(errors, index, predict):
    """step_error_pct of the hold run's errors, whose cycle `index` takes the step."""
    after = errors[index:]
    predicted = np.asarray(predict(PHASE_STEP, after.size), dtype=float)
    predicted_settled = float(np.mean(np.asarray(predict(0.0, BASELINE_CYCLES), dtype=float)))
    return step_error_pct(after, predicted, PHASE_STEP, np.mean(errors[index - BASELINE_CYCLES:index]),
                          predicted_settled)


def output_edges_ok(time, phase0, output, vdd, skip=()):
    """True when the x9 output rises exactly nine times in every whole reference cycle but those in skip.

    Cycle 0 is left out, because the line starts from a static level. Each
    cycle's window runs between phase 0 edges moved by one offset, which puts
    the first checked cycle's boundary half an output period before its first
    output edge, so that no output edge sits on a boundary.
    """
    starts = measure.crossings(time, phase0, vdd / 2, "rise")
    starts = starts[starts >= RELEASE]
    cycles = [k for k in range(1, starts.size - 1) if k not in set(skip)]
    if not cycles:
        raise ValueError(f"{starts.size} phase 0 edges after release leave no whole cycle to count")
    rises = measure.crossings(time, output, vdd / 2, "rise")
    first = rises[rises >= starts[cycles[0]]]
    if first.size == 0:
        return False
    offset = first[0] - starts[cycles[0]] - PERIOD / (2 * OUTPUT_EDGES)
    counts = [np.count_nonzero((rises >= starts[k] + offset) & (rises < starts[k + 1] + offset)) for k in cycles]
    return all(count == OUTPUT_EDGES for count in counts)


def correction_ok(errors, index, settle=3):
    """True when the loop answers the step with the right sign and the error then shrinks.

    The stretched cycle reads about -step, because phase 9 comes early. The
    pump must then lengthen the line, so the next `settle` cycles lie above
    the baseline, and the last error lies closer to it than their largest.
    """
    errors = measure.checked_vector("errors", errors, 2)
    if not BASELINE_CYCLES <= index <= errors.size - settle - 2:
        raise ValueError(f"the step at cycle {index} leaves no baseline or no cycles after it")
    baseline = np.mean(errors[index - BASELINE_CYCLES:index])
    if errors[index] - baseline > -PHASE_STEP / 2:
        raise ValueError("the stretched cycle does not read the step")
    answer = errors[index + 1:index + 1 + settle] - baseline
    return bool(np.all(answer > 0) and abs(errors[-1] - baseline) < np.max(answer))
