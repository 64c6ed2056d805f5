import math

import numpy as np
import pytest

from shudlx import measure

T = 2.5e-9
PS = 1e-12


def clock(rise_start, fall_start, ramp=20 * PS, high=0.7, step=1.7 * PS, stop=None):
    """One pulse sampled off its corners, rising over `ramp` from rise_start."""
    stop = stop if stop is not None else fall_start + 4 * ramp
    time = np.arange(0, stop, step)
    value = np.interp(time, [0, rise_start, rise_start + ramp, fall_start, fall_start + ramp, stop],
                      [0, 0, high, high, 0, 0])
    return time, value


def pulse_train(starts, width, ramp=20 * PS, high=0.7, step=1.3 * PS):
    corners_time, corners_value = [0.0], [0.0]
    for start in starts:
        corners_time += [start, start + ramp, start + width, start + width + ramp]
        corners_value += [0, high, high, 0]
    stop = starts[-1] + width + 5 * ramp
    time = np.arange(0, stop, step)
    return time, np.interp(time, corners_time + [stop], corners_value + [0])


# crossings

def test_crossings_rise_and_fall_at_known_times():
    time, value = clock(100 * PS, 700 * PS)
    rise = measure.crossings(time, value, 0.35, "rise")
    fall = measure.crossings(time, value, 0.35, "fall")
    assert rise == pytest.approx([110 * PS], abs=1e-15)
    assert fall == pytest.approx([710 * PS], abs=1e-15)


def test_crossings_follow_the_level():
    time, value = clock(100 * PS, 700 * PS)
    assert measure.crossings(time, value, 0.14, "rise") == pytest.approx([104 * PS], abs=1e-15)
    assert measure.crossings(time, value, 0.14, "fall") == pytest.approx([716 * PS], abs=1e-15)


def test_crossings_of_a_pulse_train_in_order():
    starts = [0.3e-9, 2.8e-9, 5.3e-9]
    time, value = pulse_train(starts, width=0.9e-9)
    rise = measure.crossings(time, value, 0.35, "rise")
    fall = measure.crossings(time, value, 0.35, "fall")
    assert rise == pytest.approx([s + 10 * PS for s in starts], abs=1e-15)
    assert fall == pytest.approx([s + 0.9e-9 + 10 * PS for s in starts], abs=1e-15)


def test_crossings_sample_on_the_level_counts_once():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 0.35, 0.7, 0.35, 0.0])
    assert measure.crossings(time, value, 0.35, "rise") == pytest.approx([1.0])
    assert measure.crossings(time, value, 0.35, "fall") == pytest.approx([3.0])


def test_crossings_none_on_a_flat_signal():
    time = np.linspace(0, 1e-9, 11)
    assert measure.crossings(time, np.full(11, 0.7), 0.35, "rise").size == 0


@pytest.mark.parametrize("time, value, level, edge", [
    ([], [], 0.35, "rise"),
    ([0.0, 1.0, 2.0], [0.0, 0.7], 0.35, "rise"),
    ([0.0, 2.0, 1.0], [0.0, 0.7, 0.0], 0.35, "rise"),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 0.0], 0.35, "rise"),
    ([0.0, 1.0, 2.0], [0.0, 0.7, 0.0], math.inf, "rise"),
    ([0.0, 1.0, 2.0], [0.0, 0.7, 0.0], 0.35, "up"),
    ([0.0, 1.0, 2.0], ["low", "high", "low"], 0.35, "rise"),
    ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 0.7], [0.0, 0.7]], 0.35, "rise"),
])
def test_crossings_rejects_bad_input(time, value, level, edge):
    with pytest.raises(ValueError):
        measure.crossings(time, value, level, edge)



def test_crossings_window_keeps_both_edges_inside():
    starts = [0.3e-9, 2.8e-9, 5.3e-9]
    time, value = pulse_train(starts, width=0.9e-9)
    rise = measure.crossings(time, value, 0.35, "rise", 1e-9, 5.3e-9)
    fall = measure.crossings(time, value, 0.35, "fall", 1e-9, 5.3e-9)
    assert rise == pytest.approx([2.81e-9], abs=1e-15)
    assert fall == pytest.approx([1.21e-9, 3.71e-9], abs=1e-15)


def test_crossings_window_ends_are_inside():
    time, value = clock(100 * PS, 700 * PS)
    assert measure.crossings(time, value, 0.35, "rise", start=110 * PS).size == 1
    assert measure.crossings(time, value, 0.35, "rise", stop=110 * PS).size == 1
    assert measure.crossings(time, value, 0.35, "rise", start=111 * PS).size == 0
    assert measure.crossings(time, value, 0.35, "fall", stop=709 * PS).size == 0


@pytest.mark.parametrize("start, stop", [(math.nan, None), (None, "late"), (None, math.inf)])
def test_crossings_window_rejects_bad_ends(start, stop):
    time, value = clock(100 * PS, 700 * PS)
    with pytest.raises(ValueError):
        measure.crossings(time, value, 0.35, "rise", start, stop)


# edge pairing

def test_nearest_skew_finds_the_worst_pair_in_both_orders():
    first = np.array([1e-9, 2e-9, 3e-9])
    late = np.array([1.001e-9, 2.003e-9, 3.002e-9])
    assert measure.nearest_skew(first, late) == pytest.approx(3e-12)
    assert measure.nearest_skew(late, first) == pytest.approx(3e-12)
    early = np.array([0.999e-9, 1.996e-9, 2.998e-9])
    assert measure.nearest_skew(first, early) == pytest.approx(4e-12)


def test_nearest_skew_pairs_each_edge_with_its_nearest():
    # the 2 ns edge sits 0.4 ns after one edge and 0.6 ns before the next
    assert measure.nearest_skew([2e-9], [1.6e-9, 2.6e-9]) == pytest.approx(0.4e-9)
    assert measure.nearest_skew([2e-9], [1.4e-9, 2.4e-9]) == pytest.approx(0.4e-9)
    assert measure.nearest_skew([0.5e-9, 4e-9], [1e-9, 2e-9]) == pytest.approx(2e-9)


@pytest.mark.parametrize("first, second", [
    ([], [1e-9]),
    ([1e-9], []),
    ([2e-9, 1e-9], [1e-9]),
    ([1e-9, 1e-9], [1e-9]),
    ([1e-9], [1e-9, math.nan]),
    (["early"], [1e-9]),
    ([[1e-9], [2e-9]], [1e-9]),
])
def test_nearest_skew_rejects_bad_input(first, second):
    with pytest.raises(ValueError):
        measure.nearest_skew(first, second)


# high time and overlap

def test_high_time_of_a_known_pulse():
    # the pulse crosses 0.35 V at 110 ps and 710 ps
    time, value = clock(100 * PS, 700 * PS, stop=1.1e-9)
    assert measure.high_time(time, value, 0.35, 0, 1e-9) == pytest.approx(600 * PS, abs=0.1 * PS)
    assert measure.high_time(time, 0.7 - value, 0.35, 0, 1e-9) == pytest.approx(400 * PS, abs=0.1 * PS)


def test_high_time_follows_each_edge_and_the_threshold():
    time, value = clock(100 * PS, 700 * PS, stop=1.1e-9)
    assert measure.high_time(time, value, 0.35, 0, 400 * PS) == pytest.approx(290 * PS, abs=0.1 * PS)
    assert measure.high_time(time, value, 0.35, 400 * PS, 1e-9) == pytest.approx(310 * PS, abs=0.1 * PS)
    assert measure.high_time(time, value, 0.14, 0, 1e-9) == pytest.approx(612 * PS, abs=0.1 * PS)


def test_high_time_places_edges_between_coarse_samples():
    # a 7 ps time step, with the crossings between samples
    time, value = clock(100 * PS, 700 * PS, step=7 * PS, stop=1.1e-9)
    assert measure.high_time(time, value, 0.35, 0, 0.95e-9) == pytest.approx(600 * PS, abs=0.1 * PS)


@pytest.mark.parametrize("time, value, threshold, start, stop", [
    ([0.0, 1e-9, 2e-9], [0.0, 0.7, 0.0], 0.35, 0, 3e-9),
    ([0.0, 1e-9, 2e-9], [0.0, 0.7, 0.0], 0.35, -1e-9, 1e-9),
    ([0.0, 1e-9, 2e-9], [0.0, 0.7, 0.0], 0.35, 1e-9, 1e-9),
    ([0.0, 1e-9, 2e-9], [0.0, 0.7, 0.0], 0.35, 1.5e-9, 0.5e-9),
    ([0.0, 1e-9, 2e-9], [0.0, 0.7], 0.35, 0, 1e-9),
    ([0.0, 1e-9, 2e-9], [0.0, math.nan, 0.0], 0.35, 0, 1e-9),
    ([0.0, 1e-9, 2e-9], [0.0, 0.7, 0.0], math.nan, 0, 1e-9),
    ([0.0, 2e-9, 1e-9], [0.0, 0.7, 0.0], 0.35, 0, 1e-9),
])
def test_high_time_rejects_bad_input(time, value, threshold, start, stop):
    with pytest.raises(ValueError):
        measure.high_time(time, value, threshold, start, stop)


def test_high_time_rejects_a_bad_step():
    time, value = clock(100 * PS, 700 * PS, stop=1.1e-9)
    for step in (0.0, -0.05 * PS, math.nan):
        with pytest.raises(ValueError):
            measure.high_time(time, value, 0.35, 0, 1e-9, step)


def pump_pulse(time, rise, fall, ramp=10 * PS):
    """A 0.7 V pulse crossing 0.35 V at rise and at fall."""
    return 0.7 * (np.clip((time - rise) / ramp + 0.5, 0, 1) - np.clip((time - fall) / ramp + 0.5, 0, 1))


def test_overlap_time_known_answer_in_both_orders():
    time = np.arange(0, 2e-9, 0.5 * PS)
    up = pump_pulse(time, 1.000e-9, 1.030e-9)
    down = pump_pulse(time, 1.010e-9, 1.030e-9)
    assert measure.overlap_time(time, up, down, 0.35, 0.9e-9, 1.2e-9) == pytest.approx(20 * PS, abs=0.3 * PS)
    assert measure.overlap_time(time, down, up, 0.35, 0.9e-9, 1.2e-9) == pytest.approx(20 * PS, abs=0.3 * PS)
    assert measure.high_time(time, up, 0.35, 0.9e-9, 1.2e-9) == pytest.approx(30 * PS, abs=0.3 * PS)


@pytest.mark.parametrize("rise, fall, both", [
    (0.990e-9, 1.012e-9, 12 * PS),
    (1.018e-9, 1.100e-9, 12 * PS),
])
def test_overlap_time_follows_both_edges(rise, fall, both):
    time = np.arange(0, 2e-9, 0.5 * PS)
    up = pump_pulse(time, 1.000e-9, 1.030e-9)
    down = pump_pulse(time, rise, fall)
    assert measure.overlap_time(time, up, down, 0.35, 0.9e-9, 1.2e-9) == pytest.approx(both, abs=0.3 * PS)


def test_overlap_time_of_pulses_apart_is_zero():
    time = np.arange(0, 2e-9, 0.5 * PS)
    up = pump_pulse(time, 1.000e-9, 1.030e-9)
    apart = pump_pulse(time, 1.100e-9, 1.150e-9)
    assert measure.overlap_time(time, up, apart, 0.35, 0.9e-9, 1.2e-9) == 0
    assert measure.overlap_time(time, apart, up, 0.35, 0.9e-9, 1.2e-9) == 0


def test_overlap_time_rejects_bad_input():
    time = np.arange(0, 2e-9, 0.5 * PS)
    up = pump_pulse(time, 1.000e-9, 1.030e-9)
    with pytest.raises(ValueError):
        measure.overlap_time(time, up, up, 0.35, 0.9e-9, 7e-9)
    with pytest.raises(ValueError):
        measure.overlap_time(time, up, up, 0.35, 1.2e-9, 0.9e-9)
    with pytest.raises(ValueError):
        measure.overlap_time(time, up, up[:-1], 0.35, 0.9e-9, 1.2e-9)
    with pytest.raises(ValueError):
        measure.overlap_time(time, up, np.full(time.size, math.nan), 0.35, 0.9e-9, 1.2e-9)


# line delays and phase errors

def test_line_delays_pair_edges_by_count():
    ref = np.arange(8) * T + 0.1e-9
    delays = np.array([1.70, 1.64, 1.58, 1.30, 1.10, 1.03, 1.01])[:6] * T
    fb = ref[:6] + delays
    assert measure.line_delays(ref, fb) == pytest.approx(delays, rel=1e-12)


def test_line_delays_offset_skips_early_phase_9_edges():
    ref = np.arange(6) * T + 1e-9
    fb = np.concatenate([[0.2e-9], ref[:4] + 1.2 * T])
    assert measure.line_delays(ref, fb, offset=1) == pytest.approx(np.full(4, 1.2 * T), rel=1e-12)
    with pytest.raises(ValueError):
        measure.line_delays(ref, fb)


def test_line_delays_reject_swapped_edges():
    ref = np.arange(6) * T
    with pytest.raises(ValueError):
        measure.line_delays(ref[:4] + 1.7 * T, ref)
    with pytest.raises(ValueError):
        measure.line_delays(ref + 0.3 * T, ref)


def test_line_delays_reject_more_phase_9_than_reference_edges():
    ref = np.arange(3) * T
    fb = np.arange(4) * T + 0.5 * T
    with pytest.raises(ValueError):
        measure.line_delays(ref, fb)


@pytest.mark.parametrize("ref, fb, offset", [
    ([], [1e-9], 0),
    ([0.0, T], [], 0),
    ([0.0, T], [1e-9], 1),
    ([0.0, T], [1e-9], -1),
    ([0.0, T], [1e-9], 0.5),
    ([T, 0.0], [1e-9], 0),
    ([0.0, 0.0], [1e-9], 0),
    ([0.0, math.nan], [1e-9], 0),
])
def test_line_delays_reject_bad_input(ref, fb, offset):
    with pytest.raises(ValueError):
        measure.line_delays(ref, fb, offset)


def test_phase_errors_sign_and_size():
    errors = measure.phase_errors([1.1 * T, 0.95 * T, T], T)
    assert errors == pytest.approx([0.1 * T, -0.05 * T, 0.0], abs=1e-18)


def test_phase_errors_per_cycle_period():
    periods = np.array([T, T, 1.2 * T, T])
    errors = measure.phase_errors(np.full(4, T), periods)
    assert errors == pytest.approx([0.0, 0.0, -0.2 * T, 0.0], abs=1e-18)


def test_phase_errors_through_the_edges():
    ref = np.arange(10) * T
    fb = ref[:8] + T + 7 * PS
    errors = measure.phase_errors(measure.line_delays(ref, fb), T)
    assert errors == pytest.approx(np.full(8, 7 * PS), abs=1e-16)


@pytest.mark.parametrize("delays, period", [
    ([], T),
    ([T], 0.0),
    ([T], -T),
    ([T, T], [T]),
    ([T, math.inf], T),
    ([T, T], [T, 0.0]),
])
def test_phase_errors_reject_bad_input(delays, period):
    with pytest.raises(ValueError):
        measure.phase_errors(delays, period)


# lock

def settling(cycles, start=0.3, ratio=0.75, sign=1):
    return sign * start * T * ratio ** np.arange(cycles)


@pytest.mark.parametrize("sign", [1, -1])
def test_lock_cycle_of_a_first_order_settling(sign):
    # 0.3 * 0.75**k falls to 0.01 between k = 11 and 12
    assert measure.lock_cycle(settling(60, sign=sign), T) == (True, 12)


def test_lock_cycle_follows_the_tolerance():
    # 0.3 * 0.75**k falls to 0.02 between k = 9 and 10
    assert measure.lock_cycle(settling(60), T, tolerance=0.02) == (True, 10)


def test_lock_cycle_scales_with_the_period():
    assert measure.lock_cycle(settling(60), 2 * T) == (True, 10)


def test_lock_cycle_is_after_the_last_excursion():
    errors = settling(40)
    errors[20] = -0.02 * T
    assert measure.lock_cycle(errors, T) == (True, 21)


def test_lock_cycle_band_edge_is_inside():
    errors = np.array([0.05, 0.01, -0.01, 0.01]) * T
    assert measure.lock_cycle(errors, T, hold=3) == (True, 1)


def test_lock_cycle_needs_the_hold():
    assert measure.lock_cycle(settling(22), T) == (True, 12)
    assert measure.lock_cycle(settling(21), T) == (False, 12)
    assert measure.lock_cycle(settling(21), T, hold=9) == (True, 12)


def test_lock_cycle_unlocked_at_the_end():
    errors = settling(30)
    errors[-1] = 0.05 * T
    assert measure.lock_cycle(errors, T) == (False, 30)


def test_lock_cycle_locked_from_the_start():
    assert measure.lock_cycle(np.full(12, 3 * PS), T) == (True, 0)


@pytest.mark.parametrize("errors, period, tolerance, hold", [
    ([], T, 0.01, 10),
    ([0.0, math.nan], T, 0.01, 1),
    ([0.0], 0.0, 0.01, 1),
    ([0.0], T, 0.0, 1),
    ([0.0], T, 0.01, 0),
    ([0.0], T, 0.01, 2.5),
])
def test_lock_cycle_rejects_bad_input(errors, period, tolerance, hold):
    with pytest.raises(ValueError):
        measure.lock_cycle(errors, period, tolerance, hold)


def test_static_phase_error_fits_the_tail():
    k = np.arange(50)
    errors = 2 * PS + 30 * PS * 0.8 ** k
    settled, amplitude, ratio, residual = measure.static_phase_error(errors, 5)
    assert settled == pytest.approx(2 * PS, rel=1e-6)
    assert amplitude == pytest.approx(30 * PS * 0.8 ** 5, rel=1e-6)
    assert ratio == pytest.approx(0.8)
    assert residual < 1e-6 * PS


def test_static_phase_error_negative_offset_and_approach():
    k = np.arange(40)
    errors = -3 * PS - 20 * PS * 0.6 ** k
    settled, amplitude, ratio, _ = measure.static_phase_error(errors, 0)
    assert settled == pytest.approx(-3 * PS, rel=1e-6)
    assert amplitude == pytest.approx(-20 * PS, rel=1e-6)
    assert ratio == pytest.approx(0.6)


def test_static_phase_error_start_moves_only_the_amplitude():
    k = np.arange(60)
    errors = 1 * PS + 10 * PS * 0.9 ** k
    early = measure.static_phase_error(errors, 0)
    late = measure.static_phase_error(errors, 10)
    assert early[0] == pytest.approx(late[0], rel=1e-6)
    assert late[1] == pytest.approx(early[1] * 0.9 ** 10, rel=1e-6)


def test_static_phase_error_beats_the_tail_mean():
    # the tail mean is 4.5 ps here, and the fit must see through the decay
    k = np.arange(30)
    errors = 4 * PS + 9 * PS * 0.7 ** k
    assert np.mean(errors[2:]) > 4.1 * PS
    assert measure.static_phase_error(errors, 2)[0] == pytest.approx(4 * PS, rel=1e-6)


def test_static_phase_error_of_a_flat_tail_is_its_mean():
    errors = np.concatenate([[40 * PS, 20 * PS], np.full(20, 4 * PS)])
    settled, amplitude, ratio, residual = measure.static_phase_error(errors, 2)
    assert settled == pytest.approx(4 * PS, rel=1e-9)
    assert amplitude == pytest.approx(0, abs=1e-9 * PS)
    assert ratio == 0
    assert residual == pytest.approx(0, abs=1e-9 * PS)


def test_static_phase_error_reports_the_misfit():
    errors = np.tile([1 * PS, -1 * PS], 20)
    assert measure.static_phase_error(errors, 0)[3] == pytest.approx(1 * PS, rel=0.05)


@pytest.mark.parametrize("errors, start", [
    ([], 0),
    ([1.0, 2.0, 3.0, 4.0], 2),
    ([1.0, 2.0, 3.0, 4.0], -1),
    ([1.0, 2.0, 3.0, 4.0], 1.5),
    ([1.0, 2.0, math.nan, 4.0], 0),
])
def test_static_phase_error_rejects_bad_input(errors, start):
    with pytest.raises(ValueError):
        measure.static_phase_error(errors, start)


# power

def test_mean_power_of_a_constant_current():
    time = np.linspace(0, 10 * T, 1001)
    power = measure.mean_power(time, np.full(1001, 2e-3), 0.7, 2 * T, 6 * T)
    assert power == pytest.approx(1.4e-3, rel=1e-12)


def test_mean_power_follows_the_window_and_supply():
    # a ramp of 1 mA to 5 mA over 10 periods, sampled off the window ends
    time = np.linspace(0, 10 * T, 777)
    current = 1e-3 + 0.4e-3 * time / T
    assert measure.mean_power(time, current, 0.7, 2 * T, 6 * T) == pytest.approx(0.7 * 2.6e-3, rel=1e-9)
    assert measure.mean_power(time, current, 0.735, 6 * T, 8 * T) == pytest.approx(0.735 * 3.8e-3, rel=1e-9)


def test_mean_power_of_a_pulsed_current():
    # 9 mA for a fifth of each period on a 1 mA floor is 2.6 mA
    time, value = pulse_train(list(np.arange(8) * T + 0.1e-9), width=0.5e-9, ramp=10 * PS,
                              high=8e-3, step=0.7 * PS)
    current = 1e-3 + value
    power = measure.mean_power(time, current, 0.7, 1 * T, 5 * T, period=T)
    assert power == pytest.approx(0.7 * 2.6e-3, rel=1e-3)


def test_mean_power_rejects_a_supply_current_of_the_wrong_sign():
    time = np.linspace(0, 4 * T, 101)
    with pytest.raises(ValueError):
        measure.mean_power(time, np.full(101, -2e-3), 0.7, 0, 4 * T)


@pytest.mark.parametrize("time, current, vdd, t_start, t_stop, period", [
    ([], [], 0.7, 0, 1e-9, None),
    ([0.0, 1e-9, 2e-9], [1e-3, 1e-3], 0.7, 0, 1e-9, None),
    ([0.0, 2e-9, 1e-9], [1e-3, 1e-3, 1e-3], 0.7, 0, 1e-9, None),
    ([0.0, 1e-9, 2e-9], [1e-3, math.nan, 1e-3], 0.7, 0, 1e-9, None),
    ([0.0, 1e-9, 2e-9], [1e-3, 1e-3, 1e-3], 0.0, 0, 1e-9, None),
    ([0.0, 1e-9, 2e-9], [1e-3, 1e-3, 1e-3], 0.7, 1e-9, 1e-9, None),
    ([0.0, 1e-9, 2e-9], [1e-3, 1e-3, 1e-3], 0.7, 1e-9, 3e-9, None),
    ([0.0, 1e-9, 2e-9], [1e-3, 1e-3, 1e-3], 0.7, -1e-9, 1e-9, None),
    ([0.0, 1e-9, 2e-9], [1e-3, 1e-3, 1e-3], 0.7, 0, 1.5e-9, 1e-9),
])
def test_mean_power_rejects_bad_input(time, current, vdd, t_start, t_stop, period):
    with pytest.raises(ValueError):
        measure.mean_power(time, current, vdd, t_start, t_stop, period)


# periods

PERIOD_9X = T / 9


@pytest.mark.parametrize("periods, worst", [
    # worst is the short period, placed after and before the long one
    ([1.0, 1.0, 1.06, 0.92, 1.0], 7.6305),
    ([1.0, 0.92, 1.0, 1.06, 1.0], 7.6305),
    # worst is the long period, in both orders
    ([1.0, 1.08, 0.96, 1.0, 1.0], 7.1429),
    ([1.0, 0.96, 1.0, 1.08, 1.0], 7.1429),
])
def test_periods_stats_worst_deviation(periods, worst):
    periods = np.array(periods) * PERIOD_9X
    edges = np.concatenate([[1e-9], 1e-9 + np.cumsum(periods)])
    found, mean, deviation = measure.periods_stats(edges)
    assert found == pytest.approx(periods, rel=1e-9)
    assert mean == pytest.approx(np.mean(periods), rel=1e-12)
    assert deviation == pytest.approx(worst, abs=1e-3)


def test_periods_stats_of_an_even_clock():
    edges = np.arange(91) * PERIOD_9X
    _, mean, deviation = measure.periods_stats(edges)
    assert mean == pytest.approx(PERIOD_9X, rel=1e-12)
    assert deviation == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("edges", [[], [1e-9], [1e-9, 1e-9], [2e-9, 1e-9, 3e-9], [0.0, math.inf]])
def test_periods_stats_rejects_bad_input(edges):
    with pytest.raises(ValueError):
        measure.periods_stats(edges)


# flags

def test_flag_at_reads_high_and_low():
    time, value = clock(1e-9, 2e-9, ramp=10 * PS, stop=3e-9)
    samples = [0.5e-9, 1.003e-9, 1.007e-9, 1.5e-9, 2.5e-9]
    assert list(measure.flag_at(time, value, samples, 0.35)) == [False, False, True, True, False]
    assert list(measure.flag_at(time, 0.7 - value, samples, 0.35)) == [True, True, False, False, True]


def test_flag_at_follows_the_threshold():
    time, value = clock(1e-9, 2e-9, ramp=10 * PS, stop=3e-9)
    assert list(measure.flag_at(time, value, [1.005e-9], 0.3)) == [True]
    assert list(measure.flag_at(time, value, [1.005e-9], 0.4)) == [False]


@pytest.mark.parametrize("time, value, samples, threshold", [
    ([0.0, 1.0, 2.0], [0.0, 0.7, 0.0], [], 0.35),
    ([0.0, 1.0, 2.0], [0.0, 0.7], [1.0], 0.35),
    ([0.0, 1.0, 2.0], [0.0, 0.7, 0.0], [1.5, 0.5], 0.35),
    ([0.0, 1.0, 2.0], [0.0, 0.7, 0.0], [2.5], 0.35),
    ([0.0, 1.0, 2.0], [0.0, 0.7, 0.0], [-0.5], 0.35),
    ([0.0, 1.0, 2.0], [0.0, 0.7, 0.0], [1.0], math.nan),
    ([0.0, 1.0, 2.0], [0.0, 0.7, 0.0], [math.nan], 0.35),
])
def test_flag_at_rejects_bad_input(time, value, samples, threshold):
    with pytest.raises(ValueError):
        measure.flag_at(time, value, samples, threshold)


def test_chained_delays_follow_each_edge_through_the_stages():
    period, delay = 2.5e-9, 1.7 * 2.5e-9
    ref = 1e-9 + period * np.arange(8)
    phases = [ref + k * delay / 9 for k in range(10)]
    starts, delays = measure.chained_delays(phases)
    # the last edges are still in flight at the end of phase 9's list
    assert starts.tolist() == ref.tolist()
    assert delays == pytest.approx(np.full(8, delay), abs=1e-15)


def test_chained_delays_ignore_a_stray_edge_and_drop_unfinished_chains():
    period = 2.5e-9
    ref = 1e-9 + period * np.arange(6)
    phases = [ref + k * 0.3e-9 for k in range(10)]
    phases[9] = np.sort(np.concatenate([[0.2e-9], phases[9][:-1]]))
    starts, delays = measure.chained_delays(phases)
    assert starts.size == 5
    assert delays == pytest.approx(np.full(5, 2.7e-9), abs=1e-15)


def test_chained_delays_tell_short_from_long_line():
    # a short line (0.5T) and a long one (1.5T) give the same phase 9 edges modulo T
    period = 2.5e-9
    ref = 1e-9 + period * np.arange(10)
    short = [ref + k * 0.5 * period / 9 for k in range(10)]
    long = [ref + k * 1.5 * period / 9 for k in range(10)]
    assert measure.chained_delays(short)[1][0] == pytest.approx(0.5 * period)
    assert measure.chained_delays(long)[1][0] == pytest.approx(1.5 * period)


def test_chained_delays_reject_bad_input():
    with pytest.raises(ValueError):
        measure.chained_delays([np.array([1e-9, 2e-9])])
    with pytest.raises(ValueError):
        measure.chained_delays([np.array([2e-9, 1e-9]), np.array([3e-9])])
    with pytest.raises(ValueError):
        measure.chained_delays([np.array([5e-9]), np.array([1e-9])])
    with pytest.raises(ValueError):
        measure.chained_delays([np.array([1e-9]), np.array([])])
