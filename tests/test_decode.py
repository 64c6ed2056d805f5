import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import decode
from benches.decode import Cycle, MeasurementError
from shudlx import spice

ROOT = Path(__file__).resolve().parent.parent
PS = 1e-12
NS = 1e-9
VDD = 0.7


def pulses(edges, stop=6 * NS, step=0.5 * PS, ramp=10 * PS):
    """A wave sampled every step, rising at each (start) and falling at each (end) of edges."""
    time = np.arange(0, stop, step)
    wave = np.zeros_like(time)
    for start, end in edges:
        rise = np.clip((time - start) / ramp + 0.5, 0, 1)
        fall = np.clip((time - end) / ramp + 0.5, 0, 1)
        wave += VDD * (rise - fall)
    return time, wave


SKEW = 60 * PS / decode.T
BELOW, ABOVE = 1.5 - 3 * PS / decode.T, 1.5 + 3 * PS / decode.T


def flags(over, under, enable=True, preset=False, delay=None, skew=0.0):
    return decode.decode_step(over, under, decode.sampled_phases(delay, skew), enable, preset)


def bits(q):
    return "".join("1" if b else "0" for b in q)


# decode table

def test_sampled_phases_known_patterns():
    assert decode.sampled_phases(1.0)[:8] == [False] * 4 + [True] * 4
    assert decode.sampled_phases(2.0)[:8] == [False, False, True, True, False, False, True, True]
    assert decode.sampled_phases(0.7)[:8] == [False] * 6 + [True] * 2


def test_skew_moves_only_the_falling_thresholds():
    # phase 3 falls 3 * 60 ps / 9 late or early, phase 6 rises where it did
    assert bits(decode.sampled_phases(1.51, -SKEW)[:8]) == "00011000"
    assert bits(decode.sampled_phases(1.51, SKEW)[:8]) == "00111000"
    assert bits(decode.sampled_phases(1.49, SKEW)[:8]) == "00111100"
    assert bits(decode.sampled_phases(1.49, -SKEW)[:8]) == "00011100"
    assert decode.sampled_phases(1.37, 0.0) == decode.sampled_phases(1.37)


def test_gap_pattern_sets_over_and_clears_under():
    q = decode.sampled_phases(1.51, -SKEW)
    assert decode.decode_step(False, True, q) == (True, False, False)
    assert decode.decode_step(False, False, q) == (True, False, False)


@pytest.mark.parametrize("skew, below, above", [
    (0.0, (False, False, True), (True, False, False)),
    (-SKEW, (False, False, True), (True, False, False)),
    (SKEW, (True, False, False), (True, False, False)),
])
def test_flags_either_side_of_one_and_a_half_periods_from_under(skew, below, above):
    assert flags(False, True, delay=BELOW, skew=skew) == below
    assert flags(False, True, delay=ABOVE, skew=skew) == above


def test_swapped_skew_sign_changes_the_answer():
    assert flags(False, True, delay=1.49, skew=SKEW) == (True, False, False)
    assert flags(False, True, delay=1.49, skew=-SKEW) == (False, False, True)


@pytest.mark.parametrize("below, above, flag", [(1.48, 1.52, 0), (0.77, 0.73, 1)])
def test_set_thresholds(below, above, flag):
    assert not any(flags(False, False, delay=below)[:2])
    assert flags(False, False, delay=above)[flag]


def test_release_threshold_clears_each_flag_on_its_side():
    assert flags(True, False, delay=1.266)[:2] == (False, False)
    assert flags(True, False, delay=1.306)[:2] == (True, False)
    assert flags(False, True, delay=1.306)[:2] == (False, False)
    assert flags(False, True, delay=1.266)[:2] == (False, True)


def test_flags_are_exclusive():
    assert flags(False, True, delay=1.52) == (True, False, False)
    assert flags(True, False, delay=0.73) == (False, True, False)


def test_enable_and_preset_clear_everything():
    assert flags(True, False, enable=False, delay=1.52) == (False, False, True)
    assert flags(True, False, preset=True, delay=1.52) == (False, False, False)
    assert flags(False, False, delay=1.0) == (False, False, True)


def test_expected_states_follow_history_and_late_preset():
    cycles = [Cycle(1.4), Cycle(1.52), Cycle(1.4), Cycle(1.4, preset_late=True), Cycle(1.4)]
    assert decode.expected_states(cycles) == [(False, False, True), (True, False, False),
                                              (True, False, False), (False, False, False),
                                              (False, False, True)]


# sources

@pytest.mark.parametrize("k", [1, 3, 6, 9])
def test_phase_sources_sample_as_the_table(k):
    cycles = [Cycle(d) for d in (1.48, 0.73, 8.02, 1.306, 3.98, 1.35, 0.8)]
    stop = decode.START + len(cycles) * decode.T
    high, edges = decode.phase_edges(decode.phase_offsets(cycles, k), stop)
    points = decode.pwl(high, edges)
    times = np.array([p[0] for p in points])
    levels = np.array([float(p[1]) for p in points])
    assert np.all(np.diff(times) > 0)
    assert np.all(np.diff([t for t, _ in edges]) > 0.2 * decode.T)
    for n, cycle in enumerate(cycles):
        at = decode.START + n * decode.T
        assert (np.interp(at, times, levels) > 0.5) == decode.sampled_phases(cycle.delay)[k - 1]


def assert_skewed_sources_sample_as_the_table(cycles, k):
    stop = decode.START + len(cycles) * decode.T
    high, edges = decode.phase_edges(decode.phase_offsets(cycles, k), stop, decode.fall_offsets(cycles, k))
    points = decode.pwl(high, edges)
    times = np.array([p[0] for p in points])
    levels = np.array([float(p[1]) for p in points])
    assert np.all(np.diff(times) > 0)
    for n, cycle in enumerate(cycles):
        at = decode.START + n * decode.T
        assert (np.interp(at, times, levels) > 0.5) == decode.sampled_phases(cycle.delay, cycle.skew)[k - 1]


@pytest.mark.parametrize("skew", [SKEW, -SKEW])
@pytest.mark.parametrize("k", [3, 6, 9])
def test_skewed_sources_sample_as_the_table(k, skew):
    assert_skewed_sources_sample_as_the_table(
        [Cycle(d, skew=skew) for d in (0.65, BELOW, 0.65, ABOVE, 0.65, 1.49, 1.51, 2.0)], k)


@pytest.mark.parametrize("skew", [SKEW, -SKEW])
def test_skewed_phase_high_time(skew):
    cycles = [Cycle(1.5, skew=skew)] * 4
    stop = decode.START + 4 * decode.T
    high, edges = decode.phase_edges(decode.phase_offsets(cycles, 6), stop, decode.fall_offsets(cycles, 6))
    widths = [b[0] - a[0] for a, b in zip(edges, edges[1:]) if a[1] and not b[1]]
    assert len(widths) >= 3
    assert widths == pytest.approx([decode.T / 2 + 6 * skew * decode.T / 9] * len(widths), abs=0.01 * PS)


def test_unskewed_sources_are_unchanged_by_fall_offsets():
    cycles = [Cycle(d) for d in (1.48, 0.73, 8.02, 1.306)]
    stop = decode.START + len(cycles) * decode.T
    offsets = decode.phase_offsets(cycles, 5)
    assert decode.phase_edges(offsets, stop, decode.fall_offsets(cycles, 5)) == decode.phase_edges(offsets, stop)


def test_phase_zero_rises_on_the_sampling_edge():
    cycles = [Cycle(1.0)] * 3
    high, edges = decode.phase_edges(decode.phase_offsets(cycles, 0), decode.START + 3 * decode.T)
    assert not high
    rising = [t for t, r in edges if r]
    assert rising[:3] == pytest.approx([decode.START + n * decode.T for n in range(3)], abs=0.01 * PS)


# measurements

def test_level_at_reads_rails_and_rejects_mid_level():
    time = np.array([0.0, 1.0, 2.0])
    assert decode.level_at(time, np.array([0.0, 0.7, 0.7]), 1.5, VDD) is True
    assert decode.level_at(time, np.array([0.7, 0.0, 0.0]), 1.5, VDD) is False
    assert decode.level_at(time, np.array([0.0, 0.35, 0.35]), 1.5, VDD) is None
    with pytest.raises(MeasurementError):
        decode.level_at(time, np.array([0.0, 0.7, 0.7]), 3.0, VDD)
    with pytest.raises(MeasurementError):
        decode.level_at(time, np.array([0.0, np.nan, 0.7]), 1.0, VDD)


def test_wrong_decisions_count():
    cycles = [Cycle(1.0), Cycle(1.0), Cycle(1.0), Cycle(1.0, check=False), Cycle(1.5, over_free=True)]
    wanted = [(False, False, True), (True, False, False), (False, True, False), (False, False, True),
              (True, False, False)]
    seen = [(False, False, True), (True, True, False), (None, True, False), (True, True, True),
            (False, False, True)]
    assert decode.count_wrong(cycles, seen, wanted) == 2
    assert decode.count_wrong(cycles, wanted, wanted) == 0
    assert decode.wrong_decision((True, True, False), (True, True, False))
    assert decode.wrong_decision((False, True, False), (True, False, False))
    assert decode.wrong_decision((False, True, False), (False, False, True), over_free=True)
    with pytest.raises(MeasurementError):
        decode.count_wrong(cycles[:2], seen, wanted)


def test_gap_cycles_enter_with_under_and_must_clear_it():
    for skew, far in decode.GAP_SWEEPS.values():
        cycles = decode.gap_cycles(skew, far)
        states = decode.expected_states(cycles)
        samples = [(c, s) for c, s in zip(cycles[1:], states[1:]) if c.delay != decode.UNDER_ENTRY]
        entries = [s for c, s in zip(cycles[1:], states[1:]) if c.delay == decode.UNDER_ENTRY]
        assert len(samples) == len(entries) == len(decode.GAP_NEAR) + len(far)
        assert all(s == (False, True, False) for s in entries)
        assert all(not s[1] for _, s in samples)
        assert all(c.skew == skew and c.check for c, _ in samples)


def test_gap_count_catches_a_held_under():
    cycles = decode.gap_cycles(-SKEW, [1.7])
    wanted = decode.expected_states(cycles)
    assert decode.count_wrong(cycles, wanted, wanted) == 0
    held = [(False, True, False) if c.delay == 1.51 else w for c, w in zip(cycles, wanted)]
    assert decode.count_wrong(cycles, held, wanted) == 1


def test_runs_keep_every_case():
    cycles = decode.threshold_cycles() + decode.sweep_cycles()
    assert sum(c.check for c in cycles) == 71
    assert sum(bool(c.arming) for c in cycles) == 5
    assert [c.pfd for c in cycles if c.pfd] == ["zero", "late", "early"]
    assert sum(c.check for c in decode.gap_run()) == 24


def test_gap_run_enters_every_sample_with_under_at_its_own_skew():
    cycles = decode.gap_run()
    states = decode.expected_states(cycles)
    assert cycles[0].preset and not cycles[0].check
    assert not any(c.preset for c in cycles[1:])
    pairs = list(zip(cycles[1::2], cycles[2::2], states[1::2], states[2::2]))
    assert len(pairs) == 12
    for entry, sample, entered, decided in pairs:
        assert entry.delay == decode.UNDER_ENTRY and sample.delay != decode.UNDER_ENTRY
        assert entry.skew == sample.skew
        assert entered == (False, True, False)
        assert not decided[1]
    assert sorted({round(c.skew * decode.T / PS) for c in cycles}) == [-60, 0, 60]


@pytest.mark.parametrize("k", [3, 6, 9])
def test_gap_run_sources_sample_as_the_table(k):
    assert_skewed_sources_sample_as_the_table(decode.gap_run(), k)


def test_over_is_open_only_near_a_threshold():
    assert decode.over_is_open(BELOW, 0.0)
    assert decode.over_is_open(1.5 - SKEW + 0.002, SKEW)
    assert not decode.over_is_open(1.49, SKEW)
    assert not decode.over_is_open(1.52, -SKEW)
    assert not decode.over_is_open(1.3, 0.0)


def clock_pair(lags, stop=12 * NS):
    """p0 with a 2.5 ns period from 1 ns and a copy whose nth rising edge lags by lags[n]."""
    starts = [1 * NS + n * 2.5 * NS for n in range(len(lags))]
    time, p0 = pulses([(t, t + 1.25 * NS) for t in starts], stop=stop)
    _, late = pulses([(t + lag, t + 1.25 * NS + 10 * PS) for t, lag in zip(starts, lags)], stop=stop)
    return time, p0, late


@pytest.mark.parametrize("lags", [(12 * PS, 18 * PS, 15 * PS), (18 * PS, 12 * PS, 15 * PS)])
def test_clock_buffer_delay_takes_the_worst(lags):
    time, p0, clk = clock_pair(lags)
    assert decode.clock_buffer_delay(time, p0, clk, VDD) == pytest.approx(18 * PS, abs=0.2 * PS)


@pytest.mark.parametrize("lags", [(40 * PS, 55 * PS), (55 * PS, 40 * PS)])
def test_arming_delay_takes_the_least_from_the_falling_edge(lags):
    starts = [1 * NS, 3.5 * NS]
    time, p0 = pulses([(t, t + 1.25 * NS) for t in starts])
    _, arm = pulses([(t + 1.25 * NS + lag, t + 2.0 * NS) for t, lag in zip(starts, lags)])
    assert decode.arming_delay(time, p0, arm, VDD) == pytest.approx(40 * PS, abs=0.2 * PS)


def test_timing_fails_without_edges():
    time, p0, clk = clock_pair((15 * PS, 15 * PS))
    _, quiet = pulses([], stop=12 * NS)
    with pytest.raises(MeasurementError):
        decode.clock_buffer_delay(time, p0, quiet, VDD)
    with pytest.raises(MeasurementError):
        decode.clock_buffer_delay(time, quiet, clk, VDD)
    with pytest.raises(MeasurementError):
        decode.arming_delay(time, p0, quiet, VDD)
    # an arm edge with no phase 0 falling edge just before it
    _, arm = pulses([(3.1 * NS, 3.3 * NS)], stop=12 * NS)
    with pytest.raises(MeasurementError):
        decode.arming_delay(time, p0, arm, VDD)


def test_timing_fails_on_a_garbled_wave():
    time, p0, clk = clock_pair((15 * PS, 15 * PS))
    clk[100] = np.nan
    with pytest.raises(ValueError):
        decode.clock_buffer_delay(time, p0, clk, VDD)
    with pytest.raises(ValueError):
        decode.arming_delay(time, p0, clk[:-1], VDD)


def test_first_pulse_up_and_down():
    time, arm = pulses([(1 * NS, 9 * NS)])
    _, up = pulses([(2.0 * NS, 2.4 * NS)])
    _, down = pulses([(2.3 * NS, 2.4 * NS)])
    assert decode.first_pulse(time, up, down, arm, VDD, 0, 5 * NS) == "up"
    assert decode.first_pulse(time, down, up, arm, VDD, 0, 5 * NS) == "down"


def test_first_pulse_skips_a_pulse_ending_at_arming():
    time, arm = pulses([(1 * NS, 9 * NS)])
    _, up = pulses([(0.5 * NS, 1.01 * NS), (3 * NS, 3.1 * NS)])
    _, down = pulses([(2 * NS, 2.1 * NS)])
    assert decode.first_pulse(time, up, down, arm, VDD, 0, 5 * NS) == "down"


def test_first_pulse_fails_without_arming_or_pulse():
    time, arm = pulses([(1 * NS, 9 * NS)])
    _, quiet = pulses([])
    _, up = pulses([(2 * NS, 2.1 * NS)])
    with pytest.raises(MeasurementError):
        decode.first_pulse(time, up, quiet, quiet, VDD, 0, 5 * NS)
    with pytest.raises(MeasurementError):
        decode.first_pulse(time, quiet, quiet, arm, VDD, 0, 5 * NS)


@pytest.mark.parametrize("lag", [3 * PS, -3 * PS])
def test_complement_skew_either_way(lag):
    time, up = pulses([(1 * NS, 1.05 * NS)])
    _, low = pulses([(0, 1 * NS + lag), (1.05 * NS + lag, 9 * NS)])
    assert decode.complement_skew(time, up, low, VDD, 0.9 * NS, 1.2 * NS) == pytest.approx(3 * PS, abs=0.2 * PS)


def test_complement_skew_fails_without_edges():
    time, up = pulses([(1 * NS, 1.05 * NS)])
    _, quiet = pulses([])
    with pytest.raises(MeasurementError):
        decode.complement_skew(time, up, quiet, VDD, 0.9 * NS, 1.2 * NS)
    with pytest.raises(MeasurementError):
        decode.complement_skew(time, quiet, quiet, VDD, 0.9 * NS, 1.2 * NS)


# inputs

def write_waves(path, time, columns):
    rows = [np.column_stack([time, c]) for c in columns]
    np.savetxt(path, np.hstack(rows))


def test_load_waves_reads_a_good_file(tmp_path):
    time = np.linspace(0, 1 * NS, 11)
    path = tmp_path / "run.dat"
    write_waves(path, time, [time * k for k in range(len(decode.SIGNALS))])
    read_time, waves = decode.load_waves(path, 1 * NS)
    assert set(waves) == set(decode.SIGNALS)
    assert waves["arm"][-1] == pytest.approx(2 * NS)


def test_load_waves_rejects_bad_files(tmp_path):
    time = np.linspace(0, 1 * NS, 11)
    short = tmp_path / "short.dat"
    write_waves(short, time, [time] * len(decode.SIGNALS))
    with pytest.raises(MeasurementError):
        decode.load_waves(short, 2 * NS)
    narrow = tmp_path / "narrow.dat"
    write_waves(narrow, time, [time] * 3)
    with pytest.raises(spice.SimulationError):
        decode.load_waves(narrow, 1 * NS)
    flags_only = tmp_path / "flags.dat"
    write_waves(flags_only, time, [time] * len(decode.FLAG_SIGNALS))
    assert set(decode.load_waves(flags_only, 1 * NS, decode.FLAG_SIGNALS)[1]) == set(decode.FLAG_SIGNALS)
    with pytest.raises(spice.SimulationError):
        decode.load_waves(flags_only, 1 * NS)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 0.1 x\nnot a number\n")
    with pytest.raises(MeasurementError):
        decode.load_waves(garbled, 1 * NS)
    with pytest.raises(spice.SimulationError):
        decode.load_waves(tmp_path / "missing.dat", 1 * NS)


def test_header_vdd(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.temp 110\n.param vdd=0.665\n")
    assert decode.header_vdd(header) == pytest.approx(0.665)
    header.write_text("* ss\n.temp 110\n")
    with pytest.raises(MeasurementError):
        decode.header_vdd(header)


def test_bench_fails_outside_signoff():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "decode.py")], env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "wrong_decisions" not in result.stdout


# decks at the long step until one stops at it

def test_decks_after_one_that_stopped_start_at_the_fallback_step(tmp_path, monkeypatch):
    steps = []

    def run(deck, name, workdir, stop_time=None, timeout=None, niceness=None):
        step = spice.largest_step(deck)
        steps.append((name, step))
        (Path(workdir) / f"{name}.sp").write_text(deck)
        if step > decode.FALLBACK_STEP:
            (Path(workdir) / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-10\n")
            raise spice.SimulationError(f"{name}: stopped")
        return "sim_end = 1e-08\n"

    monkeypatch.setattr(spice, "run", run)
    deck = f"* deck\n.tran 1p 1.00000e-08 0 {decode.MAX_STEP}\n.end\n"
    shared = decode.Steps()
    shared.run(deck, "thresholds", tmp_path, 1e-8)
    shared.run(deck, "sweep", tmp_path, 1e-8)
    assert decode.MAX_STEP > decode.FALLBACK_STEP
    assert steps == [("thresholds", decode.MAX_STEP), ("thresholds", decode.FALLBACK_STEP),
                     ("sweep", decode.FALLBACK_STEP)]


def test_decks_stay_at_the_long_step_while_none_stops(tmp_path, monkeypatch):
    steps = []

    def run(deck, name, workdir, stop_time=None, timeout=None, niceness=None):
        steps.append(spice.largest_step(deck))
        (Path(workdir) / f"{name}.sp").write_text(deck)
        return "sim_end = 1e-08\n"

    monkeypatch.setattr(spice, "run", run)
    deck = f"* deck\n.tran 1p 1.00000e-08 0 {decode.MAX_STEP}\n.end\n"
    shared = decode.Steps()
    for name in ("thresholds", "sweep", "gaps"):
        shared.run(deck, name, tmp_path, 1e-8)
    assert steps == [decode.MAX_STEP] * 3
