import math

import numpy as np
import pytest

from model import blocks as blk
from model import decode, loop
from test_model_loop import make_blocks

F_REF = 400e6
T = 1 / F_REF
PS = 1e-12


# coupled bandwidth

@pytest.mark.parametrize("a, f_ref", [(0.1, 320e6), (0.25, 400e6), (0.456, 500e6)])
def test_without_the_duty_loop_the_coupled_bandwidth_is_the_single_loop(a, f_ref):
    rise, fall = loop.coupled_bandwidth(a, 0.0, 0.0, f_ref)
    assert rise == pytest.approx(loop.bandwidth(a, f_ref), rel=1e-6)
    assert fall == pytest.approx(loop.bandwidth(a, f_ref), rel=1e-6)


def test_review_case_a_tenth_at_320_mhz_with_a_fifth_of_it_in_the_duty_loop():
    # The skew moves D_rise up by as much as it moves D_fall down, as in the review.
    a = 0.1
    rise, fall = loop.coupled_bandwidth(a, a / 5, -a / 5, 320e6)
    assert loop.bandwidth(a, 320e6) / 1e6 == pytest.approx(5.37, abs=0.005)
    assert rise / 1e6 == pytest.approx(4.85, abs=0.005)
    # the falling edges gain bandwidth and peak
    assert fall > loop.bandwidth(a, 320e6)
    omega = np.linspace(0.001, 0.2, 400)
    assert np.max(np.abs(loop.coupled_response(a, a / 5, -a / 5, omega)[1])) > 1.1


def test_coupled_poles_of_the_review():
    a, a_d = 0.1, 0.02
    m = np.array([[a, -a_d], [a, a_d]])
    poles = np.linalg.eigvals(np.eye(2) - m)
    assert sorted(1 - poles, key=lambda p: p.imag) == pytest.approx([0.06 - 0.02j, 0.06 + 0.02j])


def test_a_wrong_sign_of_the_skew_is_a_different_loop():
    right = loop.coupled_bandwidth(0.1, 0.02, -0.02, 320e6)
    wrong = loop.coupled_bandwidth(0.1, -0.02, 0.02, 320e6)
    assert wrong != pytest.approx(right, rel=0.01)


def test_garbled_loop_gains_fail():
    for bad in ((0.0, 0.0, 0.0), (1.5, 0.0, 0.0), (0.2, math.nan, 0.0), (0.2, 0.0, math.inf)):
        with pytest.raises(ValueError):
            loop.coupled_bandwidth(*bad, 400e6)


# duty loop cycle by cycle

def locked(blocks, duty_error, band=1, cycles=60):
    plant = loop.Plant(blocks, F_REF, band, blk.vcntl_for(blocks, band, T), duty_error=duty_error / T)
    loop.run(plant, cycles, band, False, True)
    return plant


def released(plant, cycles, band=1):
    return [plant.cycle(band, False, True, duty_release=True, duty_zero=False) for _ in range(cycles)]


@pytest.mark.parametrize("own", [60 * PS, -60 * PS])
def test_duty_loop_nulls_the_line_error_either_way(own):
    blocks = make_blocks()
    plant = locked(blocks, own)
    held = plant.cycle(1, False, True)
    assert held.fall_error == pytest.approx(own, abs=0.5 * PS)
    assert held.d_fall - held.delay == pytest.approx(own, abs=0.5 * PS)
    records = released(plant, 400)
    assert abs(records[-1].fall_error) < 0.5 * PS
    assert abs(records[-1].error) < 0.5 * PS
    # the first pulses have the error's sign: late falling edges pump vduty up
    first = next(r for r in records if r.duty_up_s or r.duty_down_s)
    assert (first.duty_up_s > 0) == (own > 0) and (first.duty_down_s > 0) == (own < 0)
    assert (records[-1].vduty > blocks.vdd / 2) == (own > 0)


def test_duty_loop_with_the_knob_reversed_runs_away():
    # the same knob with its sign swapped: the tables are checked, so the swap is made in the Plant
    blocks = make_blocks()
    plant = locked(blocks, 30 * PS)
    plant.blocks = make_blocks()
    plant.blocks.skew_rise = {band: -table for band, table in blocks.skew_rise.items()}
    plant.blocks.skew_fall = {band: -table for band, table in blocks.skew_fall.items()}
    records = released(plant, 300)
    assert abs(records[-1].fall_error) > 30 * PS
    assert abs(records[-1].vduty - blocks.vdd / 2) == pytest.approx(blocks.duty_clamp)


def test_pulses_are_cut_at_the_limit():
    blocks = make_blocks(duty_limit=250 * PS)
    plant = locked(blocks, 400 * PS)
    records = released(plant, 4)
    widths = [r.duty_up_s for r in records if r.duty_up_s]
    assert widths and max(widths) == pytest.approx(250 * PS, rel=1e-6)
    # no second pulse of the other sign from the partner edge
    assert all(r.duty_down_s == 0 for r in records)
    short = released(locked(make_blocks(duty_limit=250 * PS), 100 * PS), 4)
    assert max(r.duty_up_s for r in short) == pytest.approx(100 * PS, rel=0.02)


def test_missing_reference_leaves_a_falling_edge_cut_at_the_limit():
    blocks = make_blocks(duty_limit=250 * PS)
    plant = locked(blocks, 0.0)
    released(plant, 5)
    before = plant.vduty
    record = plant.cycle(1, False, True, reference=False, duty_release=True, duty_zero=False)
    record = plant.cycle(1, False, True, reference=False, duty_release=True, duty_zero=False)
    assert record.duty_up_s == 0
    assert record.duty_down_s == pytest.approx(250 * PS, rel=1e-6)
    up, down = blk.duty_currents(blocks, before)
    assert before - plant.vduty == pytest.approx(down * 250 * PS / blocks.c_duty, rel=0.01)


def test_hold_keeps_vduty_and_zero_returns_it():
    blocks = make_blocks()
    plant = locked(blocks, 60 * PS)
    moved = released(plant, 100)[-1].vduty
    assert moved > blocks.vdd / 2 + 1e-3
    held = [plant.cycle(1, False, True, duty_release=False, duty_zero=False) for _ in range(20)]
    assert all(r.vduty == moved for r in held)
    zeroed = plant.cycle(1, False, True, duty_release=True, duty_zero=True)
    assert zeroed.vduty == blocks.vdd / 2
    assert zeroed.duty_up_s == zeroed.duty_down_s == 0


def test_the_duty_detector_waits_for_the_main_one():
    blocks = make_blocks()
    plant = loop.Plant(blocks, F_REF, 1, blocks.preset_v, duty_error=60 * PS / T)
    records = [plant.cycle(1, True, True, duty_release=True, duty_zero=False) for _ in range(5)]
    assert all(r.duty_up_s == r.duty_down_s == 0 for r in records)


def test_default_cycle_holds_the_duty_loop_at_zero():
    blocks = make_blocks()
    plant = locked(blocks, 60 * PS)
    records = loop.run(plant, 50)
    assert all(r.vduty == blocks.vdd / 2 and r.duty_up_s == r.duty_down_s == 0 for r in records)


# sampled bits from both edges

def test_plant_samples_agree_with_the_decode_of_both_edges():
    # no pump current, so the line keeps its delays while edges are in it
    blocks = make_blocks(icp=1e-18, sample_delay=20 * PS)
    for own in (-60 * PS, 0.0, 60 * PS):
        for ratio in (0.8, 1.0, 1.35, 1.49, 1.51, 1.7):
            vcntl = blk.vcntl_for(blocks, 2, ratio * T)
            plant = loop.Plant(blocks, F_REF, 2, vcntl, duty_error=own / (ratio * T))
            record = loop.run(plant, 3, 2, False, False)[-1]
            rise, fall = record.delay / T, record.d_fall / T
            expected = decode.sampled_edges(rise, fall, 20 * PS / T, (fall - rise) / 9)
            assert record.q == expected, (own, ratio)


def test_skew_sign_moves_the_over_threshold():
    # D_rise just past 1.5 T: with D_fall shorter q3 is not yet high, with it longer it is
    short = decode.sampled_edges(1.505, 1.505 - 0.024, 0.0, -0.024 / 9)
    long = decode.sampled_edges(1.505, 1.505 + 0.024, 0.0, 0.024 / 9)
    assert short[2] == 0 and long[2] == 1
    assert short != long
    # q4 without q6 sets over in the gap either way
    assert decode.over_set(short) and decode.over_set(long)


@pytest.mark.parametrize("sample", [0.0, 0.008, 0.016])
@pytest.mark.parametrize("skew", [-0.024, 0.0, 0.024])
def test_no_gap_between_the_under_release_and_over(sample, skew):
    # from the under release (9T/7, later by the sampling delay) to 2 T every pattern either clears
    # under or sets over
    for rise in np.linspace(9 / 7 * (1 + sample) + 0.001, 2.0, 701):
        q = decode.sampled_edges(rise, rise + skew, sample, skew / 9)
        assert decode.under_clear(q) or decode.over_set(q), (rise, q)


@pytest.mark.parametrize("bad", [
    dict(rise_ratio=math.nan, fall_ratio=1.0), dict(rise_ratio=1.0, fall_ratio=-0.1),
    dict(rise_ratio=1.0, fall_ratio=1.0, sample_ratio=0.6), dict(rise_ratio=1.0, fall_ratio=1.0, lead_ratio=0.3),
    dict(rise_ratio=1.0, fall_ratio=1.0, previous=(0, 1)), dict(rise_ratio=1.0, fall_ratio=1.0, running=0),
])
def test_garbled_decode_input_fails(bad):
    with pytest.raises(ValueError):
        decode.sampled_edges(**bad)


def test_garbled_duty_blocks_fail():
    for changes in ({"c_duty": 0.0}, {"duty_limit": -1.0}, {"skew_fall": (-0.05, 0.0, 0.05)},
                    {"duty_pump": ((0.1, -0.1), (1e-6, 1e-6), (1e-6, 1e-6))}, {"duty_error": math.nan}):
        with pytest.raises(ValueError):
            make_blocks(**changes)
