"""Line bench: tuning curves of the four bands, with a level shifter on every phase.

The line delay D runs from the rising crossing of phase 0's timing tap at
vdd/2 to that of phase 9, with a 400 MHz reference. Each band is one
transient in which vcntl steps from fast to slow, and D at a step is the
mean of two edges launched after the line has settled at that step. A step
at which fewer than two edges cross the line counts as a stalled line. It is
counted in stalled_points, and its delay enters the figures as 0, so every
figure built on it fails its limit (999 ns where the limit is a maximum).

Band overlap is the worst over adjacent bands k, k + 1 of
(D_bottom(k) - D_top(k + 1)) / D_top(k + 1) in percent, where bottom and
top are the ends of the control window (0.15 V and vdd - 0.15 V).
"""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from shudlx import spice  # noqa: E402
from shudlx import line  # noqa: E402

T = 2.5e-9
START = 0.2e-9
EDGE = 20e-12
SOURCE_OHMS = 500
TAP_LOAD = 0.5e-15
MAX_STEP = 2e-12
WINDOW_MARGIN = 0.15
EDGES = 2
STEP_LEAD = 0.1e-9
STEP_RAMP = 50e-12
LAST_TAP = 0.8e-9
TARGET_DELAY = 2.5e-9
STOPPED = 999.0
STALLED = 0.0

# Rough tt delays in ns at the window bottom, preset and top, which only set
# the step lengths, stretched at each corner for margin.
EXPECTED = {0: (3.2, 1.75, 1.0), 1: (4.4, 2.45, 1.35), 2: (5.8, 3.3, 1.8), 3: (7.5, 4.3, 2.35)}
CORNER_STRETCH = {"ss": 1.2, "tt": 1.2, "ff": 1.25}


@dataclass
class Point:
    band: int
    vcntl: float
    expected: float
    role: str = ""
    start: float = 0.0
    end: float = 0.0
    first_launch: float = 0.0
    delay: float = None
    power: float = None


def window(vdd):
    return WINDOW_MARGIN, vdd / 2, vdd - WINDOW_MARGIN


def band_steps(band, vdd):
    """Steps of one band, fastest first, so that the line settles at each from the one before."""
    bottom, preset, top = window(vdd)
    slow, middle, fast = EXPECTED[band]
    steps = [Point(band, top, fast, "top"),
             Point(band, preset + (top - preset) / 3, fast + (middle - fast) / 3, "upper"),
             Point(band, preset, middle, "preset"),
             Point(band, bottom, slow, "bottom")]
    if band == 0:
        steps.insert(0, Point(0, vdd, 0.9 * fast, "vcntl_vdd"))
    if band == 3:
        steps.append(Point(3, 0.0, 1.15 * slow, "vcntl_zero"))
    return steps


def schedule(steps, stretch):
    """Step times: each starts just before a reference launch, the first after two start-up edges."""
    launch = START + T / 2
    discard = 2
    for step in steps:
        step.start = 0.0 if step is steps[0] else launch - STEP_LEAD
        step.first_launch = launch + discard * T
        last_launch = step.first_launch + (EDGES - 1) * T
        end = last_launch + stretch * step.expected * 1e-9 + LAST_TAP
        periods = math.ceil((end + STEP_LEAD - launch) / T)
        launch += periods * T
        step.end = launch - STEP_LEAD
        discard = 1
    return steps[-1].end


def band_deck(steps, vdd, name, stop):
    bits = [(steps[0].band >> bit) & 1 for bit in (0, 1)]
    ramp = [f"0 {steps[0].vcntl:.5f}"]
    for step in steps[1:]:
        ramp.append(f"{step.start - STEP_RAMP:.5e} {ramp[-1].split()[1]}")
        ramp.append(f"{step.start:.5e} {step.vcntl:.5f}")
    taps = " ".join(f"v(timing{k})" for k in range(10))
    return [
        f"alter vband0 dc = {bits[0] * vdd}",
        f"alter vband1 dc = {bits[1] * vdd}",
        f"alter @vcntl[pwl] = [ {' '.join(ramp)} ]",
        f"tran {MAX_STEP} {stop * 1e12:.0f}p 0 {MAX_STEP}",
        f"wrdata {name}.dat {taps} i(vline)",
        f"let end_{name} = time[length(time)-1]",
        f"print end_{name}",
    ]


def deck_body(runs, vdd):
    """Line, bias and shifters, and one transient per band in one control block.

    The reference starts high, so the first rising edge follows a low half
    period as in steady state.
    """
    outputs = " ".join(f"o{k}_p o{k}_n" for k in range(10))
    lines = [
        ".options method=trap",
        f"Vline vdd_line 0 {vdd}",
        f"Vshift vdd 0 {vdd}",
        "Vcntl vcntl 0 pwl(0 0 1 0)",
        "Vband0 band0 0 0",
        "Vband1 band1 0 0",
        f"Vref_p ref_p 0 pulse({vdd} 0 {START} {EDGE} {EDGE} {T / 2 - EDGE} {T})",
        f"Vref_n ref_n 0 pulse(0 {vdd} {START} {EDGE} {EDGE} {T / 2 - EDGE} {T})",
        f"Rref_p ref_p in_p {SOURCE_OHMS}",
        f"Rref_n ref_n in_n {SOURCE_OHMS}",
        "Xbias vcntl vbn vbp vdd_line 0 line_bias",
        f"Xline in_p in_n vbn vbp band0 band1 {outputs} vdd_line 0 delay_line",
    ]
    for k in range(10):
        lines.append(f"Xshift{k} o{k}_p o{k}_n tap{k} tap_b{k} timing{k} vdd 0 level_shifter")
        for node in (f"tap{k}", f"tap_b{k}", f"timing{k}"):
            lines.append(f"C{node} {node} 0 {TAP_LOAD}")
    lines.append(".control")
    for name, (steps, stop) in runs.items():
        lines += band_deck(steps, vdd, name, stop)
    lines += ["let sim_end = time[length(time)-1]", "print sim_end", ".endc"]
    return "\n".join(lines)


def run_part(part, runs, vdd, header, netlist, workdir):
    deck = spice.deck_text(f"line bench, {part}", deck_body(runs, vdd), header, netlist,
                           includes=["circuits/delay_line.sp"])
    last = list(runs.values())[-1][1]
    text = spice.run(deck, part, workdir, stop_time=last)
    ends = spice.measures(text)
    for name, (steps, stop) in runs.items():
        end = ends.get(f"end_{name}")
        if end is None or end < stop * (1 - 1e-6):
            raise spice.SimulationError(f"{part}: band run {name} stopped early")


def measure_band(name, steps, vdd, workdir):
    time, columns = spice.read_wrdata(Path(workdir) / f"{name}.dat", 11)
    taps, current = columns[:10], columns[10]
    launch, arrival = line.edge_chains(time, taps, vdd / 2, T)
    for step in steps:
        try:
            delay = line.window_delay(launch, arrival, step.first_launch, step.end, EDGES)
        except line.MeasurementError as error:
            print(f"band {step.band} at {step.vcntl:.3f} V: {error}", file=sys.stderr)
            continue
        step.delay = delay * 1e9
        span = (time >= step.first_launch) & (time <= step.first_launch + EDGES * T)
        charge = np.trapezoid(current[span], time[span])
        step.power = -float(charge / (time[span][-1] - time[span][0])) * vdd * 1e3


def run_all(vdd, corner, header, netlist, workdir):
    stretch = CORNER_STRETCH.get(corner, max(CORNER_STRETCH.values()))
    runs = {}
    for band in range(4):
        steps = band_steps(band, vdd)
        runs[f"band{band}"] = (steps, schedule(steps, stretch))
    parts = {"bands03": {k: runs[k] for k in ("band0", "band3")},
             "bands12": {k: runs[k] for k in ("band1", "band2")}}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(run_part, part, part_runs, vdd, header, netlist, workdir)
                   for part, part_runs in parts.items()]
        for future in futures:
            future.result()
    for name, (steps, stop) in runs.items():
        measure_band(name, steps, vdd, workdir)
    return [step for steps, stop in runs.values() for step in steps]


def figures(points):
    bands = range(4)
    table = {band: sorted((p for p in points if p.band == band and not p.role.startswith("vcntl")),
                          key=lambda p: p.vcntl) for band in bands}

    def at(band, role):
        found = [p for p in table[band] if p.role == role]
        if len(found) != 1:
            raise line.MeasurementError(f"band {band}: no {role} step")
        return STALLED if found[0].delay is None else found[0].delay

    bottom = [at(band, "bottom") for band in bands]
    preset = [at(band, "preset") for band in bands]
    top = [at(band, "top") for band in bands]
    slow = [p for p in table[3] if p.delay is not None]
    kd, kd_vcntl = line.delay_gain([p.vcntl for p in slow], [p.delay for p in slow],
                                   TARGET_DELAY * 1e9)
    extremes = {p.role: p.delay for p in points if p.role.startswith("vcntl")}
    power = [p.power for p in points if p.role == "top" and p.power is not None]
    if not power:
        raise line.MeasurementError("the line stalled at the window top in every band")

    result = {
        "stalled_points": sum(p.delay is None for p in points if not p.role.startswith("vcntl")),
        "min_delay_ns": top[0] if top[0] > 0 else STOPPED,
        "max_delay_ns": bottom[3],
        "overlap_pct": line.overlap_pct(bottom, top),
    }
    for band in bands:
        result[f"preset_band{band}_ns"] = preset[band]
    result.update({
        "ratio_preset_top_min": line.ratio_min(preset, top),
        "ratio_bottom_preset_min": line.ratio_min(bottom, preset),
        "band_ratio_margin_min": line.band_ratio_margin(preset, top),
        "kd_band3_ns_per_v": kd,
        "kd_band3_vcntl": kd_vcntl,
        "line_power_mw": max(power),
    })
    for role in ("vcntl_zero", "vcntl_vdd"):
        delay = extremes.get(role)
        result[f"line_runs_{role}"] = 0 if delay is None else 1
        result[f"delay_{role}_ns"] = STOPPED if delay is None else delay
    return result


def write_table(points, path):
    rows = ["band,vcntl,delay_ns"]
    for point in sorted((p for p in points if p.delay is not None), key=lambda p: (p.band, p.vcntl)):
        rows.append(f"{point.band},{point.vcntl:.4f},{point.delay:.4f}")
    Path(path).write_text("\n".join(rows) + "\n")


def main():
    header, netlist, workdir = spice.signoff_env()
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise line.MeasurementError("SIGNOFF_VDD is unset or not a number") from None
    corner = os.environ.get("SIGNOFF_CORNER", "")
    points = run_all(vdd, corner, header, netlist, workdir)
    result = figures(points)
    write_table(points, Path(workdir) / "tuning.csv")
    for name, value in result.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, line.MeasurementError) as error:
        print(f"line bench failed: {error}", file=sys.stderr)
        sys.exit(1)
