"""Block measurements for the model: decks, their readers and the Blocks they make."""

import ast
import math
import operator
import re

import numpy as np

from shudlx import measure as shared
from shudlx import spice

from . import blocks as blk

EDGE = 20e-12
SOURCE_OHMS = 500
# Band bits and vcntl come through a resistor. Driven straight from a source, the band bit's
# branch current stopped a chain transient at a reference edge (time step too small).
CONTROL_OHMS = 1000
TAP_LOAD = 0.5e-15
# off the 2 ps grid, so that no edge lands on a step boundary
MAX_STEP = 1.9e-12
# The chains are the model bench's longest decks. At 7.9 ps their tuning tables move by 2 ps at
# most (0.1%) against 1.9 ps (tt), and the bench's loop gain and bandwidth rows by 0.3% at most.
CHAIN_MAX_STEP = 7.9e-12
# 1 GOhm from every node to ground, as in the loop bench. The band loads' switch nodes float while
# their bit is low, and at ff and -10 C the chain's operating point failed without it.
SHUNT_OHMS = 1e9
CHAIN_LEAD = 0.3e-9
CHAIN_RAMP = 50e-12
# vcntl steps once the measured edge has left tap 3 (about 0.45 of a period)
CHAIN_STEP_AT = 0.75
# two measured stages stand for the nine between phase 0 and phase 9
CHAIN_STAGES = 2
LINE_STAGES = 9
# a single-pole stage passes a pulse through nine stages when it settles to 90% within it
SETTLED = 0.9
PUMP_STEP = 0.005
PUMP_MARGIN = 0.05
OVERRIDE_PERIOD = 2.5e-9
# One cycle from the preset, because a second one already reaches the limiter in band 0.
OVERRIDE_CYCLES = 1
OVERRIDE_START = 0.5e-9

# Rough delays at the preset (tt) and the shape of the curve, which only set the chain's
# reference periods. The line bias has a current floor, so the delay flattens below the window.
PRESET_GUESS = {0: 1.8e-9, 1: 2.2e-9, 2: 2.7e-9, 3: 3.3e-9}
GUESS_SLOPE = 0.3
GUESS_FLOOR = 1.9
# a period a little under the delay keeps D/T near the lock point's and far from the stall
GUESS_STRETCH = 0.9
SHORTEST_PERIOD = 2.5e-9


class MeasurementError(ValueError):
    pass


# tuning points

def tuning_points(vdd):
    """vcntl points of the tuning table, fastest first, past the limiter's ends on both sides.

    The points are closest from 0.2 V to 0.45 V, where the lock points of every rate lie and
    the curve bends onto the line bias's current floor.
    """
    points = [vdd - 0.10, vdd - 0.15, 0.45, 0.40, vdd / 2, 0.30, 0.25, 0.20, 0.15, 0.10]
    if any(b >= a for a, b in zip(points, points[1:])):
        raise MeasurementError(f"vdd {vdd} V leaves no room for the tuning points")
    return points


def chain_period(band, vcntl, vdd):
    guess = PRESET_GUESS[band] * min(math.exp(-(vcntl - vdd / 2) / GUESS_SLOPE), GUESS_FLOOR)
    return max(SHORTEST_PERIOD, GUESS_STRETCH * guess)


def chain_schedule(band, vdd):
    """Reference rising edges and vcntl steps: per point a settling edge, then the measured one.

    Returns (points, rises, steps), where points holds (vcntl, period, measured edge time).
    """
    rises = [CHAIN_LEAD]
    steps = []
    points = []
    for index, vcntl in enumerate(tuning_points(vdd)):
        period = chain_period(band, vcntl, vdd)
        if index:
            steps.append((rises[-1] + CHAIN_STEP_AT * points[-1][1], vcntl))
            rises.append(rises[-1] + points[-1][1])
        rises.append(rises[-1] + period)
        points.append((vcntl, period, rises[-1]))
    return points, rises, steps


def reference_source(name, node, rises, periods, inverted):
    """PWL source of a reference that rises at each rise and falls half its period later."""
    low, high = (True, False) if inverted else (False, True)
    points = [(0.0, low)]
    for rise, period in zip(rises, periods):
        fall = rise + period / 2
        points += [(rise, low), (rise + EDGE, high), (fall, high), (fall + EDGE, low)]
    return spice.pwl_source(name, node, points)


def chain_deck(band, vdd):
    """A short chain of real stages with the line bias, next-stage loads and shifters on every tap."""
    points, rises, steps = chain_schedule(band, vdd)
    periods = [p[1] for p in points for _ in range(2)]
    stop = rises[-1] + points[-1][1]
    ramp = [f"0 {points[0][0]:.5f}"]
    for moment, vcntl in steps:
        ramp.append(f"{moment - CHAIN_RAMP:.6e} {ramp[-1].split()[1]}")
        ramp.append(f"{moment:.6e} {vcntl:.5f}")
    bits = [(band >> bit) & 1 for bit in (0, 1)]
    lines = [
        f"Vline vdd_line 0 {vdd}",
        f"Vshift vdd 0 {vdd}",
        f"Vcntl vcntl_source 0 pwl({' '.join(ramp)})",
        f"Rcntl vcntl_source vcntl {CONTROL_OHMS}",
        f"Vband0 band0_source 0 {bits[0] * vdd}",
        f"Rband0 band0_source band0 {CONTROL_OHMS}",
        f"Vband1 band1_source 0 {bits[1] * vdd}",
        f"Rband1 band1_source band1 {CONTROL_OHMS}",
        reference_source("ref_p", "ref_p", rises, periods, False),
        reference_source("ref_n", "ref_n", rises, periods, True),
        f"Rref_p ref_p in_p {SOURCE_OHMS}",
        f"Rref_n ref_n in_n {SOURCE_OHMS}",
        "Xbias vcntl vbn vbp vdd_line 0 line_bias",
        "Vduty vduty 0 {vdd/2}",
        "Xduty_bias vduty skew_p skew_n vdd_line 0 duty_bias",
        "Xstage0 in_p in_n o0_p o0_n vbn vbp skew_p skew_n band0 band1 vdd_line 0 delay_stage",
        "Xstage1 o0_p o0_n o1_p o1_n vbn vbp skew_p skew_n band0 band1 vdd_line 0 delay_stage",
        "Xstage2 o1_p o1_n o2_p o2_n vbn vbp skew_p skew_n band0 band1 vdd_line 0 delay_stage",
        "Xstage3 o2_p o2_n o3_p o3_n vbn vbp skew_p skew_n band0 band1 vdd_line 0 delay_stage",
        "* stage 4 is the next stage of stage 3, loaded by a next-stage input as in the line",
        "Xstage4 o3_p o3_n d_p d_n vbn vbp skew_p skew_n band0 band1 vdd_line 0 delay_stage",
        "Nnext_p vdd_line d_p next_tail 0 nmos_lvt nfin=1 l=60n m=16",
        "Nnext_n vdd_line d_n next_tail 0 nmos_lvt nfin=1 l=60n m=16",
        "Nnext_tail next_tail vbn 0 0 nmos_lvt nfin=2 l=80n m=16",
        "Cd_p d_p 0 {wire_cap}",
        "Cd_n d_n 0 {wire_cap}",
        "Cnext_tail next_tail 0 {wire_cap}",
    ]
    for k in range(4):
        lines.append(f"Xshift{k} o{k}_p o{k}_n tap{k} tap_b{k} timing{k} vdd 0 level_shifter")
        for node in (f"tap{k}", f"tap_b{k}", f"timing{k}"):
            lines.append(f"C{node} {node} 0 {TAP_LOAD}")
    lines += [
        f".option rshunt={SHUNT_OHMS:g}",
        ".control",
        f"tran {CHAIN_MAX_STEP} {stop:.6e} 0 {CHAIN_MAX_STEP}",
        "let in2 = v(o1_p) - v(o1_n)",
        "let out2 = v(o2_p) - v(o2_n)",
        "wrdata chain.dat v(timing1) v(timing2) v(timing3) in2 out2",
        "let sim_end = time[length(time)-1]",
        "print sim_end",
        ".endc",
    ]
    return "\n".join(lines), points, stop


def _check_waveform(time, columns):
    if time.ndim != 1 or time.size < 10 or np.any(np.diff(time) <= 0):
        raise MeasurementError("waveform time does not rise")
    for column in columns:
        if column.shape != time.shape or not np.all(np.isfinite(column)):
            raise MeasurementError("waveform column is garbled")


def distinct(time, columns):
    """Drop repeated time samples, keeping the last of each.

    Where ngspice cuts its step far below the printed precision of wrdata,
    several samples carry the same time. Time that runs backwards is an error.
    """
    time = np.asarray(time, dtype=float)
    steps = np.diff(time)
    if np.any(steps < 0):
        raise MeasurementError("waveform time runs backwards")
    keep = np.append(steps > 0, True)
    return time[keep], [np.asarray(column)[keep] for column in columns]


def chain_point(time, timing, in2, out2, vdd, launch, period):
    """Line delay and stall ratio from the edge launched at launch.

    The edge is followed from tap 1 to tap 3. The stall ratio is 4.5 d / t_s,
    where d is stage 2's delay and t_s the time its output takes from the
    input crossing to reach SETTLED of its swing. A single-pole stage turns a
    pulse of width w into one whose y = exp(-w / tau) obeys 1/y' = 1/y - 1,
    so a half-period pulse survives nine stages when 1/y > 10, which is when
    the output settles to 90% within T/2. Nine stages therefore stall when t_s
    passes T/2, at D = 9 d = 4.5 (d / t_s) T.
    """
    _check_waveform(time, list(timing) + [in2, out2])
    here = launch
    arrivals = []
    for tap in timing:
        edges = shared.crossings(time, tap, vdd / 2, "rise")
        edges = edges[edges > here]
        if edges.size == 0 or edges[0] - launch > period:
            raise MeasurementError(f"no edge at a tap within a period of {launch:.4g} s")
        here = edges[0]
        arrivals.append(here)
    stages = np.diff(arrivals)
    if np.any(stages <= 0) or abs(stages[1] - stages[0]) > 0.1 * np.mean(stages):
        raise MeasurementError(f"stage delays {stages} disagree at {launch:.4g} s")
    line_delay = LINE_STAGES / CHAIN_STAGES * (arrivals[-1] - arrivals[0])

    # stage 2: from its input's zero crossing to its output's
    crossing_in = shared.crossings(time, in2, 0.0, "rise")
    crossing_in = crossing_in[(crossing_in > launch) & (crossing_in < arrivals[1])]
    crossing_out = shared.crossings(time, out2, 0.0, "rise")
    if crossing_in.size != 1:
        raise MeasurementError(f"stage 2 input crosses {crossing_in.size} times near {launch:.4g} s")
    crossing_out = crossing_out[crossing_out > crossing_in[0]]
    if crossing_out.size == 0:
        raise MeasurementError("stage 2 output never crosses")
    start, crossed = crossing_in[0], crossing_out[0]
    next_fall = shared.crossings(time, in2, 0.0, "fall")
    next_fall = next_fall[next_fall > crossed]
    end = next_fall[0] if next_fall.size else time[-1]
    low = float(np.interp(start, time, out2))
    high = float(np.interp(end - 0.02 * period, time, out2))
    if high - low < 0.1:
        raise MeasurementError(f"stage 2 swing of {high - low:.3f} V is too small")
    window = (time > crossed) & (time < end)
    level = low + SETTLED * (high - low)
    reached = shared.crossings(time[window], out2[window], level, "rise")
    if reached.size == 0:
        raise MeasurementError("stage 2 output never settles")
    stall = 4.5 * (crossed - start) / (reached[0] - start)
    return line_delay, stall


def chain_results(path, points, vdd):
    time, columns = distinct(*spice.read_wrdata(path, 5))
    timing, in2, out2 = columns[:3], columns[3], columns[4]
    delays, stalls = [], []
    for vcntl, period, launch in points:
        line_delay, stall = chain_point(time, timing, in2, out2, vdd, launch, period)
        delays.append(line_delay)
        stalls.append(stall)
    return delays, stalls


# pump

def pump_deck(vdd, band, side, ladder=False):
    """The up or down current of one band code against a held vcntl, the up deck with the preset voltage.

    A DC point takes as many Newton steps as its slowest circuit needs, and the pump takes about
    a hundred a point, more near its limiter. Circuits swept together therefore cost more than
    apart, so each deck holds one band and one side (the two sides apart take a third less).
    Without ladder, a point that Newton misses goes straight to source stepping, which takes
    half the steps of the usual gmin stepping at tt and a third at ff.
    """
    bits = ["on" if (band >> bit) & 1 else "0" for bit in (0, 1)]
    drive = "on 0 0 on" if side == "up" else "0 on on 0"
    lines = [
        f"Vdd vdd 0 {vdd}", f"Von on 0 {vdd}", f"Vc vc 0 {vdd / 2}",
        "Xbias ibias vdd 0 ptat_bias",
        f"Xpump {drive} ibias {bits[0]} {bits[1]} out vdd 0 charge_pump",
        "Vmeter vc out 0",
    ]
    if side == "up":
        lines.append("Xfilter preset_v on vdd 0 loop_filter")
    lines += [
        ".control",
        "option itl1=500 itl2=500" + ("" if ladder else " noopiter gminsteps=0"),
        f"dc vc {PUMP_MARGIN} {vdd - PUMP_MARGIN:.4f} {PUMP_STEP}",
        f"let {side} = {'-' if side == 'up' else ''}i(vmeter)",
        f"wrdata pump_{side}.dat {side}",
    ]
    # the filter's divider does not see vc, so the sweep's first point gives the preset without an op
    if side == "up":
        lines.append("print v(preset_v)[0]")
    lines.append(".endc")
    return "\n".join(lines)


def pump_results(up_path, down_path, vdd):
    """(vcntl, up, down) of one band from its two sweeps."""
    vcntl, (up,) = spice.read_wrdata(up_path, 1)
    down_vcntl, (down,) = spice.read_wrdata(down_path, 1)
    expected = int(round((vdd - 2 * PUMP_MARGIN) / PUMP_STEP)) + 1
    if vcntl.size < expected - 1 or np.any(np.diff(vcntl) <= 0):
        raise MeasurementError(f"pump sweep has {vcntl.size} points, {expected} expected")
    if down_vcntl.shape != vcntl.shape or np.any(np.abs(down_vcntl - vcntl) > 1e-9):
        raise MeasurementError("the up and down sweeps differ in their vcntl points")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
        raise MeasurementError("pump sweep holds a non-finite current")
    return vcntl, up, down


def limiter_window(pump, vdd):
    """Where the down current falls to half below the middle, and the up current above it."""
    lows, highs = [], []
    for band, (vcntl, up, down) in pump.items():
        middle = int(np.argmin(np.abs(vcntl - vdd / 2)))
        half_down = 0.5 * down[middle]
        half_up = 0.5 * up[middle]
        if half_down <= 0 or half_up <= 0:
            raise MeasurementError(f"band {band}: no pump current at the middle of the sweep")
        below = np.flatnonzero(down[:middle] < half_down)
        above = np.flatnonzero(up[middle:] < half_up)
        if below.size == 0 or above.size == 0:
            raise MeasurementError(f"band {band}: the limiter does not cut inside the sweep")
        k = below[-1]
        lows.append(np.interp(half_down, [down[k], down[k + 1]], [vcntl[k], vcntl[k + 1]]))
        k = middle + above[0]
        highs.append(np.interp(half_up, [up[k], up[k - 1]], [vcntl[k], vcntl[k - 1]]))
    return max(lows), min(highs)


def preset_voltage(text):
    found = re.findall(r"^\s*v\(preset_v\)(?:\[0\])?\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise MeasurementError("no preset voltage in the pump log")
    return float(found[-1])


# pump lag after a large vcntl step

LAG_STEP = 0.13
LAG_START = 1e-9
LAG_RAMP = 0.1e-9
LAG_SPAN = 40e-9
# The deck has no latch and its currents settle over nanoseconds. Against 10 ps the shares move
# by 0.3% at most (tt), the largest by 0.01%.
LAG_MAX_STEP = 40e-12
# the settled currents are the means over the deck's last 2 ns
LAG_SETTLED = 2e-9
# reference periods after the ramp at which the shares are read
LAG_CYCLES = (1, 2, 4, 8)


def lag_deck(vdd, band=0):
    """Both sources held on while vcntl jumps by an override's worth, to show any slow bias mode."""
    bits = ["on" if (band >> bit) & 1 else "0" for bit in (0, 1)]
    start, end = vdd / 2 - LAG_STEP / 2, vdd / 2 + LAG_STEP / 2
    stop = LAG_START + LAG_SPAN
    lines = [
        f"Vdd vdd 0 {vdd}", f"Von on 0 {vdd}",
        f"Vc vc 0 pwl(0 {start:.4f} {LAG_START:.4e} {start:.4f} {LAG_START + LAG_RAMP:.4e} {end:.4f})",
        "Xbias_up ibias_up vdd 0 ptat_bias",
        f"Xpump_up on 0 0 on ibias_up {bits[0]} {bits[1]} cu vdd 0 charge_pump",
        "Vmu vc cu 0",
        "Xbias_dn ibias_dn vdd 0 ptat_bias",
        f"Xpump_dn 0 on on 0 ibias_dn {bits[0]} {bits[1]} cd vdd 0 charge_pump",
        "Vmd vc cd 0",
        ".control",
        f"tran {LAG_MAX_STEP} {stop:.4e} 0 {LAG_MAX_STEP}",
        "let up = -i(vmu)",
        "let down = i(vmd)",
        "wrdata lag.dat up down",
        "let sim_end = time[length(time)-1]",
        "print sim_end",
        ".endc",
    ]
    return "\n".join(lines), stop


def lag_results(path, period):
    """Worst remaining error of each current, as a share of its settled value, from a period after the step.

    Returns {side: [share at 1, 2, 4 and 8 periods after the ramp ends]}.
    """
    time, (up, down) = distinct(*spice.read_wrdata(path, 2))
    _check_waveform(time, [up, down])
    settled_from = time[-1] - LAG_SETTLED
    found = {}
    for side, current in (("up", up), ("down", down)):
        final = float(np.mean(current[time >= settled_from]))
        if final <= 0:
            raise MeasurementError(f"no {side} current after the step")
        found[side] = [abs(float(np.interp(LAG_START + LAG_RAMP + n * period, time, current)) - final) / final
                       for n in LAG_CYCLES]
    return found


def lag_response(path):
    """The down current's step response for the model's down_lag table.

    Times run from the middle of the ramp and the shares are the current's
    distance from its settled value over the settled value and the step,
    so a move of dv volts at the model's vcntl adds dv times the share.
    """
    time, (up, down) = distinct(*spice.read_wrdata(path, 2))
    _check_waveform(time, [up, down])
    stop = LAG_START + LAG_SPAN
    if time[0] > 0 or time[-1] < stop * (1 - 1e-6):
        raise MeasurementError(f"lag waveform spans {time[0]:.4g} to {time[-1]:.4g} s, not 0 to {stop:.4g} s")
    settled = float(np.mean(down[time >= time[-1] - LAG_SETTLED]))
    if settled <= 0:
        raise MeasurementError("no down current after the step")
    origin = LAG_START + LAG_RAMP / 2
    after = time > origin
    times = np.concatenate(([0.0], time[after] - origin))
    shares = (np.concatenate(([np.interp(origin, time, down)], down[after])) - settled) / (settled * LAG_STEP)
    return times, shares


# line lag after a small vcntl step

LINE_LAG_STEP = 0.01
LINE_LAG_PERIOD = 2.5e-9
LINE_LAG_BAND = 1
LINE_LAG_BEFORE = 3
LINE_LAG_AFTER = 5
LINE_LAG_START = 0.2e-9
# The deck holds the line and its bias alone, so it runs at the chains' step. Against 1.9 ps
# the lag moves by 0.03% (tt) with a quarter of the time points.
LINE_LAG_MAX_STEP = CHAIN_MAX_STEP
# time constants tried by the fit, in periods
LINE_LAG_SHORTEST = 0.02
LINE_LAG_LONGEST = 20.0


def line_lag_deck(vdd, band=LINE_LAG_BAND, period=LINE_LAG_PERIOD, start=None):
    """The line and its bias, clocked, while vcntl rises by LINE_LAG_STEP from start (vdd / 2 unless given).

    Returns (body, stop, step time). The step comes just before a rising
    reference edge, so every edge launched after it sees the bias settle.
    """
    cycles = LINE_LAG_BEFORE + LINE_LAG_AFTER
    rises = [LINE_LAG_START + k * period for k in range(cycles + 1)]
    step_at = rises[LINE_LAG_BEFORE] - CHAIN_RAMP
    stop = rises[-1] + period
    start = vdd / 2 if start is None else start
    end = start + LINE_LAG_STEP
    bits = [(band >> bit) & 1 for bit in (0, 1)]
    outputs = " ".join(f"o{k}_p o{k}_n" for k in range(10))
    lines = [
        f"Vline vdd_line 0 {vdd}",
        f"Vcntl vcntl_source 0 pwl(0 {start:.5f} {step_at - CHAIN_RAMP:.6e} {start:.5f} "
        f"{step_at:.6e} {end:.5f})",
        f"Rcntl vcntl_source vcntl {CONTROL_OHMS}",
        f"Vband0 band0_source 0 {bits[0] * vdd}",
        f"Rband0 band0_source band0 {CONTROL_OHMS}",
        f"Vband1 band1_source 0 {bits[1] * vdd}",
        f"Rband1 band1_source band1 {CONTROL_OHMS}",
        reference_source("ref_p", "ref_p", rises, [period] * len(rises), False),
        reference_source("ref_n", "ref_n", rises, [period] * len(rises), True),
        f"Rref_p ref_p in_p {SOURCE_OHMS}",
        f"Rref_n ref_n in_n {SOURCE_OHMS}",
        "Xbias vcntl vbn vbp vdd_line 0 line_bias",
        "Vduty vduty 0 {vdd/2}",
        "Xduty_bias vduty skew_p skew_n vdd_line 0 duty_bias",
        f"Xline in_p in_n vbn vbp skew_p skew_n band0 band1 {outputs} vdd_line 0 delay_line",
        f".option rshunt={SHUNT_OHMS:g}",
        ".control",
        f"tran {LINE_LAG_MAX_STEP} {stop:.6e} 0 {LINE_LAG_MAX_STEP}",
        "let first = v(o0_p) - v(o0_n)",
        "let last = v(o9_p) - v(o9_n)",
        "wrdata line_lag.dat first last",
        "let sim_end = time[length(time)-1]",
        "print sim_end",
        ".endc",
    ]
    return "\n".join(lines), stop, step_at


def line_edges(time, first, last, period):
    """(launch, delay, rising) of every edge from phase 0 to phase 9, paired in order.

    No edge is in the line at the start, so the k-th crossing of phase 9
    belongs to the k-th of phase 0.
    """
    edges = []
    for rising_edge, sense in ((True, "rise"), (False, "fall")):
        launches = shared.crossings(time, first, 0.0, sense)
        arrivals = shared.crossings(time, last, 0.0, sense)
        count = min(launches.size, arrivals.size)
        if count < launches.size - 1:
            raise MeasurementError(f"{launches.size} edges entered the line and {arrivals.size} left it")
        delays = arrivals[:count] - launches[:count]
        # a dropped edge would pair the rest a period apart
        if np.any(delays <= 0) or np.ptp(delays) > period / 4:
            raise MeasurementError("line edges do not pair up, their delays spread over a quarter period")
        edges += [(t, d, rising_edge) for t, d in zip(launches[:count], delays)]
    return sorted(edges)


def lag_fit(times, delays, rising_edges, tau):
    """Least squares of an offset per edge sense plus b exp(-t / tau): (offsets, b, rms)."""
    rising_edges = np.asarray(rising_edges, dtype=bool)
    matrix = np.column_stack([rising_edges, ~rising_edges, np.exp(-np.asarray(times) / tau)]).astype(float)
    solution, *_ = np.linalg.lstsq(matrix, delays, rcond=None)
    rms = float(np.sqrt(np.mean((matrix @ solution - delays) ** 2)))
    return solution[:2], float(solution[2]), rms


def line_lag_results(path, step_at, period=LINE_LAG_PERIOD):
    time, (first, last) = distinct(*spice.read_wrdata(path, 2))
    _check_waveform(time, [first, last])
    return line_lag(line_edges(time, first, last, period), step_at, period)


def line_lag(edges, step_at, period):
    """Time constant of the line delay after a rise of vcntl, fitted to a first-order lag.

    Only edges launched after the step are fitted. An edge sees the mean
    delay over its flight, which scales the exponential but keeps its time
    constant. Returns (tau, delay change, rms of the fit), tau 0 when the
    delay settles faster than the shortest time constant tried.
    """
    before = np.array([d for t, d, _ in edges if t < step_at - period / 2])
    after = [(t - step_at, d, sense) for t, d, sense in edges if t >= step_at]
    if before.size < 2 or len(after) < 6:
        raise MeasurementError(f"{before.size} edges before the step and {len(after)} after it")
    times, delays, senses = (np.array(column) for column in zip(*after))

    candidates = period * np.geomspace(LINE_LAG_SHORTEST, LINE_LAG_LONGEST, 200)
    errors = [lag_fit(times, delays, senses, tau)[2] for tau in candidates]
    best = int(np.argmin(errors))
    if best == len(candidates) - 1:
        raise MeasurementError("the line delay has not settled within the run")
    low, high = candidates[max(best - 1, 0)], candidates[min(best + 1, len(candidates) - 1)]
    for _ in range(60):
        one, two = low + 0.382 * (high - low), high - 0.382 * (high - low)
        if lag_fit(times, delays, senses, one)[2] < lag_fit(times, delays, senses, two)[2]:
            high = two
        else:
            low = one
    tau = 0.5 * (low + high)
    offsets, amplitude, rms = lag_fit(times, delays, senses, tau)

    change = float(np.mean(offsets) - np.mean(before))
    # vcntl rises, so the delay must fall, and by more than the fit's own scatter
    if change >= 0 or abs(change) < 10 * rms:
        raise MeasurementError(f"the line delay moved {change * 1e12:.2f} ps after the step "
                               f"(fit rms {rms * 1e12:.2f} ps)")
    # settled before the first edge after the step, so no time constant can be read
    if abs(amplitude * math.exp(-np.min(times) / tau)) < 0.01 * abs(change):
        tau = 0.0
    return tau, change, rms


# The bias slows as its current falls, so the lag is also read near the lowest lock points. Band 1
# there delays by 1.14 periods at 320 MHz at tt and ff, and 0.94 at ss, well short of the stall.
LINE_LAG_LOW = 0.27
LINE_LAG_LOW_PERIOD = 3.125e-9


# small-signal gain of the detector and pump
# The detector's pulses at lock are as short as its reset overlap (16 ps at ff), and a few ps more
# width moves more charge than Icp times the change while they grow to their full swing. Phase 9
# is moved this far either way of phase 0 at two vcntl points, and the change of the vcntl drift
# per cycle over the change of the offset is set against Icp / C.
PUMP_GAIN_OFFSET = 5e-12
PUMP_GAIN_POINTS = (LINE_LAG_LOW, None)
# the detector deck runs the pump in band 3
PUMP_GAIN_BAND = 3


def pump_gain_share(drifts, offset, c_loop, icp):
    """(drift at +offset - drift at -offset) / (2 offset) in V/s, over Icp / C.

    drifts are the vcntl drifts per cycle (V) at -offset, 0 and +offset in
    that order. A later phase 9 widens up, so the drift must rise with the
    offset; anything else is a swapped edge or a dead pump.
    """
    drifts = np.asarray(drifts, dtype=float)
    if drifts.shape != (3,) or not np.all(np.isfinite(drifts)):
        raise MeasurementError(f"pump gain needs three finite drifts, got {drifts!r}")
    for name, value in (("offset", offset), ("c_loop", c_loop), ("icp", icp)):
        if not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"pump gain: {name} must be positive, got {value!r}")
    if not drifts[0] < drifts[1] < drifts[2]:
        raise MeasurementError(f"vcntl drifts {drifts} do not rise with the phase 9 offset")
    return float((drifts[2] - drifts[0]) / (2 * offset) * c_loop / icp)


# override

def override_deck(band, vdd):
    """Detector held in reset with over (or under) asserted, pumping the real loop filter."""
    period = OVERRIDE_PERIOD
    # the run ends an eighth of a period after the reference edge that closes the last cycle
    stop = OVERRIDE_START + (OVERRIDE_CYCLES + 0.125) * period
    bits = [(band >> bit) & 1 for bit in (0, 1)]
    lines = [
        f"Vdd vdd 0 {vdd}",
        f"Vhold hold 0 {vdd}",
        f"Vband0 band0 0 {bits[0] * vdd}",
        f"Vband1 band1 0 {bits[1] * vdd}",
        f"Vck ck_source 0 pulse(0 {vdd} {OVERRIDE_START} {EDGE} {EDGE} {period / 2 - EDGE} {period})",
        "Rck ck_source ck 1k",
        "Xck ck ref vdd 0 clock_buffer",
        f"Vpreset preset_source 0 pwl(0 {vdd} {OVERRIDE_START / 2} {vdd} {OVERRIDE_START / 2 + EDGE} 0)",
    ]
    for side, flags in (("over", ("hold", "0")), ("under", ("0", "hold"))):
        lines += [
            f"Rover_{side} {flags[0]} over_{side} 1k",
            f"Runder_{side} {flags[1]} under_{side} 1k",
            f"Rarm_{side} 0 arm_{side} 1k",
            f"Rfb_{side} 0 fb_{side} 1k",
            f"Rpreset_{side} preset_source preset_{side} 1k",
            f"Xdetector_{side} ref fb_{side} arm_{side} over_{side} under_{side} up_{side} up_b_{side} "
            f"down_{side} down_b_{side} vdd 0 phase_detector",
            f"Xptat_{side} ibias_{side} vdd 0 ptat_bias",
            f"Xpump_{side} up_{side} up_b_{side} down_{side} down_b_{side} ibias_{side} band0 band1 "
            f"vcntl_{side} vdd 0 charge_pump",
            f"Xfilter_{side} vcntl_{side} preset_{side} vdd 0 loop_filter",
        ]
    lines += [
        ".control",
        f"tran {MAX_STEP} {stop:.6e} 0 {MAX_STEP}",
        "wrdata override.dat v(ref) v(up_over) v(vcntl_over) v(down_under) v(vcntl_under)",
        "let sim_end = time[length(time)-1]",
        "print sim_end",
        ".endc",
    ]
    return "\n".join(lines), stop


def override_results(path, vdd, c_loop, pump, band):
    """Share of the period a flag drives the pump, and its current over the table's, both flags."""
    time, (ref, up, vcntl_over, down, vcntl_under) = distinct(*spice.read_wrdata(path, 5))
    _check_waveform(time, [ref, up, vcntl_over, down, vcntl_under])
    edges = shared.crossings(time, ref, vdd / 2, "rise")
    if edges.size < OVERRIDE_CYCLES + 1:
        raise MeasurementError(f"{edges.size} reference edges in the override run")
    vcntl_table, i_up, i_down = pump[band]
    found = {}
    for side, drive, vcntl, current in (("over", up, vcntl_over, i_up), ("under", down, vcntl_under, i_down)):
        fractions, scales = [], []
        for start, stop in zip(edges[:OVERRIDE_CYCLES], edges[1:OVERRIDE_CYCLES + 1]):
            on = shared.high_time(time, drive, vdd / 2, start, stop)
            before, after = np.interp([start, stop], time, vcntl)
            charge = c_loop * abs(after - before)
            table = np.interp(0.5 * (before + after), vcntl_table, current)
            if on <= 0 or table <= 0:
                raise MeasurementError(f"{side}: the override did not drive the pump")
            fractions.append(on / (stop - start))
            scales.append(charge / (table * on))
        found[side] = (float(np.mean(fractions)), float(np.mean(scales)))
    return found


# loop capacitor from the netlist

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.USub: operator.neg, ast.UAdd: operator.pos}


def spice_number(text):
    found = NUMBER.match(text.strip())
    if not found:
        raise MeasurementError(f"not a SPICE number: {text!r}")
    value = float(found.group(1))
    suffix = (found.group(2) or "").lower()
    return value * SUFFIXES.get(suffix, 1.0)


def evaluate(expression, names):
    """A SPICE value or braced expression of + - * / and names."""
    text = expression.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    elif not text.startswith("{"):
        try:
            return spice_number(text)
        except MeasurementError:
            pass
    text = re.sub(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])\b",
                  lambda m: repr(spice_number(m.group(0))), text, flags=re.IGNORECASE)
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise MeasurementError(f"cannot read the expression {expression!r}") from None

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise MeasurementError(f"unknown parameter {node.id} in {expression!r}")
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.operand))
        raise MeasurementError(f"cannot read the expression {expression!r}")

    return value(tree)


def loop_capacitance(text, params):
    """Capacitance from the loop filter's vcntl port to any node, with the corner's parameters."""
    return port_capacitance(text, params, "loop_filter", 0)


# assembly

# Below the window the line bias runs on its current floor and the delay is flat, so a rise of
# this share between neighbours is simulation noise and is flattened. A larger one is an error.
FLAT_NOISE = 0.005


def flattened(band, vcntl, delays):
    """Tuning points in rising vcntl, with noise-sized rises of the delay taken out."""
    vcntl = np.asarray(vcntl, dtype=float)
    delays = np.asarray(delays, dtype=float)
    order = np.argsort(vcntl)
    vcntl, delays = vcntl[order], delays[order].copy()
    for k in range(1, delays.size):
        if delays[k] > delays[k - 1]:
            if delays[k] > delays[k - 1] * (1 + FLAT_NOISE):
                raise MeasurementError(f"band {band}: delay rises from {delays[k - 1]:.4g} s to "
                                       f"{delays[k]:.4g} s as vcntl rises to {vcntl[k]:.3f} V")
            delays[k] = delays[k - 1]
    return vcntl, delays


def duty_blocks(vdd, skew_levels, duty_pump, c_duty, limit, sample_delay):
    """Blocks keywords of the duty loop from its measurements.

    skew_levels is {band: {offset: (D_rise, D_fall)}}. The line's own duty
    error is the mean over the bands at zero skew.
    """
    offsets, rises, falls, owns = None, {}, {}, []
    for band in blk.BANDS:
        found, rise, fall, own = skew_table(skew_levels[band], vdd)
        if offsets is not None and found != offsets:
            raise MeasurementError("skew offsets differ between bands")
        offsets, rises[band], falls[band] = found, rise, fall
        owns.append(own)
    points, up, down, _ = duty_pump
    return dict(duty_error=float(np.mean(owns)), skew_offset=offsets, skew_rise=rises, skew_fall=falls,
                duty_pump=(points, up, down), c_duty=c_duty, duty_clamp=float(np.max(np.abs(points))),
                duty_limit=limit, sample_delay=sample_delay)


def loop_duty_blocks(vdd, zero_levels, sample_delay, levels=None):
    """Blocks keywords of the duty loop as far as the loop bench reads them.

    zero_levels is {band: (D_rise, D_fall)} at zero skew, which gives the
    line's own duty error as in duty_blocks. levels is {offset: (D_rise,
    D_fall)} of the band the loop runs in, whose skew table then stands for
    every band. Without it the Blocks defaults stand, which are zero at zero
    skew as every measured table is. The duty pump and detector keep the
    defaults too, as the loop bench never releases the model's duty loop.
    """
    owns = [fall / rise - 1 for rise, fall in zero_levels.values()]
    found = dict(duty_error=float(np.mean(owns)), sample_delay=sample_delay)
    if levels is not None:
        offsets, rise, fall, _ = skew_table(levels, vdd)
        found.update(skew_offset=offsets, skew_rise=rise, skew_fall=fall)
    return found


def build(vdd, c_loop, preset_v, pump, tuning, stalls, override=None, line_lag=0.0, duty=None, down_lag=None,
          line_lags=None, pump_gain=None):
    """Blocks from the measured tables, with the stall ratio taken at the window bottom.

    Without override the Blocks defaults stand for it, and without down_lag the down current has no lag.
    """
    window = limiter_window(pump, vdd)
    stall_ratio = {}
    for band in blk.BANDS:
        vcntl, ratios = stalls[band]
        nearest = int(np.argmin(np.abs(np.asarray(vcntl) - window[0])))
        stall_ratio[band] = float(ratios[nearest])
    tables = {band: flattened(band, *tuning[band]) for band in blk.BANDS}
    scales = {}
    if override is not None:
        fractions = [values[0] for values in override.values()]
        up = [values[1] for name, values in override.items() if name.startswith("over")]
        down = [values[1] for name, values in override.items() if name.startswith("under")]
        if not up or not down:
            raise MeasurementError("the override needs both flags measured")
        scales = dict(override_fraction=float(np.mean(fractions)), override_scale=float(np.mean(up)),
                      override_scale_down=float(np.mean(down)))
    return blk.Blocks(vdd=vdd, c_loop=c_loop, preset_v=preset_v, window=window, tuning=tables,
                      stall_ratio=stall_ratio, running_in_stall={band: 3 for band in blk.BANDS},
                      pump=pump, line_lag=float(line_lag), down_lag=down_lag, line_lags=line_lags,
                      pump_gain=pump_gain, **scales, **(duty or {}))


# duty loop

# vduty offsets from its zero-skew level at which the skew is measured, the clamp window
SKEW_OFFSETS = (-0.12, 0.0, 0.12)
# a settling period and the measured one, each edge of the second taken
SKEW_PERIODS = 2
DUTY_PUMP_SPAN = 0.15
DUTY_PUMP_STEP = 0.005
DUTY_PERIOD = 2.5e-9
DUTY_START = 1.0e-9
# fb this far after (or before) ref, well past the pulse limit
DUTY_LATE = 0.8e-9
DUTY_CYCLES = 3
SAMPLERS = 10


def skew_deck(band, vdd, offset):
    """The line chain at vcntl = vdd / 2 with vduty held offset from its zero-skew level.

    One deck a level, because vduty reaches the stages through duty_bias's
    3 ns filter, and its own operating point needs no settling time.
    """
    vcntl = vdd / 2
    period = chain_period(band, vcntl, vdd)
    rises = [CHAIN_LEAD + k * period for k in range(SKEW_PERIODS)]
    # the measured falling edge leaves half a period late and reaches tap 3 about a period after the launch
    stop = rises[-1] + 1.25 * period
    body, _, _ = chain_deck(band, vdd)
    statements = []
    for line in body.splitlines():
        if line.startswith("+") and statements:
            statements[-1] += "\n" + line
        else:
            statements.append(line)
    lines = []
    for line in statements:
        name = line.split()[0] if line.split() else ""
        if name == "Vcntl":
            line = f"Vcntl vcntl_source 0 {vcntl:.5f}"
        elif name in ("Vref_p", "Vref_n"):
            line = reference_source(name[1:], name[1:], rises, [period] * len(rises), name == "Vref_n")
        elif name == "Vduty":
            line = f"Vduty vduty 0 {vdd / 2 + offset:.5f}"
        elif line.startswith("tran "):
            line = f"tran {CHAIN_MAX_STEP} {stop:.6e} 0 {CHAIN_MAX_STEP}"
        elif line.startswith("wrdata "):
            line = "wrdata skew.dat v(timing1) v(timing3)"
        lines.append(line)
    return "\n".join(lines), rises[-1], period, stop


def skew_results(path, vdd, launch, period):
    """(D_rise, D_fall) of the line from the edges launched at launch and half a period later."""
    time, columns = distinct(*spice.read_wrdata(path, 2))
    _check_waveform(time, columns)
    first, last = columns
    found = []
    for sense, start in (("rise", launch), ("fall", launch + period / 2)):
        leave = shared.crossings(time, first, vdd / 2, sense)
        leave = leave[leave > start]
        if leave.size == 0:
            raise MeasurementError(f"no {sense} edge at tap 1 after {start:.4g} s")
        arrive = shared.crossings(time, last, vdd / 2, sense)
        arrive = arrive[arrive > leave[0]]
        if arrive.size == 0 or arrive[0] - leave[0] > period / 2:
            raise MeasurementError(f"no {sense} edge at tap 3 within half a period of tap 1")
        found.append(LINE_STAGES / CHAIN_STAGES * (arrive[0] - leave[0]))
    return tuple(found)


def skew_table(levels, vdd):
    """Skew shares against vduty - vdd / 2 from {offset: (D_rise, D_fall)}, and the own duty error.

    Every share is of the zero-skew D_rise, so the tuning table stays the
    line's rising delay at zero skew.
    """
    offsets = sorted(levels)
    if 0.0 not in levels or len(offsets) < 2:
        raise MeasurementError(f"skew needs the zero level and one more, got {offsets}")
    rise0, fall0 = levels[0.0]
    if not 0 < rise0 and 0 < fall0:
        raise MeasurementError("zero-skew delays must be positive")
    rise = [levels[o][0] / rise0 - 1 for o in offsets]
    fall = [levels[o][1] / rise0 - 1 - (fall0 / rise0 - 1) for o in offsets]
    gap = [levels[o][1] - levels[o][0] for o in offsets]
    # raising vduty must lower D_fall - D_rise, or the loop runs the wrong way
    if any(b >= a for a, b in zip(gap, gap[1:])):
        raise MeasurementError(f"D_fall - D_rise does not fall as vduty rises: {[g * 1e12 for g in gap]} ps")
    return tuple(offsets), tuple(rise), tuple(fall), fall0 / rise0 - 1


def duty_pump_deck(vdd):
    """Up and down currents of duty_pump against a held vduty, released and not zeroed."""
    low, high = vdd / 2 - DUTY_PUMP_SPAN, vdd / 2 + DUTY_PUMP_SPAN
    lines = [
        f"Vdd vdd 0 {vdd}", f"Von on 0 {vdd}", f"Vc vc 0 {vdd / 2}",
        "Xpump_up on 0 0 on on 0 cu vdd 0 duty_pump",
        "Vmu vc cu 0",
        "Xpump_dn 0 on on 0 on 0 cd vdd 0 duty_pump",
        "Vmd vc cd 0",
        "Xpump_off 0 on 0 on on 0 co vdd 0 duty_pump",
        "Vmo vc co 0",
        ".control",
        "option itl1=500 itl2=500",
        f"dc vc {low:.4f} {high:.4f} {DUTY_PUMP_STEP}",
        "let up = -i(vmu)",
        "let down = i(vmd)",
        "let idle = -i(vmo)",
        "wrdata duty_pump.dat up down idle",
        ".endc",
    ]
    return "\n".join(lines)


def duty_pump_results(path, vdd):
    """(offsets, up, down, idle) of the pump's currents against vduty - vdd / 2.

    idle is the current out of a released pump with neither input on, which
    the model leaves out.
    """
    vduty, (up, down, idle) = spice.read_wrdata(path, 3)
    expected = int(round(2 * DUTY_PUMP_SPAN / DUTY_PUMP_STEP)) + 1
    if vduty.size < expected - 1 or np.any(np.diff(vduty) <= 0):
        raise MeasurementError(f"duty pump sweep has {vduty.size} points, {expected} expected")
    if not all(np.all(np.isfinite(column)) for column in (up, down, idle)):
        raise MeasurementError("duty pump sweep holds a non-finite current")
    offsets = vduty - vdd / 2
    middle = int(np.argmin(np.abs(offsets)))
    if up[middle] <= 0 or down[middle] <= 0:
        raise MeasurementError(f"no duty pump current at the zero level: up {up[middle]:.3g} A, "
                               f"down {down[middle]:.3g} A")
    return offsets, np.clip(up, 0, None), np.clip(down, 0, None), idle


def duty_clock_source(name, node, rises, shift=0.0, period=DUTY_PERIOD):
    """PWL source of a square wave that rises shift after each of rises."""
    points = [(0.0, False)]
    for rise in rises:
        points += [(rise + shift, False), (rise + shift + EDGE, True), (rise + shift + period / 2, True),
                   (rise + shift + period / 2 + EDGE, False)]
    return spice.pwl_source(name, node, points)


def duty_detector_deck(vdd):
    """The duty detector's pulse limit either way.

    One detector sees fb DUTY_LATE after ref and the other DUTY_LATE before
    it, both armed from the start.
    """
    period = DUTY_PERIOD
    stop = DUTY_START + (DUTY_CYCLES + 0.5) * period
    rises = [DUTY_START + k * period for k in range(DUTY_CYCLES + 1)]

    # arm rises inside the first ref pulse, so the detectors release on its falling edge and the early
    # fb is the first edge that the second detector sees
    arm_at = DUTY_START + period / 4
    lines = [f"Vdd vdd 0 {vdd}", spice.pwl_source("arm", "arm", [(0.0, False), (arm_at, False),
                                                                (arm_at + EDGE, True)]),
             duty_clock_source("ref", "ref_source", rises), f"Rref ref_source ref {SOURCE_OHMS}",
             duty_clock_source("late", "late_source", rises, DUTY_LATE), f"Rlate late_source late {SOURCE_OHMS}",
             duty_clock_source("early", "early_source", rises, period - DUTY_LATE),
             f"Rearly early_source early {SOURCE_OHMS}",
             "Xlate ref late arm up_l up_b_l down_l down_b_l vdd 0 duty_detector",
             "Xearly ref early arm up_e up_b_e down_e down_b_e vdd 0 duty_detector",
             ".control",
             f"tran {MAX_STEP} {stop:.6e} 0 {MAX_STEP}",
             "wrdata duty_detector.dat v(ref) v(up_l) v(down_l) v(up_e) v(down_e)",
             "let sim_end = time[length(time)-1]",
             "print sim_end",
             ".endc"]
    return "\n".join(lines), stop


def sampling_clock_deck(vdd):
    """phase 0 through the clock buffer into the ten samplers' clocks, as in the loop.

    The first edge leaves the operating point and comes 0.2 ps early, so
    the second is measured, and the run ends a quarter period after it.
    Later edges agree with the second to 0.001 ps.
    """
    period = DUTY_PERIOD
    rises = [DUTY_START, DUTY_START + period]
    stop = rises[-1] + period / 4
    lines = [f"Vdd vdd 0 {vdd}", duty_clock_source("phase", "phase_source", rises),
             f"Rphase phase_source phase0 {SOURCE_OHMS}", "Xclk phase0 clk vdd 0 clock_buffer"]
    for k in range(SAMPLERS):
        lines.append(f"Xlatch{k} 0 clk q{k} vdd 0 sample_latch")
    lines += [
        ".control",
        f"tran {MAX_STEP} {stop:.6e} 0 {MAX_STEP}",
        "wrdata sampling_clock.dat v(phase0) v(clk)",
        "let sim_end = time[length(time)-1]",
        "print sim_end",
        ".endc",
    ]
    return "\n".join(lines), stop


def duty_limit_results(path, vdd):
    """The mean width of the limited pulses of both detectors.

    The detectors take arm on the first falling edge of ref, so the pulses of
    the second cycle on are measured. Each must be limited, and the partner
    edge must leave at most a reset overlap behind it.
    """
    time, columns = distinct(*spice.read_wrdata(path, 5))
    _check_waveform(time, columns)
    ref, up_late, down_late, up_early, down_early = columns
    edges = shared.crossings(time, ref, vdd / 2, "rise")
    if edges.size < DUTY_CYCLES:
        raise MeasurementError(f"{edges.size} ref edges in the duty detector run")
    widths = []
    for start, stop in zip(edges[1:DUTY_CYCLES], edges[2:DUTY_CYCLES + 1]):
        for limited, partner in ((up_late, down_late), (down_early, up_early)):
            width = shared.high_time(time, limited, vdd / 2, start - DUTY_LATE / 2, stop - DUTY_LATE / 2)
            other = shared.high_time(time, partner, vdd / 2, start - DUTY_LATE / 2, stop - DUTY_LATE / 2)
            if not 0 < width < DUTY_LATE * 0.75:
                raise MeasurementError(f"duty detector pulse of {width * 1e12:.0f} ps is not limited")
            if other > 0.5 * width:
                raise MeasurementError(f"a limited pulse left {other * 1e12:.0f} ps of the other sign")
            widths.append(width)
    return float(np.mean(widths))


def sample_delay_results(path, vdd):
    """Mean delay from phase 0 to the sampling clock, from the second phase 0 edge on."""
    time, columns = distinct(*spice.read_wrdata(path, 2))
    _check_waveform(time, columns)
    phase0, clk = columns
    launch = shared.crossings(time, phase0, vdd / 2, "rise")
    sampled = shared.crossings(time, clk, vdd / 2, "rise")
    delays = []
    for edge in launch[1:]:
        after = sampled[sampled > edge]
        if after.size == 0 or after[0] - edge > DUTY_PERIOD / 4:
            raise MeasurementError(f"no sampling clock edge after phase 0 at {edge:.4g} s")
        delays.append(after[0] - edge)
    if not delays:
        raise MeasurementError("no second phase 0 edge in the sampling clock run")
    return float(np.mean(delays))


def port_capacitance(text, params, cell, port_index):
    """Capacitance from a subcircuit's port (by position) to any node, with the corner's parameters."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    inside = False
    port = None
    names = {key.lower(): float(value) for key, value in params.items()}
    total = 0.0
    found = 0
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 2 + port_index and words[1].lower() == cell
            if inside:
                port = words[2 + port_index].lower()
        elif keyword == ".ends":
            if inside:
                break
        elif inside and keyword == ".param":
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[len(".param"):]):
                names[name.lower()] = evaluate(value, names)
        elif inside and keyword.startswith("c") and len(words) >= 4:
            if port in (words[1].lower(), words[2].lower()):
                value = words[3]
                if value.startswith("{"):
                    value = line[line.index("{"):line.index("}") + 1]
                total += evaluate(value, names)
                found += 1
    if port is None:
        raise MeasurementError(f"no {cell} subcircuit in the netlist")
    if not found or total <= 0:
        raise MeasurementError(f"no capacitor on {cell}'s port {port}")
    return total
