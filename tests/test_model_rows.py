import dataclasses
import math

import pytest

from model import blocks as blk
from model import loop, rows
from test_model_loop import make_blocks

T = 2.5e-9


@pytest.mark.parametrize("values", [[3, 9, 5], [9, 5, 3], [5, 3, 9]])
def test_worst_in_any_order(values):
    assert rows.worst(values) == 9
    assert rows.worst(values, min) == 3


def test_none_is_the_worst_of_all():
    assert rows.worst([3, None, 5]) is None
    assert rows.worst([None, 3], min) is None
    with pytest.raises(ValueError):
        rows.worst([])


def test_override_step_is_a_half_of_the_local_gain():
    blocks = make_blocks()
    steps = rows.override_steps(blocks, 400e6, 1)
    release = blk.vcntl_for(blocks, 1, 9 * T / 7)
    # over at its release: 0.5 T of Icp moves vcntl by Icp T / 2C
    expected = 0.5 * blk.gain(blocks, 1, release)
    low, high = steps["over"]
    assert low <= expected * 1.05
    assert high > low
    assert low == pytest.approx(expected, rel=0.1)
    under_low, under_high = steps["under"]
    assert under_high == pytest.approx(expected, rel=0.1)


def test_figures_over_two_rates():
    blocks = make_blocks()
    result, records = rows.figures(blocks, rates=(400e6, 520e6))
    assert [record["band"] for record in records] == [1, 0]
    assert result["unlocked_rates"] == 0
    a = [blk.gain(blocks, r["band"], blk.vcntl_for(blocks, r["band"], 1 / r["f_ref"])) for r in records]
    assert result["a_min"] == pytest.approx(min(a))
    assert result["a_max"] == pytest.approx(max(a))
    # the coupled loops, each rate's slower phase 9 edge
    coupled = [loop.coupled_bandwidth(x, r["duty_rise"], -r["a_d"], r["f_ref"],
                                      rows._fall_ratio(blocks, r["band"], r["vduty"])) for x, r in zip(a, records)]
    assert result["bw_min_mhz"] == pytest.approx(min(min(edges) for edges in coupled) / 1e6)
    assert result["bw_ratio_max"] == pytest.approx(max(max(edges) / r["f_ref"] for edges, r in zip(coupled, records)))
    assert result["bw_min_mhz"] < min(loop.bandwidth(x, r["f_ref"]) for x, r in zip(a, records)) / 1e6
    assert 0 < result["a_d_min"] <= result["a_d_max"]
    assert 0 < result["duty_settle_cycles"] < 200
    for name in ("lock_cycles_two_periods", "lock_cycles_longest", "lock_cycles_preset", "relock_cycles"):
        assert 0 < result[name] < 150, name
    assert result["lock_cycles_preset"] == max(r["lock_preset"] for r in records)


def test_rate_out_of_every_band_is_unlocked():
    blocks = make_blocks()
    result, records = rows.figures(blocks, rates=(400e6, 150e6))
    assert records[1]["search_failed"]
    assert result["unlocked_rates"] == 1


def test_lock_needs_a_tail_after_it():
    blocks = make_blocks()
    plant = loop.Plant(blocks, 400e6, 1, blocks.preset_v, override_enable=False)
    assert rows.locks_after(plant, 1, False, cycles=5, tail=100) is None


def test_duty_rows_without_a_duty_pump_current_fail():
    vcntl = (-0.12, 0.12)
    blocks = make_blocks(duty_pump=(vcntl, (1e-12, 1e-12), (1e-12, 1e-12)))
    result, _ = rows.figures(blocks, rates=(400e6,))
    assert result["duty_settle_cycles"] == rows.NOT_LOCKED


def test_duty_scale_limit_meets_both_rows():
    blocks = make_blocks()
    result, records = rows.figures(blocks, rates=(400e6,))
    scale = result["duty_scale_limit"]
    record = records[0]
    assert 0 < scale < 20
    for factor, meets in ((0.99, True), (1.01, False)):
        edges = loop.coupled_bandwidth(record["a"], factor * scale * record["duty_rise"],
                                       -factor * scale * record["a_d"], 400e6)
        assert (min(edges) >= rows.BANDWIDTH_LOW and max(edges) <= rows.BANDWIDTH_RATIO * 400e6) == meets


def _flags(*states):
    """Cycles with the given flags; 'lock' is a cycle of the lock pattern with both flags clear."""
    locked = (0, 0, 0, 0, 1, 1, 1, 1, 1)
    early = (1, 1, 1, 1, 1, 1, 1, 1, 1)
    return [loop.Cycle(q=locked if state == "lock" else early, over=int(state == "over"),
                       under=int(state == "under"), delay=T, error=0.0, vcntl=0.35, phase0_edges=1,
                       phase9_edges=1, up_s=0.0, down_s=0.0) for state in states]


@pytest.mark.parametrize("states, counts", [
    (("over", "over", "none", "under"), (1, 0)),
    (("under", "none", "over", "over"), (0, 1)),
    (("over", "under", "over", "under"), (2, 1)),
    (("over", "none", "lock", "none", "under"), (0, 0)),
    (("under", "lock", "over"), (0, 0)),
    (("over", "over", "none", "none"), (0, 0)),
])
def test_flag_reversals_known_answers(states, counts):
    assert rows.flag_reversals(_flags(*states)) == counts


def test_flag_reversals_lock_pattern_needs_the_flags_clear():
    records = _flags("over", "lock", "under")
    records[1] = dataclasses.replace(records[1], over=1)
    assert rows.flag_reversals(records) == (1, 0)


def test_flag_reversals_refuse_both_flags():
    records = [dataclasses.replace(_flags("over")[0], under=1)]
    with pytest.raises(ValueError):
        rows.flag_reversals(records)


def test_figures_count_runs_with_a_reversal(monkeypatch):
    blocks = make_blocks()
    result, records = rows.figures(blocks, rates=(400e6,))
    assert set(records[0]["reversals"]) == {"lock_self_correcting", "lock_two_periods", "lock_longest",
                                            "lock_preset", "relock"}
    assert result["flag_reversal_runs"] == 0
    # a run is counted once however often it reverses, and the two orders apart
    reversed_runs = {"lock_longest": (3, 0), "relock": (0, 1), "lock_preset": (1, 0), "lock_two_periods": (2, 0)}
    fake = dict(records[0], reversals=dict(records[0]["reversals"], **reversed_runs))
    monkeypatch.setattr(rows, "rate_figures", lambda blocks, f_ref: fake)
    result, _ = rows.figures(blocks, rates=(400e6, 410e6))
    assert result["flag_reversal_runs"] == 6
    assert result["flag_jump_runs"] == 2


# D_fall - D_rise after the relock

PS = 1e-12


def _skews(*values):
    """Cycles whose D_fall - D_rise is each value in ps, D_rise at T."""
    return [loop.Cycle(q=(0, 0, 0, 0, 1, 1, 1, 1, 1), over=0, under=0, delay=T, error=0.0, vcntl=0.35,
                       phase0_edges=1, phase9_edges=1, up_s=0.0, down_s=0.0, d_fall=T + value * PS)
            for value in values]


@pytest.mark.parametrize("sign", [1, -1])
def test_skew_change_catches_a_peak_right_after_relock(sign):
    records = _skews(*(sign * value for value in (20, 15, 9, 6, 4, 3, 3)))
    assert rows.skew_change(records, 1 * PS, 2) == pytest.approx(sign * 9 * PS - 1 * PS)
    # a late cycle of the other sign, smaller, does not hide it; the order of the cycles does not matter
    late = records + _skews(-sign * 5)
    assert rows.skew_change(late, 1 * PS, 2) == pytest.approx(sign * 9 * PS - 1 * PS)
    assert rows.skew_change(records[:2] + records[2:][::-1], 1 * PS, 2) == pytest.approx(sign * 9 * PS - 1 * PS)


def test_skew_change_is_counted_from_the_value_before_the_gap():
    records = _skews(0, 4, 6)
    assert rows.skew_change(records, 6 * PS, 1) == pytest.approx(-2 * PS)
    assert rows.skew_change(records, -6 * PS, 1) == pytest.approx(12 * PS)


def test_skew_change_without_its_cycles_fails():
    records = _skews(1, 2)
    for start in (2, -1):
        with pytest.raises(ValueError):
            rows.skew_change(records, 0.0, start)
    with pytest.raises(ValueError):
        rows.skew_change(records, math.nan, 0)
    with pytest.raises(ValueError):
        rows.skew_change(records + [dataclasses.replace(records[0], d_fall=math.nan)], 0.0, 0)


def test_pattern_held_counts_from_the_last_break():
    records = _flags("lock", "over", "lock", "lock", "none", "lock", "lock")
    assert rows.pattern_held(records) == 5
    gap = [dataclasses.replace(records[0], phase0_edges=0)]
    assert rows.pattern_held(records[:4] + gap) == 5
    assert rows.pattern_held(records[:2]) == 2


def test_duty_missing_takes_the_worst_cycle_from_the_relock_on():
    blocks = make_blocks()
    records = []
    move, change = rows.duty_missing(blocks, 400e6, 1, records=records)
    lock = loop.lock_cycle([r.error if r.phase0_edges else math.inf for r in records], T)
    start = min(lock, rows.pattern_held(records))
    assert 0 < start < lock + 1 and start < len(records) - rows.TAIL
    # D_fall - D_rise of the last cycle before the gap, from a second plant run the same way
    plant = loop.Plant(blocks, 400e6, 1, blk.vcntl_for(blocks, 1, T))
    loop.run(plant, rows.SETTLE, 1, False, True)
    for _ in range(rows.DUTY_SETTLE):
        last = plant.cycle(1, False, True, duty_release=True, duty_zero=False)
    changes = [r.d_fall - r.delay - (last.d_fall - last.delay) for r in records[start:]]
    assert change == max(changes, key=abs)
    assert abs(change) >= abs(changes[0]) and abs(change) >= abs(changes[-1])
    assert abs(change) > 1 * PS


def test_duty_relock_figure_is_the_worst_size_either_sign(monkeypatch):
    blocks = make_blocks()
    _, records = rows.figures(blocks, rates=(400e6,))
    signed = {400e6: (1 * PS, -8 * PS), 410e6: (2 * PS, 5 * PS)}
    monkeypatch.setattr(rows, "rate_figures",
                        lambda blocks, f_ref: dict(records[0], f_ref=f_ref, duty_missing=signed[f_ref]))
    result, _ = rows.figures(blocks, rates=(400e6, 410e6))
    assert result["duty_relock_error_ps"] == pytest.approx(8)
    signed[410e6] = (2 * PS, math.inf)
    result, _ = rows.figures(blocks, rates=(400e6, 410e6))
    assert result["duty_relock_error_ps"] == math.inf
