"""Decode bench: sample latches, decode and phase detector against the decode table."""

import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from shudlx import measure, spice  # noqa: E402

T = 2.5e-9
START = 0.5 * T
EDGE = 20e-12
SOURCE_OHMS = 1000
PUMP_LOAD = 1e-15
# 4 and 5 ps stopped at ff (time step too small); 3 ps gives the same decisions as 2 ps there
MAX_STEP = 3e-12
HOLD = 0.2
READ = 0.9
DELTA = 0.02
RELEASE = 9 / 7
PS = 1e-12
PFD_OFFSET = 5 * PS
# 1 GOhm from every node to ground, as in the loop bench. At ss and -10 C a node between two off
# devices sees only a few pA of leakage, and without a shunt the operating point never converges.
SHUNT_OHMS = 1e9

SIGNALS = ["over", "under", "arm", "up", "up_b", "down", "down_b"]


class MeasurementError(RuntimeError):
    pass


@dataclass
class Cycle:
    """One reference cycle: line delay in periods and the control inputs."""
    delay: float
    enable: bool = True
    preset: bool = False
    preset_late: bool = False
    check: bool = True
    over_free: bool = False
    arming: str = ""
    pfd: str = ""


# decode table

def sampled_phases(delay):
    """q1 to q9 read at the rising edge of phase 0, for a line delay in periods."""
    return [((k * delay / 9) % 1.0) >= 0.5 for k in range(1, 10)]


def decode_step(over, under, q, enable=True, preset=False):
    """Flags and arm after one falling edge of phase 0."""
    if preset:
        return False, False, False
    long_side = q[0] or q[1] or q[2]
    under_set = not any(q[:6])
    over_clear = (q[6] and not long_side) or under_set
    under_clear = (q[5] and not q[6] and not long_side) or long_side
    over = enable and (long_side or (over and not over_clear))
    under = enable and (under_set or (under and not under_clear))
    return over, under, not (over or under)


def expected_states(cycles):
    """(over, under, arm) at the read point of every cycle."""
    over = under = False
    states = []
    for cycle in cycles:
        over, under, arm = decode_step(over, under, sampled_phases(cycle.delay), cycle.enable, cycle.preset)
        if cycle.preset_late:
            over = under = arm = False
        states.append((over, under, arm))
    return states


# sources

def phase_offsets(cycles, k):
    """Delay of phase k behind phase 0 in each cycle, unwrapped so that every move is under T/2."""
    offsets = []
    for cycle in cycles:
        wanted = (k * cycle.delay * T / 9) % T
        if not offsets:
            offsets.append(wanted)
            continue
        step = (wanted - offsets[-1] + T / 2) % T - T / 2
        offsets.append(offsets[-1] + step)
    return offsets


def phase_edges(offsets, stop):
    """Edge times and the level before the first, for a phase whose delay moves between samples.

    The delay holds for HOLD periods either side of each sampling edge and ramps in between,
    at a slope below one, so the phase never doubles back.
    """
    knots = [(0.0, offsets[0])]
    for n, offset in enumerate(offsets):
        knots.append((START + (n - HOLD) * T, offset))
        knots.append((START + (n + HOLD) * T, offset))
    knots.append((stop, offsets[-1]))
    knots = [(t, c) for t, c in knots if 0 <= t <= stop]
    knots.sort()
    edges = []
    for (t0, c0), (t1, c1) in zip(knots, knots[1:]):
        if t1 <= t0:
            continue
        u0, u1 = t0 - START - c0, t1 - START - c1
        first = int(np.floor(u0 / (T / 2))) + 1
        last = int(np.floor(u1 / (T / 2)))
        for m in range(first, last + 1):
            crossing = m * T / 2
            edges.append((t0 + (t1 - t0) * (crossing - u0) / (u1 - u0), m % 2 == 0))
    u_start = -START - offsets[0]
    high = (u_start / T) % 1.0 < 0.5
    return high, edges


def pwl(high, edges, invert=False):
    """PWL points of a full-swing clock with EDGE ramps."""
    level = (not high) if invert else high
    points = [(0.0, level)]
    for time, rising in edges:
        after = (not rising) if invert else rising
        points.append((time - EDGE / 2, not after))
        points.append((time + EDGE / 2, after))
    return points


def control_points(cycles, name):
    """PWL points of preset or override_enable, switching at a quarter period."""
    points = []
    for n, cycle in enumerate(cycles):
        level = cycle.preset if name == "preset" else cycle.enable
        points.append((START + (n + 0.25) * T, level))
        if name == "preset" and cycle.preset_late:
            points.append((START + (n + 0.65) * T, True))
    first = cycles[0].preset if name == "preset" else cycles[0].enable
    out = [(0.0, first)]
    for time, level in points:
        if level != out[-1][1]:
            out.append((time - 5 * PS, out[-1][1]))
            out.append((time + 5 * PS, level))
    return out


def deck_body(cycles, data_file):
    stop = START + len(cycles) * T
    lines = ["Vdd vdd 0 {vdd}", "Vss vss 0 0", ""]

    high, edges = phase_edges(phase_offsets(cycles, 0), stop)
    lines.append(spice.pwl_source("p0", "s0", pwl(high, edges)))
    lines.append(spice.pwl_source("p0b", "s0b", pwl(high, edges, invert=True)))
    lines += [f"Rp0 s0 p0 {SOURCE_OHMS}", f"Rp0b s0b p0b {SOURCE_OHMS}",
              "Xclk p0 clk vdd vss clock_buffer", "Xclkb p0b clk_b vdd vss clock_buffer"]
    for k in range(1, 10):
        high, edges = phase_edges(phase_offsets(cycles, k), stop)
        lines.append(spice.pwl_source(f"p{k}", f"s{k}", pwl(high, edges)))
        lines += [f"Rp{k} s{k} p{k} {SOURCE_OHMS}", f"Xlatch{k} p{k} clk q{k} vdd vss sample_latch"]
    # Phase 9 keeps its dummy clock buffer, so ref and fb see the same load. The other dummies
    # would move an edge by well under a picosecond and are left out to save run time.
    lines.append("Xdummy9 p9 dummy9 vdd vss clock_buffer")
    lines.append(spice.pwl_source("preset", "preset", control_points(cycles, "preset")))
    lines.append(spice.pwl_source("enable", "enable", control_points(cycles, "enable")))
    lines += ["Xdecode q1 q2 q3 q4 q5 q6 q7 q8 clk clk_b enable preset over under arm vdd vss decode",
              "Xdetector p0 p9 arm over under up up_b down down_b vdd vss phase_detector"]
    lines += [f"C{name} {name} 0 {PUMP_LOAD}" for name in ("up", "up_b", "down", "down_b")]
    vectors = " ".join(f"v({name})" for name in SIGNALS)
    lines += ["", f".option rshunt={SHUNT_OHMS:g}", f".tran 1p {stop:.5e} 0 {MAX_STEP}", ".control", "run",
              f"wrdata {data_file} {vectors}",
              "let sim_end = time[length(time)-1]", "print sim_end", ".endc"]
    return "\n".join(lines), stop


# measurements

def level_at(time, wave, at, vdd):
    """Logic level of a node at one time, None when it sits between 30% and 70% of vdd."""
    if not time[0] <= at <= time[-1]:
        raise MeasurementError(f"read at {at:.4e} s is outside the run")
    value = float(np.interp(at, time, wave))
    if not np.isfinite(value):
        raise MeasurementError("node value is not a number")
    if value > 0.7 * vdd:
        return True
    if value < 0.3 * vdd:
        return False
    return None


def read_states(time, waves, cycles, vdd):
    """(over, under, arm) read late in every cycle."""
    return [tuple(level_at(time, waves[name], START + (n + READ) * T, vdd) for name in ("over", "under", "arm"))
            for n in range(len(cycles))]


def wrong_decision(seen, wanted, over_free=False):
    """A decision is wrong when a flag or arm differs from the table, is undefined, or both flags hold.

    over_free leaves over, and so arm, open at an exact threshold.
    """
    over, under, arm = seen
    if None in seen:
        return True
    if over and under:
        return True
    if over_free:
        return under != wanted[1]
    return over != wanted[0] or under != wanted[1] or arm != wanted[2]


def count_wrong(cycles, seen, wanted):
    if not (len(cycles) == len(seen) == len(wanted)):
        raise MeasurementError("cycle, reading and table lengths differ")
    return sum(wrong_decision(s, w, c.over_free) for c, s, w in zip(cycles, seen, wanted) if c.check)


def first_pulse(time, up, down, arm, vdd, start, stop):
    """'up' or 'down', whichever pump signal rises first after arm rises within [start, stop].

    An override pulse can still be ending as arm rises, so only edges after arming count.
    """
    armed = measure.crossings(time, arm, vdd / 2, "rise", start, stop)
    if armed.size == 0:
        raise MeasurementError(f"arm never rises between {start:.4e} and {stop:.4e} s")
    t_arm = armed[0]
    firsts = {}
    for name, wave in (("up", up), ("down", down)):
        rises = measure.crossings(time, wave, vdd / 2, "rise", t_arm, stop)
        if rises.size:
            firsts[name] = rises[0]
    if not firsts:
        raise MeasurementError(f"no detector pulse after arming at {t_arm:.4e} s")
    if len(firsts) == 2 and firsts["up"] == firsts["down"]:
        raise MeasurementError("up and down rise together after arming")
    return min(firsts, key=firsts.get)


def complement_skew(time, wave, wave_b, vdd, start, stop):
    """Worst time between an edge and the opposite edge of its complement at vdd/2."""
    worst = 0.0
    count = 0
    for edge, edge_b in (("rise", "fall"), ("fall", "rise")):
        edges = measure.crossings(time, wave, vdd / 2, edge, start, stop)
        edges_b = measure.crossings(time, wave_b, vdd / 2, edge_b, start - 50 * PS, stop + 50 * PS)
        if edges.size == 0:
            continue
        if edges_b.size == 0:
            raise MeasurementError("complement has no matching edge")
        worst = max(worst, measure.nearest_skew(edges, edges_b))
        count += edges.size
    if count == 0:
        raise MeasurementError("no edges to compare with the complement")
    return worst


# cases

def threshold_cycles():
    """Either side of every threshold, each flag set and cleared, with the override off and preset."""
    low, high = 0.75 - DELTA, 0.75 + DELTA
    below, above = RELEASE - DELTA, RELEASE + DELTA
    short, long = 1.5 - DELTA, 1.5 + DELTA
    delays = [short, short, long, short, above, below,
              high, low, high, below, above,
              low, long, low,
              2 - DELTA, 2 + DELTA, low, 2 + DELTA, below,
              4 - DELTA, 4 + DELTA, low, 4 - DELTA, above,
              8 - DELTA, 8 + DELTA, low, 8 + DELTA, below, 8 - DELTA, 1.0]
    cycles = [Cycle(short, preset=True, check=False)] + [Cycle(d) for d in delays]
    cycles += [Cycle(long, enable=False), Cycle(low, enable=False), Cycle(long),
               Cycle(long, preset_late=True), Cycle(long, preset=True), Cycle(long)]
    return cycles


def sweep_cycles():
    """1.44T to 1.56T in steps of 0.01T from cleared flags, then the arming cases and the overlap."""
    cycles = [Cycle(1.44, preset=True, check=False)]
    for step in range(13):
        delay = 1.44 + 0.01 * step
        cycles.append(Cycle(delay, over_free=(step == 6)))

    def armed_from_preset(delay, sign):
        return [Cycle(delay, preset=True), Cycle(delay, arming=sign), Cycle(delay)]

    def armed_from_flag(flag_delay, delay, sign):
        return [Cycle(flag_delay), Cycle(delay, arming=sign), Cycle(delay)]

    cycles += armed_from_preset(1.35, "up")
    cycles += armed_from_preset(0.8, "down")
    cycles += armed_from_flag(1.5 + DELTA, RELEASE - DELTA, "up")
    cycles += armed_from_flag(1.5 + DELTA, 0.8, "down")
    cycles += armed_from_flag(0.75 - DELTA, RELEASE + DELTA, "up")
    offset = PFD_OFFSET / T
    cycles += [Cycle(1.0), Cycle(1.0, pfd="zero"),
               Cycle(1.0 + offset), Cycle(1.0 + offset, pfd="late"),
               Cycle(1.0 - offset), Cycle(1.0 - offset, pfd="early")]
    return cycles


def run_part(name, cycles, header, netlist, workdir):
    data = f"{name}.dat"
    body, stop = deck_body(cycles, data)
    deck = spice.deck_text(f"decode bench, {name}", body, header, netlist)
    spice.run(deck, name, workdir, stop_time=stop)
    return load_waves(Path(workdir) / data, stop)


def load_waves(path, stop):
    """Time and the SIGNALS of one run, checked to be finite and to reach stop."""
    try:
        time, values = spice.read_wrdata(path, len(SIGNALS))
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if len(time) < 2 or np.any(np.diff(time) < 0) or time[-1] < stop * (1 - 1e-6):
        raise MeasurementError(f"{path}: time does not run from 0 to {stop:.4e} s")
    if not all(np.all(np.isfinite(v)) for v in values) or not np.all(np.isfinite(time)):
        raise MeasurementError(f"{path}: values that are not numbers")
    return time, dict(zip(SIGNALS, values))


def evaluate(cycles, time, waves, vdd):
    """Wrong decisions, arming errors and detector figures of one run."""
    seen = read_states(time, waves, cycles, vdd)
    wanted = expected_states(cycles)
    results = {"wrong": count_wrong(cycles, seen, wanted),
               "decisions": sum(c.check for c in cycles),
               "arming": 0, "arming_cases": 0, "pfd": {}}
    for n, (cycle, s, w) in enumerate(zip(cycles, seen, wanted)):
        if cycle.check and wrong_decision(s, w, cycle.over_free):
            print(f"  wrong decision: cycle {n}, D = {cycle.delay:.4f} T, read {s}, table {w}")
    for n, cycle in enumerate(cycles):
        start = START + n * T
        if cycle.arming:
            sign = first_pulse(time, waves["up"], waves["down"], waves["arm"], vdd, start, start + 1.9 * T)
            results["arming_cases"] += 1
            if sign != cycle.arming:
                results["arming"] += 1
                print(f"  arming error: cycle {n}, D = {cycle.delay:.4f} T, first pulse {sign}")
        if cycle.pfd:
            window = (start - 0.3 * T, start + 0.5 * T)
            results["pfd"][cycle.pfd] = {
                "overlap": measure.overlap_time(time, waves["up"], waves["down"], vdd / 2, *window),
                "net": (measure.high_time(time, waves["up"], vdd / 2, *window)
                        - measure.high_time(time, waves["down"], vdd / 2, *window)),
                "skew": max(complement_skew(time, waves["up"], waves["up_b"], vdd, *window),
                            complement_skew(time, waves["down"], waves["down_b"], vdd, *window)),
            }
    return results


def main():
    header, netlist, workdir = spice.signoff_env()
    vdd = header_vdd(header)
    parts = {"thresholds": threshold_cycles(), "sweep": sweep_cycles()}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run_part, name, cycles, header, netlist, workdir)
                   for name, cycles in parts.items()}
        runs = {name: future.result() for name, future in futures.items()}

    wrong = arming = cases = arming_cases = 0
    pfd = {}
    for name, cycles in parts.items():
        print(f"{name}:")
        results = evaluate(cycles, *runs[name], vdd)
        wrong += results["wrong"]
        arming += results["arming"]
        cases += results["decisions"]
        arming_cases += results["arming_cases"]
        pfd.update(results["pfd"])
    if arming_cases != 5 or set(pfd) != {"zero", "late", "early"}:
        raise MeasurementError("an arming or detector case was not measured")

    gain = (pfd["late"]["net"] - pfd["early"]["net"]) / (2 * PFD_OFFSET)
    skew = max(p["skew"] for p in pfd.values())
    print(f"decisions = {cases}")
    print(f"arming_cases = {arming_cases}")
    print(f"cases = {cases + arming_cases}")
    print(f"wrong_decisions = {wrong}")
    print(f"arming_errors = {arming}")
    print(f"overlap_ps = {pfd['zero']['overlap'] / PS:.2f}")
    print(f"pfd_gain = {gain:.3f}")
    print(f"complement_skew_ps = {skew / PS:.2f}")


def header_vdd(header):
    for line in Path(header).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".param" and words[1].startswith("vdd="):
            return float(words[1].split("=", 1)[1])
    raise MeasurementError(f"no vdd in {header}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, ValueError) as error:
        print(f"decode bench failed: {error}", file=sys.stderr)
        sys.exit(1)
