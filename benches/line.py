"""Line bench: the four bands' tuning curves at the rates where the band search uses them."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from shudlx import spice  # noqa: E402
from shudlx import line  # noqa: E402

PRESET_PERIOD = 2.5e-9
FASTEST_PERIOD = 2.0e-9
SLOWEST_PERIOD = 3.125e-9
SHORT = 0.9
START = 0.2e-9
EDGE = 20e-12
SOURCE_OHMS = 500
TAP_LOAD = 0.5e-15
# An 8 ps step moves the band delays at the preset by 0.3 ps in 1.7 to 3.5 ns against a 2 ps step
# (tt, ss and ff) and takes a third of the time. Longer steps stopped at the reference input with
# too small a time step (16 ps, 12 ps at tt and ff, 10 ps in the fast runs at ff), and 10 ps moved
# D_fall - D_rise in the duty decks by 0.5 ps, where 8 and 4 ps agreed within 0.01 ps.
MAX_STEP = 8e-12
WINDOW_MARGIN = 0.15
EDGES = 2
DISCARD = 2
# A slow run's preset and vcntl = 0 are judged on one edge, because the next edge agreed within
# 0.2% at tt, ss and ff. The presets and the fast runs keep two. The rates come from the presets,
# and band 2's window bottom at its fastest rate sits near a stall at ss and ff: a 0.03% faster
# rate and a shorter window top before it spread its three edges by 7% at ss, which reads as a stall.
SETTLED_EDGES = 1
BOTTOM_CYCLES = 3
STEP_LEAD = 0.1e-9
STEP_RAMP = 50e-12
LAST_TAP = 0.6e-9
STOPPED = 999.0
STALLED = 0.0
PROCESSES = 2
# 1 GOhm from every node to ground, as in the loop bench. At ss and -10 C the band and base loads'
# inner nodes hold only by leakage, and the operating point failed without it.
SHUNT_OHMS = 1e9
# At ff those inner nodes, which the shunt does not reach, stop one deck or another in gmin and
# source stepping, and which one follows small changes anywhere in the line. A deck whose operating
# point fails runs again with a stronger shunt, then with Newton iteration skipped.
OP_RETRIES = ((SHUNT_OHMS, ""), (1e8, ""), (SHUNT_OHMS, "noopiter"), (1e8, "noopiter"))
OP_FAILED = "operating point could not be simulated"

# Rough tt delays at the preset in ns, and the delay at each step over the
# preset delay. They only set the step lengths, stretched at each corner.
PRESET_GUESS = {0: 1.85, 1: 2.35, 2: 2.95, 3: 3.45}
ROLE_SCALE = {"vcntl_vdd": 0.4, "top": 0.5, "preset": 1.0, "bottom": 1.95, "vcntl_zero": 2.0}
CORNER_STRETCH = {"ss": 1.15, "tt": 1.15, "ff": 1.2}

# the step a stalled line may drop edges at, so it enters no figure but the stall ones
STALL_ROLES = ("bottom",)

# stall run: each band at a period of its slowest rate's window-bottom delay over 2.6, so the
# preset starts near 1.5T (D(bottom) / D(preset) is 1.66 to 1.83) and the stall, about 2T, falls
# inside the window; at a third, bands 0 and 1 at ss had lost edges at the preset already
# vcntl steps down from the preset one step a period, and the bottom is held for BOTTOM_CYCLES.
# Every edge is judged on its own delay, so the bias need not settle between steps. The 10 mV
# steps move D/T by 4 to 5% next to the stall, which is the ratio's resolution.
STALL_BOTTOM_RATIO = 2.6
STALL_STEP = 0.01
STALL_TAIL = 3

# duty knob: vduty at the zero level and 0.12 V either side, the knob's range inside the duty pump's
# clamp at vdd/4, each from its own operating point, with the line at the lock point D_rise = T of a
# band at one of its rates
DUTY_CLAMP = 0.12
DUTY_STEP = 0.01
DUTY_OFFSETS = {"guess": 0.0, "zero": 0.0, "high": DUTY_CLAMP, "low": -DUTY_CLAMP,
                "plus": DUTY_STEP, "minus": -DUTY_STEP}
# The knob moves D_fall - D_rise by about (sink current / tail current) x delay, so it is weakest
# where a lock point needs the most tail current for its delay: each band at its fastest rate.
# With the first cut at tt it moved 134 ps per uA of steer in band 1 and 164 ps in band 2 at their
# fastest rates (delays 5% below T), 293 ps in band 0 at 500 MHz (12% above T), 220 ps in band 3
# and 380 to 540 ps at the slowest rates of bands 1 and 2. At ss, each at its lock point, bands 1,
# 2, 0 and 3 at their fastest rates moved 266, 286, 398 and 409 ps. With the present sizes band 2
# is the weaker of the two at ff, so both are judged.
DUTY_POINTS = ((1, "fast"), (2, "fast"))
DUTY_SLOPE_POINT = 0
# The third edge after the operating point is judged. At the judged points at tt its D_fall - D_rise
# came within 2.1 ps of the fifth edge's, and the moves to the clamp ends within 0.4 ps.
DUTY_DISCARD = 2
DUTY_EDGES = 1

# written columns: the timing taps, the line's supply current and the outputs of stages 1 to 9
STAGE_OUTPUTS = range(1, 10)
COLUMNS = 11 + len(STAGE_OUTPUTS)


@dataclass
class Point:
    band: int
    vcntl: float
    role: str
    edges: int = EDGES
    kind: str = ""
    period: float = 0.0
    start: float = 0.0
    end: float = 0.0
    first_launch: float = 0.0
    delay: float = None
    power: float = None
    switching: dict = field(default_factory=dict)
    vduty: float = 0.0
    rate: str = ""
    fall: float = None
    slope: float = None


@dataclass
class Run:
    name: str
    kind: str
    period: float
    steps: list
    stop: float = 0.0


def window(vdd):
    return WINDOW_MARGIN, vdd / 2, vdd - WINDOW_MARGIN


def clamp_period(period):
    return min(max(period, FASTEST_PERIOD), SLOWEST_PERIOD)


def preset_run(vdd):
    steps = [Point(band, window(vdd)[1], "preset") for band in range(4)]
    return Run("presets", "presets", PRESET_PERIOD, steps)


def fast_run(band, period, vdd):
    """Top, preset and window bottom at the fastest rate of the band.

    The delay rises monotonically as vcntl falls, so a line that stalls anywhere in the window
    stalls at its bottom, and the bottom step alone shows whether the band stalls there.
    """
    bottom, preset, top = window(vdd)
    steps = [Point(band, top, "top"),
             Point(band, preset, "preset"),
             Point(band, bottom, "bottom", BOTTOM_CYCLES)]
    if band == 0:
        steps.insert(0, Point(0, vdd, "vcntl_vdd"))
    return Run(f"band{band}_fast", "fast", period, steps)


def slow_run(band, period, vdd):
    """Preset and window bottom at the slowest rate of the band."""
    bottom, preset, _ = window(vdd)
    steps = [Point(band, preset, "preset", SETTLED_EDGES), Point(band, bottom, "bottom")]
    if band == 3:
        steps.append(Point(3, 0.0, "vcntl_zero", SETTLED_EDGES))
    return Run(f"band{band}_slow", "slow", period, steps)


def stall_run(band, bottom_delay, vdd):
    """vcntl from the preset to the window bottom at a period of bottom_delay / STALL_BOTTOM_RATIO."""
    bottom, preset, _ = window(vdd)
    levels = [preset - STALL_STEP * k for k in range(int((preset - bottom) / STALL_STEP + 1e-6) + 1)]
    if levels[-1] > bottom + 1e-6:
        levels.append(bottom)
    levels += [bottom] * (BOTTOM_CYCLES - 1)
    steps = [Point(band, level, "stall", 1) for level in levels]
    return Run(f"band{band}_stall", "stall", bottom_delay * 1e-9 / STALL_BOTTOM_RATIO, steps)


def stall_schedule(run):
    """One step a period after DISCARD edges at the preset, each judged on the edge it launches."""
    period = run.period
    first = START + period / 2 + DISCARD * period
    for index, step in enumerate(run.steps):
        step.kind, step.period = run.kind, period
        step.first_launch = first + index * period
        step.start = 0.0 if index == 0 else step.first_launch - STEP_LEAD
    run.stop = run.steps[-1].first_launch + STALL_TAIL * period + LAST_TAP
    for step in run.steps:
        step.end = run.stop
    return run


def stall_runs(points, vdd):
    """A stall run for every band, placed from the window-bottom delay at its slowest rate."""
    runs = []
    for band in range(4):
        found = [p for p in points if p.band == band and p.kind == "slow" and p.role == "bottom"]
        if len(found) != 1 or found[0].delay is None:
            raise line.MeasurementError(f"band {band}: no window-bottom delay to place the stall run")
        runs.append(stall_schedule(stall_run(band, found[0].delay, vdd)))
    return runs


def schedule(run, stretch, presets):
    """Step times: each starts just before a reference launch and drops two edges.

    Near the window bottom the bias settles over two or three periods (the
    500 fF on vbn and vbp against the floor current), and a single dropped
    edge left the two measured ones apart by up to 8% at ss. The last step
    ends when its last edge is due at the last tap, off the period grid.
    """
    period = run.period
    launch = START + period / 2
    for step in run.steps:
        step.kind, step.period = run.kind, period
        expected = ROLE_SCALE[step.role] * presets[step.band] * 1e-9
        step.start = 0.0 if step is run.steps[0] else launch - STEP_LEAD
        step.first_launch = launch + DISCARD * period
        last_launch = step.first_launch + (step.edges - 1) * period
        step.end = last_launch + stretch * expected + LAST_TAP
        if step is not run.steps[-1]:
            launch += math.ceil((step.end + STEP_LEAD - launch) / period) * period
            step.end = launch - STEP_LEAD
    run.stop = run.steps[-1].end
    return run


def pwl(run, value):
    points = [f"0 {value(run.steps[0]):.5f}"]
    for before, step in zip(run.steps, run.steps[1:]):
        points.append(f"{step.start - STEP_RAMP:.5e} {value(before):.5f}")
        points.append(f"{step.start:.5e} {value(step):.5f}")
    return " ".join(points)


def deck_body(run, vdd, retry=OP_RETRIES[0]):
    """Line, bias and shifters, with vcntl and the band bits stepping at the step starts.

    The reference starts high, so the first rising edge follows a low half
    period as in steady state.
    """
    period = run.period
    outputs = " ".join(f"o{k}_p o{k}_n" for k in range(10))
    lines = [
        f".options method=trap rshunt={retry[0]:g} {retry[1]}".rstrip(),
        f"Vline vdd_line 0 {vdd}",
        f"Vshift vdd 0 {vdd}",
        f"Vcntl vcntl 0 pwl({pwl(run, lambda step: step.vcntl)})",
        f"Vband0 band0 0 pwl({pwl(run, lambda step: (step.band & 1) * vdd)})",
        f"Vband1 band1 0 pwl({pwl(run, lambda step: (step.band >> 1) * vdd)})",
        f"Vref_p ref_p 0 pulse({vdd} 0 {START} {EDGE} {EDGE} {period / 2 - EDGE} {period})",
        f"Vref_n ref_n 0 pulse(0 {vdd} {START} {EDGE} {EDGE} {period / 2 - EDGE} {period})",
        f"Rref_p ref_p in_p {SOURCE_OHMS}",
        f"Rref_n ref_n in_n {SOURCE_OHMS}",
        "Xbias vcntl vbn vbp vdd_line 0 line_bias",
        f"Vduty vduty 0 {{vdd/2{run.steps[0].vduty:+.4f}}}",
        "Xduty_bias vduty skew_p skew_n vdd_line 0 duty_bias",
        f"Xline in_p in_n vbn vbp skew_p skew_n band0 band1 {outputs} vdd_line 0 delay_line",
    ]
    for k in range(10):
        lines.append(f"Xshift{k} o{k}_p o{k}_n tap{k} tap_b{k} timing{k} vdd 0 level_shifter")
        for node in (f"tap{k}", f"tap_b{k}", f"timing{k}"):
            lines.append(f"C{node} {node} 0 {TAP_LOAD}")
    taps = " ".join(f"v(timing{k})" for k in range(10))
    outputs = " ".join(f"v(o{k}_p,o{k}_n)" for k in STAGE_OUTPUTS)
    lines += [
        ".control",
        f"tran {MAX_STEP} {run.stop:.9e} 0 {MAX_STEP}",
        f"wrdata {run.name}.dat {taps} i(vline) {outputs}",
        "let sim_end = time[length(time)-1]",
        "print sim_end",
        ".endc",
    ]
    return "\n".join(lines)


def simulate(run, vdd, header, netlist, workdir):
    for retry in OP_RETRIES:
        deck = spice.deck_text(f"line bench, {run.name}", deck_body(run, vdd, retry), header,
                               netlist, includes=["circuits/delay_line.sp"])
        try:
            spice.run(deck, run.name, workdir, stop_time=run.stop)
            return run
        except spice.SimulationError:
            log = Path(workdir) / f"{run.name}.log"
            if retry == OP_RETRIES[-1] or not log.is_file() or OP_FAILED not in log.read_text(
                    errors="replace"):
                raise
        print(f"{run.name}: no operating point, running again", file=sys.stderr)


def step_slope(time, outputs, step):
    """Crossing slope of the stage outputs along a step's first judged edge, both senses, in mV/ps."""
    return 1e-9 * float(np.mean(line.crossing_slope(time, outputs, step.first_launch, step.period)))


def measure_run(run, vdd, workdir):
    time, columns = spice.read_wrdata(Path(workdir) / f"{run.name}.dat", COLUMNS)
    taps, current, outputs = columns[:10], columns[10], columns[11:]
    edges = line.tap_edges(time, taps, vdd / 2)
    launch, arrival = line.edge_chains(edges, run.period)
    reported = False
    for step in run.steps:
        if step.kind == "fast" and step.role == "bottom":
            step.switching = {k: line.switches_every_cycle(edges[k], step.first_launch, step.edges,
                                                           run.period) for k in (1, 2, 3)}
        span = (time >= step.first_launch) & (time <= step.first_launch + step.edges * run.period)
        charge = np.trapezoid(current[span], time[span])
        step.power = -float(charge / (time[span][-1] - time[span][0])) * vdd * 1e3
        try:
            step.delay = 1e9 * line.step_delay(edges[0], launch, arrival, step.first_launch,
                                               step.end, step.edges)
        except line.MeasurementError as error:
            # a stall run loses edges at every step after its stall, so only the first is told
            if step.kind != "stall" or not reported:
                print(f"{run.name}, {step.role} at {step.vcntl:.3f} V: {error}", file=sys.stderr)
            reported = True
        if step.kind == "fast" and step.delay is not None:
            step.slope = step_slope(time, outputs, step)
    return run


def duty_run(band, rate, level, period, vcntl, vdd):
    """One level of vduty at a lock point, started from its own operating point.

    The skew nets settle over several ns behind duty_bias's holding caps, so a step of vduty inside
    one transient would cost more than a fresh start.
    """
    step = Point(band, vcntl, level, DUTY_EDGES, vduty=DUTY_OFFSETS[level], rate=rate)
    return Run(f"duty_band{band}_{rate}_{level}", "duty", period, [step])


def duty_schedule(run, stretch):
    step = run.steps[0]
    period = run.period
    step.kind, step.period, step.start = run.kind, period, 0.0
    step.first_launch = START + period / 2 + DUTY_DISCARD * period
    last_fall = step.first_launch + (step.edges - 1) * period + period / 2
    step.end = last_fall + stretch * period + LAST_TAP
    run.stop = step.end
    return run


def measure_duty(run, vdd, workdir):
    """D_rise and D_fall of the line from phase 0 to phase 9, each followed through every tap."""
    time, columns = spice.read_wrdata(Path(workdir) / f"{run.name}.dat", COLUMNS)
    taps, outputs = columns[:10], columns[11:]
    step = run.steps[0]
    delays = []
    for edge in ("rise", "fall"):
        edges = line.tap_edges(time, taps, vdd / 2, edge)
        launch, arrival = line.edge_chains(edges, run.period)
        delays.append(line.step_delay(edges[0], launch, arrival, step.first_launch, step.end,
                                      step.edges))
    step.delay, step.fall = (1e9 * delay for delay in delays)
    if step.role == "zero":
        step.slope = step_slope(time, outputs, step)
    return run


def lock_table(points, band):
    """Delay of one band at every vcntl of its fast and slow runs, the fast one's where both ran."""
    table = {}
    for kind in ("fast", "slow"):
        for p in points:
            if p.band == band and p.kind == kind and p.delay is not None:
                table.setdefault(p.vcntl, p.delay)
    return table


def guess_runs(points, vdd, stretch):
    """A first try at the lock point D_rise = T of each judged point, at the zero level."""
    runs = []
    for band, rate in DUTY_POINTS:
        source = [p for p in points if p.band == band and p.kind == rate]
        if not source:
            raise line.MeasurementError(f"band {band}: no {rate} run for the duty knob")
        period = source[0].period
        table = lock_table(points, band)
        vcntl = line.vcntl_for_delay(list(table), list(table.values()), period * 1e9)
        runs.append(duty_schedule(duty_run(band, rate, "guess", period, vcntl, vdd), stretch))
    return runs


def duty_runs(points, guesses, vdd, stretch):
    """Every level of vduty at the lock point of each judged point, the slope steps at the first.

    The table's steps lie 0.2 V apart, where the tuning curve bends, and the first try landed up
    to 20% off the period at tt. Interpolated again between it and its table neighbours, the
    lock point lands within about 1%.
    """
    runs = []
    for index, guess in enumerate(guesses):
        step = guess.steps[0]
        table = lock_table(points, step.band)
        table[step.vcntl] = step.delay
        vcntl = line.vcntl_for_delay(list(table), list(table.values()), guess.period * 1e9)
        levels = ("zero", "high", "low") + (("plus", "minus") if index == DUTY_SLOPE_POINT else ())
        runs += [duty_schedule(duty_run(step.band, step.rate, level, guess.period, vcntl, vdd),
                               stretch) for level in levels]
    return runs


def later_runs(presets, vdd):
    """Each band at its fastest and slowest rate, from the presets at 400 MHz.

    Band k is chosen from the rate at which band k - 1 reads short down to
    the rate at which it reads short itself, each clamped to 320 to 500 MHz.
    """
    runs = []
    for band in range(4):
        if presets[band] is None:
            raise line.MeasurementError(f"band {band} lost edges at the preset at 400 MHz")
    for band in range(4):
        fast = FASTEST_PERIOD if band == 0 else clamp_period(presets[band - 1] * 1e-9 / SHORT)
        slow = SLOWEST_PERIOD if band == 3 else clamp_period(presets[band] * 1e-9 / SHORT)
        if band > 0:
            runs.append(fast_run(band, fast, vdd))
        if band < 3:
            runs.append(slow_run(band, slow, vdd))
    return runs


def run_all(vdd, corner, header, netlist, workdir):
    stretch = CORNER_STRETCH.get(corner, max(CORNER_STRETCH.values()))
    first = [schedule(preset_run(vdd), stretch, PRESET_GUESS),
             schedule(fast_run(0, FASTEST_PERIOD, vdd), stretch, PRESET_GUESS),
             schedule(slow_run(3, SLOWEST_PERIOD, vdd), stretch, PRESET_GUESS)]
    with ThreadPoolExecutor(max_workers=spice.workers(PROCESSES)) as pool:
        futures = [pool.submit(simulate, run, vdd, header, netlist, workdir) for run in first]
        presets = measure_run(futures[0].result(), vdd, workdir)
        measured = {step.band: step.delay for step in presets.steps}
        second = later_runs(measured, vdd)
        for run in second:
            schedule(run, stretch, measured)
        second.sort(key=lambda run: run.stop, reverse=True)
        futures += [pool.submit(simulate, run, vdd, header, netlist, workdir) for run in second]
        runs = [future.result() for future in futures]
        for run in runs[1:]:
            measure_run(run, vdd, workdir)
        points = [step for run in runs for step in run.steps]
        stall = [pool.submit(simulate, run, vdd, header, netlist, workdir)
                 for run in stall_runs(points, vdd)]
        guesses = [measure_duty(future.result(), vdd, workdir) for future in
                   [pool.submit(simulate, run, vdd, header, netlist, workdir)
                    for run in guess_runs(points, vdd, stretch)]]
        duty = [measure_duty(future.result(), vdd, workdir) for future in
                [pool.submit(simulate, run, vdd, header, netlist, workdir)
                 for run in duty_runs(points, guesses, vdd, stretch)]]
        stall = [measure_run(future.result(), vdd, workdir) for future in stall]
    return runs + guesses + duty + stall


def figures(points):
    bands = range(4)
    points = [p for p in points if p.kind not in ("duty", "stall")]

    def find(band, kind, role):
        found = [p for p in points if p.band == band and p.kind == kind and p.role == role]
        if len(found) != 1:
            raise line.MeasurementError(f"band {band}: no {role} step in the {kind} run")
        return found[0]

    def at(band, kind, role):
        delay = find(band, kind, role).delay
        return STALLED if delay is None else delay

    presets = [at(band, "presets", "preset") for band in bands]
    fast_period = [find(band, "fast", "top").period * 1e9 for band in bands]
    top = [at(band, "fast", "top") for band in bands]
    fast_preset = [at(band, "fast", "preset") for band in bands]
    slow_preset = [at(band, "slow", "preset") for band in bands]
    bottom = [at(band, "slow", "bottom") for band in bands]
    judged = [p for p in points if not p.role.startswith("vcntl")
              and not (p.kind == "fast" and p.role in STALL_ROLES)]
    power = [p.power for p in points if p.kind == "fast" and p.role == "top" and p.delay is not None]
    if not power:
        raise line.MeasurementError("the line stalled at the window top in every band")

    result = {
        "stalled_points": sum(p.delay is None for p in judged),
        "min_delay_ns": top[0] if top[0] > 0 else STOPPED,
        "max_delay_ns": bottom[3],
        "overlap_pct": line.overlap_pct(bottom, top),
    }
    for band in bands:
        result[f"preset_band{band}_ns"] = presets[band]
    result.update({
        "ratio_preset_top_min": line.ratio_min(fast_preset, top),
        "ratio_bottom_preset_min": line.ratio_min(bottom, slow_preset),
        "band_ratio_margin_min": line.band_ratio_margin(presets, top),
    })

    # stall case at the window bottom at the fastest rate of each band
    ratios, reads_over, stalled_bands = [], True, 0
    for band in bands:
        search = [find(band, "fast", role).delay for role in ("preset",) + STALL_ROLES]
        delay, stalled = line.stall_delay(search)
        switching = find(band, "fast", "bottom").switching
        switches = len(switching) == 3 and all(switching.values())
        result[f"period_fast_band{band}_ns"] = fast_period[band]
        result[f"period_slow_band{band}_ns"] = find(band, "slow", "preset").period * 1e9
        result[f"stall_delay_band{band}_ns"] = delay
        result[f"stall_band{band}"] = int(stalled)
        result[f"stall_phases_switch_band{band}"] = int(switches)
        ratios.append(delay / fast_period[band])
        reads_over = reads_over and switches
        stalled_bands += stalled
    result["stalled_bands"] = stalled_bands
    result["stall_delay_ratio_min"] = min(ratios)
    result["stall_reads_over"] = int(reads_over)

    slow = [p for p in points if p.band == 3 and p.kind == "fast" and p.delay is not None]
    kd, kd_vcntl = line.delay_gain([p.vcntl for p in slow], [p.delay for p in slow],
                                   fast_period[3])
    result.update({"kd_band3_ns_per_v": kd, "kd_band3_vcntl": kd_vcntl,
                   "line_power_mw": max(power)})
    for role, kind, band in (("vcntl_zero", "slow", 3), ("vcntl_vdd", "fast", 0)):
        delay = find(band, kind, role).delay
        result[f"line_runs_{role}"] = 0 if delay is None else 1
        result[f"delay_{role}_ns"] = STOPPED if delay is None else delay
    return result


def stall_figures(points):
    """Stall ratio of each band in its stall run, and the period and vcntl it was found at."""
    result = {}
    for band in range(4):
        steps = sorted((p for p in points if p.band == band and p.kind == "stall"),
                       key=lambda p: p.first_launch)
        if not steps:
            raise line.MeasurementError(f"band {band}: no stall run")
        period = steps[0].period * 1e9
        ratio, found = line.stall_ratio([p.delay for p in steps], period)
        passed = []
        for step in steps:
            if step.delay is None:
                break
            passed.append(step)
        result[f"stall_ratio_band{band}"] = ratio
        result[f"stall_found_band{band}"] = int(found)
        result[f"stall_period_band{band}_ns"] = period
        result[f"stall_vcntl_band{band}"] = (max(passed, key=lambda p: p.delay).vcntl if passed
                                             else STOPPED)
    return result


def duty_figures(points):
    """The knob's moves at every judged point, its smallest move, and the zero level and slope."""
    result, skews = {}, {}
    for index, (band, rate) in enumerate(DUTY_POINTS):
        levels = {p.role: p for p in points if p.kind == "duty" and p.band == band and p.rate == rate}
        skew = {level: 1e3 * (p.fall - p.delay) for level, p in levels.items()
                if p.delay is not None and p.fall is not None}
        name = f"band{band}_{rate}"
        high, low = line.duty_moves(skew)
        zero = levels["zero"]
        result.update({f"duty_skew_{name}_ps": skew["zero"],
                       f"duty_move_high_{name}_ps": high,
                       f"duty_move_low_{name}_ps": low,
                       f"duty_rise_{name}_ns": zero.delay,
                       f"duty_period_{name}_ns": zero.period * 1e9,
                       f"duty_vcntl_{name}": zero.vcntl})
        if index == DUTY_SLOPE_POINT:
            result["duty_skew_zero_ps"] = skew["zero"]
            result["duty_slope_ps_per_mv"] = line.duty_slope(skew, DUTY_STEP * 1e3)
        skews[name] = skew
    move, name, end = line.duty_range(skews)
    result["duty_range_ps"] = move
    result["duty_weakest_band"] = int(name[len("band")])
    result["duty_weakest_end_mv"] = 1e3 * DUTY_OFFSETS[end]
    return result


def slope_figures(points):
    """Slope of the line's differential crossing at each band's lock point at its fastest rate, in mV/ps.

    A band with a duty lock point takes the slope from that deck. The others interpolate it between
    the steps of their fast run either side of the lock point, and the duty points give the error
    of that interpolation.
    """
    locked = {p.band: p for p in points if p.kind == "duty" and p.role == "zero" and p.rate == "fast"}
    result, gaps = {}, []
    for band in range(4):
        steps = [p for p in points if p.band == band and p.kind == "fast" and p.slope is not None]
        if not steps:
            raise line.MeasurementError(f"band {band}: no crossing slope in the fast run")
        period = steps[0].period * 1e9
        try:
            interpolated = line.slope_at_delay([p.delay for p in steps], [p.slope for p in steps], period)
        except line.MeasurementError as error:
            raise line.MeasurementError(f"band {band}: {error}") from None
        if band in locked:
            direct = locked[band].slope
            if direct is None or not (math.isfinite(direct) and direct > 0):
                raise line.MeasurementError(f"band {band}: no crossing slope at the duty lock point")
            gaps.append(100 * (interpolated - direct) / direct)
            result[f"crossing_slope_band{band}_mv_per_ps"] = direct
        else:
            result[f"crossing_slope_band{band}_mv_per_ps"] = interpolated
        where = (f"at the duty lock point, {interpolated:.3f} mV/ps between the fast run's steps" if band in locked
                 else "between the fast run's steps")
        print(f"band {band} at {period:.3f} ns: crossing slope "
              f"{result[f'crossing_slope_band{band}_mv_per_ps']:.3f} mV/ps {where}")
    if not gaps:
        raise line.MeasurementError("no duty lock point to check the interpolated slopes against")
    result["crossing_slope_min_mv_per_ps"] = min(result[f"crossing_slope_band{band}_mv_per_ps"] for band in range(4))
    result["crossing_slope_interpolation_pct"] = max(gaps, key=abs)
    return result


def write_table(points, path):
    rows = ["band,vcntl,delay_ns,period_ns"]
    tuning = (p for p in points if p.delay is not None and p.kind not in ("presets", "duty", "stall"))
    for point in sorted(tuning,
                        key=lambda p: (p.band, p.vcntl, p.period)):
        rows.append(f"{point.band},{point.vcntl:.4f},{point.delay:.4f},{point.period * 1e9:.4f}")
    Path(path).write_text("\n".join(rows) + "\n")


def write_stall_table(points, path):
    rows = ["band,vcntl,delay_ns,period_ns"]
    for point in (p for p in points if p.kind == "stall"):
        delay = "" if point.delay is None else f"{point.delay:.4f}"
        rows.append(f"{point.band},{point.vcntl:.4f},{delay},{point.period * 1e9:.4f}")
    Path(path).write_text("\n".join(rows) + "\n")


def main():
    header, netlist, workdir = spice.signoff_env()
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise line.MeasurementError("SIGNOFF_VDD is unset or not a number") from None
    corner = os.environ.get("SIGNOFF_CORNER", "")
    runs = run_all(vdd, corner, header, netlist, workdir)
    points = [step for run in runs for step in run.steps]
    result = figures(points)
    result.update(duty_figures(points))
    result.update(stall_figures(points))
    result.update(slope_figures(points))
    write_table(points, Path(workdir) / "tuning.csv")
    write_stall_table(points, Path(workdir) / "stall.csv")
    for name, value in result.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, line.MeasurementError) as error:
        print(f"line bench failed: {error}", file=sys.stderr)
        sys.exit(1)
