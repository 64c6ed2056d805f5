"""Decode bench: sample latches, decode and phase detector against the decode table."""

import sys
import threading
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
# 3 ps gives the same decisions as 2 ps at ff. At tt and ss 4 ps gave the same decisions as 3 ps,
# and the arming margin within 0.006, in 70% of the time. At ff 4 and 5 ps stopped (time step too
# small), so a deck that stops so runs again at FALLBACK_STEP (class Steps).
MAX_STEP = 4e-12
FALLBACK_STEP = 3e-12
HOLD = 0.2
READ = 0.9
DELTA = 0.02
RELEASE = 9 / 7
PS = 1e-12
PFD_OFFSET = 5 * PS
# 1 GOhm from every node to ground, as in the loop bench. At ss and -10 C a node between two off
# devices sees only a few pA of leakage, and without a shunt the operating point never converges.
SHUNT_OHMS = 1e9

# Entry delay of the gap sweep, where every phase to q6 still reads low at either skew
UNDER_ENTRY = 0.65
# D_fall - D_rise and the extra samples of each gap run. Every run takes the near samples, and
# the ends of the range and the top of the -60 ps stretch are shared out to keep the runs short.
GAP_NEAR = [1.5 - 3 * PS / T, 1.5 + 3 * PS / T, 1.51]
GAP_SWEEPS = {"gap_zero": (0.0, [1.3]), "gap_plus": (60 * PS / T, [2.0]), "gap_minus": (-60 * PS / T, [1.52])}
# Over may go either way this close to a 1.5T crossing of D_rise or D_fall, which the
# latch aperture and the clock buffer move by a few ps. Under must clear everywhere.
OVER_FREE = 0.01

FLAG_SIGNALS = ["over", "under", "arm", "p0", "clk"]
SIGNALS = FLAG_SIGNALS + ["up", "up_b", "down", "down_b"]


class MeasurementError(RuntimeError):
    pass


@dataclass
class Cycle:
    """One reference cycle: line delay and D_fall - D_rise in periods, and the control inputs."""
    delay: float
    skew: float = 0.0
    enable: bool = True
    preset: bool = False
    preset_late: bool = False
    check: bool = True
    over_free: bool = False
    arming: str = ""
    pfd: str = ""


# decode table

def sampled_phases(delay, skew=0.0):
    """q1 to q9 read at the rising edge of phase 0.

    Phase k rises k delay / 9 after phase 0 rises and falls k (delay + skew) / 9 after phase 0
    falls, all in periods, so it is high at the sample when it rose less than 0.5 + k skew / 9 ago.
    """
    return [((k * delay / 9) % 1.0) >= 0.5 - k * skew / 9 for k in range(1, 10)]


def decode_step(over, under, q, enable=True, preset=False):
    """Flags and arm after one falling edge of phase 0."""
    if preset:
        return False, False, False
    long_side = q[0] or q[1] or q[2]
    over_set = long_side or (q[3] and not q[5])
    under_set = not any(q[:6])
    over_clear = (q[6] and not long_side) or under_set
    under_clear = (q[5] and not q[6] and not over_set) or over_set
    over = enable and (over_set or (over and not over_clear))
    under = enable and (under_set or (under and not under_clear))
    return over, under, not (over or under)


def expected_states(cycles):
    """(over, under, arm) at the read point of every cycle."""
    over = under = False
    states = []
    for cycle in cycles:
        q = sampled_phases(cycle.delay, cycle.skew)
        over, under, arm = decode_step(over, under, q, cycle.enable, cycle.preset)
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


def phase_edges(offsets, stop, fall_offsets=None):
    """Edge times and the level before the first, for a phase whose delay moves between samples.

    The delay holds for HOLD periods either side of each sampling edge and ramps in between,
    at a slope below one, so the phase never doubles back. The falling edges follow
    fall_offsets where given.
    """
    if fall_offsets is None:
        return ramp_edges(offsets, stop)
    _, rising = ramp_edges(offsets, stop)
    _, falling = ramp_edges(fall_offsets, stop)
    edges = sorted([e for e in rising if e[1]] + [e for e in falling if not e[1]])
    if not edges or any(a[1] == b[1] for a, b in zip(edges, edges[1:])):
        raise ValueError("skewed phase edges do not alternate")
    return not edges[0][1], edges


def ramp_edges(offsets, stop):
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


def fall_offsets(cycles, k):
    """Delay of phase k's falling edges behind phase 0's, k (D_rise + skew) / 9 each cycle."""
    return [offset + k * cycle.skew * T / 9 for offset, cycle in zip(phase_offsets(cycles, k), cycles)]


def deck_body(cycles, data_file, detector=True):
    stop = START + len(cycles) * T
    lines = ["Vdd vdd 0 {vdd}", "Vss vss 0 0", ""]

    high, edges = phase_edges(phase_offsets(cycles, 0), stop)
    lines.append(spice.pwl_source("p0", "s0", pwl(high, edges)))
    lines.append(spice.pwl_source("p0b", "s0b", pwl(high, edges, invert=True)))
    lines += [f"Rp0 s0 p0 {SOURCE_OHMS}", f"Rp0b s0b p0b {SOURCE_OHMS}",
              "Xclk p0 clk vdd vss clock_buffer", "Xclkb p0b clk_b vdd vss clock_buffer"]
    skewed = any(cycle.skew for cycle in cycles)
    for k in range(1, 10):
        falls = fall_offsets(cycles, k) if skewed else None
        high, edges = phase_edges(phase_offsets(cycles, k), stop, falls)
        lines.append(spice.pwl_source(f"p{k}", f"s{k}", pwl(high, edges)))
        lines += [f"Rp{k} s{k} p{k} {SOURCE_OHMS}", f"Xlatch{k} p{k} clk q{k} vdd vss sample_latch"]
    lines.append(spice.pwl_source("preset", "preset", control_points(cycles, "preset")))
    lines.append(spice.pwl_source("enable", "enable", control_points(cycles, "enable")))
    lines.append("Xdecode q1 q2 q3 q4 q5 q6 q7 q8 clk clk_b enable preset over under arm vdd vss decode")
    signals = FLAG_SIGNALS
    if detector:
        # Phase 9 keeps its dummy clock buffer, so ref and fb see the same load. The other dummies
        # would move an edge by well under a picosecond and are left out to save run time.
        lines += ["Xdummy9 p9 dummy9 vdd vss clock_buffer",
                  "Xdetector p0 p9 arm over under up up_b down down_b vdd vss phase_detector"]
        lines += [f"C{name} {name} 0 {PUMP_LOAD}" for name in ("up", "up_b", "down", "down_b")]
        signals = SIGNALS
    vectors = " ".join(f"v({name})" for name in signals)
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


def clock_buffer_delay(time, p0, clk, vdd):
    """Worst t_cb: from each rising edge of the phase 0 tap (p0) to the next rising edge of the
    latches' clock (clk), both at vdd/2."""
    return max(edge_delays(time, p0, "rise", clk, "rise", vdd))


def arming_delay(time, p0, arm, vdd):
    """Least arming delay: from the falling edge of the phase 0 tap (p0) before each rising edge
    of arm to that edge, both at vdd/2.

    Released from that edge, the detector must miss a phase 9 edge that comes up to 1.5 t_cb
    after it, because a late sampling clock still reads D_rise up to 1.5T + 1.5 t_cb as in
    the window.
    """
    arms = measure.crossings(time, arm, vdd / 2, "rise")
    falls = measure.crossings(time, p0, vdd / 2, "fall")
    if arms.size == 0:
        raise MeasurementError("arm never rises")
    delays = []
    for t_arm in arms:
        before = falls[falls < t_arm]
        if before.size == 0 or t_arm - before[-1] > T / 4:
            raise MeasurementError(f"arm rises at {t_arm:.4e} s with no phase 0 falling edge just before")
        delays.append(t_arm - before[-1])
    return min(delays)


def edge_delays(time, source, source_edge, target, target_edge, vdd):
    """Delay from every source edge to the next target edge, which must follow within T/4."""
    starts = measure.crossings(time, source, vdd / 2, source_edge)
    ends = measure.crossings(time, target, vdd / 2, target_edge)
    # an edge too close to the end of the run has no answer yet
    starts = starts[starts < time[-1] - T / 4]
    if starts.size == 0:
        raise MeasurementError(f"no {source_edge} edge to time")
    delays = []
    for start in starts:
        after = ends[ends > start]
        if after.size == 0 or after[0] - start > T / 4:
            raise MeasurementError(f"no {target_edge} edge within T/4 of {start:.4e} s")
        delays.append(after[0] - start)
    return delays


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


def gap_cycles(skew, far=()):
    """Samples of D_rise around 1.5T and at far, each entered with under held, at one skew.

    The falling edges of phase k move by k skew / 9 against its rising edges. At -60 ps the
    near samples above 1.5T lie where q3 and q6 both read low.
    """
    delays = sorted(GAP_NEAR + list(far))
    cycles = [Cycle(UNDER_ENTRY, skew=skew, preset=True, check=False)]
    for delay in delays:
        cycles.append(Cycle(UNDER_ENTRY, skew=skew))
        cycles.append(Cycle(delay, skew=skew, over_free=over_is_open(delay, skew)))
    return cycles


def over_is_open(delay, skew):
    """True where the table's over changes within OVER_FREE of a delay."""
    def over(d):
        return decode_step(False, True, sampled_phases(d, skew))[0]
    return len({over(delay - OVER_FREE), over(delay), over(delay + OVER_FREE)}) > 1


def gap_run():
    """The three gap sweeps one after another in one run.

    Every sample has its own under entry, so only the first sweep keeps its preset cycle.
    """
    cycles = []
    for skew, far in GAP_SWEEPS.values():
        sweep = gap_cycles(skew, far)
        cycles += sweep[1:] if cycles else sweep
    return cycles


class Steps:
    """The largest step of the bench's decks: MAX_STEP until a deck stops at it, FALLBACK_STEP after.

    At ff the sweep and gap decks stopped 53 and 94 s into their runs at 4 ps, so once one deck has
    stopped the decks that start later begin at FALLBACK_STEP.
    """

    def __init__(self):
        self.lock = threading.Lock()
        self.step = MAX_STEP

    def run(self, deck, name, workdir, stop):
        with self.lock:
            step = self.step
        log = spice.run_or_shorter_step(spice.with_step(deck, step), name, workdir, FALLBACK_STEP, stop_time=stop)
        if spice.largest_step((Path(workdir) / f"{name}.sp").read_text(errors="replace")) < step:
            with self.lock:
                self.step = FALLBACK_STEP
        return log


def run_part(name, cycles, header, netlist, workdir, detector=True, steps=None):
    data = f"{name}.dat"
    body, stop = deck_body(cycles, data, detector)
    deck = spice.deck_text(f"decode bench, {name}", body, header, netlist)
    (steps or Steps()).run(deck, name, workdir, stop)
    return load_waves(Path(workdir) / data, stop, SIGNALS if detector else FLAG_SIGNALS)


def load_waves(path, stop, signals=SIGNALS):
    """Time and the signals of one run, checked to be finite and to reach stop."""
    try:
        time, values = spice.read_wrdata(path, len(signals))
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if len(time) < 2 or np.any(np.diff(time) < 0) or time[-1] < stop * (1 - 1e-6):
        raise MeasurementError(f"{path}: time does not run from 0 to {stop:.4e} s")
    if not all(np.all(np.isfinite(v)) for v in values) or not np.all(np.isfinite(time)):
        raise MeasurementError(f"{path}: values that are not numbers")
    return time, dict(zip(signals, values))


def evaluate(cycles, time, waves, vdd):
    """Wrong decisions, arming errors and detector figures of one run."""
    seen = read_states(time, waves, cycles, vdd)
    wanted = expected_states(cycles)
    results = {"wrong": count_wrong(cycles, seen, wanted),
               "decisions": sum(c.check for c in cycles),
               "arming": 0, "arming_cases": 0, "pfd": {}}
    for n, (cycle, s, w) in enumerate(zip(cycles, seen, wanted)):
        if cycle.check and wrong_decision(s, w, cycle.over_free):
            print(f"  wrong decision: cycle {n}, D = {cycle.delay:.4f} T, "
                  f"skew {cycle.skew * T / PS:+.0f} ps, read {s}, table {w}")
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
    # The gap run leaves out the detector and the phase 9 dummy, which no flag sees, to save run time
    parts = {"thresholds": (threshold_cycles(), True), "sweep": (sweep_cycles(), True), "gaps": (gap_run(), False)}
    steps = Steps()
    with ThreadPoolExecutor(max_workers=spice.workers(2)) as pool:
        futures = {name: pool.submit(run_part, name, cycles, header, netlist, workdir, detector, steps)
                   for name, (cycles, detector) in parts.items()}
        runs = {name: future.result() for name, future in futures.items()}

    wrong = arming = cases = arming_cases = gap_wrong = gap_cases = 0
    pfd = {}
    buffer_delays, arming_delays = [], []
    for name, (cycles, detector) in parts.items():
        print(f"{name}:")
        time, waves = runs[name]
        results = evaluate(cycles, time, waves, vdd)
        if name == "gaps":
            gap_wrong += results["wrong"]
            gap_cases += results["decisions"]
        else:
            wrong += results["wrong"]
            cases += results["decisions"]
        arming += results["arming"]
        arming_cases += results["arming_cases"]
        pfd.update(results["pfd"])
        buffer_delays.append(clock_buffer_delay(time, waves["p0"], waves["clk"], vdd))
        # arm carries its own load only where the detector is in
        if detector:
            arming_delays.append(arming_delay(time, waves["p0"], waves["arm"], vdd))
    if arming_cases != 5 or set(pfd) != {"zero", "late", "early"}:
        raise MeasurementError("an arming or detector case was not measured")
    t_cb = max(buffer_delays)
    t_arm = min(arming_delays)

    gain = (pfd["late"]["net"] - pfd["early"]["net"]) / (2 * PFD_OFFSET)
    skew = max(p["skew"] for p in pfd.values())
    print(f"decisions = {cases}")
    print(f"arming_cases = {arming_cases}")
    print(f"cases = {cases + arming_cases}")
    print(f"wrong_decisions = {wrong}")
    print(f"arming_errors = {arming}")
    print(f"gap_decisions = {gap_cases}")
    print(f"gap_wrong_decisions = {gap_wrong}")
    print(f"t_cb_ps = {t_cb / PS:.2f}")
    print(f"arming_delay_ps = {t_arm / PS:.2f}")
    print(f"arming_margin = {t_arm / (1.5 * t_cb):.3f}")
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
