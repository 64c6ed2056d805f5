from pathlib import Path

import numpy as np
import pytest

from shudlx import behavioural_line, loopbench, measure, spice
from tests.waveforms import VDD, square

PERIOD = loopbench.PERIOD
PS = 1e-12
# rising share 10 x (vduty - vdd/2), falling share -10 x (vduty - vdd/2)
SKEW = behavioural_line.Skew((-0.01, 0.01), (-0.1, 0.1), (0.1, -0.1))
FLAT = behavioural_line.Skew((-0.01, 0.01), (0.0, 0.0), (1e-6, -1e-6))


def line_phases(time, starts, delays, fall=0.3e-9, fall_delays=None):
    """Phases of a line that starts high and falls at `fall`, as the decks start.

    Each pulse lasts 0.3 of a period at phase 0, and its falling edge takes
    fall_delays (delays when None) through the line.
    """
    fall_delays = delays if fall_delays is None else fall_delays
    phases = []
    for k in range(10):
        rises = starts + k * delays / 9
        widths = 0.3 * PERIOD + k * (fall_delays - delays) / 9
        pulses = np.max([square(time, [rise], width) for rise, width in zip(rises, widths)], axis=0)
        phases.append(np.maximum(pulses, square(time, [-1e-9], 1e-9 + fall)))
    return phases


# settling tail and static error

def test_settling_tail_of_a_known_decay():
    errors = 3 * PS + 40 * PS * 0.8 ** np.arange(60)
    tail, slope = loopbench.settled_tail(errors)
    # the drift 40 ps x ln(1/0.8) x 0.8^k falls below 0.05 ps a cycle at k = 23.2, and a window
    # of 8 reads the slope near its middle
    assert 18 <= tail <= 21
    assert -0.05 * PS < slope < -0.005 * PS
    assert measure.static_phase_error(errors, tail)[0] == pytest.approx(3 * PS, abs=0.02 * PS)


def test_tail_starts_no_earlier_than_lock():
    errors = np.full(40, -2 * PS)
    assert loopbench.settled_tail(errors, start=12) == (12, pytest.approx(0, abs=1e-18))


def test_drift_limit_catches_a_factor_of_two():
    cycles = np.arange(30)
    slow = 1 * PS + 0.03 * PS * cycles
    tail, slope = loopbench.settled_tail(slow)
    assert tail == 0 and slope == pytest.approx(0.03 * PS, rel=1e-6)
    tail, slope = loopbench.settled_tail(1 * PS + 0.06 * PS * cycles)
    assert tail is None and slope == pytest.approx(0.06 * PS, rel=1e-6)
    tail, slope = loopbench.settled_tail(1 * PS - 0.06 * PS * cycles)
    assert tail is None and slope == pytest.approx(-0.06 * PS, rel=1e-6)


def test_run_that_ends_while_drifting_is_not_settled():
    errors = 40 * PS * 0.9 ** np.arange(30)
    tail, slope = loopbench.settled_tail(errors)
    assert tail is None and slope < -0.05 * PS


def test_a_late_kick_restarts_the_tail():
    errors = np.zeros(50)
    errors[30:] = 5 * PS * 0.5 ** np.arange(20)
    tail, _ = loopbench.settled_tail(errors)
    assert tail > 30


# flags

def test_flag_cycles_counts_either_flag_once():
    over = [0, 1, 1, 1, 0, 0, 0, 0, 1, 0]
    under = [0, 0, 0, 0, 0, 1, 1, 0, 1, 0]
    assert loopbench.flag_cycles(over, under) == 6
    assert loopbench.flag_cycles(under, over) == 6
    assert loopbench.flag_cycles([0] * 10, [0] * 10) == 0


@pytest.mark.parametrize("over, under", [([0, 2, 0], [0, 0, 0]), ([0, 1], [0, 0, 0]),
                                         ([0, np.nan], [0, 0]), (["x", 0], [0, 0]), ([], [])])
def test_flag_cycles_refuses_bad_flags(over, under):
    with pytest.raises(ValueError):
        loopbench.flag_cycles(over, under)


def test_flag_cycles_of_a_lock_run(tmp_path):
    """Over held in the first three cycles of a synthetic run reaches the table and the count."""
    starts = 1e-9 + PERIOD * np.arange(16)
    delays = np.where(np.arange(16) < 3, 1.6 * PERIOD, PERIOD)
    time = np.arange(0, 19 * PERIOD, 2e-12)
    over = square(time, [starts[k] - 0.5e-9 for k in range(3)], 1.0e-9)
    flat = np.zeros_like(time)
    supply = np.full_like(time, -1e-3)
    run = (time, line_phases(time, starts, delays), (flat + 0.3, over, flat, flat, flat, supply, flat + 0.35))
    figures = loopbench.settle_figures(run, VDD, tmp_path / "settle.csv")
    assert figures["settle_flag_cycles"] == 3
    assert figures["settle_locked"] == 1 and figures["settle_lock_cycles"] == 3
    assert figures["settle_v_start"] == pytest.approx(0.3)
    assert figures["static_phase_error_ps"] == pytest.approx(0, abs=0.2)
    assert (tmp_path / "settle.csv").read_text().splitlines()[2].split(",")[4] == "1"


def test_a_late_first_fall_of_phase_0_fails(tmp_path):
    starts = 1e-9 + PERIOD * np.arange(16)
    time = np.arange(0, 19 * PERIOD, 2e-12)
    flat = np.zeros_like(time)
    run = (time, line_phases(time, starts, np.full(16, PERIOD), fall=1.0e-9),
           (flat + 0.3, flat, flat, flat, flat, flat - 1e-3, flat + 0.35))
    with pytest.raises(ValueError):
        loopbench.settle_figures(run, VDD, tmp_path / "settle.csv")


# phase step

def test_step_errors_find_the_stretched_period():
    step = loopbench.PHASE_STEP
    starts = 1e-9 + PERIOD * np.arange(12)
    starts[6:] += step
    delays = np.full(12, PERIOD + 3 * PS)
    delays[6:] += 20 * PS
    time = np.arange(0, 15 * PERIOD, 1e-12)
    errors, index = loopbench.step_errors(time, line_phases(time, starts, delays), VDD, step)
    # cycle 5 is followed by the late edge, so phase 9 comes early by the step
    assert index == 5
    assert errors[4] == pytest.approx(3 * PS, abs=0.2 * PS)
    assert errors[5] == pytest.approx(3 * PS - step, abs=0.2 * PS)
    assert errors[6] == pytest.approx(23 * PS, abs=0.2 * PS)


@pytest.mark.parametrize("moved", [(), (4, 8)])
def test_step_errors_need_exactly_one_step(moved):
    starts = 1e-9 + PERIOD * np.arange(12)
    for cycle in moved:
        starts[cycle:] += loopbench.PHASE_STEP
    time = np.arange(0, 15 * PERIOD, 1e-12)
    with pytest.raises(ValueError):
        loopbench.step_errors(time, line_phases(time, starts, np.full(12, PERIOD)), VDD, loopbench.PHASE_STEP)


def response(gain, step, cycles):
    values = np.empty(cycles)
    values[0] = -step
    values[1:] = gain * step * (1 - gain) ** np.arange(cycles - 1)
    return values


def test_step_error_of_equal_responses_is_zero_whatever_their_offsets():
    step = 125 * PS
    measured = response(0.25, step, 20) + 2 * PS
    predicted = response(0.25, step, 20) - 1 * PS
    assert loopbench.step_error_pct(measured, predicted, step, 2 * PS, -1 * PS) == pytest.approx(0, abs=1e-9)


def test_step_error_shows_a_gain_off_by_two():
    step = 125 * PS
    measured = response(0.25, step, 20)
    predicted = response(0.5, step, 20)
    # first cycle after the step: 0.25 s against 0.5 s
    assert loopbench.step_error_pct(measured, predicted, step, 0, 0) == pytest.approx(25, rel=1e-9)
    assert loopbench.step_error_pct(predicted, measured, step, 0, 0) == pytest.approx(25, rel=1e-9)


def test_step_error_takes_the_worst_gap_in_either_order():
    step = 100 * PS
    measured = np.zeros(10)
    predicted = np.zeros(10)
    predicted[1] = 10 * PS
    predicted[5] = -30 * PS
    assert loopbench.step_error_pct(measured, predicted, step, 0, 0) == pytest.approx(30)
    assert loopbench.step_error_pct(measured, predicted[::-1], step, 0, 0) == pytest.approx(30)
    assert loopbench.step_error_pct(predicted, measured, step, 0, 0) == pytest.approx(30)


def test_step_error_counts_the_settled_values():
    step = 100 * PS
    measured = np.full(10, 5 * PS)
    assert loopbench.step_error_pct(measured, np.zeros(10), step, 0, 0) == pytest.approx(5)
    assert loopbench.step_error_pct(measured, np.zeros(10), step, 5 * PS, 0) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("predicted", [np.zeros(9), np.full(10, np.nan), None])
def test_step_error_refuses_a_bad_prediction(predicted):
    with pytest.raises(ValueError):
        loopbench.step_error_pct(np.zeros(10), predicted, 100 * PS, 0, 0)


# decks and their output

def write_run(path, rows=20, garble=None, columns=loopbench.SETTLE_COLUMNS):
    time = np.arange(rows) * 1e-12
    data = np.zeros((rows, 2 * columns))
    for k in range(columns):
        data[:, 2 * k] = time
        data[:, 2 * k + 1] = 0.1 * k
    np.savetxt(path, data)
    if garble:
        lines = path.read_text().splitlines()
        lines[rows // 2] = garble
        path.write_text("\n".join(lines) + "\n")
    return path


def test_run_file_is_read_by_column(tmp_path):
    time, phases, rest = loopbench.read_run(write_run(tmp_path / "settle.dat"), loopbench.SETTLE_COLUMNS)
    assert time.size == 20 and len(phases) == 10 and len(rest) == 7
    assert phases[3][0] == pytest.approx(0.3) and rest[5][0] == pytest.approx(1.5)
    path = write_run(tmp_path / "hold.dat", columns=loopbench.HOLD_COLUMNS + 1)
    assert len(loopbench.read_run(path, loopbench.HOLD_COLUMNS + 1)[2]) == 8
    with pytest.raises(spice.SimulationError):
        loopbench.read_run(path, loopbench.SETTLE_COLUMNS)


@pytest.mark.parametrize("garble", ["1.0e-12 0.5 nan-ish", "1e-12 0 1e-12", "reached time step too small"])
def test_garbled_run_file_fails(tmp_path, garble):
    with pytest.raises(spice.SimulationError):
        loopbench.read_run(write_run(tmp_path / "settle.dat", garble=garble), loopbench.SETTLE_COLUMNS)


@pytest.mark.filterwarnings("ignore:loadtxt")
def test_missing_or_empty_run_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        loopbench.read_run(tmp_path / "settle.dat", loopbench.SETTLE_COLUMNS)
    (tmp_path / "empty.dat").write_text("")
    with pytest.raises(spice.SimulationError):
        loopbench.read_run(tmp_path / "empty.dat", loopbench.SETTLE_COLUMNS)


def test_reference_edges_move_once_by_the_step():
    edges = loopbench.reference_edges(10, 125 * PS, 4)
    assert np.diff(edges) == pytest.approx([PERIOD] * 3 + [PERIOD + 125 * PS] + [PERIOD] * 5)


@pytest.mark.parametrize("band, band0, band1", [(0, "0", "0"), (1, "drive", "0"), (2, "0", "drive"),
                                                (3, "drive", "drive")])
def test_decks_hold_the_band_code_and_the_start(band, band0, band1):
    deck = loopbench.Deck("hold", loopbench.reference_edges(3), 10e-9, 0.34)
    text = loopbench.top_body(deck, band, [(0.0, 0.34)], loopbench.HOLD_END, "v(vcntl)", [(0.0, 0.352)])
    assert f"Rband0 {band0} band0 1k" in text and f"Rband1 {band1} band1 1k" in text
    assert "Vstart vstart 0 pwl(0.000000e+00 0.34000)" in text and ".ic v(vcntl)=0.34000 v(vduty)=0.35200" in text
    assert f"Vhold hold 0 pwl(0 1 {loopbench.HOLD_END:.6e} 1" in text
    settle = loopbench.Deck("settle", loopbench.reference_edges(3), 10e-9, 0.13)
    text = loopbench.settle_body(settle, band, VDD, [0.1, 0.6], [4e-9, 1e-9], 1e-9, SKEW)
    assert f"Rband0 {band0} band0 1k" in text and "v(xline.vline)=0.13" in text


def test_settling_deck_keeps_the_duty_loop_at_zero_skew():
    settle = loopbench.Deck("settle", loopbench.reference_edges(3), 10e-9, 0.13)
    text = loopbench.settle_body(settle, 1, VDD, [0.1, 0.6], [4e-9, 1e-9], 1e-9, SKEW)
    assert "Rduty_release 0 duty_release 1k" in text and "Rduty_zero drive duty_zero 1k" in text
    assert "Xline vcntl vduty phase0" in text and "Sduty" not in text and "v(vduty)" in text


def test_hold_deck_releases_the_duty_pump_with_vcntl():
    deck = loopbench.Deck("hold", loopbench.reference_edges(3), 10e-9, 0.34)
    text = loopbench.top_body(deck, 1, [(0.0, 0.34)], loopbench.HOLD_RELEASE, "v(vcntl)", [(0.0, 0.352)])
    release = loopbench.HOLD_RELEASE
    assert (f"Vduty_release duty_release_source 0 pwl(0.000000e+00 0 {release:.6e} 0 "
            f"{release + loopbench.EDGE:.6e} {{vdd}})") in text
    assert "Rduty_zero 0 duty_zero 1k" in text and "Vduty_start vduty_start 0 pwl(0.000000e+00 0.35200)" in text
    assert "Sduty vduty vduty_start hold 0 start_switch" in text
    assert f"Vhold hold 0 pwl(0 1 {release:.6e} 1" in text


def test_start_refuses_a_lock_voltage_outside_the_window(tmp_path):
    arguments = dict(line_vcntl=[0.1, 0.6], line_delays=[4e-9, 1e-9], line_lag=1e-9, skew=SKEW,
                     header=tmp_path / "h", netlist=tmp_path / "n", workdir=tmp_path)
    with pytest.raises(ValueError):
        loopbench.start(1, 0.6, VDD, (0.128, 0.572), **arguments)
    with pytest.raises(ValueError):
        loopbench.start(1, 0.3, VDD, (0.572, 0.128), **arguments)
    with pytest.raises(ValueError):
        loopbench.start(1, 0.3, VDD, (0.128, 0.572), **dict(arguments, line_delays=[4e-9, -1e-9]))


def step_run(gain, static, cycles=24, moved=8):
    """A first-order loop of gain a taking the reference step at edge `moved`."""
    step = loopbench.PHASE_STEP
    starts = 1e-9 + PERIOD * np.arange(cycles)
    starts[moved:] += step
    delays = np.full(cycles, PERIOD + static)
    delays[moved:] += gain * step * (1 - gain) ** np.arange(cycles - moved)
    time = np.arange(0, (cycles + 3) * PERIOD, 1e-12)
    return time, line_phases(time, starts, delays), ()


def first_order(gain, static):
    def predict(step, cycles):
        values = np.full(cycles, float(static))
        if step:
            values += response(gain, step, cycles)
        return values
    return predict


def step_figure(run, predict):
    errors, index = loopbench.step_errors(run[0], run[1], VDD, loopbench.PHASE_STEP)
    return loopbench.step_figure(errors, index, predict)


def test_step_figure_lines_the_model_up_with_the_step_cycle():
    run = step_run(0.25, 2 * PS)
    assert step_figure(run, first_order(0.25, -1 * PS)) == pytest.approx(0, abs=0.3)
    assert step_figure(run, first_order(0.5, -1 * PS)) == pytest.approx(25, abs=0.3)
    assert step_figure(step_run(0.5, 0), first_order(0.25, 0)) == pytest.approx(25, abs=0.3)


def test_step_figure_catches_a_model_one_cycle_late():
    def late(step, cycles):
        return np.concatenate([[0.0], first_order(0.25, 0)(step, cycles)[:-1]])
    assert step_figure(step_run(0.25, 0), late) > 90


# hold run

def test_correction_of_a_first_order_loop_has_the_right_sign():
    errors = np.concatenate([np.full(5, 1 * PS), [1 * PS - loopbench.PHASE_STEP],
                             1 * PS + response(0.25, loopbench.PHASE_STEP, 11)[1:]])
    assert loopbench.correction_ok(errors, 5)
    # a pump that shortens the line after the early phase 9
    wrong = errors.copy()
    wrong[6:] = 2 * PS - (wrong[6:] - 1 * PS)
    assert not loopbench.correction_ok(wrong, 5)
    # an answer that grows instead of decaying
    growing = errors.copy()
    growing[6:] = 1 * PS + 5 * PS * 1.2 ** np.arange(10)
    assert not loopbench.correction_ok(growing, 5)


@pytest.mark.parametrize("index", [2, 14])
def test_correction_needs_a_baseline_and_cycles_after(index):
    with pytest.raises(ValueError):
        loopbench.correction_ok(np.zeros(16), index)


def test_correction_refuses_a_cycle_without_the_step():
    with pytest.raises(ValueError):
        loopbench.correction_ok(np.zeros(16), 5)


def output_run(counts, phase=0.3):
    """Phase 0 edges each period and `counts[k]` output rises spread over cycle k, `phase` of a rise late."""
    starts = 1e-9 + PERIOD * np.arange(len(counts) + 1)
    time = np.arange(0, (len(counts) + 2) * PERIOD, 1e-12)
    phase0 = square(time, starts, PERIOD / 2)
    rises = np.concatenate([start + (np.arange(count) + phase) * PERIOD / max(count, 1) for start, count
                            in zip(starts, counts)])
    return time, phase0, square(time, rises, 0.4 * PERIOD / 18)


@pytest.mark.parametrize("phase", [0.3, 0.0, 0.98])
def test_output_edges_count_nine_a_cycle(phase):
    assert loopbench.output_edges_ok(*output_run([9] * 6, phase), VDD)
    assert not loopbench.output_edges_ok(*output_run([9, 9, 8, 9, 9, 9], phase), VDD)
    assert not loopbench.output_edges_ok(*output_run([9, 18, 18, 18, 18, 18], phase), VDD)
    assert not loopbench.output_edges_ok(*output_run([9, 9, 9, 9, 10, 9], phase), VDD)


def test_output_edges_leave_out_the_first_and_the_skipped_cycles():
    assert loopbench.output_edges_ok(*output_run([4, 9, 9, 9, 9, 9]), VDD)
    assert loopbench.output_edges_ok(*output_run([9, 9, 9, 4, 12, 9]), VDD, skip=(3, 4))
    assert not loopbench.output_edges_ok(*output_run([9, 9, 9, 4, 12, 9]), VDD, skip=(2, 3))


def test_output_edges_need_cycles():
    with pytest.raises(ValueError):
        loopbench.output_edges_ok(*output_run([9]), VDD)
    with pytest.raises(ValueError):
        loopbench.output_edges_ok(*output_run([9, 9, 9]), VDD, skip=(1, 2))


def point_run(delays, fall_delays=None):
    """A line held at two points: edge k takes delays[k] rising and fall_delays[k] falling."""
    delays = np.asarray(delays)
    starts = loopbench.FIRST_EDGE + PERIOD * np.arange(len(delays))
    time = np.arange(0, (len(delays) + 2) * PERIOD, 1e-12)
    falls = None if fall_delays is None else np.asarray(fall_delays)
    return time, line_phases(time, starts, delays, fall=0.3e-9, fall_delays=falls), ()


def held(first, second, falls=None):
    """Edges 0 to 7 in periods, edge 0 from the static start and out of line, edges 1 and 2 at the first vduty."""
    rises = np.array([0.8, first, first, 1.0, 1.0, 1.0, second, second]) * PERIOD
    return point_run(rises, None if falls is None else np.array(falls) * PERIOD)


DUTIES = (0.346, 0.354)
VCNTL = 0.34
# d ln D / d vcntl, D falling by 1% every mV
SLOPE = -10.0


def gapped(first, second, gaps=(0.01, -0.01)):
    """Falling delays that are a share gaps[0] above the rising ones at the first vduty, gaps[1] at the second."""
    return [0.8, (1 + gaps[0]) * first, (1 + gaps[0]) * first, 1.0, 1.0, 1.0, (1 + gaps[1]) * second,
            (1 + gaps[1]) * second]


def test_lock_point_of_a_known_line():
    run = held(1.02, 0.98, gapped(1.02, 0.98))
    v_lock, u_lock, delays = loopbench.duty_lock_point(run, VDD, VCNTL, DUTIES, SLOPE)
    assert delays == pytest.approx((1.02 * PERIOD, 1.0302 * PERIOD, 0.98 * PERIOD, 0.9702 * PERIOD), rel=1e-4)
    assert u_lock == pytest.approx(0.350, abs=2e-6)
    assert v_lock == pytest.approx(VCNTL, abs=2e-6)


def test_lock_point_moves_vcntl_along_the_model_slope():
    """D_rise 5% long at the duty lock point: vcntl rises by ln 1.05 / 10 per V, half as far at twice the slope."""
    run = held(1.05, 1.05, gapped(1.05, 1.05))
    assert loopbench.duty_lock_point(run, VDD, VCNTL, DUTIES, SLOPE)[0] == pytest.approx(VCNTL + np.log(1.05) / 10,
                                                                                  abs=2e-6)
    assert loopbench.duty_lock_point(run, VDD, VCNTL, DUTIES, 2 * SLOPE)[0] == pytest.approx(VCNTL + np.log(1.05) / 20,
                                                                                      abs=2e-6)
    run = held(0.95, 0.95, gapped(0.95, 0.95))
    assert loopbench.duty_lock_point(run, VDD, VCNTL, DUTIES, SLOPE)[0] == pytest.approx(VCNTL + np.log(0.95) / 10,
                                                                                  abs=2e-6)


def test_duty_lock_point_beyond_the_held_vduty():
    """Gaps of +3% and +1%: the duty lock lies beyond the second vduty, at half the distance between them."""
    run = held(1.0, 1.0, gapped(1.0, 1.0, (0.03, 0.01)))
    _, u_lock, _ = loopbench.duty_lock_point(run, VDD, VCNTL, DUTIES, SLOPE)
    assert u_lock == pytest.approx(0.358, abs=2e-6)
    run = held(1.0, 1.0, gapped(1.0, 1.0, (-0.01, -0.03)))
    assert loopbench.duty_lock_point(run, VDD, VCNTL, DUTIES, SLOPE)[1] == pytest.approx(0.342, abs=2e-6)


def test_lock_point_follows_d_rise_to_the_duty_lock():
    """D_rise moves with vduty, and its value at the duty lock sets vcntl."""
    run = held(1.0, 1.04, gapped(1.0, 1.04, (0.03, 0.01)))
    v_lock, u_lock, _ = loopbench.duty_lock_point(run, VDD, VCNTL, DUTIES, SLOPE)
    assert u_lock == pytest.approx(0.358, abs=2e-6)
    assert v_lock == pytest.approx(VCNTL + np.log(1.06) / 10, abs=1e-5)


def test_lock_point_refuses_a_duty_knob_of_the_wrong_sense():
    with pytest.raises(ValueError):
        loopbench.duty_lock_point(held(1.0, 1.0, gapped(1.0, 1.0, (-0.01, 0.01))), VDD, VCNTL, DUTIES, SLOPE)
    with pytest.raises(ValueError):
        loopbench.duty_lock_point(held(1.0, 1.0, gapped(1.0, 1.0)), VDD, VCNTL, DUTIES[::-1], SLOPE)


def test_lock_point_refuses_a_delay_that_rises_with_vcntl():
    with pytest.raises(ValueError):
        loopbench.duty_lock_point(held(1.0, 1.0, gapped(1.0, 1.0)), VDD, VCNTL, DUTIES, -SLOPE)


def test_lock_point_needs_the_measured_edges():
    with pytest.raises(ValueError):
        loopbench.duty_lock_point(point_run([PERIOD] * 6), VDD, VCNTL, DUTIES, SLOPE)


def test_lock_point_needs_the_falling_edges():
    time, phases, _ = held(1.0, 1.0, gapped(1.0, 1.0))
    phases[9] = np.where(time > 12e-9, VDD, phases[9])
    with pytest.raises(ValueError):
        loopbench.duty_lock_point((time, phases, ()), VDD, VCNTL, DUTIES, SLOPE)


def test_log_slope_of_a_known_line():
    vcntl = [0.1, 0.3, 0.5]
    delays = np.exp(np.array([-1.0, -3.0, -4.0])) * 1e-8
    assert loopbench.log_slope(vcntl, delays, 0.2) == pytest.approx(-10)
    assert loopbench.log_slope(vcntl, delays, 0.4) == pytest.approx(-5)
    with pytest.raises(ValueError):
        loopbench.log_slope(vcntl, delays[::-1], 0.2)
    with pytest.raises(ValueError):
        loopbench.log_slope(vcntl, [1e-9, np.nan, 2e-9], 0.2)


def test_model_point_of_a_known_line():
    """The duty lock 10 mV above vdd/2 puts D_rise 2% above the zero-skew delay, and vcntl makes up for it."""
    skew = behavioural_line.Skew((-0.1, 0.1), (-0.2, 0.2), (0.2, -0.2), 0.04)
    # the gap 0.04 - 4 x offset closes at 0.01 V, where D_rise is 1.02 D
    vcntl = np.array([0.1, 0.5])
    delays = np.exp(-10 * vcntl) * 1e-8
    v_lock = 0.3
    v_model, u_model = loopbench.model_point(v_lock, VDD, skew, vcntl, delays)
    assert u_model == pytest.approx(VDD / 2 + 0.01)
    assert v_model == pytest.approx(v_lock + np.log(1.02) / 10, abs=1e-9)


def test_model_point_refuses_a_knob_that_cannot_reach():
    skew = behavioural_line.Skew((-0.1, 0.1), (-0.01, 0.01), (0.01, -0.01), 0.1)
    with pytest.raises(ValueError):
        loopbench.model_point(0.3, VDD, skew, [0.1, 0.5], [4e-9, 1e-9])


# the runs together

def fake_runs(monkeypatch, note="", missing=()):
    def run(text, name, folder, stop_time=None, niceness=None):
        # the loop bench is CI's long pole and keeps the normal priority
        assert niceness == spice.FOREGROUND
        folder.mkdir(parents=True, exist_ok=True)
        columns = {"settle": loopbench.SETTLE_COLUMNS, "hold": loopbench.HOLD_COLUMNS + 1,
                   "point": loopbench.POINT_COLUMNS + 1}[name]
        if name not in missing:
            write_run(folder / f"{name}.dat", columns=columns)
        return note + "sim_end = 1"
    monkeypatch.setattr(loopbench.spice, "run", run)


def start(tmp_path):
    return loopbench.start(2, 0.37, VDD, (0.128, 0.572), [0.1, 0.6], [4e-9, 1e-9], 1e-9, SKEW,
                           tmp_path / "h", tmp_path / "n", tmp_path)


def test_finish_fails_when_a_run_leaves_no_data(tmp_path, monkeypatch):
    fake_runs(monkeypatch, missing=("settle",))
    with pytest.raises(spice.SimulationError):
        loopbench.finish(start(tmp_path), None)


def test_finish_fails_when_the_lock_point_run_leaves_no_edges(tmp_path, monkeypatch):
    fake_runs(monkeypatch)
    with pytest.raises(ValueError):
        loopbench.finish(start(tmp_path), None)


def test_finish_fails_when_the_operating_point_ignored_the_start(tmp_path, monkeypatch):
    fake_runs(monkeypatch, note="Note: Transient op started\n")
    with pytest.raises(spice.SimulationError):
        loopbench.finish(start(tmp_path), None)


def hold_run(static=2 * PS, gain=0.25, first=-12 * PS, baseline=(0, 0, 0), duty=None):
    """A hold run: a first edge early by `first`, `baseline` added to the next three, then a
    first-order loop that takes the step at edge 5. duty is D_fall - D_rise of each edge."""
    cycles = loopbench.HOLD_BEFORE + loopbench.HOLD_AFTER + 2
    starts = loopbench.FIRST_EDGE + PERIOD * np.arange(cycles)
    starts[loopbench.HOLD_BEFORE:] += loopbench.PHASE_STEP
    delays = np.full(cycles, PERIOD + static)
    delays[0] += first
    delays[1:4] += np.asarray(baseline)
    after = np.arange(cycles - loopbench.HOLD_BEFORE)
    delays[loopbench.HOLD_BEFORE:] += gain * loopbench.PHASE_STEP * (1 - gain) ** after
    time = np.arange(0, starts[-1] + PERIOD / 2, 1e-12)
    falls = delays + (np.zeros(cycles) if duty is None else np.asarray(duty))
    phases = line_phases(time, starts, delays, fall_delays=falls)
    rises = np.concatenate([start + (np.arange(9) + 0.5) * PERIOD / 9 for start in starts])
    output = square(time, rises, PERIOD / 20)
    flat = np.zeros_like(time)
    return time, phases, (flat + 0.34, flat, flat, flat, flat, flat - 1e-3, output, flat + 0.35)


def test_hold_figures_of_a_known_run(tmp_path):
    figures = loopbench.hold_figures(hold_run(), VDD, None, tmp_path / "hold.csv")
    assert figures["hold_first_edge_error_ps"] == pytest.approx(-10, abs=0.2)
    assert figures["hold_start_error_ps"] == pytest.approx(2, abs=0.2)
    assert figures["hold_lock_error_ps"] == pytest.approx(2, abs=0.2)
    assert figures["hold_in_lock"] == 1 and figures["hold_output_edges_ok"] == 1
    assert figures["hold_correction_ok"] == 1
    assert figures["power_mw"] == pytest.approx(0.7, rel=1e-6)


def test_hold_figures_show_a_start_out_of_lock(tmp_path):
    figures = loopbench.hold_figures(hold_run(static=30 * PS), VDD, None, tmp_path / "hold.csv")
    assert figures["hold_in_lock"] == 0 and figures["hold_lock_error_ps"] == pytest.approx(30, abs=0.2)


@pytest.mark.parametrize("baseline", [(-3 * PS, 1 * PS, 0.5 * PS), (0.5 * PS, 1 * PS, -3 * PS)])
def test_hold_lock_error_is_the_worst_in_either_order(tmp_path, baseline):
    figures = loopbench.hold_figures(hold_run(static=0, baseline=baseline), VDD, None, tmp_path / "hold.csv")
    assert figures["hold_lock_error_ps"] == pytest.approx(3, abs=0.2)


def duty_steps(*errors):
    """D_fall - D_rise of every hold run edge, errors for edges 1 to 3 and none elsewhere."""
    values = np.zeros(loopbench.HOLD_BEFORE + loopbench.HOLD_AFTER + 2)
    values[1:1 + len(errors)] = errors
    return values


def test_hold_duty_error_of_a_known_run(tmp_path):
    # edge 0 is out of the lock cycles, and 40 ps there is not read
    duty = duty_steps(3 * PS, 4 * PS, 5 * PS)
    duty[0] = 40 * PS
    figures = loopbench.hold_figures(hold_run(static=0, duty=duty), VDD, None, tmp_path / "hold.csv")
    assert figures["hold_duty_error_ps"] == pytest.approx(5, abs=0.2)
    assert figures["hold_lock_error_ps"] == pytest.approx(0, abs=0.2)


@pytest.mark.parametrize("duty", [(-6 * PS, 1 * PS, 2 * PS), (2 * PS, 1 * PS, -6 * PS)])
def test_hold_duty_error_is_the_worst_in_either_order(tmp_path, duty):
    figures = loopbench.hold_figures(hold_run(static=1 * PS, duty=duty_steps(*duty)), VDD, None,
                                     tmp_path / "hold.csv")
    # the falling error adds the rising one
    assert figures["hold_duty_error_ps"] == pytest.approx(5, abs=0.2)


def test_falling_errors_are_those_of_the_falling_edges():
    """A line whose D_fall is 10 ps longer reads 10 ps late on the falling wrap, and not on the rising one."""
    time, phases, _ = hold_run(static=0, duty=np.full(loopbench.HOLD_BEFORE + loopbench.HOLD_AFTER + 2, 10 * PS))
    errors, index = loopbench.step_errors(time, phases, VDD, loopbench.PHASE_STEP)
    falls = loopbench.fall_errors(time, phases, VDD, index)
    assert falls[1:index] == pytest.approx([10 * PS] * (index - 1), abs=0.2 * PS)
    assert errors[1:index] == pytest.approx([0] * (index - 1), abs=0.2 * PS)
    assert falls[index] == pytest.approx(10 * PS - loopbench.PHASE_STEP, abs=0.2 * PS)


def test_falling_errors_need_the_step_in_the_same_cycle():
    time, phases, _ = hold_run(static=0)
    errors, index = loopbench.step_errors(time, phases, VDD, loopbench.PHASE_STEP)
    with pytest.raises(ValueError):
        loopbench.fall_errors(time, phases, VDD, index + 1)


def test_falling_errors_need_falling_edges():
    time, phases, _ = hold_run(static=0)
    phases[0] = np.where(time > 2e-9, VDD, phases[0])
    with pytest.raises(ValueError):
        loopbench.fall_errors(time, phases, VDD, 4)


class _NoPoint:
    """spice.run stand-in whose first `failures` runs find no operating point."""

    def __init__(self, failures, message="Timestep too small; initial timepoint: trouble with node band0"):
        self.failures, self.message, self.texts = failures, message, []

    def __call__(self, text, name, folder, stop_time=None, niceness=None):
        self.texts.append(text)
        Path(folder).mkdir(parents=True, exist_ok=True)
        if len(self.texts) <= self.failures:
            (Path(folder) / f"{name}.log").write_text(self.message)
            raise loopbench.spice.SimulationError(f"{name}: ngspice exit 1")
        return "sim_end = 1"


def test_a_run_without_an_operating_point_runs_again_with_sparse(tmp_path, monkeypatch):
    deck = loopbench.Deck("hold", [1e-9], 2e-9, 0.35)
    text = "* deck\n.option rshunt=1e9\n.option klu\n.tran 3e-12 2e-09\n"
    monkeypatch.setattr(loopbench, "read_run", lambda path, columns: "waves")
    runs = _NoPoint(1)
    monkeypatch.setattr(loopbench.spice, "run", runs)
    assert loopbench._run(deck, text, tmp_path / "hold", 3) == "waves"
    assert [".option klu" in t for t in runs.texts] == [True, False]
    assert ".option sparse" in runs.texts[1] and runs.texts[1].count(".option") == 2

    # a second miss, another failure, or a deck already on sparse fails at once
    for runs, deck_text, count in ((_NoPoint(2), text, 2), (_NoPoint(1, "singular matrix"), text, 1),
                                   (_NoPoint(1), text.replace("klu", "sparse"), 1)):
        monkeypatch.setattr(loopbench.spice, "run", runs)
        with pytest.raises(loopbench.spice.SimulationError):
            loopbench._run(deck, deck_text, tmp_path / "hold", 3)
        assert len(runs.texts) == count


# settling run length from the model

def test_settle_length_follows_the_models_tail():
    period = loopbench.PERIOD
    # a start error of 100 ps that decays by 0.85 a cycle from cycle 10, after ten cycles of override
    errors = np.concatenate([np.full(10, 0.3 * period), 100e-12 * 0.85 ** np.arange(110)])
    slopes = 100e-12 * 0.15 * 0.85 ** np.arange(110)
    settled = 10 + int(np.argmax(slopes < loopbench.DRIFT_LIMIT))
    length = loopbench.settle_length(errors)
    # a window's slope is the slope of its middle, half a window after its first cycle
    assert settled - loopbench.DRIFT_WINDOW // 2 - 1 <= length - loopbench.DRIFT_WINDOW <= settled
    assert length > loopbench.SETTLE_CYCLES


def test_settle_length_is_never_shorter_than_the_shortest_run():
    errors = np.concatenate([np.full(4, 1e-10), np.zeros(60)])
    assert loopbench.settle_length(errors) == loopbench.SETTLE_CYCLES


def test_settle_length_counts_a_missing_edge_as_unsettled():
    errors = np.zeros(100)
    errors[70] = np.nan
    assert loopbench.settle_length(errors) >= 71 + loopbench.DRIFT_WINDOW


def test_settle_length_refuses_a_model_that_never_settles():
    ramp = 1e-12 * np.arange(120)
    with pytest.raises(ValueError, match="not settled"):
        loopbench.settle_length(ramp)
    with pytest.raises(ValueError):
        loopbench.settle_length([1e-12] * 3)
