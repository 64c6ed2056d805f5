"""pfdcp bench: static offsets of the main and the duty detector and pump over their windows and mismatch seeds."""

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from shudlx import measure, spice  # noqa: E402
from shudlx.mismatch import apply_mismatch  # noqa: E402

PS = 1e-12
PERIOD = 2.5e-9
EDGE = 20e-12
SOURCE_OHMS = 1000
# With a 2 ps step and edges on round times a transient once aborted at a ref edge (time step
# too small), so the first edge is kept off round times.
START = 0.3013e-9

# time step
# Fine steps are needed only where the flip-flops switch and the pumps deliver their charge. A
# source held at zero has a corner every GRID_SPACING through a window around each clock edge,
# and ngspice starts every interval between breakpoints at a tenth of its length, so the step
# there stays under 1 ps. Between the windows it grows to QUIET_STEP.
# At tt this reads every offset within 0.15 ps of a run at a fixed 1 ps step (PFDCP_FIXED_STEP=1),
# where the fixed 1.9 ps step used before was up to 0.6 ps off. Without the grid, a 10 or 20 ps
# largest step ended in a time step too small at a clock edge, or, with tolerances tight enough
# for the offsets, cost as much as the fixed step. A 3 ps spacing moved one offset by 0.17 ps
# when the windows opened 5 ps earlier.
GRID_SPACING = 2e-12
QUIET_STEP = 40e-12
PRINT_STEP = 1.9e-12
# compared edges up to the end of the pump's pulses, other edges until they are through
WINDOW_BEFORE = 20e-12
WINDOW_AFTER = 60e-12
PASSED_AFTER = 20e-12
HOLD_CYCLES = 1
OFFSETS = (-5 * PS, 0.0, 5 * PS)
SEED_SPAN = 4 * PS
# At the window bottom vcntl carries a ripple with a period of two cycles, and drifts read over
# one cycle alternated by up to 10 uV at ff, so every fit spans two cycles. The first cycle after
# fb moves is kept. It reads 1 to 4 uV low, which moves an offset by 0.2 ps at most (ss), where
# skipping it would lengthen every run by a fifth.
SEGMENT_CYCLES = 2
SKIP_CYCLES = 0
# Seed runs read one cycle an offset. Against two-cycle fits this moved the seeds' offsets by
# -0.01 to +0.14 ps at tt, ss and ff, mostly from the first cycle after fb moves.
SEED_SEGMENT_CYCLES = 1
# the run stops just after the last sample
TAIL = 50 * PS
SEEDS = 20
SEED_BASE = 1000
MISMATCH_CELLS = ("phase_detector", "charge_pump")

# duty loop
DUTY_SWING = 0.12
DUTY_CELLS = ("duty_detector", "duty_pump")
# vduty has no ripple (its drift repeats within 0.1 uV a cycle at tt), so one cycle a skew
DUTY_SEGMENT_CYCLES = 1
# No compared edge is spent under the hold. The first one reads 1.8 uV (0.03 ps) from the later
# ones at tt, and a held edge would lengthen every duty run by half.
DUTY_HOLD_CYCLES = 0
# the loop core's inverters from the timing taps of phase 0 and phase 9 to the duty detector
LOOP_CORE = Path(__file__).resolve().parent.parent / "circuits/loop_core.sp"
DUTY_INPUT_PREFIXES = ("Nduty_ref_", "Nduty_fb_", "Cw_duty_ref ", "Cw_duty_fb ")
# four, so that the seeds use the cores that the other benches leave at the end of CI
WORKERS = 4


class MeasurementError(RuntimeError):
    pass


# window points

def window_points(vdd):
    return {"bottom": 0.15, "middle": vdd / 2, "top": vdd - 0.15}


def duty_points(vdd):
    return {"low": vdd / 2 - DUTY_SWING, "zero": vdd / 2, "high": vdd / 2 + DUTY_SWING}


# measurements

def segment_drifts(samples, offsets, cycles, skip):
    """vcntl drift per cycle in each offset segment, from a line fit over its settled cycles.

    samples holds vcntl read once a cycle: sample 0 before the first measured cycle, then one
    after each cycle, segment by segment.
    """
    samples = np.asarray(samples, dtype=float)
    if len(offsets) == 0 or cycles - skip < 1 or skip < 0:
        raise MeasurementError("segments too short to fit a drift")
    if samples.ndim != 1 or len(samples) != len(offsets) * cycles + 1:
        raise MeasurementError(f"expected {len(offsets) * cycles + 1} vcntl samples, got {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("vcntl samples that are not numbers")
    drifts = []
    for index in range(len(offsets)):
        first = index * cycles + skip
        points = samples[first:(index + 1) * cycles + 1]
        slope = np.polyfit(np.arange(len(points)), points, 1)[0]
        drifts.append(float(slope))
    return drifts


def zero_offset(offsets, drifts):
    """Offset at which the drift crosses zero, interpolated between the two offsets around it.

    The drift is piecewise linear with a knee near zero offset, where up and down swap the
    role of the wider pulse, so the crossing is taken between neighbours. Outside the measured
    range the nearest end pair is extended. fb later than ref widens up, so the drift must rise
    with the offset, and a flat or falling pair means a swapped edge or a dead pump.
    """
    offsets = np.asarray(offsets, dtype=float)
    drifts = np.asarray(drifts, dtype=float)
    if offsets.shape != drifts.shape or offsets.ndim != 1 or len(offsets) < 2:
        raise MeasurementError("need at least two offsets with one drift each")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(drifts))):
        raise MeasurementError("offsets or drifts that are not numbers")
    order = np.argsort(offsets)
    offsets, drifts = offsets[order], drifts[order]
    if np.any(np.diff(offsets) <= 0):
        raise MeasurementError("repeated offsets")
    if np.any(np.diff(drifts) <= 0):
        raise MeasurementError("drift does not rise with the fb delay")
    index = int(np.searchsorted(drifts, 0.0))
    index = min(max(index, 1), len(offsets) - 1)
    x0, x1 = offsets[index - 1], offsets[index]
    y0, y1 = drifts[index - 1], drifts[index]
    return float(x0 - y0 * (x1 - x0) / (y1 - y0))


def limiter_acted(time, dnen, upcut, vdd, start):
    """Whether the pump's window limiter cut a source at or after start (dnen low or upcut high)."""
    time, dnen, upcut = (np.asarray(v, dtype=float) for v in (time, dnen, upcut))
    if not (time.shape == dnen.shape == upcut.shape) or time.ndim != 1:
        raise MeasurementError("limiter signals of unequal length")
    window = time >= start
    if not np.any(window):
        raise MeasurementError("no limiter samples after the start")
    if not (np.all(np.isfinite(dnen[window])) and np.all(np.isfinite(upcut[window]))):
        raise MeasurementError("limiter samples that are not numbers")
    return bool(np.any(dnen[window] < vdd / 2) or np.any(upcut[window] > vdd / 2))


def duty_zero_skew(samples, skews, cycles=None):
    """Falling-edge skew of phase 9 at which the duty pump's net charge per cycle is zero.

    samples holds vduty read once a cycle as for segment_drifts. Each drift is the net charge
    of one cycle over the duty capacitor, and a later fall of phase 9 gives up, so the charge
    must rise with the skew.
    """
    cycles = DUTY_SEGMENT_CYCLES if cycles is None else cycles
    return zero_offset(skews, segment_drifts(samples, skews, cycles, 0))


def extreme_points(nominal):
    """The points of the highest and the lowest nominal offset, in the order given.

    A seed's offset moves from point to point much as the nominal offset does, so the worst of
    either sign lies at these two, and the seeds skip the others (PFDCP_FULL=1 runs them all).
    """
    offsets = {where: r["offset"] for where, r in nominal.items()}
    if len(offsets) < 2:
        raise MeasurementError("need at least two points to choose from")
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in offsets.values()):
        raise MeasurementError("a nominal offset that is not a number")
    high = max(offsets, key=offsets.get)
    low = min(offsets, key=offsets.get)
    if high == low:
        low = next(where for where in offsets if where != high)
    return [where for where in offsets if where in (high, low)]


def worst_offset(values):
    """Largest magnitude of a set of offsets, with its sign."""
    values = list(values)
    if not values:
        raise MeasurementError("no offsets to take the worst of")
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise MeasurementError("an offset that is not a number")
    return max(values, key=abs)


# time step

def level_changes(points, rising):
    """Start and end of every rising or every falling edge of PWL points."""
    return [(t0, t1) for (t0, a), (t1, b) in zip(points, points[1:]) if a != b and bool(b) == rising]


def edge_windows(compared, passed):
    """Spans around the compared edges and the other clock edges, merged where they meet."""
    spans = [(t0 - WINDOW_BEFORE, t1 + WINDOW_AFTER) for t0, t1 in compared]
    spans += [(t0 - WINDOW_BEFORE, t1 + PASSED_AFTER) for t0, t1 in passed]
    merged = []
    for start, stop in sorted((max(start, 0.0), stop) for start, stop in spans):
        if merged and start <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], stop))
        else:
            merged.append((start, stop))
    return merged


def grid_points(windows, spacing=None):
    """PWL points of a source held at 0 with a corner every spacing across each window."""
    spacing = GRID_SPACING if spacing is None else spacing
    if spacing <= 0:
        raise MeasurementError("grid spacing must be positive")
    times = [0.0]
    for start, stop in windows:
        count = int(math.ceil((stop - start) / spacing - 1e-9))
        times += [t for t in (start + k * spacing for k in range(count + 1)) if t > times[-1] + spacing / 10]
    return [(t, 0) for t in times]


def fixed_step():
    """PFDCP_FIXED_STEP in ps as seconds, or None when it is unset."""
    value = os.environ.get("PFDCP_FIXED_STEP")
    if value is None:
        return None
    try:
        step = float(value) * PS
    except ValueError:
        raise MeasurementError("PFDCP_FIXED_STEP is not a number") from None
    if not (math.isfinite(step) and step > 0):
        raise MeasurementError("PFDCP_FIXED_STEP must be above zero")
    return step


def transient_lines(compared, passed, stop):
    """The step grid and the .tran line for fine steps around the given edges.

    PFDCP_FIXED_STEP instead runs the whole deck at that step without a grid, as a reference.
    """
    step = fixed_step()
    if step is not None:
        return [f".tran {step:.4e} {stop:.6e} 0 {step:.4e}"]
    grid = spice.pwl_source("grid", "step_grid", grid_points(edge_windows(compared, passed)))
    return [grid, f".tran {PRINT_STEP} {stop:.6e} 0 {QUIET_STEP}"]


# operating point
# A seed deck is given its nominal deck's operating point as a nodeset. On its own it reached
# the operating point through gmin stepping in some 750 Newton iterations, a seventh of the run.

def operating_point(log):
    """Node voltages of the initial transient solution in an ngspice log."""
    if "Initial Transient Solution" not in log:
        raise MeasurementError("no initial transient solution in the log")
    table = log.split("Initial Transient Solution", 1)[1].split("No. of Data Rows", 1)[0]
    voltages = {}
    for name, value in re.findall(r"^(\S+)[ \t]+(\S+)[ \t]*$", table, re.MULTILINE):
        if "#" in name:
            continue
        try:
            voltages[name] = float(value)
        except ValueError:
            continue
    if not voltages:
        raise MeasurementError("an initial transient solution without node voltages")
    if not all(math.isfinite(v) for v in voltages.values()):
        raise MeasurementError("node voltages that are not numbers")
    return voltages


def nodeset_lines(voltages):
    return [f".nodeset v({name})={value:.6g}" for name, value in (voltages or {}).items()]


def arm_points():
    return [(0.0, 0), (START / 2, 0), (START / 2 + EDGE, 1)]


# deck
# vcntl is held at the window point through the first cycle, then left on the loop capacitor while
# fb steps through the offsets. The offset at which vcntl stops drifting is the static offset.

def clock_points(offsets, cycles=SEGMENT_CYCLES):
    """PWL points of ref and fb, fb moved by each offset for the given cycles after the hold."""
    delays = [offsets[0]] * HOLD_CYCLES
    for offset in offsets:
        delays += [offset] * cycles
    ref, fb = [(0.0, 0)], [(0.0, 0)]
    for n, delay in enumerate(delays):
        for points, shift in ((ref, 0.0), (fb, delay)):
            rise = START + n * PERIOD + shift
            fall = rise + PERIOD / 2
            points += [(rise - EDGE / 2, 0), (rise + EDGE / 2, 1), (fall - EDGE / 2, 1), (fall + EDGE / 2, 0)]
    return ref, fb, sample_times(offsets, cycles)[-1] + TAIL


def sample_times(offsets, cycles=SEGMENT_CYCLES):
    """vcntl read half a period after each ref edge, from the last hold cycle on."""
    first = HOLD_CYCLES - 1
    count = len(offsets) * cycles + 1
    return [START + (first + k) * PERIOD + PERIOD / 2 for k in range(count)]


def deck_body(point, offsets, data_file, cycles=SEGMENT_CYCLES, nodeset=None):
    ref, fb, stop = clock_points(offsets, cycles)
    release = START + (HOLD_CYCLES - 1) * PERIOD + PERIOD / 4
    lines = [
        "Vdd vdd 0 {vdd}", "Vss vss 0 0",
        spice.pwl_source("ref", "ref_source", ref), spice.pwl_source("fb", "fb_source", fb),
        f"Rref ref_source ref {SOURCE_OHMS}", f"Rfb fb_source fb {SOURCE_OHMS}",
        "* phase 0 drives the sampling clock buffer, phase 9 its dummy and the input stage of latch 9",
        "Xref_load ref ref_load vdd vss clock_buffer",
        "Xfb_load fb fb_load vdd vss clock_buffer",
        "Nfb_latch_p fb_latch fb vdd vdd pmos_lvt nfin=2 l=20n",
        "Nfb_latch_n fb_latch fb vss vss nmos_lvt nfin=2 l=20n",
        "Cfb_latch fb_latch vss {wire_cap}",
        "* arm rises after the operating point, so the detector starts from reset",
        f"Varm arm 0 PWL(0 0 {START / 2:.6e} 0 {START / 2 + EDGE:.6e} {{vdd}})",
        "Vover over 0 0", "Vunder under 0 0", "Vpreset preset 0 0",
        "Xdetector ref fb arm over under up up_b down down_b vdd vss phase_detector",
        "Xbias ibias vdd vss ptat_bias",
        "Xpump up up_b down down_b ibias vdd vdd vcntl vdd vss charge_pump",
        "Xfilter vcntl preset vdd vss loop_filter",
        "* vcntl held at the window point until the pump has settled",
        f"Vhold hold 0 {point:.6f}",
        f"Vrelease release 0 PWL(0 1 {release:.6e} 1 {release + 10 * PS:.6e} 0)",
        "* a 10 ohm hold, exactly zero once released",
        "Bhold hold vcntl I = v(release) * 0.1 * (v(hold) - v(vcntl))",
        *nodeset_lines(nodeset),
        *transient_lines(level_changes(ref, True) + level_changes(fb, True),
                         level_changes(ref, False) + level_changes(fb, False) + level_changes(arm_points(), True),
                         stop),
        ".control", "run",
        f"wrdata {data_file} v(vcntl) v(up) v(down) v(xpump.dnen) v(xpump.upcut)",
        "let sim_end = time[length(time)-1]", "print sim_end", ".endc",
    ]
    return "\n".join(lines), stop


def load_run(path, stop):
    try:
        time, values = spice.read_wrdata(path, 5)
    except (ValueError, spice.SimulationError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    if len(time) < 2 or np.any(np.diff(time) < 0) or time[-1] < stop * (1 - 1e-6):
        raise MeasurementError(f"{path}: time does not run from 0 to {stop:.4e} s")
    if not all(np.all(np.isfinite(v)) for v in values):
        raise MeasurementError(f"{path}: values that are not numbers")
    return time, values


def measure_run(name, point, header, netlist, workdir, vdd, offsets, cycles=SEGMENT_CYCLES, nodeset=None):
    """Zero-drift offset and the overlap at one window point for one netlist.

    The offset is None where the window limiter acted, because the pump then has no steady drift.
    """
    data = f"{name}.dat"
    body, stop = deck_body(point, offsets, data, cycles, nodeset)
    deck = spice.deck_text(f"pfdcp bench, {name}", body, header, netlist)
    log = spice.run(deck, name, workdir, stop_time=stop)
    time, (vcntl, up, down, dnen, upcut) = load_run(Path(workdir) / data, stop)
    times = sample_times(offsets, cycles)
    if limiter_acted(time, dnen, upcut, vdd, times[0]):
        return {"name": name, "offset": None}
    samples = np.interp(times, time, vcntl)
    drifts = segment_drifts(samples, offsets, cycles, min(SKIP_CYCLES, cycles - 1))
    centre = int(np.argmin(np.abs(offsets)))
    cycle = START + (HOLD_CYCLES + (centre + 1) * cycles - 1) * PERIOD
    overlap = measure.overlap_time(time, up, down, vdd / 2, cycle - PERIOD / 4, cycle + PERIOD / 4)
    return {"name": name, "offset": zero_offset(offsets, drifts), "drifts": drifts, "overlap": overlap,
            "vcntl": float(samples[-1]), "operating_point": operating_point(log)}


# duty deck
# The phases start low, and phase 0's first rising edge takes arm into the duty detector. vduty is
# held at the knob's point until then, and phase 9's falling edge steps through the skews with the
# rising edges left aligned.

def duty_clock_points(skews):
    """PWL points of phase 0 and phase 9, phase 9's fall moved by each skew in turn."""
    delays = [skews[0]] * DUTY_HOLD_CYCLES
    for skew in skews:
        delays += [skew] * DUTY_SEGMENT_CYCLES
    phase0, phase9 = [(0.0, 0)], [(0.0, 0)]
    for n, delay in enumerate(delays):
        for points, shift in ((phase0, 0.0), (phase9, delay)):
            rise = START + n * PERIOD
            fall = rise + PERIOD / 2 + shift
            points += [(rise - EDGE / 2, 0), (rise + EDGE / 2, 1), (fall - EDGE / 2, 1), (fall + EDGE / 2, 0)]
    return phase0, phase9, duty_sample_times(skews)[-1] + TAIL


def duty_sample_times(skews):
    """vduty read 3/8 of a period after each compared falling edge of phase 0.

    Without a held edge the first sample lies between phase 0's first rising and falling edges.
    """
    count = len(skews) * DUTY_SEGMENT_CYCLES
    falls = [START + PERIOD / 2 + (DUTY_HOLD_CYCLES + k) * PERIOD for k in range(count)]
    first = falls[0] - PERIOD + 3 * PERIOD / 8 if DUTY_HOLD_CYCLES else START + PERIOD / 4
    return [first] + [fall + 3 * PERIOD / 8 for fall in falls]


def duty_inputs(core_text):
    """The loop core's two input inverters of the duty detector as one subcircuit.

    Each device then draws its own mismatch, as it does in the core.
    """
    found = [line.strip() for line in core_text.splitlines() if line.startswith(DUTY_INPUT_PREFIXES)]
    for prefix in DUTY_INPUT_PREFIXES:
        if not any(line.startswith(prefix) for line in found):
            raise MeasurementError(f"no {prefix.strip()} line in the loop core")
    for line in found:
        if line.startswith("N") and line.split()[1] not in ("duty_ref", "duty_fb"):
            raise MeasurementError(f"a duty input device that drives neither duty_ref nor duty_fb: {line}")
    ref = [line for line in found if "duty_ref" in line]
    fb = [line.replace("duty_fb", "duty_ref").replace("phase9", "phase0") for line in found if "duty_fb" in line]
    if sorted(ref) != sorted(fb):
        raise MeasurementError("the duty detector's two input inverters are not matched")
    return "\n".join([".subckt duty_inputs phase0 phase9 duty_ref duty_fb vdd vss", *found,
                      ".ends duty_inputs", ""])


def duty_deck_body(point, skews, data_file, nodeset=None):
    phase0, phase9, stop = duty_clock_points(skews)
    release = duty_sample_times(skews)[0] - PERIOD / 8
    lines = [
        "Vdd vdd 0 {vdd}", "Vss vss 0 0",
        spice.pwl_source("phase0", "phase0_source", phase0), spice.pwl_source("phase9", "phase9_source", phase9),
        f"Rphase0 phase0_source phase0 {SOURCE_OHMS}", f"Rphase9 phase9_source phase9 {SOURCE_OHMS}",
        "Xinputs phase0 phase9 ref fb vdd vss duty_inputs",
        "* arm rises after the operating point and is taken on phase 0's first rising edge",
        f"Varm arm 0 PWL(0 0 {START / 2:.6e} 0 {START / 2 + EDGE:.6e} {{vdd}})",
        "Vduty_release duty_release 0 {vdd}", "Vduty_zero duty_zero 0 0",
        "Xdetector ref fb arm up up_b down down_b vdd vss duty_detector",
        "Xpump up up_b down down_b duty_release duty_zero vduty vdd vss duty_pump",
        "* vduty held at the knob's point until the detector is armed",
        f"Vhold hold 0 {point:.6f}",
        f"Vrelease release 0 PWL(0 1 {release:.6e} 1 {release + 10 * PS:.6e} 0)",
        "Bhold hold vduty I = v(release) * 0.1 * (v(hold) - v(vduty))",
        *nodeset_lines(nodeset),
        *transient_lines(level_changes(phase0, False) + level_changes(phase9, False),
                         level_changes(phase0, True) + level_changes(phase9, True) + level_changes(arm_points(), True),
                         stop),
        ".control", "run",
        f"wrdata {data_file} v(vduty) v(up) v(down) v(xpump.dnen) v(xpump.upcut)",
        "let sim_end = time[length(time)-1]", "print sim_end", ".endc",
    ]
    return "\n".join(lines), stop


def measure_duty_run(name, point, header, netlist, workdir, vdd, skews, nodeset=None):
    """Zero-charge skew of the duty detector and pump at one point of the knob.

    The skew is None where the duty pump's clamp cut a source.
    """
    data = f"{name}.dat"
    body, stop = duty_deck_body(point, skews, data, nodeset)
    deck = spice.deck_text(f"pfdcp bench, duty loop, {name}", body, header, netlist)
    log = spice.run(deck, name, workdir, stop_time=stop)
    time, (vduty, _, _, dnen, upcut) = load_run(Path(workdir) / data, stop)
    times = duty_sample_times(skews)
    if limiter_acted(time, dnen, upcut, vdd, times[0]):
        return {"name": name, "offset": None}
    samples = np.interp(times, time, vduty)
    return {"name": name, "offset": duty_zero_skew(samples, skews),
            "drifts": segment_drifts(samples, skews, DUTY_SEGMENT_CYCLES, 0), "vduty": float(samples[-1]),
            "operating_point": operating_point(log)}


def duty_netlist(text, core_text, sigma, seed):
    """The cells with the duty inputs added, and the seed's draws when seed is not None."""
    text = text + duty_inputs(core_text)
    if seed is None:
        return text
    text, _ = apply_mismatch(text, DUTY_CELLS + ("duty_inputs",), sigma, seed)
    return text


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


def whole_number(name, default, least):
    try:
        value = int(os.environ.get(name, default))
    except ValueError:
        raise MeasurementError(f"{name} is not a whole number") from None
    if value < least:
        raise MeasurementError(f"{name} is below {least}")
    return value


def centred(nominal, span):
    """Two offsets either side of a nominal zero, rounded to 0.1 ps."""
    centre = round(nominal / (0.1 * PS)) * 0.1 * PS
    return (centre - span, centre + span)


def print_seeds(label, seeds, where, results, cut="limiter"):
    for index, seed in enumerate(seeds):
        found = results[index * len(where):(index + 1) * len(where)]
        print(f"{label}seed {seed}: " + ", ".join(f"{point} {cut}" if r["offset"] is None else
                                                 f"{point} {r['offset'] / PS:.3f} ps"
                                                 for point, r in zip(where, found)))


def main():
    header, netlist, workdir = spice.signoff_env()
    workdir = Path(workdir)
    vdd = corner_number("SIGNOFF_VDD", header, "vdd")
    sigma = corner_number("SIGNOFF_SIGMA_VT", header, "sigma_vt")
    seeds = range(SEED_BASE, SEED_BASE + whole_number("PFDCP_SEEDS", SEEDS, 0))
    workers = whole_number("PFDCP_WORKERS", spice.workers(WORKERS), 1)
    full = whole_number("PFDCP_FULL", 0, 0) > 0
    fixed_step()
    points = window_points(vdd)
    knob = duty_points(vdd)
    text = netlist.read_text()
    workdir.mkdir(parents=True, exist_ok=True)
    duty_path = workdir / "cells_duty.spice"
    core_text = LOOP_CORE.read_text()
    duty_path.write_text(duty_netlist(text, core_text, sigma, None))

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {where: pool.submit(measure_run, f"{where}_nominal", point, header, netlist, workdir, vdd, OFFSETS)
                   for where, point in points.items()}
        duty_futures = {where: pool.submit(measure_duty_run, f"duty_{where}_nominal", point, header, duty_path,
                                           workdir, vdd, OFFSETS)
                        for where, point in knob.items()}
        nominal = {where: future.result() for where, future in futures.items()}
        duty_nominal = {where: future.result() for where, future in duty_futures.items()}
        for label, runs in (("pump's limiter", nominal), ("duty pump's clamp", duty_nominal)):
            for where, r in runs.items():
                if r["offset"] is None:
                    raise MeasurementError(f"the {label} acted in the nominal run at {where}")
        seed_points = list(points) if full else extreme_points(nominal)
        duty_seed_points = list(knob) if full else extreme_points(duty_nominal)

        # Each seed brackets the nominal zero at its point, so two offsets do.
        futures, duty_futures = [], []
        for seed in seeds:
            rewritten, _ = apply_mismatch(text, MISMATCH_CELLS, sigma, seed)
            path = workdir / f"cells_seed{seed}.spice"
            path.write_text(rewritten)
            for where in seed_points:
                futures.append(pool.submit(measure_run, f"{where}_seed{seed}", points[where], header, path, workdir,
                                           vdd, centred(nominal[where]["offset"], SEED_SPAN), SEED_SEGMENT_CYCLES,
                                           nominal[where]["operating_point"]))
            path = workdir / f"cells_duty_seed{seed}.spice"
            path.write_text(duty_netlist(text, core_text, sigma, seed))
            for where in duty_seed_points:
                duty_futures.append(pool.submit(measure_duty_run, f"duty_{where}_seed{seed}", knob[where], header,
                                                path, workdir, vdd, centred(duty_nominal[where]["offset"], SEED_SPAN),
                                                duty_nominal[where]["operating_point"]))
        results = [future.result() for future in futures]
        duty_results = [future.result() for future in duty_futures]

    print_seeds("", seeds, seed_points, results)
    print_seeds("duty ", seeds, duty_seed_points, duty_results, "clamp")
    for where, r in nominal.items():
        drifts = " ".join(f"{d * 1e6:.2f}" for d in r["drifts"])
        print(f"{where}: offset {r['offset'] / PS:.3f} ps, drift {drifts} uV/cycle, vcntl {r['vcntl']:.4f} V")
    for where, r in duty_nominal.items():
        drifts = " ".join(f"{d * 1e6:.2f}" for d in r["drifts"])
        print(f"duty {where}: offset {r['offset'] / PS:.3f} ps, drift {drifts} uV/cycle, vduty {r['vduty']:.4f} V")

    # A seed whose limiter trips inside the window has no offset to report, and passing over it
    # would hide a window that the loop cannot hold. The same holds for the duty pump's clamp.
    limited = [r["name"] for r in results if r["offset"] is None]
    clamped = [r["name"] for r in duty_results if r["offset"] is None]
    print(f"limiter_runs = {len(limited)}")
    print(f"duty_clamp_runs = {len(clamped)}")
    if limited or clamped:
        raise MeasurementError(f"the limiter or the duty clamp acted in {', '.join(limited + clamped)}")

    offsets = [r["offset"] for r in list(nominal.values()) + results]
    duty_offsets = [r["offset"] for r in list(duty_nominal.values()) + duty_results]
    print(f"offset_nominal_mid_ps = {nominal['middle']['offset'] / PS:.3f}")
    print(f"offset_nominal_ps = {abs(worst_offset([r['offset'] for r in nominal.values()])) / PS:.3f}")
    print(f"offset_ps = {abs(worst_offset(offsets)) / PS:.3f}")
    print(f"seeds = {len(seeds)}")
    print(f"overlap_ps = {max(r['overlap'] for r in nominal.values()) / PS:.2f}")
    print(f"duty_offset_nominal_ps = {abs(worst_offset([r['offset'] for r in duty_nominal.values()])) / PS:.3f}")
    print(f"duty_offset_ps = {abs(worst_offset(duty_offsets)) / PS:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, ValueError) as error:
        print(f"pfdcp bench failed: {error}", file=sys.stderr)
        sys.exit(1)
