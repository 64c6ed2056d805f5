import re

import numpy as np
import pytest

from benches import mismatch
from benches.mismatch import MeasurementError
from shudlx.mismatch import MismatchError, apply_mismatch, copy_name, draw_per_instance

PS = 1e-12
SPACING = 2.5e-9 / 18

NETLIST = """* cells and one assembly
.subckt stage in out vdd vss
Npair out in vss vss nmos_lvt nfin=1 l=60n m=16
Nload out out vdd
+ vdd pmos_rvt nfin=5 l=60n m=16
.ends stage
.subckt shifter in out vdd vss
Ntap out in vdd vdd pmos_lvt nfin=7 l=20n
.ends shifter
.subckt line in out vdd vss
Xstage0 in mid vdd vss stage
Xstage1 mid out vdd vss stage
.ends line
Xline a b vdd 0 line
Xshift0 b c vdd 0 shifter
Xshift1 b d vdd 0 shifter
"""


def draws(text):
    """delvtrand expressions by copy name and device, in order."""
    found = {}
    inside = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            inside = words[1]
        elif words and words[0].lower().startswith("n") and "delvtrand" in line:
            found[(inside, words[0])] = re.search(r"delvtrand=\{([^}]*)\}", line).group(1)
    return found


def toggles(periods, start=1e-9):
    """Toggles at every half of the given 9x periods."""
    times = [start]
    for period in periods:
        times += [times[-1] + period / 2, times[-1] + period]
    return np.array(times)


# period deviation

def test_period_deviation_long_and_short():
    periods = np.full(28, 2 * SPACING)
    periods[13] += 10 * PS
    expected = 10 * PS / (2 * SPACING) * 100
    assert mismatch.period_deviation(toggles(periods)) == pytest.approx(expected, rel=0.05)
    periods[13] -= 20 * PS
    assert mismatch.period_deviation(toggles(periods)) == pytest.approx(-expected, rel=0.05)


def test_period_deviation_takes_the_larger_either_order():
    periods = np.full(28, 2 * SPACING)
    periods[3] += 4 * PS
    periods[20] -= 9 * PS
    first = mismatch.period_deviation(toggles(periods))
    assert first < 0 and abs(first) > 9 * PS / (2 * SPACING) * 100 * 0.9
    periods[3], periods[20] = periods[20], periods[3]
    assert mismatch.period_deviation(toggles(periods)) == pytest.approx(first, rel=1e-6)
    periods = np.full(28, 2 * SPACING)
    periods[3] += 9 * PS
    periods[20] -= 4 * PS
    assert mismatch.period_deviation(toggles(periods)) > 0


def test_period_deviation_sees_a_half_period_shift():
    # one toggle late by 8 ps makes one period long and the next short by 8 ps
    times = toggles(np.full(28, 2 * SPACING))
    times[10] += 8 * PS
    assert abs(mismatch.period_deviation(times)) == pytest.approx(8 * PS / (2 * SPACING) * 100, rel=0.02)


def test_a_swallowed_toggle_reads_as_a_long_period():
    times = np.delete(toggles(np.full(28, 2 * SPACING)), 20)
    assert mismatch.period_deviation(times) == pytest.approx(50, rel=0.08)


def test_period_deviation_rejects_bad_lists():
    good = toggles(np.full(28, 2 * SPACING))
    with pytest.raises(MeasurementError):
        mismatch.period_deviation(good[:2])
    with pytest.raises(MeasurementError):
        mismatch.period_deviation(good[::-1])
    with pytest.raises(MeasurementError):
        mismatch.period_deviation(np.where(np.arange(good.size) == 5, np.nan, good))
    with pytest.raises(MeasurementError):
        mismatch.period_deviation(["a", "b", "c"])


def test_window_takes_whole_cycles_and_counts_missing():
    times = toggles(np.full(40, 2 * SPACING))
    start = times[4]
    judged, missing = mismatch.window_toggles(times, start, 3)
    assert missing == 0 and judged.size == 56
    assert judged[0] == start and judged[-2] == pytest.approx(start + 3 * mismatch.PERIOD)
    judged, missing = mismatch.window_toggles(np.delete(times, [10, 30]), start, 3)
    assert missing == 2 and judged.size == 54
    with pytest.raises(MeasurementError):
        mismatch.window_toggles(times[:50], start, 3)


# first edges

def square(time, rises, width):
    """A +-1 wave with 10 ps transitions, high from each rise for width."""
    value = -np.ones_like(time)
    for rise in rises:
        value = np.maximum(value, np.clip((time - rise) / 5e-12, -1, 1) * (time < rise + width / 2)
                           + np.clip((rise + width - time) / 5e-12, -1, 1) * (time >= rise + width / 2))
    return value


def line_waves(delays, vdd=0.7):
    """Waves whose reference rises at 1 ns and 3.5 ns, the second edge through the line in delays[1]."""
    time = np.arange(0, 12e-9, 1e-12)
    period = 2.5e-9
    starts = np.array([1e-9, 1e-9 + period])
    columns = [square(time, starts, period / 2)]
    through = np.array(delays)
    for k in range(10):
        columns.append(square(time, starts + 50e-12 + k * through / 9, period / 2))
    columns += [np.zeros_like(time)] * 18
    for k in (0, 9):
        columns.append((square(time, starts + 50e-12 + k * through / 9 + 40e-12, period / 2) + 1) * vdd / 2)
    columns.append(np.zeros_like(time))
    return mismatch.Waves(time, columns, vdd)


def test_first_delay_reads_the_edge_asked_for():
    waves = line_waves([2.40e-9, 2.48e-9])
    assert mismatch.first_delay(waves, 0) == pytest.approx(2.40e-9, abs=0.2 * PS)
    assert mismatch.first_delay(waves, 1) == pytest.approx(2.48e-9, abs=0.2 * PS)
    with pytest.raises(MeasurementError):
        mismatch.first_delay(waves, 2)


# combiner pairing

def test_toggles_pair_with_their_own_launch_when_a_phase_comes_late():
    launches = 1e-9 + SPACING * np.arange(18)
    launches[5] += 80 * PS
    launches[11] -= 70 * PS
    toggles = launches + 100 * PS
    toggles[7] += 3 * PS
    shuffled = np.random.default_rng(1).permutation(18)
    paired = mismatch.pair_toggles(launches[shuffled], toggles)
    assert paired == pytest.approx(toggles[shuffled])
    # the first toggle after launch 6 is that of launch 5, which the pairing must not take
    assert toggles[5] > launches[6]


def test_pairing_fails_when_two_launches_share_a_toggle():
    launches = 1e-9 + SPACING * np.arange(18)
    toggles = np.delete(launches + 100 * PS, 9)
    assert mismatch.pair_toggles(launches, toggles) is None


# block errors and the lock point

def test_rms_error_against_nominal():
    nominal = {("rise", 1): 40 * PS, ("fall", 1): 42 * PS}
    runs = [{("rise", 1): 43 * PS, ("fall", 1): 38 * PS}, {("rise", 1): 40 * PS, ("fall", 1): 42 * PS}]
    assert mismatch.rms_error(runs, nominal) == pytest.approx(np.sqrt((9 + 16) / 4) * PS)
    with pytest.raises(MeasurementError):
        mismatch.rms_error([{("rise", 1): 40 * PS}], nominal)
    with pytest.raises(MeasurementError):
        mismatch.rms_error([], nominal)


def test_interpolate_voltage():
    assert mismatch.interpolate_voltage((0.3, 0.4), (2.6e-9, 2.4e-9), 2.51e-9) == pytest.approx(0.345)
    assert mismatch.interpolate_voltage((0.3, 0.4), (2.6e-9, 2.4e-9), 2.35e-9) == pytest.approx(0.425)
    with pytest.raises(MeasurementError):
        mismatch.interpolate_voltage((0.3, 0.4), (2.4e-9, 2.6e-9), 2.5e-9)
    with pytest.raises(MeasurementError):
        mismatch.interpolate_voltage((0.3, 0.4), (2.6e-9, float("nan")), 2.5e-9)


def test_worst_keeps_sign():
    assert mismatch.worst([1.0, -3.0, 2.0]) == -3.0
    assert mismatch.worst([-1.0, 3.0, -2.0]) == 3.0
    with pytest.raises(MeasurementError):
        mismatch.worst([])


def test_first_after_fails_on_a_missing_edge():
    assert list(mismatch.first_after("x", [1.0, 2.0, 3.0], [0.5, 2.0])) == [1.0, 3.0]
    with pytest.raises(MeasurementError):
        mismatch.first_after("x", [1.0, 2.0], [2.5])
    with pytest.raises(MeasurementError):
        mismatch.first_after("x", [2.0, 1.0], [0.5])


# per-instance draws

def test_every_instance_gets_its_own_copy_and_draw():
    text, count = draw_per_instance(NETLIST, ["stage", "shifter"], 0.01, 7)
    assert count == 2 * 2 + 2 * 1
    found = draws(text)
    copies = {name for name, _ in found}
    assert copies == {copy_name("stage", "line", "Xstage0"), copy_name("stage", "line", "Xstage1"),
                      copy_name("shifter", None, "Xshift0"), copy_name("shifter", None, "Xshift1")}
    assert len(set(found.values())) == len(found)
    assert f"Xstage1 mid out vdd vss {copy_name('stage', 'line', 'Xstage1')}" in text
    assert "/sqrt(16)" in found[(copy_name("stage", "line", "Xstage0"), "Npair")]
    assert found[(copy_name("shifter", None, "Xshift0"), "Ntap")].endswith("/sqrt(1)")


def test_draws_are_seeded_and_independent_of_order():
    first, _ = draw_per_instance(NETLIST, ["stage", "shifter"], 0.01, 7)
    again, _ = draw_per_instance(NETLIST, ["stage", "shifter"], 0.01, 7)
    other, _ = draw_per_instance(NETLIST, ["stage", "shifter"], 0.01, 8)
    assert first == again
    assert set(draws(first).values()).isdisjoint(draws(other).values())
    swapped = NETLIST.replace("Xshift0 b c vdd 0 shifter\nXshift1 b d vdd 0 shifter",
                              "Xshift1 b d vdd 0 shifter\nXshift0 b c vdd 0 shifter")
    reordered, _ = draw_per_instance(swapped, ["stage", "shifter"], 0.01, 7)
    assert draws(reordered) == draws(first)


def test_draw_spread_is_sigma():
    lines = [".subckt cell a vss", "Ndevice a a vss vss nmos_lvt nfin=1 l=20n", ".ends cell"]
    lines += [f"X{k} n{k} 0 cell" for k in range(2000)]
    text, _ = draw_per_instance("\n".join(lines), ["cell"], 0.01, 3)
    values = [float(v.split("/")[0]) for v in draws(text).values()]
    assert np.std(values) == pytest.approx(0.01, rel=0.08)
    assert abs(np.mean(values)) < 0.001


def test_sigma_zero_keeps_copies_without_shift():
    text, count = draw_per_instance(NETLIST, ["stage"], 0.0, 0)
    assert count == 4
    assert all(float(v.split("/")[0]) == 0 for v in draws(text).values())


def test_apply_mismatch_is_unchanged_beside_it():
    text, count = apply_mismatch(NETLIST, ["stage"], 0.01, 7)
    assert count == 2
    assert "stage__" not in text


def test_bad_inputs_fail():
    with pytest.raises(MismatchError):
        draw_per_instance(NETLIST, ["missing"], 0.01, 1)
    with pytest.raises(MismatchError):
        draw_per_instance(NETLIST, ["stage"], float("nan"), 1)
    with pytest.raises(MismatchError):
        draw_per_instance(NETLIST, ["stage"], 0.01, 1.5)
    with pytest.raises(MismatchError):
        draw_per_instance(NETLIST + "Xline2 a e vdd 0 line\n", ["stage"], 0.01, 1)
    with pytest.raises(MismatchError):
        draw_per_instance(NETLIST.replace("m=16\n", "m=16 delvtrand=0.01\n", 1), ["stage"], 0.01, 1)
