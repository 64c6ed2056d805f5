import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
T = 2.5e-9


def load_bench():
    spec = importlib.util.spec_from_file_location("cells_bench", ROOT / "benches" / "cells.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


cells = load_bench()


def clock_edges(delay, high=T / 2, count=4):
    rise = delay + T * np.arange(count)
    return rise, rise + high


# edge pairing

def test_follow_takes_the_next_arrival():
    launch = np.array([1e-9, 3.5e-9])
    arrival = np.array([0.5e-9, 1.04e-9, 3.52e-9, 4e-9])
    assert cells.follow(launch, arrival) == pytest.approx([40e-12, 20e-12])


def test_follow_fails_without_a_last_arrival():
    with pytest.raises(cells.MeasurementError):
        cells.follow([1e-9, 3.5e-9], [1.04e-9])


@pytest.mark.parametrize("edges", [[], [2e-9, 1e-9], [1e-9, np.nan], "late", [[1e-9], [2e-9]]])
def test_garbled_edges_fail(edges):
    with pytest.raises(cells.MeasurementError):
        cells.follow(edges, [5e-9])


# level shifter figures

def shifter_case(rise_delay, fall_delay, timing_shift=0.0, complement_shift=0.0):
    input_rise, input_fall = clock_edges(1e-9)
    tap_rise, tap_fall = input_rise + rise_delay, input_fall + fall_delay
    return cells.shifter_figures(input_rise, input_fall, tap_rise, tap_fall,
                                 tap_rise + timing_shift, tap_fall + timing_shift,
                                 tap_fall + complement_shift, tap_rise, T)


def test_shifter_delays_and_duty_error():
    figures = shifter_case(30e-12, 40e-12)
    assert figures["shifter_rise_ps"] == pytest.approx(30)
    assert figures["shifter_fall_ps"] == pytest.approx(40)
    # a tap high 10 ps longer than its input is 0.4% of 2.5 ns
    assert figures["shifter_duty_error_pct"] == pytest.approx(0.4)
    assert figures["shifter_timing_skew_ps"] == pytest.approx(0, abs=1e-9)


def test_shifter_duty_error_has_the_sign_of_the_high_time():
    assert shifter_case(40e-12, 30e-12)["shifter_duty_error_pct"] == pytest.approx(-0.4)


def test_shifter_tap_skews():
    figures = shifter_case(30e-12, 30e-12, timing_shift=-2e-12, complement_shift=5e-12)
    assert figures["shifter_timing_skew_ps"] == pytest.approx(2)
    assert figures["shifter_complement_skew_ps"] == pytest.approx(5)


# combiner periods

def test_half_period_deviation_of_an_even_clock_is_zero():
    edges = 1e-9 + np.arange(19) * T / 18
    assert cells.half_period_deviation(edges) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("moved", [3, 12])
def test_half_period_deviation_of_one_late_edge(moved):
    edges = 1e-9 + np.arange(19) * T / 18
    edges[moved] += 0.05 * T / 18
    # one interval 5% long and the next 5% short, against an unchanged mean
    assert cells.half_period_deviation(edges) == pytest.approx(5, rel=1e-3)


def test_window_keeps_only_settled_edges():
    edges = np.arange(0, 8 * T, T / 2)
    kept = cells.window(edges)
    assert kept[0] > cells.SETTLE * T
    assert kept[-1] <= (cells.SETTLE + cells.MEASURED) * T
    assert kept.size == 2 * cells.MEASURED


def test_window_fails_without_edges():
    with pytest.raises(cells.MeasurementError):
        cells.window(np.array([0.1e-9, 0.2e-9]))


# duty knob

def test_stage_skew_is_fall_delay_minus_rise_delay():
    input_rise, input_fall = clock_edges(0.2e-9)
    output_rise, output_fall = input_rise + 250e-12, input_fall + 262e-12
    skew = cells.stage_skew(input_rise, input_fall, output_rise, output_fall)
    assert skew == pytest.approx(12e-12)
    assert cells.stage_skew(input_fall, input_rise, output_fall, output_rise) == pytest.approx(-12e-12)


def test_knob_range_takes_the_smaller_move_in_the_needed_direction():
    assert cells.knob_range(2e-12, -13e-12, 22e-12) == pytest.approx(15e-12)
    assert cells.knob_range(2e-12, -18e-12, 17e-12) == pytest.approx(15e-12)


def test_knob_moving_the_wrong_way_is_negative():
    assert cells.knob_range(2e-12, 22e-12, -13e-12) == pytest.approx(-20e-12)


@pytest.mark.parametrize("values", [(1e-12, float("nan"), 2e-12), (1e-12, None, 2e-12), (1e-12, "3", 2e-12)])
def test_knob_range_refuses_garbled_skews(values):
    with pytest.raises(cells.MeasurementError):
        cells.knob_range(*values)
