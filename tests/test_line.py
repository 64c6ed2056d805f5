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

def test_rising_crossings_of_a_sine():
    time = np.linspace(0, 3 * T, 30001)
    values = np.sin(2 * np.pi * time / T)
    found = line.rising_crossings(time, values, 0.5)
    assert found == pytest.approx(T / 12 + T * np.arange(3), abs=1e-13)


def test_rising_crossings_ignore_falling_edges():
    time = np.linspace(0, 3 * T, 30001)
    found = line.rising_crossings(time, -np.sin(2 * np.pi * time / T), 0.5)
    assert found == pytest.approx(T * 7 / 12 + T * np.arange(3), abs=1e-13)


@pytest.mark.parametrize("time, values", [
    (np.array([0.0, 1.0, 1.0, 2.0]), np.array([0.0, 1.0, 0.0, 1.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0])),
])
def test_rising_crossings_reject_garbled_waveforms(time, values):
    with pytest.raises(line.MeasurementError):
        line.rising_crossings(time, values, 0.5)


# following edges through the line

def test_edge_chains_pair_delays_longer_than_a_period():
    time = np.arange(0, 20e-9, 2e-12)
    stage = 0.4e-9
    launch, arrival = line.edge_chains(time, line_taps(time, stage), 0.35, T)
    assert launch.size >= 3
    assert arrival - launch == pytest.approx(np.full(launch.size, 9 * stage), abs=2e-12)
    assert 9 * stage > T


def test_edge_chains_drop_a_lost_edge():
    time = np.arange(0, 20e-9, 2e-12)
    taps = line_taps(time, 0.2e-9)
    lost = (time > 6.9e-9) & (time < 8.3e-9)
    taps[5] = np.where(lost, 0.0, taps[5])
    launch, arrival = line.edge_chains(time, taps, 0.35, T)
    every, _ = line.edge_chains(time, line_taps(time, 0.2e-9), 0.35, T)
    assert launch.size == every.size - 1
    assert arrival - launch == pytest.approx(np.full(launch.size, 1.8e-9), abs=2e-12)


def test_edge_chains_drop_merged_edges():
    time = np.arange(0, 20e-9, 2e-12)
    taps = line_taps(time, 0.2e-9)
    # phase 5 rises 1 ns late once, so that edge runs into the next one at phase 6
    taps[5] = np.where((time > 6.9e-9) & (time < 8.0e-9), 0.0, taps[5])
    launch, arrival = line.edge_chains(time, taps, 0.35, T)
    every, _ = line.edge_chains(time, line_taps(time, 0.2e-9), 0.35, T)
    assert np.all(np.diff(arrival) > 0)
    assert launch.size == every.size - 2
    assert arrival - launch == pytest.approx(np.full(launch.size, 1.8e-9), abs=2e-12)


def test_window_delay_takes_the_first_edges_inside():
    launch = np.array([1.0, 3.5, 6.0, 8.5]) * 1e-9
    arrival = launch + np.array([2.0, 2.02, 2.04, 2.06]) * 1e-9
    assert line.window_delay(launch, arrival, 3e-9, 11e-9) == pytest.approx(2.03e-9)
    assert line.window_delay(launch, arrival, 0, 11e-9, edges=3) == pytest.approx(2.02e-9)
    assert line.window_delay(launch, arrival, 0, 10e-9) == pytest.approx(2.01e-9)


def test_window_delay_fails_with_too_few_edges():
    launch = np.array([1.0, 3.5]) * 1e-9
    with pytest.raises(line.MeasurementError, match="edges"):
        line.window_delay(launch, launch + 2e-9, 3e-9, 6e-9)


def test_window_delay_fails_when_edges_disagree():
    launch = np.array([1.0, 3.5]) * 1e-9
    arrival = launch + np.array([2.0, 2.4]) * 1e-9
    with pytest.raises(line.MeasurementError, match="disagree"):
        line.window_delay(launch, arrival, 0, 10e-9)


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


# bench

def steps_with_delays(bench, scale=1.0):
    points = []
    for band in range(4):
        for step in bench.band_steps(band, 0.7):
            step.delay = scale * (1 + band) * (2.0 - step.vcntl)
            step.power = 0.5
            points.append(step)
    return points


def test_bench_figures_from_a_known_table():
    bench = load_bench()
    result = bench.figures(steps_with_delays(bench))
    assert result["min_delay_ns"] == pytest.approx(1.45)
    assert result["max_delay_ns"] == pytest.approx(4 * 1.85)
    assert result["ratio_preset_top_min"] == pytest.approx(1.65 / 1.45)
    assert result["overlap_pct"] == pytest.approx(100 * (1.85 - 2 * 1.45) / (2 * 1.45))
    assert result["delay_vcntl_zero_ns"] == pytest.approx(8.0)
    assert result["line_runs_vcntl_zero"] == 1


def test_bench_reports_a_stopped_line_as_a_figure():
    bench = load_bench()
    points = steps_with_delays(bench)
    for point in points:
        if point.role == "vcntl_zero":
            point.delay = None
    result = bench.figures(points)
    assert result["line_runs_vcntl_zero"] == 0
    assert result["delay_vcntl_zero_ns"] == bench.STOPPED


def test_bench_fails_the_figures_of_a_stalled_step():
    bench = load_bench()
    points = steps_with_delays(bench)
    next(p for p in points if p.role == "bottom" and p.band == 3).delay = None
    result = bench.figures(points)
    assert result["stalled_points"] == 1
    assert result["max_delay_ns"] == 0
    assert result["ratio_bottom_preset_min"] == 0


def test_bench_fails_on_a_missing_step():
    bench = load_bench()
    points = [p for p in steps_with_delays(bench) if not (p.role == "preset" and p.band == 2)]
    with pytest.raises(line.MeasurementError, match="band 2"):
        bench.figures(points)


def test_bench_fails_the_figures_of_a_stalled_top():
    bench = load_bench()
    points = steps_with_delays(bench)
    next(p for p in points if p.role == "top" and p.band == 0).delay = None
    result = bench.figures(points)
    assert result["min_delay_ns"] == bench.STOPPED
    assert result["ratio_preset_top_min"] == 0


def test_bench_fails_when_a_band_run_stops_early(monkeypatch, tmp_path):
    bench = load_bench()
    steps = bench.band_steps(1, 0.7)
    stop = bench.schedule(steps, 1.0)
    runs = {"band1": (steps, stop)}
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: f"end_band1 = {stop / 2:.6e}\n")
    with pytest.raises(spice.SimulationError, match="stopped early"):
        bench.run_part("bands12", runs, 0.7, "header", "netlist", tmp_path)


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
