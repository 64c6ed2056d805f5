import math

import numpy as np
import pytest

from model import blocks as blk
from model import loop, measure, rows
from test_model_loop import make_blocks

OMEGA = 2 * math.pi / 10


# line lag in the sampled transfer

def test_lag_shares_sum_to_the_whole_step():
    z = np.exp(1j * np.array([1e-9]))
    for lag in (0.0, 0.1, 0.34, 2.0):
        assert loop.lag_shares(lag, z)[0] == pytest.approx(1.0, abs=1e-6)


def test_lag_shares_give_the_first_edge_its_flight_average():
    # far above the loop, z^-1 terms vanish only on average, so read the impulse response instead
    lag = 0.5
    q = math.exp(-1 / lag)
    first = 1 - lag * (1 - q)
    points = 64
    z = np.exp(2j * math.pi * np.arange(points) / points)
    impulse = np.fft.ifft(loop.lag_shares(lag, z)).real
    assert impulse[0] == pytest.approx(first, abs=1e-9)
    assert impulse[1] == pytest.approx(lag * (1 - q) ** 2, abs=1e-9)
    assert impulse[2] / impulse[1] == pytest.approx(q, rel=1e-6)


@pytest.mark.parametrize("bad", [-0.1, math.inf, math.nan])
def test_lag_shares_refuse_a_bad_lag(bad):
    with pytest.raises(ValueError):
        loop.lag_shares(bad, np.array([1.0 + 0j]))


def test_lag_raises_the_transfer_at_a_tenth_of_the_reference():
    plain = abs(loop.coupled_response(0.32, 0.0, 0.0, [OMEGA])[0][0])
    lagged = abs(loop.coupled_response(0.32, 0.0, 0.0, [OMEGA], lag=0.8)[0][0])
    assert plain == pytest.approx(0.532, abs=0.002)
    assert lagged == pytest.approx(0.592, abs=0.002)


def test_the_gain_at_the_limit_falls_with_the_lag():
    # a = 0.456 puts the -3 dB point at f_ref / 10 without a lag, and past it with one
    assert loop.coupled_bandwidth(0.456, 0.0, 0.0, 1.0)[0] == pytest.approx(0.1, rel=0.01)
    assert loop.coupled_bandwidth(0.456, 0.0, 0.0, 1.0, lag=0.34)[0] > 0.11
    assert loop.coupled_bandwidth(0.40, 0.0, 0.0, 1.0, lag=0.34)[0] < 0.1


def test_lag_acts_on_the_main_loop_alone():
    # with a zero main gain only the duty loop is left, which the lag must not touch
    a_d = 0.05
    plain = loop.coupled_response(1e-12, 0.05, -a_d, [OMEGA])[1][0]
    lagged = loop.coupled_response(1e-12, 0.05, -a_d, [OMEGA], lag=0.8)[1][0]
    assert lagged == pytest.approx(plain, rel=1e-6)


# lag and pump gain tables

def test_line_lag_follows_its_points_and_goes_on_past_them():
    blocks = make_blocks(line_lag=0.6e-9, line_lags=((0.27, 0.35), (1.0e-9, 0.6e-9)))
    assert blk.line_lag_at(blocks, 0.35) == pytest.approx(0.6e-9)
    assert blk.line_lag_at(blocks, 0.31) == pytest.approx(0.8e-9)
    assert blk.line_lag_at(blocks, 0.23) == pytest.approx(1.2e-9)
    assert blk.line_lag_at(blocks, 0.60) == 0.0
    assert blk.line_lag_at(make_blocks(line_lag=0.6e-9), 0.2) == 0.6e-9


def test_pump_gain_is_flat_past_its_points():
    blocks = make_blocks(pump_gain=((0.27, 0.35), (1.4, 1.2)))
    assert blk.pump_gain_at(blocks, 0.31) == pytest.approx(1.3)
    assert blk.pump_gain_at(blocks, 0.1) == pytest.approx(1.4)
    assert blk.pump_gain_at(blocks, 0.5) == pytest.approx(1.2)
    assert blk.small_signal_gain(blocks, 2, 0.31) == pytest.approx(1.3 * blk.gain(blocks, 2, 0.31))
    assert blk.pump_gain_at(make_blocks(), 0.3) == 1.0


@pytest.mark.parametrize("field, table", [
    ("line_lags", ((0.3,), (1e-9,))),
    ("line_lags", ((0.35, 0.27), (1e-9, 1e-9))),
    ("line_lags", ((0.27, 0.35), (-1e-9, 1e-9))),
    ("pump_gain", ((0.27, 0.35), (1.2, 0.0))),
    ("pump_gain", ((0.27, 0.35), (1.2, math.nan))),
    ("pump_gain", "garbled"),
])
def test_bad_tables_fail(field, table):
    with pytest.raises(ValueError):
        make_blocks(**{field: table})


def test_bandwidth_rows_take_the_small_signal_gain_and_the_lag():
    plain = make_blocks(icp=12e-6, c_loop=1.6e-12)
    rates = [320e6, 400e6]
    base, _ = rows.figures(plain, rates)
    faster, _ = rows.figures(make_blocks(icp=12e-6, c_loop=1.6e-12, pump_gain=((0.2, 0.5), (1.3, 1.3))), rates)
    lagged, _ = rows.figures(make_blocks(icp=12e-6, c_loop=1.6e-12, line_lag=1e-9), rates)
    assert faster["bw_ratio_max"] > 1.15 * base["bw_ratio_max"]
    assert faster["a_small_max"] == pytest.approx(1.3 * base["a_max"], rel=1e-6)
    assert faster["a_max"] == pytest.approx(base["a_max"], rel=1e-9)
    assert lagged["bw_ratio_max"] > base["bw_ratio_max"]


# pump gain from the detector deck's drifts

def test_pump_gain_share_of_a_pump_that_moves_icp():
    c_loop, icp, offset = 2e-12, 30e-6, 5e-12
    step = icp * offset / c_loop
    drifts = (-step + 1e-6, 1e-6, step + 1e-6)
    assert measure.pump_gain_share(drifts, offset, c_loop, icp) == pytest.approx(1.0)
    doubled = (-2 * step, 0.0, 2 * step)
    assert measure.pump_gain_share(doubled, offset, c_loop, icp) == pytest.approx(2.0)


def test_pump_gain_share_averages_unequal_sides_in_either_order():
    c_loop, icp, offset = 2e-12, 30e-6, 5e-12
    step = icp * offset / c_loop
    one = measure.pump_gain_share((-1.2 * step, 0.0, 1.6 * step), offset, c_loop, icp)
    other = measure.pump_gain_share((-1.6 * step, 0.0, 1.2 * step), offset, c_loop, icp)
    assert one == pytest.approx(1.4)
    assert other == pytest.approx(1.4)


@pytest.mark.parametrize("drifts", [(1e-4, 0.0, -1e-4), (0.0, 0.0, 1e-4), (1e-4,), (-1e-4, math.nan, 1e-4)])
def test_pump_gain_share_refuses_swapped_or_garbled_drifts(drifts):
    with pytest.raises(measure.MeasurementError):
        measure.pump_gain_share(drifts, 5e-12, 2e-12, 30e-6)


@pytest.mark.parametrize("offset, c_loop, icp", [(0.0, 2e-12, 30e-6), (5e-12, -2e-12, 30e-6), (5e-12, 2e-12, 0.0)])
def test_pump_gain_share_refuses_bad_scales(offset, c_loop, icp):
    with pytest.raises(measure.MeasurementError):
        measure.pump_gain_share((-1e-4, 0.0, 1e-4), offset, c_loop, icp)
