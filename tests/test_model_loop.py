import math

import numpy as np
import pytest

from model import blocks as blk
from model import decode, loop

F_REF = 400e6
T = 1 / F_REF
VCNTL = np.linspace(0.05, 0.65, 13)


def exponential(d_preset, slope=0.3):
    return VCNTL, d_preset * np.exp(-(VCNTL - 0.35) / slope)


def limited(icp, low=0.13, high=0.57, soft=0.01):
    """Up cut above high and down cut below low over about soft volts."""
    vcntl = np.linspace(0.0, 0.7, 141)
    up = icp * np.clip((high - vcntl) / soft, 0, 1)
    down = icp * np.clip((vcntl - low) / soft, 0, 1)
    return vcntl, up, down


def make_blocks(presets=(1.8e-9, 2.6e-9, 3.4e-9, 4.3e-9), icp=20e-6, **changes):
    settings = dict(vdd=0.7, c_loop=1e-12, preset_v=0.35, window=(0.13, 0.57),
                    tuning={band: exponential(d) for band, d in enumerate(presets)},
                    stall_ratio={band: 1.8 for band in range(4)},
                    running_in_stall={band: 3 for band in range(4)},
                    pump={band: limited(icp) for band in range(4)})
    settings.update(changes)
    return blk.Blocks(**settings)


# blocks

def test_delay_and_its_inverse():
    blocks = make_blocks()
    assert blk.delay(blocks, 1, 0.35) == pytest.approx(2.6e-9, rel=1e-9)
    assert blk.delay(blocks, 1, 0.42) == pytest.approx(2.6e-9 * math.exp(-0.07 / 0.3), rel=1e-3)
    vcntl = blk.vcntl_for(blocks, 1, 2.5e-9)
    assert blk.delay(blocks, 1, vcntl) == pytest.approx(2.5e-9, rel=1e-6)
    assert blk.vcntl_for(blocks, 0, 10e-9) is None
    assert blk.vcntl_for(blocks, 3, 0.5e-9) is None


def test_delay_gain_follows_the_curve():
    blocks = make_blocks()
    assert blk.kd(blocks, 2, 0.30) == pytest.approx(3.4e-9 * math.exp(0.05 / 0.3) / 0.3, rel=0.01)
    assert blk.icp(blocks, 2, 0.30) == pytest.approx(20e-6)
    assert blk.gain(blocks, 2, 0.30) == pytest.approx(20e-6 * 3.4e-9 * math.exp(0.05 / 0.3) / 0.3 / 1e-12,
                                                      rel=0.01)


def test_non_monotonic_tuning_table_fails():
    vcntl, delay = exponential(2e-9)
    delay = delay.copy()
    delay[5] = delay[3]
    tuning = {band: exponential(d) for band, d in enumerate((1.8e-9, 2.6e-9, 3.4e-9, 4.3e-9))}
    tuning[2] = (vcntl, delay)
    with pytest.raises(ValueError, match="fall as vcntl rises"):
        make_blocks(tuning=tuning)


@pytest.mark.parametrize("changes", [
    {"c_loop": 0.0},
    {"window": (0.5, 0.2)},
    {"stall_ratio": {0: 1.8, 1: 1.8, 2: 1.8}},
    {"running_in_stall": {band: 2 for band in range(4)}},
    {"pump": {band: (VCNTL, np.full(13, 1e-5), np.full(12, 1e-5)) for band in range(4)}},
    {"pump": {band: (VCNTL, np.full(13, -1e-5), np.full(13, 1e-5)) for band in range(4)}},
    {"tuning": {band: (VCNTL, np.full(13, np.nan)) for band in range(4)}},
])
def test_garbled_blocks_fail(changes):
    with pytest.raises(ValueError):
        make_blocks(**changes)


def test_small_wrong_way_leak_of_a_cut_source_is_kept():
    vcntl, up, down = limited(20e-6)
    up = np.where(up == 0, -0.1e-6, up)
    blocks = make_blocks(pump={band: (vcntl, up, down) for band in range(4)})
    assert blk.currents(blocks, 0, 0.65)[0] == pytest.approx(-0.1e-6)


def test_nominal_blocks_build():
    blocks = blk.nominal()
    for band in blk.BANDS:
        shortest, longest = blk.reach(blocks, band)
        assert 0.5e-9 < shortest < longest < 20e-9


# closed loop at small errors

def settled_plant(blocks, band, start):
    return loop.Plant(blocks, F_REF, band, blk.vcntl_for(blocks, band, start * T))


@pytest.mark.parametrize("icp", [10e-6, 20e-6])
def test_small_errors_follow_the_first_order_loop(icp):
    blocks = make_blocks(icp=icp)
    band = 1
    a = blk.gain(blocks, band, blk.vcntl_for(blocks, band, T))
    plant = settled_plant(blocks, band, 1.004)
    errors = [cycle.error for cycle in loop.run(plant, 12)]
    ratios = [errors[n + 1] / errors[n] for n in range(2, 11)]
    assert errors[0] == pytest.approx(0.004 * T, rel=0.02)
    assert np.mean(ratios) == pytest.approx(1 - a, abs=0.01 * a + 1e-3)
    for ratio in ratios:
        assert ratio == pytest.approx(1 - a, rel=0.02)


def test_a_quarter_closes_a_quarter_of_the_error_each_cycle():
    # icp chosen for a = 0.25 at lock in band 1
    probe = make_blocks(icp=1e-6)
    band = 1
    lock = blk.vcntl_for(probe, band, T)
    icp = 0.25 * probe.c_loop / blk.kd(probe, band, lock)
    blocks = make_blocks(icp=icp)
    plant = settled_plant(blocks, band, 0.996)
    errors = [cycle.error for cycle in loop.run(plant, 8)]
    assert errors[5] / errors[4] == pytest.approx(0.75, abs=0.01)


def test_bandwidth_of_a_quarter():
    assert loop.bandwidth(0.25, 1.0) == pytest.approx(0.046, rel=0.02)
    assert loop.bandwidth(0.25, 400e6) == pytest.approx(18.5e6, rel=0.02)
    assert loop.bandwidth(0.456, 1.0) == pytest.approx(0.1, rel=0.01)
    assert loop.bandwidth(0.1, 1.0) < loop.bandwidth(0.2, 1.0)
    with pytest.raises(ValueError):
        loop.bandwidth(0.0, 1.0)


# detector arming

def first_pump(start):
    blocks = make_blocks()
    plant = settled_plant(blocks, 1, start)
    for _ in range(4):
        cycle = plant.cycle(1, False, True)
        assert cycle.over == 0 and cycle.under == 0
        if cycle.up_s or cycle.down_s:
            return cycle
    raise AssertionError("no pump pulse")


def test_armed_at_one_and_a_third_periods_pumps_up_first():
    cycle = first_pump(1.35)
    # the edge in flight speeds up while up is on, so a little under 0.35T
    assert cycle.up_s == pytest.approx(0.35 * T, rel=0.05)
    assert cycle.down_s == 0


def test_armed_at_four_fifths_of_a_period_pumps_down_first():
    cycle = first_pump(0.8)
    assert cycle.down_s == pytest.approx(0.2 * T, rel=0.05)
    assert cycle.up_s == 0


def test_preset_holds_the_detector_and_flags_clear():
    blocks = make_blocks()
    plant = settled_plant(blocks, 1, 1.7)
    for _ in range(5):
        cycle = plant.cycle(1, True, True)
        assert (cycle.over, cycle.under, cycle.up_s, cycle.down_s) == (0, 0, 0, 0)
        assert cycle.vcntl == blocks.preset_v


# flags through the plant

def test_over_pumps_up_for_half_a_period():
    blocks = make_blocks()
    plant = settled_plant(blocks, 1, 1.7)
    cycles = loop.run(plant, 3)
    assert cycles[0].over == 1
    assert cycles[1].up_s == pytest.approx(0.5 * T, rel=1e-6)
    assert cycles[1].down_s == 0
    assert cycles[2].vcntl > cycles[1].vcntl > cycles[0].vcntl


def test_override_scale_and_fraction_follow_the_blocks():
    steps = []
    for fraction, scale in ((0.5, 1.0), (0.25, 1.0), (0.5, 0.5)):
        blocks = make_blocks(override_fraction=fraction, override_scale=scale)
        plant = settled_plant(blocks, 1, 1.7)
        cycles = loop.run(plant, 3)
        assert cycles[1].up_s == pytest.approx(fraction * T, rel=1e-6)
        steps.append(cycles[2].vcntl - cycles[1].vcntl)
    assert steps[1] == pytest.approx(steps[0] / 2, rel=0.02)
    assert steps[2] == pytest.approx(steps[0] / 2, rel=0.02)


def test_down_override_has_its_own_scale():
    steps = []
    for scale in (1.0, 0.5):
        blocks = make_blocks(override_scale_down=scale)
        plant = settled_plant(blocks, 1, 0.6)
        cycles = loop.run(plant, 3)
        assert cycles[0].under == 1
        assert cycles[1].down_s == pytest.approx(0.5 * T, rel=1e-6)
        steps.append(cycles[1].vcntl - cycles[2].vcntl)
    assert steps[1] == pytest.approx(steps[0] / 2, rel=0.02)
    assert make_blocks().override_scale_down == 1.0


def test_override_off_ignores_the_flags():
    blocks = make_blocks()
    plant = settled_plant(blocks, 1, 1.7)
    cycles = [plant.cycle(1, False, False) for _ in range(3)]
    assert all(cycle.over == 0 for cycle in cycles)


# limiter

def test_limiter_stops_vcntl_at_the_window_bottom():
    blocks = make_blocks()
    plant = settled_plant(blocks, 1, 1.0)
    loop.run(plant, 20)
    cycles = [plant.cycle(1, False, True, reference=False) for _ in range(40)]
    assert all(cycle.phase0_edges == 0 for cycle in cycles)
    assert cycles[-1].down_s == pytest.approx(T, rel=1e-6)
    assert cycles[-1].vcntl == pytest.approx(0.13, abs=0.005)
    assert min(cycle.vcntl for cycle in cycles) > 0.12


def test_limiter_stops_vcntl_at_the_window_top():
    # a band that stays over 1.5T even at the window top, so over pumps up for ever
    tuning = {band: exponential(d) for band, d in enumerate((1.8e-9, 2.6e-9, 3.4e-9, 4.3e-9))}
    tuning[3] = exponential(7.0e-9, slope=1.0)
    blocks = make_blocks(tuning=tuning, stall_ratio={band: 5.0 for band in range(4)})
    plant = loop.Plant(blocks, F_REF, 3, 0.5)
    cycles = loop.run(plant, 200)
    assert all(cycle.over for cycle in cycles[1:])
    assert cycles[-1].vcntl == pytest.approx(0.57, abs=0.005)
    assert max(cycle.vcntl for cycle in cycles) < 0.58


# stall and missing pulses

def test_stalled_line_keeps_later_phases_and_drops_edges():
    # no pump current, so the line stays where it started
    blocks = make_blocks(icp=0.0, stall_ratio={band: 1.6 for band in range(4)})
    plant = loop.Plant(blocks, F_REF, 3, 0.28)
    assert plant.stalled()
    held = plant.q[3:]
    edges = 0
    for _ in range(10):
        cycle = plant.cycle(3, False, False)
        assert cycle.q[3:] == held
        edges += cycle.phase9_edges
    assert edges == 2


def test_line_that_is_not_stalled_passes_every_edge():
    blocks = make_blocks()
    plant = settled_plant(blocks, 1, 1.2)
    assert all(cycle.phase9_edges == 1 for cycle in loop.run(plant, 10, override_enable=False))


def test_plant_pattern_matches_the_decode_table():
    blocks = make_blocks(stall_ratio={band: 3.0 for band in range(4)})
    for ratio in (0.7, 0.95, 1.2, 1.4, 1.7, 2.3):
        plant = settled_plant(blocks, 2, ratio)
        assert plant.q == decode.sampled(ratio), ratio


def test_quiet_line_reads_under_then_over():
    blocks = make_blocks()
    plant = settled_plant(blocks, 1, 1.0)
    loop.run(plant, 20)
    missing = [plant.cycle(1, False, True, reference=False) for _ in range(4)]
    assert all(math.isnan(cycle.error) for cycle in missing)
    back = plant.cycle(1, False, True)
    assert back.q == (0,) * 9
    after = loop.run(plant, 2)
    assert after[0].under == 1
    assert decode.over_set(after[0].q)
    assert after[1].over == 1 and after[1].under == 0


# lock

def test_lock_cycle():
    period = 1.0
    assert loop.lock_cycle([0.5, 0.2, 0.005, 0.001, 0.0], period) == 2
    assert loop.lock_cycle([0.005, 0.2, 0.005], period) == 2
    assert loop.lock_cycle([0.0, 0.0], period) == 0
    assert loop.lock_cycle([0.0, 0.02], period) is None
    assert loop.lock_cycle([0.0, float("nan"), 0.0], period) == 2
    assert loop.lock_cycle([0.0, float("nan")], period) is None
    with pytest.raises(ValueError):
        loop.lock_cycle([], period)


def test_self_correcting_lock_from_two_periods():
    blocks = make_blocks()
    plant = loop.Plant(blocks, F_REF, 1, blocks.window[0])
    cycles = loop.run(plant, 300)
    assert cycles[0].over == 1
    cycle = loop.lock_cycle([c.error for c in cycles], T)
    assert cycle is not None and cycle < 150


def test_step_response_is_one_late_edge_then_a_decay():
    # Phase 0 moves with the reference, so only the edge already in the line sees the step.
    # Its down pulse then leaves the next edge a * step late, which decays by 1 - a a cycle.
    blocks = make_blocks()
    a = blk.gain(blocks, 1, blk.vcntl_for(blocks, 1, T))
    step = 0.05 * T
    errors = loop.step_response(blocks, F_REF, 1, step, 20, settle=30)
    assert len(errors) == 20
    assert errors[0] == pytest.approx(-step, rel=0.01)
    assert errors[1] == pytest.approx(a * step, rel=0.03)
    assert errors[2] == pytest.approx(a * (1 - a) * step, rel=0.03)
    assert abs(errors[-1]) < 0.05 * a * step


# band search

def test_search_stops_in_the_window():
    blocks = make_blocks()
    assert loop.choose_band(blocks, 400e6) == (1, False)
    assert loop.choose_band(blocks, 400e6, start=3) == (1, False)


def test_search_takes_the_slower_of_a_straddle():
    blocks = make_blocks(presets=(1.8e-9, 2.2e-9, 3.1e-9, 4.3e-9))
    # 2.2 ns is short (0.88T) and 3.1 ns long (1.24T) at 400 MHz
    assert loop.choose_band(blocks, 400e6) == (2, False)
    assert loop.choose_band(blocks, 400e6, start=3) == (2, False)


def test_search_fails_at_either_end():
    blocks = make_blocks()
    assert loop.choose_band(blocks, 1e9) == (0, True)
    assert loop.choose_band(blocks, 100e6) == (3, True)


# line lag

def two_state(a, lag, step, cycles, period=T):
    """Small-signal step response with the pump as an impulse at each phase 0 edge.

    w is vcntl and x the line's voltage, both in delay units from lock. An
    edge launched at a phase 0 edge sees the mean of the line over its flight.
    """
    mean = lag / period * (1 - math.exp(-period / lag)) if lag else 0.0
    decay = math.exp(-period / lag) if lag else 0.0
    w = x = 0.0
    errors = [-step]
    for _ in range(cycles - 1):
        w += a * errors[-1]
        errors.append(-((1 - mean) * w + mean * x))
        x = w + (x - w) * decay
    return np.array(errors)


def test_zero_lag_leaves_the_loop_unchanged():
    step = 0.002 * T
    plain = loop.step_response(make_blocks(), F_REF, 1, step, 12, settle=30)
    zero = loop.step_response(make_blocks(line_lag=0.0), F_REF, 1, step, 12, settle=30)
    assert np.array_equal(plain, zero)
    blocks = make_blocks(line_lag=0.0)
    a = blk.gain(blocks, 1, blk.vcntl_for(blocks, 1, T))
    closed = a * step * (1 - a) ** np.arange(11)
    assert np.max(np.abs(zero[1:] - closed)) < 0.002 * step


@pytest.mark.parametrize("lag", [0.4 * T, T])
def test_lag_matches_the_two_state_recursion(lag):
    blocks = make_blocks(line_lag=lag)
    a = blk.gain(blocks, 1, blk.vcntl_for(blocks, 1, T))
    step = 0.002 * T
    errors = loop.step_response(blocks, F_REF, 1, step, 12, settle=30)
    tolerance = 0.002 * step
    assert np.max(np.abs(errors - two_state(a, lag, step, 12))) < tolerance
    for wrong in (lag / 2, 2 * lag):
        assert np.max(np.abs(errors - two_state(a, wrong, step, 12))) > 5 * tolerance


@pytest.mark.parametrize("period", [T, 1.3 * T])
def test_line_closes_its_gap_by_the_lag_of_each_period(period):
    # preset moves vcntl at once and holds the pump off, so only the line moves
    lag = 0.7 * T
    blocks = make_blocks(line_lag=lag, preset_v=0.30)
    plant = loop.Plant(blocks, F_REF, 1, 0.40)
    lines = [blk.vcntl_for(blocks, 1, plant.cycle(1, True, True, period=period).delay) for _ in range(4)]
    gaps = np.array(lines) - 0.30
    assert gaps[0] == pytest.approx(0.10 * math.exp(-period / lag), rel=1e-4)
    for earlier, later in zip(gaps, gaps[1:]):
        assert later / earlier == pytest.approx(math.exp(-period / lag), rel=1e-3)


@pytest.mark.parametrize("lag", [-1e-9, math.nan, math.inf, "1n", True])
def test_bad_line_lag_is_refused(lag):
    with pytest.raises(ValueError, match="line_lag"):
        make_blocks(line_lag=lag)


def test_one_point_of_the_curve_equals_the_curve_at_that_point():
    blocks = make_blocks()
    points = np.array([0.0, 0.13, 0.2, 0.3517, 0.5, 0.57, 0.9])
    delays = blk.delay(blocks, 2, points)
    gains = blk.kd(blocks, 2, points)
    for point, delay, gain in zip(points, delays, gains):
        assert blk.delay(blocks, 2, float(point)) == pytest.approx(delay, rel=1e-12)
        assert blk.kd(blocks, 2, point) == pytest.approx(gain, rel=1e-12)
    # held flat past the table's ends, and falling inside it
    assert blk.delay(blocks, 2, -1.0) == blk.delay(blocks, 2, 0.0)
    assert blk.delay(blocks, 2, 0.3) > blk.delay(blocks, 2, 0.31)


# down current lag

def decaying(amplitude, tau=4e-9, span=40e-9):
    times = np.linspace(0, span, 4001)
    return times, amplitude * np.exp(-times / tau)


@pytest.mark.parametrize("table", [None, (), ([0.0, 40e-9], [0.0, 0.0])])
def test_down_lag_without_shares_leaves_the_loop_unchanged(table):
    step = 0.002 * T
    plain = loop.step_response(make_blocks(), F_REF, 1, step, 12, settle=30)
    assert np.array_equal(plain, loop.step_response(make_blocks(down_lag=table), F_REF, 1, step, 12, settle=30))
    start = make_blocks().window[1]
    records = [loop.run(loop.Plant(make_blocks(**changes), F_REF, 1, start), 40, 1, False, True)
               for changes in ({}, {"down_lag": table})]
    assert [r.vcntl for r in records[0]] == [r.vcntl for r in records[1]]


def test_down_lag_shares_known_answer():
    tau = 4e-9
    blocks = make_blocks(down_lag=decaying(2.0, tau))
    ramp = 0.1e-9
    delays = [n * T for n in (1, 2, 4, 8)]
    shares = loop.down_lag_shares(blocks, F_REF, 1, 0.285, 0.13, ramp, delays)
    # two moves of half the step at a quarter and three quarters of the ramp
    expected = [0.065 * 2.0 * (math.exp(-(0.75 * ramp + d) / tau) + math.exp(-(0.25 * ramp + d) / tau))
                for d in delays]
    assert shares == pytest.approx(expected, rel=1e-3)
    doubled = loop.down_lag_shares(make_blocks(down_lag=decaying(4.0, tau)), F_REF, 1, 0.285, 0.13, ramp, delays)
    assert doubled == pytest.approx([2 * share for share in shares], rel=1e-9)
    with pytest.raises(ValueError):
        loop.down_lag_shares(make_blocks(), F_REF, 1, 0.285, 0.13, ramp, delays)


@pytest.mark.parametrize("sign", [1, -1])
def test_down_current_follows_a_move_by_the_table(sign):
    blocks = make_blocks(down_lag=decaying(2.0))
    plant = loop.Plant(blocks, F_REF, 1, 0.35)
    settled = blk.currents(blocks, 1, 0.35)[1]
    plant._move(1e-9, sign * 0.01)
    assert plant._current(0.35, 0.0, 1.0, 3e-9) == pytest.approx(-settled * (1 + sign * 0.02 * math.exp(-0.5)))
    assert plant._current(0.35, 1.0, 0.0, 3e-9) == pytest.approx(blk.currents(blocks, 1, 0.35)[0])
    # past the table the move is forgotten
    assert plant._current(0.35, 0.0, 1.0, 60e-9) == pytest.approx(-settled)


def test_plant_records_every_move_of_vcntl():
    # shares of 0 over a span longer than the run, so the moves leave the loop as it is
    blocks = make_blocks(down_lag=([0.0, 1e-6], [0.0, 0.0]))
    start = blocks.window[1]
    plant = loop.Plant(blocks, F_REF, 1, start)
    records = loop.run(plant, 40, 1, False, True)
    moments = [moment for moment, _ in plant.moves]
    assert len(moments) > 40 and moments == sorted(moments) and 0 < moments[-1] < plant.time
    assert sum(change for _, change in plant.moves) == pytest.approx(records[-1].vcntl - start, abs=1e-12)
    plant.cycle(1, True, True)
    assert plant.moves[-1][1] == pytest.approx(blocks.preset_v - records[-1].vcntl, abs=1e-12)


@pytest.mark.parametrize("table", [
    ([0.0, 1e-9], [1.0]),
    ([0.0, math.nan], [1.0, 0.5]),
    ([0.0, 1e-9], [1.0, math.inf]),
    ([1e-9, 0.0], [1.0, 0.5]),
    ([-1e-9, 1e-9], [1.0, 0.5]),
    ([0.0], [1.0]),
    (["a", "b"], [1.0, 0.5]),
    ([0.0, 1e-9, 2e-9],),
    5.0,
])
def test_bad_down_lag_is_refused(table):
    with pytest.raises(ValueError, match="down"):
        make_blocks(down_lag=table)
