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
    assert result["bw_min_mhz"] == pytest.approx(
        min(loop.bandwidth(x, r["f_ref"]) for x, r in zip(a, records)) / 1e6)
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
