import pytest

from model import decode


def pattern(text):
    return tuple(int(bit) for bit in text)


# sampled pattern

@pytest.mark.parametrize("ratio, expected", [
    (1.0, "000011110"),
    (2.0, "001100110"),
    (1.35, "000111000"),
    (0.8, "000001111"),
    (0.5, "000000001"),
])
def test_sampled_patterns_at_known_ratios(ratio, expected):
    assert decode.sampled(ratio) == pattern(expected)


def test_two_periods_read_long_and_never_short():
    q = decode.sampled(2.0)
    assert q[:8] == pattern("00110011")
    assert decode.search_class(q) == "long"
    assert decode.over_set(q)
    assert not decode.under_set(q)


def test_stalled_line_keeps_the_later_phases():
    previous = pattern("010101010")
    q = decode.sampled(2.0, previous=previous, running=3)
    assert q[:3] == pattern("001")
    assert q[3:] == previous[3:]
    assert decode.sampled(2.0, running=3)[3:] == (0,) * 6


def test_sampled_rejects_bad_input():
    for bad in (float("nan"), -0.1):
        with pytest.raises(ValueError):
            decode.sampled(bad)
    with pytest.raises(ValueError):
        decode.sampled(1.0, running=0)
    with pytest.raises(ValueError):
        decode.sampled(1.0, previous=(0, 1))


# thresholds, each from both sides

EPS = 1e-3


@pytest.mark.parametrize("ratio, over, under, over_clear, under_clear, lock, search", [
    (1.5 - EPS, False, False, False, True, False, "long"),
    (1.5 + EPS, True, False, False, True, False, "long"),
    (0.75 - EPS, False, True, True, False, False, "short"),
    (0.75 + EPS, False, False, True, False, False, "short"),
    (9 / 7 - EPS, False, False, True, False, False, "long"),
    (9 / 7 + EPS, False, False, False, True, False, "long"),
    (0.9 - EPS, False, False, True, False, False, "short"),
    (0.9 + EPS, False, False, True, False, True, "window"),
    (1.125 - EPS, False, False, True, False, True, "window"),
    (1.125 + EPS, False, False, True, False, False, "long"),
])
def test_decode_either_side_of_each_threshold(ratio, over, under, over_clear, under_clear, lock, search):
    q = decode.sampled(ratio)
    assert decode.over_set(q) == over
    assert decode.under_set(q) == under
    assert decode.over_clear(q) == over_clear
    assert decode.under_clear(q) == under_clear
    assert decode.lock_pattern(q) == lock
    assert decode.search_class(q) == search


def test_search_classes_are_exclusive_up_to_nine_periods():
    for step in range(1, 9000):
        q = decode.sampled(step / 1000)
        short = not any(q[0:5])
        long = any(q[0:4])
        assert not (short and long), step


# flag registers

def test_flags_set_and_release():
    assert decode.next_flags(0, 0, decode.sampled(1.7), True, False) == (1, 0)
    assert decode.next_flags(1, 0, decode.sampled(1.4), True, False) == (1, 0)
    assert decode.next_flags(1, 0, decode.sampled(1.2), True, False) == (0, 0)
    assert decode.next_flags(0, 0, decode.sampled(0.6), True, False) == (0, 1)
    assert decode.next_flags(0, 1, decode.sampled(1.2), True, False) == (0, 1)
    assert decode.next_flags(0, 1, decode.sampled(1.4), True, False) == (0, 0)


def test_flags_are_exclusive():
    assert decode.next_flags(0, 1, decode.sampled(1.7), True, False) == (1, 0)
    assert decode.next_flags(1, 0, decode.sampled(0.6), True, False) == (0, 1)


def test_preset_and_enable_clear_both_flags():
    q = decode.sampled(1.7)
    assert decode.next_flags(1, 0, q, True, True) == (0, 0)
    assert decode.next_flags(1, 0, q, False, False) == (0, 0)
    assert decode.next_flags(0, 1, decode.sampled(0.6), False, False) == (0, 0)
