import importlib.util
from pathlib import Path

import numpy as np
import pytest

from shudlx import line, spice

ROOT = Path(__file__).resolve().parent.parent
T = 2.5e-9


def load_bench():
    spec = importlib.util.spec_from_file_location("line_bench", ROOT / "benches" / "line.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def clock(time, delay, period=T, width=20e-12, vdd=0.7):
    """Square wave at 0 to vdd whose rising edges cross vdd/2 at delay + n * period."""
    phase = np.mod(time - delay + period / 4, period) - period / 4
    return vdd / 2 * (1 + np.tanh(phase / width) * (phase < period / 4)
                      - (phase >= period / 4) * np.tanh((phase - period / 2) / width))


def line_taps(time, stage, start=1e-9):
    return [clock(time, start + k * stage) for k in range(10)]


# edge times

def test_tap_edges_of_a_sine():
    time = np.linspace(0, 3 * T, 30001)
    found = line.tap_edges(time, [np.sin(2 * np.pi * time / T), -np.sin(2 * np.pi * time / T)], 0.5)
    assert found[0] == pytest.approx(T / 12 + T * np.arange(3), abs=1e-13)
    assert found[1] == pytest.approx(T * 7 / 12 + T * np.arange(3), abs=1e-13)


@pytest.mark.parametrize("time, values", [
    (np.array([0.0, 1.0, 0.5, 2.0]), np.array([0.0, 1.0, 0.0, 1.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0])),
])
def test_tap_edges_reject_garbled_waveforms(time, values):
    with pytest.raises(line.MeasurementError):
        line.tap_edges(time, [values], 0.5)


# following edges through the line

def chains(time, taps, period=T):
    return line.edge_chains(line.tap_edges(time, taps, 0.35), period)


def test_edge_chains_pair_delays_longer_than_a_period():
    time = np.arange(0, 20e-9, 2e-12)
    stage = 0.4e-9
    launch, arrival = chains(time, line_taps(time, stage))
    assert launch.size >= 3
    assert arrival - launch == pytest.approx(np.full(launch.size, 9 * stage), abs=2e-12)
    assert 9 * stage > T


def test_edge_chains_drop_a_lost_edge():
    time = np.arange(0, 20e-9, 2e-12)
    taps = line_taps(time, 0.2e-9)
    lost = (time > 6.9e-9) & (time < 8.3e-9)
    taps[5] = np.where(lost, 0.0, taps[5])
    launch, arrival = chains(time, taps)
    every, _ = chains(time, line_taps(time, 0.2e-9))
    assert launch.size == every.size - 1
    assert arrival - launch == pytest.approx(np.full(launch.size, 1.8e-9), abs=2e-12)


def test_edge_chains_drop_merged_edges():
    time = np.arange(0, 20e-9, 2e-12)
    taps = line_taps(time, 0.2e-9)
    # phase 5 rises 1 ns late once, so that edge runs into the next one at phase 6
    taps[5] = np.where((time > 6.9e-9) & (time < 8.0e-9), 0.0, taps[5])
    launch, arrival = chains(time, taps)
    every, _ = chains(time, line_taps(time, 0.2e-9))
    assert np.all(np.diff(arrival) > 0)
    assert launch.size == every.size - 2
    assert arrival - launch == pytest.approx(np.full(launch.size, 1.8e-9), abs=2e-12)


def test_edge_chains_reject_garbled_edges():
    with pytest.raises(line.MeasurementError):
        line.edge_chains([np.array([1.0, 2.0])], T)
    with pytest.raises(line.MeasurementError):
        line.edge_chains([np.array([2.0, 1.0]), np.array([1.5, 2.5])], T)
    with pytest.raises(line.MeasurementError):
        line.edge_chains([np.array([1.0]), np.array([1.5])], 0.0)


def test_step_delay_takes_the_first_edges_after_start():
    launches = np.array([1.0, 3.5, 6.0, 8.5]) * 1e-9
    arrival = launches + np.array([2.0, 2.02, 2.04, 2.06]) * 1e-9
    assert line.step_delay(launches, launches, arrival, 3e-9, 11e-9) == pytest.approx(2.03e-9)
    assert line.step_delay(launches, launches, arrival, 0, 11e-9, edges=3) == pytest.approx(2.02e-9)
    assert line.step_delay(launches, launches, arrival, 0, 6e-9) == pytest.approx(2.01e-9)


def test_step_delay_fails_on_a_lost_edge():
    launches = np.array([1.0, 3.5, 6.0, 8.5]) * 1e-9
    came = launches[[0, 2, 3]]
    with pytest.raises(line.MeasurementError, match="did not reach"):
        line.step_delay(launches, came, came + 2e-9, 3e-9, 12e-9)
    assert line.step_delay(launches, came, came + 2e-9, 5e-9, 12e-9) == pytest.approx(2e-9)


def test_step_delay_fails_on_an_edge_still_in_flight():
    launches = np.array([1.0, 3.5]) * 1e-9
    with pytest.raises(line.MeasurementError, match="did not reach"):
        line.step_delay(launches, launches, launches + 2e-9, 0, 5e-9)


def test_step_delay_fails_with_too_few_edges():
    launches = np.array([1.0, 3.5]) * 1e-9
    with pytest.raises(line.MeasurementError, match="launched"):
        line.step_delay(launches, launches, launches + 2e-9, 3e-9, 10e-9)
    with pytest.raises(line.MeasurementError, match="no edge"):
        line.step_delay(launches, [], [], 0, 10e-9)


def test_step_delay_fails_when_edges_disagree():
    launches = np.array([1.0, 3.5]) * 1e-9
    arrival = launches + np.array([2.0, 2.4]) * 1e-9
    with pytest.raises(line.MeasurementError, match="disagree"):
        line.step_delay(launches, launches, arrival, 0, 10e-9)


# stall case

def test_switches_every_cycle():
    edges = 1e-9 + T * np.arange(6)
    assert line.switches_every_cycle(edges, 0.5e-9, 4, T)
    assert line.switches_every_cycle(edges, 3e-9, 5, T)
    assert not line.switches_every_cycle(edges, 3e-9, 6, T)
    assert not line.switches_every_cycle(np.delete(edges, 2), 0.5e-9, 4, T)
    assert not line.switches_every_cycle(np.sort(np.append(edges, 4.2e-9)), 0.5e-9, 4, T)
    assert not line.switches_every_cycle(edges, 20e-9, 1, T)


@pytest.mark.parametrize("edges, cycles, period", [
    (np.array([1.0, 0.5, 2.0]), 2, T),
    (np.array([1.0, np.nan]), 2, T),
    (np.array([1.0, 2.0]), 0, T),
    (np.array([1.0, 2.0]), 2, -T),
])
def test_switches_every_cycle_rejects_garbled_input(edges, cycles, period):
    with pytest.raises(line.MeasurementError):
        line.switches_every_cycle(edges, 0.0, cycles, period)


def test_stall_delay_stops_at_the_first_stall():
    assert line.stall_delay([2.0, 2.5, None, 3.0]) == (2.5, True)
    assert line.stall_delay([3.0, 2.5, None]) == (3.0, True)
    assert line.stall_delay([2.0, 2.5, 3.0]) == (3.0, False)
    assert line.stall_delay([None, 2.5]) == (0.0, True)


@pytest.mark.parametrize("delays", [[], [2.0, -1.0], [2.0, float("nan")], [0.0]])
def test_stall_delay_rejects_garbled_input(delays):
    with pytest.raises(line.MeasurementError):
        line.stall_delay(delays)


def test_stall_ratio_takes_the_largest_delay_before_the_first_stall():
    assert line.stall_ratio([3.2, 3.6, 4.0, 4.2, None, 4.6], 2.0) == (pytest.approx(2.1), True)
    assert line.stall_ratio([3.2, 4.2, 4.0, None], 2.0) == (pytest.approx(2.1), True)
    assert line.stall_ratio([3.2, 4.0, 4.2, None], 2.0) == (pytest.approx(2.1), True)
    assert line.stall_ratio([3.2, 4.0, None, 4.2], 2.0) == (pytest.approx(2.0), True)


def test_stall_ratio_is_a_bound_when_no_stall_is_bracketed():
    assert line.stall_ratio([3.2, 3.6, 4.0], 2.0) == (pytest.approx(2.0), False)
    assert line.stall_ratio([None, 3.6], 2.0) == (0.0, False)


@pytest.mark.parametrize("delays, period", [([], 2.0), ([3.2, float("nan"), None], 2.0),
                                            ([3.2, -1.0], 2.0), ([3.2, None], 0.0),
                                            ([3.2, None], float("nan"))])
def test_stall_ratio_rejects_garbled_input(delays, period):
    with pytest.raises(line.MeasurementError):
        line.stall_ratio(delays, period)


# band figures

def test_overlap_takes_the_worst_pair_in_both_orders():
    top = [1.0, 2.0, 4.0]
    bottom = [2.2, 4.8, 8.0]
    assert line.overlap_pct(bottom, top) == pytest.approx(10.0)
    bottom = [2.4, 4.4, 8.0]
    assert line.overlap_pct(bottom, top) == pytest.approx(10.0)


def test_overlap_is_negative_for_a_gap():
    assert line.overlap_pct([1.8, 4.0], [1.0, 2.0]) == pytest.approx(-10.0)


def test_ratio_min_in_both_orders():
    assert line.ratio_min([2.0, 3.0], [1.0, 2.0]) == pytest.approx(1.5)
    assert line.ratio_min([3.0, 2.0], [2.0, 1.0]) == pytest.approx(1.5)


def test_band_ratio_margin_in_both_orders():
    preset = [2.0, 3.0, 4.0]
    top = [1.0, 1.5, 2.5]
    assert line.band_ratio_margin(preset, top) == pytest.approx(1.2)
    top = [1.0, 2.5, 1.5]
    assert line.band_ratio_margin(preset, top) == pytest.approx(0.8)


@pytest.mark.parametrize("function", [line.overlap_pct, line.ratio_min, line.band_ratio_margin])
def test_band_figures_reject_bad_input(function):
    with pytest.raises(line.MeasurementError):
        function([1.0, 2.0], [1.0])
    with pytest.raises(line.MeasurementError):
        function([1.0, float("nan")], [1.0, 2.0])
    with pytest.raises(line.MeasurementError):
        function([2.0], [1.0])
    with pytest.raises(line.MeasurementError):
        function([2.0, 3.0], [1.0, -1.0])


@pytest.mark.parametrize("function", [line.overlap_pct, line.ratio_min, line.band_ratio_margin])
def test_a_stalled_delay_fails_every_ratio_on_it(function):
    assert function([2.0, 3.0, 4.0], [1.0, 0.0, 2.0]) <= 0
    assert function([2.0, 0.0, 4.0], [1.0, 1.5, 2.0]) <= 0


def test_delay_gain_at_the_nearest_point():
    vcntl = [0.15, 0.25, 0.35, 0.45, 0.55]
    delay = [6.0, 5.0, 4.0, 2.0, 1.5]
    gain, at = line.delay_gain(vcntl, delay, 2.5)
    assert at == pytest.approx(0.45)
    assert gain == pytest.approx(12.5)
    gain, at = line.delay_gain(vcntl[::-1], delay[::-1], 1.0)
    assert at == pytest.approx(0.55)
    assert gain == pytest.approx(5.0)


def test_delay_gain_rejects_a_short_table():
    with pytest.raises(line.MeasurementError):
        line.delay_gain([0.35], [4.0], 2.5)


def test_tap_edges_falling_of_a_sine():
    time = np.linspace(0, 3 * T, 30001)
    found = line.tap_edges(time, [np.sin(2 * np.pi * time / T)], 0.5, "fall")
    assert found[0] == pytest.approx(T * 5 / 12 + T * np.arange(3), abs=1e-13)
    with pytest.raises(line.MeasurementError):
        line.tap_edges(time, [np.sin(2 * np.pi * time / T)], 0.5, "down")


# lock point of a band

def test_vcntl_for_delay_between_its_neighbours():
    vcntl = [0.15, 0.35, 0.55]
    delay = [2.0 * np.exp(-5 * v) for v in vcntl]
    assert line.vcntl_for_delay(vcntl, delay, 2.0 * np.exp(-5 * 0.4)) == pytest.approx(0.4)
    assert line.vcntl_for_delay(vcntl[::-1], delay[::-1], 2.0 * np.exp(-5 * 0.2)) == pytest.approx(0.2)
    assert line.vcntl_for_delay([0.15, 0.55, 0.35], [3.0, 1.0, 2.0], 2.0) == pytest.approx(0.35)


@pytest.mark.parametrize("vcntl, delay, target", [
    ([0.15, 0.35], [3.0, 2.0], 3.5),
    ([0.15, 0.35], [3.0, 2.0], 1.5),
    ([0.15], [3.0], 3.0),
    ([0.15, 0.35], [3.0, float("nan")], 2.5),
    ([0.15, 0.35], [3.0, 0.0], 2.5),
    ([0.15, 0.15], [3.0, 2.0], 2.5),
    ([0.15, 0.35], [3.0, 2.0], -1.0),
])
def test_vcntl_for_delay_rejects_garbled_input_and_targets_outside(vcntl, delay, target):
    with pytest.raises(line.MeasurementError):
        line.vcntl_for_delay(vcntl, delay, target)


# duty knob

def test_duty_moves_known_answer():
    assert line.duty_moves({"zero": 5.0, "high": -145.0, "low": 160.0}) == pytest.approx((150.0, 155.0))


def test_duty_moves_of_a_swapped_knob_are_negative():
    high, low = line.duty_moves({"zero": 0.0, "high": 150.0, "low": -140.0})
    assert (high, low) == pytest.approx((-150.0, -140.0))
    move, name, end = line.duty_range({"band1": {"zero": 0.0, "high": 150.0, "low": -140.0}})
    assert (move, name, end) == (pytest.approx(-150.0), "band1", "high")


def test_duty_range_takes_the_smallest_move_in_both_orders():
    weak = {"zero": 0.0, "high": -120.0, "low": 300.0}
    strong = {"zero": 10.0, "high": -190.0, "low": 210.0}
    assert line.duty_range({"a": weak, "b": strong}) == (pytest.approx(120.0), "a", "high")
    assert line.duty_range({"b": strong, "a": weak}) == (pytest.approx(120.0), "a", "high")
    weak = {"zero": 0.0, "high": -300.0, "low": 110.0}
    assert line.duty_range({"a": weak, "b": strong}) == (pytest.approx(110.0), "a", "low")
    assert line.duty_range({"b": strong, "a": weak}) == (pytest.approx(110.0), "a", "low")


@pytest.mark.parametrize("skew", [
    {"zero": 0.0, "high": -150.0},
    {"zero": 0.0, "high": -150.0, "low": float("nan")},
    {"zero": "abc", "high": -150.0, "low": 150.0},
    {"zero": None, "high": -150.0, "low": 150.0},
    None,
])
def test_duty_moves_reject_missing_or_garbled_input(skew):
    with pytest.raises(line.MeasurementError):
        line.duty_moves(skew)
    with pytest.raises(line.MeasurementError):
        line.duty_range({"a": skew})


def test_duty_range_needs_a_point():
    with pytest.raises(line.MeasurementError):
        line.duty_range({})


def test_duty_slope_known_answer_and_sign():
    assert line.duty_slope({"plus": -20.0, "minus": 22.0}, 10.0) == pytest.approx(-2.1)
    assert line.duty_slope({"plus": 20.0, "minus": -22.0}, 10.0) == pytest.approx(2.1)
    with pytest.raises(line.MeasurementError):
        line.duty_slope({"plus": -20.0}, 10.0)
    with pytest.raises(line.MeasurementError):
        line.duty_slope({"plus": -20.0, "minus": 20.0}, 0.0)


# bench

def known_delay(band, vcntl):
    return (1 + band) * (2.0 - vcntl)


def bench_points(bench, delay=known_delay):
    vdd = 0.7
    runs = [bench.preset_run(vdd)]
    runs += [bench.fast_run(band, 2.0e-9 + 0.25e-9 * band, vdd) for band in range(4)]
    runs += [bench.slow_run(band, 2.5e-9 + 0.2e-9 * band, vdd) for band in range(4)]
    points = []
    for run in runs:
        bench.schedule(run, 1.0, bench.PRESET_GUESS)
        for step in run.steps:
            step.delay = delay(step.band, step.vcntl)
            step.power = 0.5
            if step.kind == "fast" and step.role == "bottom":
                step.switching = {1: True, 2: True, 3: True}
            points.append(step)
    return points


def point(points, band, kind, role):
    return next(p for p in points if p.band == band and p.kind == kind and p.role == role)


def test_bench_figures_from_a_known_table():
    bench = load_bench()
    result = bench.figures(bench_points(bench))
    assert result["stalled_points"] == 0
    assert result["min_delay_ns"] == pytest.approx(1.45)
    assert result["max_delay_ns"] == pytest.approx(4 * 1.85)
    assert result["preset_band2_ns"] == pytest.approx(3 * 1.65)
    assert result["ratio_preset_top_min"] == pytest.approx(1.65 / 1.45)
    assert result["ratio_bottom_preset_min"] == pytest.approx(1.85 / 1.65)
    assert result["overlap_pct"] == pytest.approx(100 * (1.85 - 2 * 1.45) / (2 * 1.45))
    assert result["band_ratio_margin_min"] == pytest.approx(1.65 / (2 * 1.45))
    assert result["delay_vcntl_zero_ns"] == pytest.approx(8.0)
    assert result["delay_vcntl_vdd_ns"] == pytest.approx(1.3)
    assert result["line_runs_vcntl_zero"] == 1
    assert result["stall_delay_band1_ns"] == pytest.approx(2 * 1.85)
    assert result["period_fast_band1_ns"] == pytest.approx(2.25)
    assert result["period_slow_band3_ns"] == pytest.approx(3.1)
    assert result["stall_delay_ratio_min"] == pytest.approx(1.85 / 2.0)
    assert result["stalled_bands"] == 0
    assert result["stall_reads_over"] == 1


def test_bench_judges_each_band_at_its_own_rate():
    """Slow-run delays set the bottom ratio, fast-run delays the top ratio."""
    bench = load_bench()
    points = bench_points(bench)
    point(points, 1, "slow", "bottom").delay = 1.05 * point(points, 1, "slow", "preset").delay
    point(points, 1, "fast", "bottom").delay = 100.0
    point(points, 0, "fast", "preset").delay = 1.1 * point(points, 0, "fast", "top").delay
    point(points, 3, "presets", "preset").delay = 2.0
    result = bench.figures(points)
    assert result["ratio_bottom_preset_min"] == pytest.approx(1.05)
    assert result["ratio_preset_top_min"] == pytest.approx(1.1)
    assert result["preset_band3_ns"] == pytest.approx(2.0)
    assert result["max_delay_ns"] == pytest.approx(4 * 1.85)


def test_bench_rates_follow_the_presets():
    bench = load_bench()
    runs = {run.name: run for run in bench.later_runs({0: 1.8, 1: 2.25, 2: 2.7, 3: 3.3}, 0.7)}
    assert sorted(runs) == ["band0_slow", "band1_fast", "band1_slow", "band2_fast", "band2_slow",
                            "band3_fast"]
    assert runs["band1_fast"].period == pytest.approx(2.0e-9)
    assert runs["band2_fast"].period == pytest.approx(2.5e-9)
    assert runs["band3_fast"].period == pytest.approx(3.0e-9)
    assert runs["band0_slow"].period == pytest.approx(2.0e-9)
    assert runs["band2_slow"].period == pytest.approx(3.0e-9)
    clamped = {run.name: run for run in bench.later_runs({0: 1.5, 1: 2.25, 2: 3.0, 3: 3.3}, 0.7)}
    assert clamped["band1_fast"].period == pytest.approx(2.0e-9)
    assert clamped["band2_slow"].period == pytest.approx(3.125e-9)
    with pytest.raises(line.MeasurementError, match="band 2"):
        bench.later_runs({0: 1.8, 1: 2.25, 2: None, 3: 3.3}, 0.7)


def test_bench_reports_a_stopped_line_as_a_figure():
    bench = load_bench()
    points = bench_points(bench)
    point(points, 3, "slow", "vcntl_zero").delay = None
    result = bench.figures(points)
    assert result["line_runs_vcntl_zero"] == 0
    assert result["delay_vcntl_zero_ns"] == bench.STOPPED
    assert result["stalled_points"] == 0


def test_bench_fails_the_figures_of_a_stalled_step():
    bench = load_bench()
    points = bench_points(bench)
    point(points, 3, "slow", "bottom").delay = None
    result = bench.figures(points)
    assert result["stalled_points"] == 1
    assert result["max_delay_ns"] == 0
    assert result["ratio_bottom_preset_min"] == 0


def test_bench_fails_the_figures_of_a_stalled_top():
    bench = load_bench()
    points = bench_points(bench)
    point(points, 0, "fast", "top").delay = None
    result = bench.figures(points)
    assert result["stalled_points"] == 1
    assert result["min_delay_ns"] == bench.STOPPED
    assert result["ratio_preset_top_min"] == 0


def test_bench_stall_case_in_both_orders():
    bench = load_bench()
    points = bench_points(bench)
    point(points, 2, "fast", "bottom").delay = None
    result = bench.figures(points)
    assert result["stalled_points"] == 0
    # a band that stalls at its bottom prints its preset delay as the bound
    assert result["stall_delay_band2_ns"] == pytest.approx(3 * (2.0 - 0.35))
    assert result["stall_band2"] == 1 and result["stall_band1"] == 0 and result["stall_band0"] == 0
    assert result["stalled_bands"] == 1
    assert result["stall_delay_ratio_min"] == pytest.approx(1.85 / 2.0)
    point(points, 1, "fast", "bottom").delay = None
    result = bench.figures(points)
    assert result["stall_delay_band1_ns"] == pytest.approx(2 * 1.65)
    assert result["stalled_bands"] == 2
    assert result["stall_delay_ratio_min"] == pytest.approx(1.85 / 2.0)
    point(points, 0, "fast", "bottom").delay = None
    result = bench.figures(points)
    assert result["stall_delay_ratio_min"] == pytest.approx(1.65 / 2.0)


def test_bench_stall_reads_over_needs_phases_1_to_3_in_every_band():
    bench = load_bench()
    points = bench_points(bench)
    point(points, 3, "fast", "bottom").switching[2] = False
    assert bench.figures(points)["stall_reads_over"] == 0
    assert bench.figures(points)["stall_phases_switch_band3"] == 0
    points = bench_points(bench)
    point(points, 0, "fast", "bottom").switching = {}
    assert bench.figures(points)["stall_reads_over"] == 0


def test_bench_fails_on_a_missing_step():
    bench = load_bench()
    points = [p for p in bench_points(bench) if not (p.role == "preset" and p.band == 2
                                                     and p.kind == "slow")]
    with pytest.raises(line.MeasurementError, match="band 2"):
        bench.figures(points)


def test_bench_deck_runs_each_band_at_its_period(monkeypatch, tmp_path):
    bench = load_bench()
    run = bench.schedule(bench.fast_run(2, 2.4e-9, 0.7), 1.0, bench.PRESET_GUESS)
    body = bench.deck_body(run, 0.7)
    assert " 2.4e-09)" in body
    assert f"tran {bench.MAX_STEP} {run.stop:.9e} " in body
    seen = {}

    def fake_run(deck, name, workdir, stop_time=None, timeout=None):
        seen.update(name=name, stop_time=stop_time)
        return ""

    monkeypatch.setattr(spice, "run", fake_run)
    bench.simulate(run, 0.7, "header", "netlist", tmp_path)
    assert seen == {"name": "band2_fast", "stop_time": run.stop}


def test_bench_runs_a_deck_again_only_when_its_operating_point_fails(monkeypatch, tmp_path):
    bench = load_bench()
    run = bench.schedule(bench.fast_run(1, 2.0e-9, 0.7), 1.0, bench.PRESET_GUESS)
    decks = []

    def failing_op(passes_at):
        def run_deck(deck, name, workdir, stop_time=None, timeout=None):
            decks.append(next(row for row in deck.splitlines() if row.startswith(".options")))
            (tmp_path / f"{name}.log").write_text("Error: The operating point could not be simulated")
            if len(decks) < passes_at:
                raise spice.SimulationError("op")
            return ""
        return run_deck

    monkeypatch.setattr(spice, "run", failing_op(3))
    assert bench.simulate(run, 0.7, "header", "netlist", tmp_path) is run
    assert decks == [".options method=trap rshunt=1e+09", ".options method=trap rshunt=1e+08",
                     ".options method=trap rshunt=1e+09 noopiter"]

    decks.clear()
    monkeypatch.setattr(spice, "run", failing_op(99))
    with pytest.raises(spice.SimulationError):
        bench.simulate(run, 0.7, "header", "netlist", tmp_path)
    assert len(decks) == len(bench.OP_RETRIES)

    def other_error(deck, name, workdir, stop_time=None, timeout=None):
        decks.append(name)
        (tmp_path / f"{name}.log").write_text("Error: stopped at 1e-9 s")
        raise spice.SimulationError("stopped")

    decks.clear()
    monkeypatch.setattr(spice, "run", other_error)
    with pytest.raises(spice.SimulationError):
        bench.simulate(run, 0.7, "header", "netlist", tmp_path)
    assert decks == [run.name]


def dropped_edges(bench, run):
    launch = bench.START + run.period / 2
    starts = [launch] + [step.start + bench.STEP_LEAD for step in run.steps[1:]]
    return [round((step.first_launch - start) / run.period) for step, start in zip(run.steps, starts)]


def test_bench_judges_a_slow_preset_and_vcntl_zero_on_one_edge():
    bench = load_bench()
    slow = bench.schedule(bench.slow_run(3, 3.125e-9, 0.7), 1.0, bench.PRESET_GUESS)
    assert [step.role for step in slow.steps] == ["preset", "bottom", "vcntl_zero"]
    assert [step.edges for step in slow.steps] == [1, 2, 1]
    assert dropped_edges(bench, slow) == [2, 2, 2]
    fast = bench.schedule(bench.fast_run(0, 2.0e-9, 0.7), 1.0, bench.PRESET_GUESS)
    assert [step.edges for step in fast.steps] == [2, 2, 2, 3]
    assert dropped_edges(bench, fast) == [2, 2, 2, 2]
    presets = bench.schedule(bench.preset_run(0.7), 1.0, bench.PRESET_GUESS)
    assert [step.edges for step in presets.steps] == [2, 2, 2, 2]


def test_bench_run_stops_when_its_last_edge_is_due():
    bench = load_bench()
    period = 2.0e-9
    run = bench.schedule(bench.fast_run(0, period, 0.7), 1.0, bench.PRESET_GUESS)
    bottom = run.steps[-1]
    due = bottom.first_launch + 2 * period + 1.95 * 1.85e-9 + bench.LAST_TAP
    assert run.stop == pytest.approx(due) and bottom.end == run.stop
    for step in run.steps[:-1]:
        cycles = (step.end + bench.STEP_LEAD - bench.START - period / 2) / period
        assert cycles == pytest.approx(round(cycles))


def test_bench_steps_the_band_bits_in_the_preset_run():
    bench = load_bench()
    run = bench.schedule(bench.preset_run(0.7), 1.0, bench.PRESET_GUESS)
    assert [step.band for step in run.steps] == [0, 1, 2, 3]
    assert all(earlier.end <= later.first_launch for earlier, later in zip(run.steps, run.steps[1:]))
    body = bench.deck_body(run, 0.7)
    band1 = next(row for row in body.splitlines() if row.startswith("Vband1"))
    assert band1.count(" 0.70000") == 3


def test_bench_fails_on_a_missing_wave(tmp_path):
    bench = load_bench()
    run = bench.schedule(bench.slow_run(3, 3.125e-9, 0.7), 1.0, bench.PRESET_GUESS)
    with pytest.raises(spice.SimulationError, match="missing"):
        bench.measure_run(run, 0.7, tmp_path)


def test_bench_needs_the_corner_supply(monkeypatch, tmp_path):
    bench = load_bench()
    for name in ("header.sp", "netlist.sp"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.sp"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(line.MeasurementError, match="SIGNOFF_VDD"):
        bench.main()


# bench: duty knob

def duty_points(bench, skews, rise=2.0):
    """Duty steps of every judged point with D_fall - D_rise in ps per level."""
    points = []
    for band, rate in bench.DUTY_POINTS:
        for level, skew in skews(band).items():
            run = bench.duty_schedule(bench.duty_run(band, rate, level, 2.0e-9, 0.37, 0.7), 1.0)
            step = run.steps[0]
            step.delay, step.fall = rise, rise + skew / 1e3
            points.append(step)
    return points


def knob(band):
    return {"zero": 3.0, "high": 3.0 - 150.0 - 20 * band, "low": 3.0 + 160.0 + 20 * band,
            "plus": 3.0 - 18.0, "minus": 3.0 + 22.0}


def test_bench_duty_figures_from_a_known_knob():
    bench = load_bench()
    result = bench.duty_figures(duty_points(bench, knob))
    weakest = min(band for band, _ in bench.DUTY_POINTS)
    first = bench.DUTY_POINTS[bench.DUTY_SLOPE_POINT]
    assert result["duty_range_ps"] == pytest.approx(150.0 + 20 * weakest)
    assert result["duty_weakest_band"] == weakest
    assert result["duty_weakest_end_mv"] == pytest.approx(120.0)
    assert result["duty_skew_zero_ps"] == pytest.approx(3.0)
    assert result["duty_slope_ps_per_mv"] == pytest.approx(-2.0)
    name = f"band{first[0]}_{first[1]}"
    assert result[f"duty_move_low_{name}_ps"] == pytest.approx(160.0 + 20 * first[0])
    assert result[f"duty_rise_{name}_ns"] == pytest.approx(2.0)


def test_bench_duty_range_of_a_swapped_knob_is_negative():
    bench = load_bench()

    def swapped(band):
        return {level: 6.0 - skew for level, skew in knob(band).items()}

    result = bench.duty_figures(duty_points(bench, swapped))
    assert result["duty_range_ps"] < 0
    assert result["duty_slope_ps_per_mv"] == pytest.approx(2.0)


def test_bench_duty_range_picks_the_weakest_point_in_both_orders():
    bench = load_bench()
    bands = [band for band, _ in bench.DUTY_POINTS]
    for weak in (bands[0], bands[-1]):
        def skews(band):
            values = knob(0)
            if band == weak:
                values["low"] = 3.0 + 105.0
            return values
        result = bench.duty_figures(duty_points(bench, skews))
        assert result["duty_range_ps"] == pytest.approx(105.0)
        assert result["duty_weakest_band"] == weak
        assert result["duty_weakest_end_mv"] == pytest.approx(-120.0)


def test_bench_duty_figures_fail_on_a_missing_level():
    bench = load_bench()
    points = [p for p in duty_points(bench, knob) if not (p.role == "low" and p.band == 1)]
    with pytest.raises(line.MeasurementError, match="low"):
        bench.duty_figures(points)
    points = duty_points(bench, knob)
    next(p for p in points if p.role == "zero").fall = None
    with pytest.raises(line.MeasurementError, match="zero"):
        bench.duty_figures(points)


def ramp_wave(time, rises, falls, vdd=0.7, ramp=20e-12):
    """A tap that crosses vdd/2 rising at rises and falling at falls."""
    edges = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    first_low = edges[0][1] == 1
    knots, levels = [time[0]], [0.0 if first_low else vdd]
    for t, high in edges:
        knots += [t - ramp / 2, t + ramp / 2]
        levels += [vdd * (1 - high), vdd * high]
    knots.append(time[-1])
    levels.append(levels[-1])
    return np.interp(time, knots, levels)


def write_taps(path, time, taps, outputs=None):
    """A wrdata file of the taps, the supply current and the stage outputs, by default the taps
    of stages 1 to 9 about vdd/2 (35 mV/ps on a 20 ps ramp)."""
    if outputs is None:
        outputs = [tap - 0.35 for tap in taps[1:]]
    columns = list(taps) + [np.zeros_like(time)] + list(outputs)
    np.savetxt(path, np.column_stack([c for column in columns for c in (time, column)]))


@pytest.mark.parametrize("stage_rise, stage_fall", [(0.25e-9, 0.26e-9), (0.26e-9, 0.25e-9)])
def test_bench_measures_rising_and_falling_delays(tmp_path, stage_rise, stage_fall):
    bench = load_bench()
    period = 2.5e-9
    run = bench.duty_schedule(bench.duty_run(1, "fast", "zero", period, 0.37, 0.7), 1.2)
    time = np.arange(0, run.stop, 1e-12)
    cycles = np.arange(8) * period
    taps = [ramp_wave(time, bench.START + period / 2 + cycles + k * stage_rise,
                      bench.START + period + cycles + k * stage_fall) for k in range(10)]
    write_taps(tmp_path / f"{run.name}.dat", time, taps)
    step = bench.measure_duty(run, 0.7, tmp_path).steps[0]
    assert step.delay == pytest.approx(9e9 * stage_rise, abs=1e-3)
    assert step.fall == pytest.approx(9e9 * stage_fall, abs=1e-3)


def test_bench_duty_fails_on_a_lost_falling_edge(tmp_path):
    bench = load_bench()
    period = 2.5e-9
    run = bench.duty_schedule(bench.duty_run(1, "fast", "zero", period, 0.37, 0.7), 1.2)
    time = np.arange(0, run.stop, 1e-12)
    cycles = np.arange(8) * period
    taps = [ramp_wave(time, bench.START + period / 2 + cycles + k * 0.25e-9,
                      bench.START + period + cycles + k * 0.25e-9) for k in range(10)]
    # the judged rising edge passes phase 4 at 1 ns, the falling one is held there
    taps[4] = np.where(time > run.steps[0].first_launch + 1.1e-9, 0.7, taps[4])
    write_taps(tmp_path / f"{run.name}.dat", time, taps)
    with pytest.raises(line.MeasurementError, match="did not reach"):
        bench.measure_duty(run, 0.7, tmp_path)
    other = bench.duty_schedule(bench.duty_run(1, "fast", "high", period, 0.37, 0.7), 1.2)
    with pytest.raises(spice.SimulationError, match="missing"):
        bench.measure_duty(other, 0.7, tmp_path)


def test_bench_duty_decks_set_vduty_at_each_level():
    bench = load_bench()
    levels = (("zero", "+0.0000"), ("high", "+0.1200"), ("low", "-0.1200"), ("plus", "+0.0100"))
    for level, value in levels:
        run = bench.duty_schedule(bench.duty_run(2, "fast", level, 2.5e-9, 0.37, 0.7), 1.0)
        body = bench.deck_body(run, 0.7)
        assert f"Vduty vduty 0 {{vdd/2{value}}}" in body
        assert "Vcntl vcntl 0 pwl(0 0.37000)" in body
    body = bench.deck_body(bench.schedule(bench.preset_run(0.7), 1.0, bench.PRESET_GUESS), 0.7)
    assert "Vduty vduty 0 {vdd/2+0.0000}" in body


def curved_delay(band, vcntl):
    """Tuning curves whose lock points for bench_points' fast rates sit at 0.45 V."""
    return (2.0 + 0.25 * band) * np.exp(4 * (0.45 - vcntl) + 3 * (0.45 - vcntl) ** 2)


def test_bench_duty_lock_point_is_refined_from_the_first_try():
    bench = load_bench()
    points = bench_points(bench, curved_delay)
    guesses = bench.guess_runs(points, 0.7, 1.0)
    assert [(run.steps[0].band, run.steps[0].rate) for run in guesses] == list(bench.DUTY_POINTS)
    for run in guesses:
        step = run.steps[0]
        step.delay = curved_delay(step.band, step.vcntl)
        assert abs(step.delay / (run.period * 1e9) - 1) > 0.01
    runs = bench.duty_runs(points, guesses, 0.7, 1.0)
    levels = [run.steps[0].role for run in runs]
    assert levels.count("zero") == len(bench.DUTY_POINTS)
    assert levels.count("plus") == 1 and levels.count("minus") == 1
    for run in runs:
        step = run.steps[0]
        assert curved_delay(step.band, step.vcntl) == pytest.approx(run.period * 1e9, rel=0.005)


def stall_points(bench, delay):
    """Stall runs placed from bench_points' slow bottoms, each step's delay from delay(band, vcntl)."""
    points = []
    for run in bench.stall_runs(bench_points(bench), 0.7):
        for step in run.steps:
            step.delay = delay(step.band, step.vcntl)
            points.append(step)
    return points


def test_bench_stall_run_steps_from_the_preset_to_the_bottom():
    bench = load_bench()
    runs = bench.stall_runs(bench_points(bench), 0.7)
    assert [run.name for run in runs] == [f"band{band}_stall" for band in range(4)]
    run = runs[2]
    # slow bottom of band 2 is 3 * (2.0 - 0.15) ns
    assert run.period == pytest.approx(3 * 1.85e-9 / bench.STALL_BOTTOM_RATIO)
    levels = [step.vcntl for step in run.steps]
    assert levels[0] == pytest.approx(0.35)
    assert levels[1] == pytest.approx(0.34)
    assert levels[-bench.BOTTOM_CYCLES:] == pytest.approx([0.15] * bench.BOTTOM_CYCLES)
    assert len(levels) == 20 + bench.BOTTOM_CYCLES
    launches = np.diff([step.first_launch for step in run.steps])
    assert launches == pytest.approx(run.period)
    assert run.stop > run.steps[-1].first_launch + 2 * run.period
    assert all(step.end == run.stop for step in run.steps)


def test_bench_stall_figures_from_a_known_stall():
    bench = load_bench()

    # delay rises 0.1 ns a step; band k loses its edges below 0.30 - 0.02 k
    def delay(band, vcntl):
        if vcntl < 0.30 - 0.02 * band - 1e-6:
            return None
        return 3.0 + 10 * (0.35 - vcntl)

    result = bench.stall_figures(stall_points(bench, delay))
    for band in range(4):
        period = (1 + band) * 1.85 / bench.STALL_BOTTOM_RATIO
        last = 0.30 - 0.02 * band
        assert result[f"stall_found_band{band}"] == 1
        assert result[f"stall_vcntl_band{band}"] == pytest.approx(last)
        assert result[f"stall_period_band{band}_ns"] == pytest.approx(period)
        assert result[f"stall_ratio_band{band}"] == pytest.approx((3.0 + 10 * (0.35 - last)) / period)


def test_bench_stall_figures_report_a_bound_without_a_stall():
    bench = load_bench()
    result = bench.stall_figures(stall_points(bench, lambda band, vcntl: 3.0 + 10 * (0.35 - vcntl)))
    assert result["stall_found_band1"] == 0
    assert result["stall_vcntl_band1"] == pytest.approx(0.15)
    assert result["stall_ratio_band1"] == pytest.approx(5.0 / (2 * 1.85 / bench.STALL_BOTTOM_RATIO))
    result = bench.stall_figures(stall_points(bench, lambda band, vcntl: None))
    assert result["stall_found_band0"] == 0
    assert result["stall_ratio_band0"] == 0
    assert result["stall_vcntl_band0"] == bench.STOPPED


def test_bench_stall_steps_enter_no_other_figure():
    bench = load_bench()
    points = bench_points(bench) + stall_points(bench, lambda band, vcntl: None)
    assert bench.figures(points) == bench.figures(bench_points(bench))


def test_bench_stall_fails_on_a_missing_run_or_bottom():
    bench = load_bench()
    points = [p for p in stall_points(bench, lambda band, vcntl: 3.0) if p.band != 3]
    with pytest.raises(line.MeasurementError, match="band 3"):
        bench.stall_figures(points)
    points = bench_points(bench)
    point(points, 1, "slow", "bottom").delay = None
    with pytest.raises(line.MeasurementError, match="band 1"):
        bench.stall_runs(points, 0.7)


# crossing slope

def differential(time, rises, falls, swing, ramp):
    """A stage output from -swing to +swing, crossing zero at rises and falls over a ramp each."""
    return 2 * ramp_wave(time, rises, falls, vdd=swing, ramp=ramp) - swing


def test_crossing_slope_of_known_ramps():
    time = np.arange(0, 16e-9, 4e-12)
    cycles = np.arange(6) * T
    outputs = [differential(time, 1e-9 + cycles + k * T / 9, 1e-9 + cycles + k * T / 9 + T / 2, 0.29, 500e-12)
               for k in range(1, 10)]
    rising, falling = line.crossing_slope(time, outputs, 1e-9 + T, T)
    assert rising == pytest.approx(0.58 / 500e-12, rel=1e-6)
    assert falling == pytest.approx(0.58 / 500e-12, rel=1e-6)
    # a steeper falling edge shows on the falling side alone, and swapped ramps swap the two
    outputs = [differential(time, 1e-9 + cycles + k * T / 9, 1e-9 + cycles + k * T / 9 + T / 2, 0.29, 500e-12)
               for k in range(1, 10)]
    steep = [np.where(np.abs(np.mod(time - 1e-9 - k * T / 9, T) - T / 2) < T / 4,
                      differential(time, 1e-9 + cycles + k * T / 9, 1e-9 + cycles + k * T / 9 + T / 2, 0.29, 250e-12),
                      value) for k, value in zip(range(1, 10), outputs)]
    rising, falling = line.crossing_slope(time, steep, 1e-9 + T, T)
    assert rising == pytest.approx(0.58 / 500e-12, rel=1e-6)
    assert falling == pytest.approx(0.58 / 250e-12, rel=1e-6)
    rising, falling = line.crossing_slope(time, [-value for value in steep], 1e-9 + T, T)
    assert rising == pytest.approx(0.58 / 250e-12, rel=1e-6)
    assert falling == pytest.approx(0.58 / 500e-12, rel=1e-6)


def test_crossing_slope_of_a_sine_at_the_sampled_step():
    # 0.29 V at 400 MHz crosses zero at 2 pi f A, 0.729 mV/ps, and an 8 ps step reads it within 0.1%
    time = np.arange(0, 10e-9, 8e-12)
    outputs = [0.29 * np.sin(2 * np.pi * (time - k * T / 9) / T) for k in range(1, 10)]
    rising, falling = line.crossing_slope(time, outputs, 0.5e-9, T)
    assert rising == pytest.approx(2 * np.pi * 0.29 / T, rel=1e-3)
    assert falling == pytest.approx(2 * np.pi * 0.29 / T, rel=1e-3)


def test_crossing_slope_fails_on_a_lost_or_garbled_output():
    time = np.arange(0, 16e-9, 4e-12)
    cycles = np.arange(6) * T
    outputs = [differential(time, 1e-9 + cycles + k * T / 9, 1e-9 + cycles + k * T / 9 + T / 2, 0.29, 500e-12)
               for k in range(1, 10)]
    stuck = list(outputs)
    stuck[4] = np.where(time > 3e-9, 0.29, outputs[4])
    with pytest.raises(line.MeasurementError, match="stage output 4"):
        line.crossing_slope(time, stuck, 1e-9 + T, T)
    short = list(outputs)
    short[2] = outputs[2][:-5]
    nan = list(outputs)
    nan[7] = np.where(time > 5e-9, np.nan, outputs[7])
    for bad in (short, nan, []):
        with pytest.raises(line.MeasurementError):
            line.crossing_slope(time, bad, 1e-9 + T, T)
    with pytest.raises(line.MeasurementError):
        line.crossing_slope(time, outputs, 1e-9 + T, 0.0)


def test_slope_at_delay_between_its_neighbours():
    # slope inverse to the delay is met exactly, in either order of the points
    assert line.slope_at_delay([2.0, 2.5, 3.2], [1.0, 0.8, 0.625], 2.2) == pytest.approx(2.0 / 2.2)
    assert line.slope_at_delay([3.2, 2.0, 2.5], [0.625, 1.0, 0.8], 2.9) == pytest.approx(2.0 / 2.9)
    assert line.slope_at_delay([2.0, 2.5], [1.0, 0.8], 2.5) == pytest.approx(0.8)


@pytest.mark.parametrize("delays, slopes, target", [
    ([2.0, 2.5], [1.0, 0.8], 2.6),
    ([2.0, 2.5], [1.0, 0.8], 1.9),
    ([2.0], [1.0], 2.0),
    ([2.0, 2.0], [1.0, 0.8], 2.0),
    ([2.0, 2.5], [1.0, np.nan], 2.2),
    ([2.0, 2.5], [1.0, -0.8], 2.2),
    ([2.0, 2.5], [1.0, 0.8, 0.7], 2.2),
])
def test_slope_at_delay_rejects_garbled_input_and_targets_outside(delays, slopes, target):
    with pytest.raises(line.MeasurementError):
        line.slope_at_delay(delays, slopes, target)


def slope_points(bench, direct=None):
    """Fast-run steps of every band with a slope inverse to the delay, and the duty lock points."""
    points = bench_points(bench)
    share = {"vcntl_vdd": 0.7, "top": 0.8, "preset": 1.1, "bottom": 1.6}
    for p in points:
        if p.kind == "fast":
            p.delay = p.period * 1e9 * share[p.role]
            p.slope = 2.0 / p.delay
    for band, rate in bench.DUTY_POINTS:
        fast = point(points, band, "fast", "top")
        run = bench.duty_schedule(bench.duty_run(band, rate, "zero", fast.period, 0.37, 0.7), 1.0)
        step = run.steps[0]
        step.delay, step.fall = fast.period * 1e9, fast.period * 1e9
        step.slope = 2.0 / step.delay if direct is None else direct(band)
        points.append(step)
    return points


def test_bench_slope_figures_at_each_lock_point():
    bench = load_bench()
    result = bench.slope_figures(slope_points(bench))
    for band in range(4):
        period = point(bench_points(bench), band, "fast", "top").period * 1e9
        assert result[f"crossing_slope_band{band}_mv_per_ps"] == pytest.approx(2.0 / period)
    assert result["crossing_slope_min_mv_per_ps"] == pytest.approx(2.0 / 2.75)
    assert result["crossing_slope_interpolation_pct"] == pytest.approx(0, abs=1e-9)
    # a fast run that does not reach its own period has no lock point to interpolate at
    points = slope_points(bench)
    for p in points:
        if p.band == 0 and p.kind == "fast":
            p.delay *= 2
    with pytest.raises(line.MeasurementError, match="band 0"):
        bench.slope_figures(points)


def test_bench_slope_takes_the_duty_deck_and_the_worst_gap_in_both_orders():
    bench = load_bench()
    bands = [band for band, _ in bench.DUTY_POINTS]
    for high, low in ((bands[0], bands[-1]), (bands[-1], bands[0])):
        def direct(band):
            period = 2.0 + 0.25 * band
            return 2.0 / period * (1.1 if band == high else 0.98)
        result = bench.slope_figures(slope_points(bench, direct))
        assert result[f"crossing_slope_band{high}_mv_per_ps"] == pytest.approx(direct(high))
        assert result[f"crossing_slope_band{low}_mv_per_ps"] == pytest.approx(direct(low))
        assert result["crossing_slope_interpolation_pct"] == pytest.approx(100 * (1 / 1.1 - 1))


def test_bench_slope_fails_without_a_slope_or_a_bracket():
    bench = load_bench()
    points = slope_points(bench)
    for p in points:
        if p.band == 3 and p.kind == "fast":
            p.slope = None
    with pytest.raises(line.MeasurementError, match="band 3"):
        bench.slope_figures(points)
    points = slope_points(bench)
    next(p for p in points if p.kind == "duty").slope = None
    with pytest.raises(line.MeasurementError):
        bench.slope_figures(points)
    points = [p for p in slope_points(bench) if p.kind != "duty"]
    with pytest.raises(line.MeasurementError, match="duty lock point"):
        bench.slope_figures(points)


def test_bench_measures_the_slope_of_a_lock_point(tmp_path):
    bench = load_bench()
    period = 2.5e-9
    run = bench.duty_schedule(bench.duty_run(1, "fast", "zero", period, 0.37, 0.7), 1.2)
    time = np.arange(0, run.stop, 1e-12)
    cycles = np.arange(8) * period
    rises = [bench.START + period / 2 + cycles + k * 0.25e-9 for k in range(10)]
    taps = [ramp_wave(time, rise, rise + period / 2) for rise in rises]
    outputs = [differential(time, rise, rise + period / 2, 0.29, 600e-12) for rise in rises[1:]]
    write_taps(tmp_path / f"{run.name}.dat", time, taps, outputs)
    step = bench.measure_duty(run, 0.7, tmp_path).steps[0]
    assert step.slope == pytest.approx(580 / 600, rel=1e-3)
    # a level other than zero is no lock point for the slope
    other = bench.duty_schedule(bench.duty_run(1, "fast", "high", period, 0.37, 0.7), 1.2)
    write_taps(tmp_path / f"{other.name}.dat", time, taps, outputs)
    assert bench.measure_duty(other, 0.7, tmp_path).steps[0].slope is None
