"""Mismatch bench: 9x period deviation over seeded threshold draws, line tuned to T plus and minus 10 ps."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from shudlx import measure, spice  # noqa: E402
from shudlx.mismatch import draw_per_instance  # noqa: E402

PS = 1e-12
PERIOD = 2.5e-9
EDGE = 30e-12
SOURCE_OHMS = 100
REFERENCE_FALL = 20e-12
FIRST_EDGE = REFERENCE_FALL + PERIOD / 2
STEP = 2e-12
SPINE_LOAD = 30e-15

# the bands that the search chooses at 400 MHz (loop bench)
BANDS = {"tt": 1, "ss": 2, "ff": 2}

# line delay targets, the limit on the static phase error either side of T
OFFSETS = (10 * PS, -10 * PS)

# From the operating point the first three rising edges come through the line about 13, 3.5 and
# 1 ps early at tt, so two cycles are skipped and the third is judged with the others.
SETTLE_CYCLES = 2
JUDGED_CYCLES = 3

# The short runs measure the line delay of one of the first rising edges, which come through early
# after the operating point. The first is early by about 13 ps at tt, and mismatch moves that by
# 2 ps, the second by about 3.5 ps, moved by 0.4 ps. The seeds read the second, and the nominal
# runs' difference between it and the settled delay corrects each seed.
PROBE_EDGE = 1
# Mismatch moved one seed's delay by 9% at tt, where the tuning curve bends and the nominal slope
# alone missed a target by 16 ps, so every seed is measured at two points.
SEARCH_SPAN = 0.001
COARSE_POINTS = (-0.02, 0.02)
NEAR_SPAN = 0.01
NOMINAL_TOLERANCE = 0.5 * PS
TARGET_TOLERANCE = 2 * PS

SEEDS = 10
SEED_BASE = 2000
MISMATCH_CELLS = ("reference_buffer", "delay_stage", "duty_bias", "line_bias", "level_shifter", "xor3", "clock_buffer")
WORKERS = 4


class MeasurementError(RuntimeError):
    pass


# edge lists

def edge_list(name, edges):
    try:
        edges = np.asarray(edges, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not numeric") from None
    if edges.ndim != 1:
        raise MeasurementError(f"{name} is not a list of edge times")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{name} is not a sorted list of edge times")
    return edges


def first_after(name, edges, times):
    """The first edge after each of times."""
    edges = edge_list(name, edges)
    index = np.searchsorted(edges, times, side="right")
    if np.any(index >= edges.size):
        raise MeasurementError(f"{name}: an edge is missing after {float(np.max(times)):.4e} s")
    return edges[index]


def period_deviation(toggles):
    """Worst 9x period against the mean, in % with its sign.

    toggles are the output's crossings of both senses in time order. A period runs from one
    toggle to the next but one, so rising and falling periods alternate and both are judged.
    A toggle that the combiner swallowed shows as a period half as long again.
    """
    toggles = edge_list("toggles", toggles)
    if toggles.size < 3:
        raise MeasurementError(f"{toggles.size} toggles, too few for a period")
    periods = toggles[2:] - toggles[:-2]
    deviations = (periods - np.mean(periods)) / np.mean(periods) * 100
    return float(deviations[np.argmax(np.abs(deviations))])


def window_toggles(toggles, start, cycles):
    """The toggles of `cycles` reference periods from start, and one more to close the last period.

    Returns the toggles and the number missing against 18 a cycle.
    """
    toggles = edge_list("toggles", toggles)
    end = start + cycles * PERIOD - 5 * PS
    inside = toggles[(toggles >= start) & (toggles < end)]
    after = toggles[toggles >= end][:2]
    if inside.size < 2 or after.size < 2:
        raise MeasurementError("the run ended before the last judged period")
    return np.concatenate([inside, after]), 18 * cycles - inside.size


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasurementError("no figures, or figures that are not numbers")
    return max(values, key=abs)


def rms_error(runs, nominal):
    """rms over runs of each delay against the nominal run's delay with the same key."""
    errors = []
    for run in runs:
        if set(run) != set(nominal):
            raise MeasurementError("a run with other edges than the nominal run")
        errors += [run[key] - nominal[key] for key in nominal]
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise MeasurementError("no edge errors, or errors that are not numbers")
    return float(np.sqrt(np.mean(errors ** 2)))


def interpolate_voltage(voltages, delays, target):
    """Control voltage at which the line delay is target, from two held points."""
    (v_low, v_high), (d_low, d_high) = voltages, delays
    if not all(math.isfinite(x) for x in (v_low, v_high, d_low, d_high, target)):
        raise MeasurementError("a held point that is not a number")
    if not (v_low < v_high and d_low > d_high):
        raise MeasurementError(f"the delay does not fall from {v_low:.4f} V to {v_high:.4f} V")
    return v_low + (target - d_low) * (v_high - v_low) / (d_high - d_low)


# edges of one run

class Waves:
    def __init__(self, time, columns, vdd):
        self.time = time
        self.vdd = vdd
        self.reference, self.line = columns[0], columns[1:11]
        self.taps, self.taps_b = columns[11:20], columns[20:29]
        self.timing = (columns[29], columns[30])
        self.output = columns[31]

    def cross(self, value, level, sense):
        return measure.crossings(self.time, value, level, sense)


PROBES = (["v(ref_p,ref_n)"] + [f"v(o{k}_p,o{k}_n)" for k in range(10)]
          + [f"v(tap{k})" for k in range(1, 10)] + [f"v(tap{k}_b)" for k in range(1, 10)]
          + ["v(phase0)", "v(phase9)", "v(clk9_p,clk9_n)"])


def opposite(sense):
    return "fall" if sense == "rise" else "rise"


def chain(waves, sense, starts):
    """Edge times of every block along the path of each reference edge in starts.

    Returns a dict of arrays, one entry per reference edge: the line outputs, the
    taps and their complements, and the two timing taps.
    """
    half = waves.vdd / 2
    found = {"reference": np.asarray(starts, dtype=float)}
    previous = found["reference"]
    for k in range(10):
        previous = first_after(f"line {k}", waves.cross(waves.line[k], 0, sense), previous)
        found[f"line{k}"] = previous
    for k in range(1, 10):
        found[f"tap{k}"] = first_after(f"tap {k}", waves.cross(waves.taps[k - 1], half, sense), found[f"line{k}"])
        found[f"tap{k}_b"] = first_after(f"tap {k} complement", waves.cross(waves.taps_b[k - 1], half,
                                                                             opposite(sense)), found[f"line{k}"])
    for k, value in zip((0, 9), waves.timing):
        found[f"timing{k}"] = first_after(f"timing {k}", waves.cross(value, half, sense), found[f"line{k}"])
    return found


def pair_toggles(launches, toggles, spread=10 * PS):
    """The output toggle of each launch, or None where two launches take one toggle.

    Each launch takes the toggle nearest to it plus the combiner's delay. That delay is the
    densest cluster of the delays from every launch to the toggles of the next two spacings, since
    the right pairs share one delay and the wrong ones take up the phase errors, which reach tens of
    ps under mismatch, so that the first toggle after a launch can be its neighbour's.
    """
    toggles = edge_list("toggles", toggles)
    launches = np.asarray(launches, dtype=float)
    reach = 2 * PERIOD / 18
    delays = np.sort(np.concatenate([toggles[(toggles > launch) & (toggles < launch + reach)] - launch
                                     for launch in launches]))
    if delays.size == 0:
        return None
    counts = np.searchsorted(delays, delays + spread, side="right") - np.arange(delays.size)
    first = int(np.argmax(counts))
    typical = float(np.median(delays[first:first + counts[first]]))
    index = np.clip(np.searchsorted(toggles, launches + typical), 1, toggles.size - 1)
    nearer = np.abs(toggles[index - 1] - launches - typical) <= np.abs(toggles[index] - launches - typical)
    index = np.where(nearer, index - 1, index)
    if np.unique(index).size != index.size:
        return None
    return toggles[index]


def run_figures(waves):
    """Line delay, period deviation and per-edge delays of the judged cycles of one run."""
    rises = waves.cross(waves.reference, 0, "rise")
    falls = waves.cross(waves.reference, 0, "fall")
    first = FIRST_EDGE + SETTLE_CYCLES * PERIOD - PERIOD / 4
    rises = rises[rises > first][:JUDGED_CYCLES]
    falls = falls[falls > first][:JUDGED_CYCLES]
    if rises.size < JUDGED_CYCLES or falls.size < JUDGED_CYCLES:
        raise MeasurementError("the run ended before the judged cycles")
    paths = {"rise": chain(waves, "rise", rises), "fall": chain(waves, "fall", falls)}

    # output toggle of every tap edge, launched halfway between tap and tap_b
    toggles = np.sort(np.concatenate([waves.cross(waves.output, 0, "rise"), waves.cross(waves.output, 0, "fall")]))
    launches = {(sense, k): (found[f"tap{k}"] + found[f"tap{k}_b"]) / 2
                for sense, found in paths.items() for k in range(1, 10)}
    keys = list(launches)
    paired = pair_toggles(np.concatenate([launches[key] for key in keys]), toggles)

    # 18 periods a cycle from the first judged phase 1 on, both senses
    start = paths["rise"]["tap1"][0] if paired is None else paired[keys.index(("rise", 1)) * JUDGED_CYCLES]
    judged, missing = window_toggles(toggles, start, JUDGED_CYCLES)

    delay = paths["rise"]["timing9"] - paths["rise"]["timing0"]
    figures = {"delay": float(np.mean(delay)), "delay_spread": float(np.ptp(delay)),
               "first": first_delay(waves, PROBE_EDGE), "deviation": period_deviation(judged),
               "missing": missing}

    # the same periods from the line phases and from the taps, before the combiner
    for name, values, level, start in (("line", waves.line[1:], 0, paths["rise"]["line1"][0]),
                                       ("taps", waves.taps, waves.vdd / 2, paths["rise"]["tap1"][0])):
        edges = np.sort(np.concatenate([waves.cross(value, level, sense) for value in values
                                        for sense in ("rise", "fall")]))
        phases, _ = window_toggles(edges, start, JUDGED_CYCLES)
        figures[f"{name}_deviation"] = period_deviation(phases)

    # block delays, averaged over the judged cycles
    line, shifter, combiner = {}, {}, {}
    for sense, found in paths.items():
        previous = found["reference"]
        for k in range(10):
            line[(sense, k)] = float(np.mean(found[f"line{k}"] - previous))
            previous = found[f"line{k}"]
        for k in range(1, 10):
            for name in (f"tap{k}", f"tap{k}_b"):
                shifter[(sense, name)] = float(np.mean(found[name] - found[f"line{k}"]))
            if paired is not None:
                index = keys.index((sense, k)) * JUDGED_CYCLES
                combiner[(sense, k)] = float(np.mean(paired[index:index + JUDGED_CYCLES] - launches[(sense, k)]))
        for k in (0, 9):
            shifter[(sense, f"timing{k}")] = float(np.mean(found[f"timing{k}"] - found[f"line{k}"]))
    # a run that lost a toggle gives no combiner figure
    if missing or paired is None:
        combiner = None
    figures.update(line=line, shifter=shifter, combiner=combiner)
    return figures


def first_delay(waves, edge=0):
    """Line delay of one of the reference's first rising edges (0 the first), at the timing taps.

    Rising edges, because the falling ones move by the line's duty error, which mismatch
    changes by tens of ps.
    """
    rises = waves.cross(waves.reference, 0, "rise")[edge:edge + 1]
    if rises.size == 0:
        raise MeasurementError(f"no rising reference edge {edge}")
    previous = rises
    found = {}
    for k in range(10):
        previous = first_after(f"line {k}", waves.cross(waves.line[k], 0, "rise"), previous)
        found[k] = previous
    timing = [first_after(f"timing {k}", waves.cross(value, waves.vdd / 2, "rise"), found[k])
              for k, value in zip((0, 9), waves.timing)]
    return float(timing[1][0] - timing[0][0])


# decks

def circuit(band, vcntl):
    """Reference buffer, line, bias, shifters, timing loads and the combiner into its spines."""
    lines = [
        "Vdd vdd 0 {vdd}",
        f"Rband0 {'vdd' if band & 1 else '0'} band0 1k",
        f"Rband1 {'vdd' if band & 2 else '0'} band1 1k",
        f"Vcntl vcntl 0 {vcntl:.6f}",
        "* reference through its source resistance, real edges",
        f"Vck ck_source 0 pulse({{vdd}} 0 {REFERENCE_FALL:.4e} {EDGE:.4e} {EDGE:.4e} {PERIOD / 2 - EDGE:.6e} "
        f"{PERIOD:.6e})",
        f"Rck ck_source ckref {SOURCE_OHMS}",
        "Xref ckref ref_p ref_n ref_clk vdd 0 reference_buffer",
        "Cref_clk ref_clk 0 2f",
        "Xline ref_p ref_n vbn vbp skew_p skew_n band0 band1",
        "+ o0_p o0_n o1_p o1_n o2_p o2_n o3_p o3_n o4_p o4_n o5_p o5_n o6_p o6_n o7_p o7_n o8_p o8_n o9_p o9_n",
        "+ vdd 0 delay_line",
        "Xbias vcntl vbn vbp vdd 0 line_bias",
        "Vduty vduty 0 {vdd/2}",
        "Xduty_bias vduty skew_p skew_n vdd 0 duty_bias",
        "Xtap0 tap0 tap0_b vdd 0 0 vdd tap0_load tap0_load_b vdd 0 xor3",
        "Xcombiner tap1 tap1_b tap2 tap2_b tap3 tap3_b tap4 tap4_b tap5 tap5_b tap6 tap6_b tap7 tap7_b",
        "+ tap8 tap8_b tap9 tap9_b clk9_p clk9_n vdd 0 combiner",
        f"Cspine_p clk9_p 0 {{{SPINE_LOAD}*cscale}}",
        f"Cspine_n clk9_n 0 {{{SPINE_LOAD}*cscale}}",
    ]
    for k in range(10):
        lines.append(f"Xshift{k} o{k}_p o{k}_n tap{k} tap{k}_b phase{k} vdd 0 level_shifter")

    # timing loads of the top level
    # Every timing tap drives a clock buffer (phase 0 the sampling clock, the others a dummy) and the
    # input inverter of its sample latch. Phase 0 and phase 9 also drive a detector input, here the
    # input inverter of a latch as well; sample_latch and phase_detector are not cells of this bench.
    for k in range(10):
        lines += [f"Xclock{k} phase{k} clock{k} vdd 0 clock_buffer",
                  f"Nlatch{k}_p latch{k} phase{k} vdd vdd pmos_lvt nfin=2 l=20n",
                  f"Nlatch{k}_n latch{k} phase{k} 0 0 nmos_lvt nfin=2 l=20n",
                  f"Clatch{k} latch{k} 0 {{wire_cap}}", f"Cclock{k} clock{k} 0 1f"]
    for k in (0, 9):
        lines += [f"Ndetector{k}_p detector{k} phase{k} vdd vdd pmos_lvt nfin=2 l=20n",
                  f"Ndetector{k}_n detector{k} phase{k} 0 0 nmos_lvt nfin=2 l=20n",
                  f"Cdetector{k} detector{k} 0 {{wire_cap}}"]

    # wire load of the top-level nets
    nets = ["ref_p", "ref_n", "vbn", "vbp", "tap0_load", "tap0_load_b"]
    nets += [f"o{k}_{side}" for k in range(10) for side in "pn"]
    nets += [f"{name}{k}" for name in ("tap", "phase") for k in range(10)] + [f"tap{k}_b" for k in range(10)]
    lines += [f"Cw_{net} {net} 0 {{wire_cap}}" for net in nets]
    return "\n".join(lines)


def control(name, stop, step):
    # 1 GOhm at every node, as in the loop bench, so that the floating band capacitors leave no
    # singular operating point
    return "\n".join([
        ".option klu rshunt=1e9",
        f".tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        ".control", "run",
        f"wrdata {name}.dat {' '.join(PROBES)}",
        "let sim_end = time[length(time)-1]", "print sim_end", ".endc"])


def judged_stop():
    return FIRST_EDGE + (SETTLE_CYCLES + JUDGED_CYCLES) * PERIOD + 0.9 * PERIOD


def probe_stop(cycles=1.5):
    return FIRST_EDGE + cycles * PERIOD


class Bench:
    def __init__(self, header, netlist, workdir, vdd, sigma, band, step):
        self.header, self.workdir, self.vdd, self.sigma, self.band = header, Path(workdir), vdd, sigma, band
        self.step = step
        self.cells = (Path(netlist).read_text() + "\n"
                      + (spice.ROOT / "circuits/delay_line.sp").read_text() + "\n"
                      + (spice.ROOT / "circuits/combiner.sp").read_text())

    def simulate(self, name, seed, vcntl, stop):
        """One run; seed None is the nominal circuit, with the same private copies and no draw."""
        sigma = 0.0 if seed is None else self.sigma
        text, _ = draw_per_instance(self.cells + "\n" + circuit(self.band, vcntl), MISMATCH_CELLS, sigma,
                                    0 if seed is None else seed)
        path = self.workdir / f"{name}.spice"
        path.write_text(text)
        deck = spice.deck_text(f"mismatch bench, {name}", control(name, stop, self.step), self.header, path)
        spice.run(deck, name, self.workdir, stop_time=stop)
        time, columns = spice.read_wrdata(self.workdir / f"{name}.dat", len(PROBES))
        return Waves(time, columns, self.vdd)

    def probe(self, name, seed, vcntl, cycles=1.5, edge=0):
        return first_delay(self.simulate(name, seed, vcntl, probe_stop(cycles)), edge)

    def judge(self, name, seed, vcntl):
        return run_figures(self.simulate(name, seed, vcntl, judged_stop()))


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


def setting(name, default, kind):
    """A development override from the environment, else the bench's own value."""
    text = os.environ.get(name)
    if text is None:
        return default
    try:
        value = kind(text)
    except ValueError:
        raise MeasurementError(f"{name} = {text} is not a {kind.__name__}") from None
    if not value > 0:
        raise MeasurementError(f"{name} must be positive")
    return value


def main():
    header, netlist, workdir = spice.signoff_env()
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = corner_number("SIGNOFF_VDD", header, "vdd")
    sigma = corner_number("SIGNOFF_SIGMA_VT", header, "sigma_vt")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in BANDS:
        raise MeasurementError(f"no band for corner {corner!r}")
    bench = Bench(header, netlist, workdir, vdd, sigma, BANDS[corner], setting("MISMATCH_STEP", STEP, float))
    low, high = 0.15, vdd - 0.15
    count = setting("MISMATCH_SEEDS", SEEDS, int)
    seeds = list(range(SEED_BASE, SEED_BASE + count))

    with ThreadPoolExecutor(max_workers=setting("MISMATCH_WORKERS", WORKERS, int)) as pool:
        def probes(name, voltages, cycles):
            return list(pool.map(lambda item: bench.probe(f"{name}{item[0]}", None, item[1], cycles),
                                 enumerate(voltages)))

        def judged(name, voltages):
            futures = {offset: pool.submit(bench.judge, f"{name}{'plus' if offset > 0 else 'minus'}", None, v)
                       for offset, v in voltages.items()}
            return {offset: future.result() for offset, future in futures.items()}

        # nominal lock point: the line's first edge either side of the preset, then close either side
        # The coarse runs are longer, for a slow line at the lower point.
        coarse = [vdd / 2 + step for step in COARSE_POINTS]
        guess = interpolate_voltage(coarse, probes("coarse", coarse, 2), PERIOD)
        near = (guess - NEAR_SPAN, guess + NEAR_SPAN)
        firsts = probes("near", near, 1.5)
        slope = (firsts[1] - firsts[0]) / (near[1] - near[0])
        print("first edge: " + ", ".join(f"{v:.4f} V {d * 1e9:.4f} ns" for v, d in zip(near, firsts)))

        # nominal runs at the targets, once more where the first edge's early error moved them
        targets = {offset: interpolate_voltage(near, firsts, PERIOD + offset) for offset in OFFSETS}
        nominal = judged("nominal", targets)
        if any(abs(r["delay"] - PERIOD - offset) > NOMINAL_TOLERANCE for offset, r in nominal.items()):
            targets = {offset: v + (PERIOD + offset - nominal[offset]["delay"]) / slope
                       for offset, v in targets.items()}
            nominal = judged("nominal_again", targets)
        if any(abs(r["delay"] - PERIOD - offset) > TARGET_TOLERANCE for offset, r in nominal.items()):
            raise MeasurementError("the nominal line delay missed its targets")
        early = float(np.mean([r["delay"] - r["first"] for r in nominal.values()]))
        for offset, r in nominal.items():
            print(f"nominal at {targets[offset]:.4f} V: D - T {(r['delay'] - PERIOD) / PS:+.2f} ps (spread "
                  f"{r['delay_spread'] / PS:.2f}), first edge {(r['first'] - r['delay']) / PS:+.2f} ps from it, "
                  f"deviation {r['deviation']:+.2f} %")

        # each seed finds its own control voltages from two held points: the nominal lock point, and
        # where the nominal slope puts its delay at T; its targets lie between or close beside them
        centre = float(np.mean(list(targets.values())))

        def search(seed):
            points = [centre]
            settled = [bench.probe(f"probe{seed}a", seed, centre, PROBE_EDGE + 1.5, PROBE_EDGE) + early]
            points.append(centre + (PERIOD - settled[0]) / slope)
            if not low <= points[1] <= high:
                raise MeasurementError(f"seed {seed} needs {points[1]:.4f} V, outside the window")
            settled.append(bench.probe(f"probe{seed}b", seed, points[1], PROBE_EDGE + 1.5, PROBE_EDGE) + early)
            sys.stdout.write(f"seed {seed}: {points[0]:.4f} V {settled[0] * 1e9:.4f} ns, "
                             f"{points[1]:.4f} V {settled[1] * 1e9:.4f} ns\n")
            if abs(points[1] - points[0]) < SEARCH_SPAN:
                return {offset: points[1] + (PERIOD + offset - settled[1]) / slope for offset in OFFSETS}
            order = np.argsort(points)
            pair = [points[i] for i in order], [settled[i] for i in order]
            return {offset: interpolate_voltage(*pair, PERIOD + offset) for offset in OFFSETS}

        jobs = {}
        for seed, voltages in zip(seeds, pool.map(search, seeds)):
            for offset, vcntl in voltages.items():
                if not low <= vcntl <= high:
                    raise MeasurementError(f"seed {seed} needs {vcntl:.4f} V, outside the window")
                name = f"seed{seed}{'plus' if offset > 0 else 'minus'}"
                jobs[(seed, offset)] = (vcntl, pool.submit(bench.judge, name, seed, vcntl))
        results = {key: (vcntl, future.result()) for key, (vcntl, future) in jobs.items()}

    # figures
    misses = []
    for (seed, offset), (vcntl, figures) in results.items():
        miss = figures["delay"] - PERIOD - offset
        misses.append(miss)
        print(f"seed {seed} {offset / PS:+.0f} ps: vcntl {vcntl:.4f} V, D - T {(figures['delay'] - PERIOD) / PS:+.2f} ps, "
              f"deviation {figures['deviation']:+.2f} %")
    if abs(worst(misses)) > TARGET_TOLERANCE:
        raise MeasurementError(f"a seed's line delay missed its target by {worst(misses) / PS:+.2f} ps")

    blocks = {}
    for block in ("line", "shifter", "combiner"):
        squares = []
        for target in OFFSETS:
            if nominal[target][block] is None:
                raise MeasurementError("the nominal run lost an output toggle")
            runs = [figures[block] for (seed, offset), (_, figures) in results.items()
                    if offset == target and figures[block] is not None]
            if runs:
                squares.append(rms_error(runs, nominal[target][block]) ** 2)
        blocks[block] = math.sqrt(np.mean(squares)) if squares else None
    combined = sum(figures["combiner"] is not None for _, figures in results.values())
    stage = np.mean(list(nominal[OFFSETS[0]]["line"].values()))
    print(f"period_deviation_nominal_pct = {abs(worst(r['deviation'] for r in nominal.values())):.3f}")
    print(f"period_deviation_pct = {abs(worst(f['deviation'] for _, f in results.values())):.3f}")
    print(f"period_deviation_signed_pct = {worst(f['deviation'] for _, f in results.values()):.3f}")
    for name in ("line", "taps"):
        print(f"{name}_phase_deviation_pct = {abs(worst(f[name + '_deviation'] for _, f in results.values())):.3f}")
    print(f"line_edge_rms_ps = {blocks['line'] / PS:.3f}")
    print(f"line_stage_sigma_pct = {blocks['line'] / stage * 100:.3f}")
    print(f"shifter_edge_rms_ps = {blocks['shifter'] / PS:.3f}")
    if blocks["combiner"] is not None:
        print(f"combiner_edge_rms_ps = {blocks['combiner'] / PS:.3f}")
    print(f"combiner_runs = {combined}")
    print(f"output_missing_toggles = {max(figures['missing'] for _, figures in results.values())}")
    print(f"delay_miss_ps = {abs(worst(misses)) / PS:.3f}")
    print(f"seeds = {count}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, ValueError) as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
