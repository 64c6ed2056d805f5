"""pfdcp bench: static phase offset of the detector and pump over the control window and mismatch seeds."""

import math
import os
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
# With a 2 ps step and edges on round times the transient aborted at a ref edge (time step too
# small), so the step and the first edge are kept off that grid.
MAX_STEP = 1.9e-12
START = 0.3013e-9
HOLD_CYCLES = 1
OFFSETS = (-5 * PS, 0.0, 5 * PS)
SEED_SPAN = 4 * PS
# At the window bottom vcntl carries a ripple with a period of two cycles, and drifts read over
# one cycle alternated by up to 10 uV at ff, so every fit spans two cycles. The first cycle after
# fb moves is kept. It reads 1 to 4 uV low, which moves an offset by 0.2 ps at most (ss), where
# skipping it would lengthen every run by a fifth.
SEGMENT_CYCLES = 2
SKIP_CYCLES = 0
# the run stops just after the last sample
TAIL = 50 * PS
SEEDS = 20
SEED_BASE = 1000
MISMATCH_CELLS = ("phase_detector", "charge_pump")
# four, so that the seeds use the cores that the other benches leave at the end of CI
WORKERS = 4


class MeasurementError(RuntimeError):
    pass


# window points

def window_points(vdd):
    return {"bottom": 0.15, "middle": vdd / 2, "top": vdd - 0.15}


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


def worst_offset(values):
    """Largest magnitude of a set of offsets, with its sign."""
    values = list(values)
    if not values:
        raise MeasurementError("no offsets to take the worst of")
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise MeasurementError("an offset that is not a number")
    return max(values, key=abs)


# deck
# vcntl is held at the window point through the first cycle, then left on the loop capacitor while
# fb steps through the offsets. The offset at which vcntl stops drifting is the static offset.

def clock_points(offsets):
    """PWL points of ref and fb, fb moved by each offset for SEGMENT_CYCLES cycles after the hold."""
    delays = [offsets[0]] * HOLD_CYCLES
    for offset in offsets:
        delays += [offset] * SEGMENT_CYCLES
    ref, fb = [(0.0, 0)], [(0.0, 0)]
    for n, delay in enumerate(delays):
        for points, shift in ((ref, 0.0), (fb, delay)):
            rise = START + n * PERIOD + shift
            fall = rise + PERIOD / 2
            points += [(rise - EDGE / 2, 0), (rise + EDGE / 2, 1), (fall - EDGE / 2, 1), (fall + EDGE / 2, 0)]
    return ref, fb, sample_times(offsets)[-1] + TAIL


def sample_times(offsets):
    """vcntl read half a period after each ref edge, from the last hold cycle on."""
    first = HOLD_CYCLES - 1
    count = len(offsets) * SEGMENT_CYCLES + 1
    return [START + (first + k) * PERIOD + PERIOD / 2 for k in range(count)]


def deck_body(point, offsets, data_file):
    ref, fb, stop = clock_points(offsets)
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
        f".tran {MAX_STEP} {stop:.6e} 0 {MAX_STEP}",
        ".control", "run",
        f"wrdata {data_file} v(vcntl) v(up) v(down) v(xpump.dnen) v(xpump.upcut)",
        "let sim_end = time[length(time)-1]", "print sim_end", ".endc",
    ]
    return "\n".join(lines), stop


def load_run(path, stop):
    try:
        time, values = spice.read_wrdata(path, 5)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if len(time) < 2 or np.any(np.diff(time) < 0) or time[-1] < stop * (1 - 1e-6):
        raise MeasurementError(f"{path}: time does not run from 0 to {stop:.4e} s")
    if not all(np.all(np.isfinite(v)) for v in values):
        raise MeasurementError(f"{path}: values that are not numbers")
    return time, values


def measure_run(name, point, header, netlist, workdir, vdd, offsets):
    """Zero-drift offset and the overlap at one window point for one netlist.

    The offset is None where the window limiter acted, because the pump then has no steady drift.
    """
    data = f"{name}.dat"
    body, stop = deck_body(point, offsets, data)
    deck = spice.deck_text(f"pfdcp bench, {name}", body, header, netlist)
    spice.run(deck, name, workdir, stop_time=stop)
    time, (vcntl, up, down, dnen, upcut) = load_run(Path(workdir) / data, stop)
    times = sample_times(offsets)
    if limiter_acted(time, dnen, upcut, vdd, times[0]):
        return {"name": name, "offset": None}
    samples = np.interp(times, time, vcntl)
    drifts = segment_drifts(samples, offsets, SEGMENT_CYCLES, SKIP_CYCLES)
    centre = int(np.argmin(np.abs(offsets)))
    cycle = START + (HOLD_CYCLES + (centre + 1) * SEGMENT_CYCLES - 1) * PERIOD
    overlap = measure.overlap_time(time, up, down, vdd / 2, cycle - PERIOD / 4, cycle + PERIOD / 4)
    return {"name": name, "offset": zero_offset(offsets, drifts), "drifts": drifts, "overlap": overlap,
            "vcntl": float(samples[-1])}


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


def main():
    header, netlist, workdir = spice.signoff_env()
    workdir = Path(workdir)
    vdd = corner_number("SIGNOFF_VDD", header, "vdd")
    sigma = corner_number("SIGNOFF_SIGMA_VT", header, "sigma_vt")
    try:
        seeds = int(os.environ.get("PFDCP_SEEDS", SEEDS))
    except ValueError:
        raise MeasurementError("PFDCP_SEEDS is not a whole number") from None
    if seeds < 0:
        raise MeasurementError("PFDCP_SEEDS is negative")
    points = window_points(vdd)
    text = netlist.read_text()
    workdir.mkdir(parents=True, exist_ok=True)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {where: pool.submit(measure_run, f"{where}_nominal", point, header, netlist, workdir, vdd, OFFSETS)
                   for where, point in points.items()}
        nominal = {where: future.result() for where, future in futures.items()}
        for where, r in nominal.items():
            if r["offset"] is None:
                raise MeasurementError(f"the pump's limiter acted in the nominal run at the window {where}")

        # Each seed brackets the nominal zero at its window point, so two offsets do.
        futures = []
        for seed in range(SEED_BASE, SEED_BASE + seeds):
            rewritten, _ = apply_mismatch(text, MISMATCH_CELLS, sigma, seed)
            path = workdir / f"cells_seed{seed}.spice"
            path.write_text(rewritten)
            for where, point in points.items():
                centre = round(nominal[where]["offset"] / (0.1 * PS)) * 0.1 * PS
                offsets = (centre - SEED_SPAN, centre + SEED_SPAN)
                futures.append(pool.submit(measure_run, f"{where}_seed{seed}", point, header, path, workdir, vdd,
                                           offsets))
        results = [future.result() for future in futures]

    for index, seed in enumerate(range(SEED_BASE, SEED_BASE + seeds)):
        found = results[index * len(points):(index + 1) * len(points)]
        print(f"seed {seed}: " + ", ".join(f"{where} limiter" if r["offset"] is None else
                                            f"{where} {r['offset'] / PS:.3f} ps" for where, r in zip(points, found)))

    for where, r in nominal.items():
        drifts = " ".join(f"{d * 1e6:.2f}" for d in r["drifts"])
        print(f"{where}: offset {r['offset'] / PS:.3f} ps, drift {drifts} uV/cycle, vcntl {r['vcntl']:.4f} V")

    # A seed whose limiter trips inside the window has no offset to report, and passing over it
    # would hide a window that the loop cannot hold.
    limited = [r["name"] for r in results if r["offset"] is None]
    print(f"limiter_runs = {len(limited)}")
    if limited:
        raise MeasurementError(f"the pump's limiter acted in {', '.join(limited)}")

    offsets = [r["offset"] for r in list(nominal.values()) + results]
    print(f"offset_nominal_mid_ps = {nominal['middle']['offset'] / PS:.3f}")
    print(f"offset_nominal_ps = {abs(worst_offset([r['offset'] for r in nominal.values()])) / PS:.3f}")
    print(f"offset_ps = {abs(worst_offset(offsets)) / PS:.3f}")
    print(f"seeds = {seeds}")
    print(f"overlap_ps = {max(r['overlap'] for r in nominal.values()) / PS:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, ValueError) as error:
        print(f"pfdcp bench failed: {error}", file=sys.stderr)
        sys.exit(1)
