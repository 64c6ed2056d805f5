import re
from pathlib import Path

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
    columns += [np.zeros_like(time)] * len(mismatch.AMPLIFIER_PROBES)
    return mismatch.Waves(time, columns, vdd)


def test_first_delay_reads_the_edge_asked_for():
    waves = line_waves([2.40e-9, 2.48e-9])
    assert mismatch.first_delay(waves, 0) == pytest.approx(2.40e-9, abs=0.2 * PS)
    assert mismatch.first_delay(waves, 1) == pytest.approx(2.48e-9, abs=0.2 * PS)
    with pytest.raises(MeasurementError):
        mismatch.first_delay(waves, 2)
    # each phase falls half a period after it rises, so the falling edges carry the same delays
    assert mismatch.first_delay(waves, 1, "fall") == pytest.approx(2.48e-9, abs=0.2 * PS)


def test_first_delay_from_a_probe_deck_with_its_own_columns():
    full = line_waves([2.40e-9, 2.48e-9])
    columns = [full.reference] + list(full.line) + list(full.timing)
    assert len(columns) == len(mismatch.FIRST_EDGE_PROBES)
    waves = mismatch.Waves(full.time, columns, full.vdd)
    assert waves.taps is None and waves.output is None
    assert mismatch.first_delay(waves, 0) == pytest.approx(2.40e-9, abs=0.2 * PS)
    assert mismatch.first_delay(waves, 1, "fall") == pytest.approx(2.48e-9, abs=0.2 * PS)
    # phases 0 and 9 swapped lose the line delay
    swapped = mismatch.Waves(full.time, columns[:11] + columns[11:][::-1], full.vdd)
    assert abs(mismatch.first_delay(swapped, 0) - 2.40e-9) > 1e-9


def test_probe_deck_keeps_the_line_loads_and_drops_the_combiner():
    full = mismatch.circuit(1, 0.35)
    probe = mismatch.circuit(1, 0.35, combiner=False)
    names = {deck: {line.split()[0] for line in text.splitlines() if line and line[0] != "+"}
             for deck, text in (("full", full), ("probe", probe))}
    dropped = {"Xcombiner", "Xtap0", "Cspine_p", "Cspine_n", "Cw_tap0_load", "Cw_tap0_load_b"}
    dropped |= {f"{name}{k}{end}" for k in range(1, 9)
                for name, end in (("Xclock", ""), ("Nlatch", "_p"), ("Nlatch", "_n"), ("Clatch", ""), ("Cclock", ""))}
    assert names["full"] - names["probe"] == dropped
    assert names["probe"] <= names["full"]
    assert {f"Xshift{k}" for k in range(10)} | {"Xclock0", "Xclock9", "Ndetector0_p", "Ndetector9_n"} <= names["probe"]
    assert "Vband0 band0 0 {vdd}" in full and "Vband1 band1 0 0" in full
    assert "Vband0 band0 0 0" in mismatch.circuit(2, 0.35) and "Vband1 band1 0 {vdd}" in mismatch.circuit(2, 0.35)


def test_probes_end_after_the_edges_they_read(monkeypatch):
    bench = mismatch.Bench.__new__(mismatch.Bench)
    calls = []

    def simulate(name, seed, vcntl, vduty, stop, step, combiner=True):
        calls.append((stop, step, combiner))
        return line_waves([2.40e-9, 2.48e-9])

    monkeypatch.setattr(bench, "simulate", simulate, raising=False)
    assert bench.probe("probe2000", 2000, 0.35) == pytest.approx([2.40e-9, 2.48e-9], abs=0.2 * PS)
    assert bench.probe("coarse0", None, 0.33, fall=False) == pytest.approx([2.40e-9], abs=0.2 * PS)
    assert calls == [(pytest.approx(mismatch.FIRST_EDGE + 2.0 * T), 4e-12, False),
                     (pytest.approx(mismatch.FIRST_EDGE + 1.5 * T), 4e-12, False)]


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


# the lock point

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


# placement at the judged line delays

T = 2.5e-9
STAGE = T / 9


def edge_set(rise_stages, fall_stages, rise_combiner=None, fall_timing=(40 * PS, 40 * PS)):
    """Both senses' paths: stage 0 of 100 ps, shifters of 45 ps (amplifiers 30 ps of it), combiner of
    100 ps unless given."""
    edges = {}
    for sense, stages, reference in (("rise", rise_stages, 3.8e-9), ("fall", fall_stages, 3.8e-9 - T / 2)):
        edges[sense] = {"reference": reference,
                        "line": 100 * PS + np.concatenate([[0], np.cumsum(stages)]),
                        "tap": np.full(9, 44 * PS), "tap_b": np.full(9, 46 * PS),
                        "timing": np.array([40 * PS, 40 * PS]), "combiner": np.full(9, 100 * PS),
                        "amplifier": np.full(10, 30 * PS), "amplifier_b": np.full(9, 31 * PS)}
    if rise_combiner is not None:
        edges["rise"]["combiner"] = np.asarray(rise_combiner, dtype=float)
    edges["fall"]["timing"] = np.asarray(fall_timing, dtype=float)
    return edges


def deviation_pct(period):
    return (period - STAGE) / STAGE * 100


def test_placed_wraps_by_hand():
    # Rising stages equal, so at D_rise = T + 10 ps each is (T + 10 ps) / 9 and the wrap
    # T - D_rise + d1 is T/9 - 8 * 10 ps / 9. The falling line is measured 30 ps long with the
    # timing taps 3 ps apart, so its stages take T + 7 ps - 3 ps between them.
    edges = edge_set(np.full(9, STAGE + 2 * PS), np.full(9, STAGE + 30 * PS / 9),
                     fall_timing=(40 * PS, 43 * PS))
    placed = mismatch.place(edges, T + 10 * PS, T + 7 * PS)
    assert mismatch.line_delay(placed, "rise") == pytest.approx(T + 10 * PS)
    assert mismatch.line_delay(placed, "fall") == pytest.approx(T + 7 * PS)
    periods = mismatch.labelled_periods(placed)
    assert periods[("rise", 9)] == pytest.approx(STAGE - 80 * PS / 9)
    assert periods[("rise", 4)] == pytest.approx(STAGE + 10 * PS / 9)
    assert periods[("fall", 9)] == pytest.approx(T - (T + 4 * PS) * 8 / 9)
    assert periods[("fall", 2)] == pytest.approx((T + 4 * PS) / 9)
    assert sum(periods.values()) == pytest.approx(2 * T)
    assert mismatch.placed_deviation(placed) == pytest.approx(deviation_pct(STAGE - 80 * PS / 9), abs=1e-6)

    # the other condition turns both wraps long
    placed = mismatch.place(edges, T - 10 * PS, T - 7 * PS)
    periods = mismatch.labelled_periods(placed)
    assert periods[("rise", 9)] == pytest.approx(STAGE + 80 * PS / 9)
    assert periods[("fall", 9)] == pytest.approx(T - (T - 10 * PS) * 8 / 9)
    assert mismatch.placed_deviation(placed) == pytest.approx(deviation_pct(STAGE + 80 * PS / 9), abs=1e-6)


def test_placement_scales_a_long_stage_with_the_rest():
    stages = np.full(9, STAGE)
    stages[3] *= 1.1
    edges = edge_set(stages, np.full(9, STAGE))
    placed = mismatch.place(edges, T + 10 * PS, T + 7 * PS)
    unit = (T + 10 * PS) / 9.1
    periods = mismatch.labelled_periods(placed)
    assert periods[("rise", 3)] == pytest.approx(1.1 * unit)
    assert periods[("rise", 9)] == pytest.approx(T - (T + 10 * PS) + unit)
    assert mismatch.placed_deviation(placed) == pytest.approx(deviation_pct(1.1 * unit), abs=1e-6)


def test_combiner_and_shifter_edges_enter_their_periods():
    combiner = np.full(9, 100 * PS)
    combiner[8] += 6 * PS
    edges = edge_set(np.full(9, STAGE), np.full(9, STAGE), rise_combiner=combiner)
    edges["rise"]["tap"][0] -= 4 * PS
    periods = mismatch.labelled_periods(mismatch.place(edges, T, T))
    assert periods[("rise", 8)] == pytest.approx(STAGE + 6 * PS)
    assert periods[("rise", 9)] == pytest.approx(STAGE - 6 * PS - 2 * PS)
    assert periods[("rise", 1)] == pytest.approx(STAGE + 2 * PS)
    assert periods[("fall", 9)] == pytest.approx(STAGE)


def test_swapped_senses_or_signs_change_the_answer():
    rise = np.full(9, STAGE)
    rise[2] += 5 * PS
    edges = edge_set(rise, np.full(9, STAGE - 3 * PS))
    plus = mismatch.placed_deviation(mismatch.place(edges, T + 10 * PS, T + 7 * PS))
    minus = mismatch.placed_deviation(mismatch.place(edges, T - 10 * PS, T - 7 * PS))
    assert plus < 0 < minus
    swapped = {"rise": edges["fall"], "fall": edges["rise"]}
    assert mismatch.placed_deviation(mismatch.place(swapped, T + 10 * PS, T + 7 * PS)) != pytest.approx(plus)
    assert mismatch.placed_deviation(mismatch.place(edges, T + 7 * PS, T + 10 * PS)) != pytest.approx(plus)
    periods = mismatch.labelled_periods(mismatch.place(edges, T + 10 * PS, T + 7 * PS))
    assert periods[("rise", 9)] < periods[("fall", 9)] < STAGE


def test_placed_at_its_own_delays_is_unchanged():
    rise = STAGE + np.linspace(-3, 4, 9) * PS
    edges = edge_set(rise, np.full(9, STAGE + 2 * PS), fall_timing=(41 * PS, 38 * PS))
    placed = mismatch.place(edges, mismatch.line_delay(edges, "rise"), mismatch.line_delay(edges, "fall"))
    for sense in mismatch.SENSES:
        assert placed[sense]["line"] == pytest.approx(edges[sense]["line"], abs=1e-18)


def test_output_toggles_alternate_and_close_one_cycle():
    edges = mismatch.place(edge_set(np.full(9, STAGE + 1 * PS), np.full(9, STAGE - 1 * PS)), T + 10 * PS, T + 7 * PS)
    toggles = mismatch.output_toggles(edges, 1)
    assert toggles.size == 20
    assert toggles[0] == pytest.approx(edges["rise"]["reference"] + mismatch.arrivals(edges, "rise")[0])
    assert toggles[18] == pytest.approx(toggles[0] + T)
    assert np.all(np.diff(toggles) > 0.4 * STAGE)


def test_period_kinds_take_the_worst_either_order():
    periods = {(sense, k): STAGE for sense in mismatch.SENSES for k in range(1, 10)}
    periods[("rise", 2)] = STAGE + 3 * PS
    periods[("rise", 6)] = STAGE - 5 * PS
    periods[("fall", 9)] = STAGE + 1 * PS
    kinds = mismatch.period_kinds(periods)
    assert kinds["other"] == pytest.approx(deviation_pct(STAGE - 5 * PS))
    assert kinds["fall_wrap"] == pytest.approx(deviation_pct(STAGE + 1 * PS))
    assert kinds["rise_wrap"] == pytest.approx(0)
    periods[("rise", 2)], periods[("rise", 6)] = periods[("rise", 6)], periods[("rise", 2)]
    assert mismatch.period_kinds(periods)["other"] == pytest.approx(deviation_pct(STAGE - 5 * PS))
    periods[("rise", 2)] = STAGE + 8 * PS
    assert mismatch.period_kinds(periods)["other"] == pytest.approx(deviation_pct(STAGE + 8 * PS))


def test_block_errors_by_block():
    nominal = edge_set(np.full(9, STAGE), np.full(9, STAGE))
    seed = edge_set(np.full(9, STAGE), np.full(9, STAGE))
    seed["rise"]["line"][5:] += 6 * PS
    seed["fall"]["combiner"][2] -= 3 * PS
    seed["rise"]["timing"][1] += 4 * PS
    errors = mismatch.block_errors([{"c": seed}], {"c": nominal})
    assert errors["stage"] == pytest.approx(np.sqrt(36 / 18) * PS)
    assert errors["combiner"] == pytest.approx(np.sqrt(9 / 18) * PS)
    assert errors["shifter"] == pytest.approx(np.sqrt(16 / 40) * PS)


def test_bad_edge_sets_fail():
    good = edge_set(np.full(9, STAGE), np.full(9, STAGE))
    missing_sense = {"rise": good["rise"]}
    short = edge_set(np.full(9, STAGE), np.full(9, STAGE))
    short["fall"]["combiner"] = short["fall"]["combiner"][:8]
    garbled = edge_set(np.full(9, STAGE), np.full(9, STAGE))
    garbled["rise"]["tap"] = ["a"] * 9
    unknown = edge_set(np.full(9, STAGE), np.full(9, STAGE))
    unknown["rise"]["tap_b"][4] = np.nan
    no_key = edge_set(np.full(9, STAGE), np.full(9, STAGE))
    del no_key["fall"]["timing"]
    backwards = edge_set(np.full(9, STAGE), np.full(9, STAGE))
    backwards["rise"]["line"] = backwards["rise"]["line"][::-1]
    for edges in (missing_sense, short, garbled, unknown, no_key, backwards, None, {}):
        with pytest.raises(MeasurementError):
            mismatch.place(edges, T, T)
    with pytest.raises(MeasurementError):
        mismatch.place(good, 3 * T, T)
    with pytest.raises(MeasurementError):
        mismatch.placed_figures({"edges": None})


def test_knob_solve():
    matrix = [[-20 * PS / 1e-3, 1 * PS / 1e-3], [-20 * PS / 1e-3, -1.5 * PS / 1e-3]]
    move = mismatch.solve(matrix, [10 * PS, -15 * PS])
    assert np.asarray(matrix) @ move == pytest.approx([10 * PS, -15 * PS])
    with pytest.raises(MeasurementError):
        mismatch.solve([[1, 2], [2, 4]], [1, 1])


# whole runs

def wave(time, rises, falls, low=-1.0, high=1.0):
    """A wave between low and high with 10 ps ramps centred on the given edge times."""
    edges = sorted([(t, 1) for t in rises] + [(t, -1) for t in falls])
    value = np.full_like(time, high if edges[0][1] < 0 else low)
    for at, direction in edges:
        ramp = np.clip((time - at) / 10e-12 + 0.5, 0, 1)
        value = value + direction * ramp * (high - low)
    return value


def synthetic_run(rise_stages, fall_stages, cycles=4, amplifier_shift=None, amplifier_sense="right"):
    """Waves of a run with given stage delays, 45 ps shifters, 40 ps timing taps and 100 ps combiner.

    The amplifier outputs cross their trip level 30 ps (out_b) and 31 ps (out_a) after the line, plus
    amplifier_shift[k] on shifter k's out_b. They swing about that level, so it is their midpoint.
    """
    time = np.arange(0, 1.27e-9 + (cycles + 1.2) * T, 1e-12)
    rises = 1.27e-9 + T * np.arange(cycles + 2)
    falls = rises - T / 2
    line_r = 100 * PS + np.concatenate([[0], np.cumsum(rise_stages)])
    line_f = 100 * PS + np.concatenate([[0], np.cumsum(fall_stages)])
    columns = [wave(time, rises, falls)]
    columns += [wave(time, rises + line_r[k], falls + line_f[k]) for k in range(10)]
    vdd = 0.7
    taps = [wave(time, rises + line_r[k] + 44 * PS, falls + line_f[k] + 44 * PS, 0, vdd) for k in range(1, 10)]
    taps_b = [wave(time, falls + line_f[k] + 46 * PS, rises + line_r[k] + 46 * PS, 0, vdd) for k in range(1, 10)]
    timing = [wave(time, rises + line_r[k] + 40 * PS, falls + line_f[k] + 40 * PS, 0, vdd) for k in (0, 9)]
    toggles = np.sort(np.concatenate([rises[:, None] + line_r[1:] + 145 * PS,
                                      falls[:, None] + line_f[1:] + 145 * PS]).ravel())
    toggles = toggles[toggles < time[-1] - 20 * PS]
    output = wave(time, toggles[::2], toggles[1::2])
    shift = np.zeros(10) if amplifier_shift is None else np.asarray(amplifier_shift)
    high, low = vdd, 2 * vdd * mismatch.AMPLIFIER_LEVEL - vdd
    if amplifier_sense == "right":
        out_b = [wave(time, falls + line_f[k] + 30 * PS + shift[k], rises + line_r[k] + 30 * PS + shift[k], low, high)
                 for k in range(10)]
    else:
        out_b = [wave(time, rises + line_r[k] + 30 * PS, falls + line_f[k] + 30 * PS, low, high) for k in range(10)]
    out_a = [wave(time, rises + line_r[k] + 31 * PS, falls + line_f[k] + 31 * PS, low, high) for k in range(1, 10)]
    return mismatch.Waves(time, columns + taps + taps_b + timing + [output] + out_b + out_a, vdd)


def test_run_figures_recover_the_edges():
    rise = np.full(9, STAGE)
    rise[4] += 6 * PS
    fall = np.full(9, STAGE + 2 * PS)
    run = mismatch.run_figures(synthetic_run(rise, fall), 1, 1)
    assert run["missing"] == 0
    assert run["delay_rise"] == pytest.approx(np.sum(rise), abs=0.2 * PS)
    assert run["delay_fall"] == pytest.approx(np.sum(fall), abs=0.2 * PS)
    edges = run["edges"]
    assert mismatch.stage_delays(edges, "rise") == pytest.approx(rise, abs=0.2 * PS)
    assert mismatch.stage_delays(edges, "fall") == pytest.approx(fall, abs=0.2 * PS)
    assert edges["rise"]["combiner"] == pytest.approx(np.full(9, 100 * PS), abs=0.2 * PS)
    assert edges["fall"]["tap_b"] == pytest.approx(np.full(9, 46 * PS), abs=0.2 * PS)
    # placed at its own delays, the edges give back the output's own deviation
    own = mismatch.place(edges, run["delay_rise"], run["delay_fall"])
    assert mismatch.placed_deviation(own) == pytest.approx(run["deviation"], abs=0.05)
    assert mismatch.duty_error(run) == pytest.approx(np.sum(fall) - np.sum(rise), abs=0.3 * PS)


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


class _Runs:
    """spice.run stand-in that fails the first `failures` tries, writing `message` to the log."""

    def __init__(self, workdir, failures, message):
        self.workdir, self.failures, self.message, self.decks = workdir, failures, message, []

    def __call__(self, deck, name, workdir, stop_time=None):
        self.decks.append(deck)
        if len(self.decks) <= self.failures:
            (self.workdir / f"{name}.log").write_text(self.message)
            raise mismatch.spice.SimulationError(f"{name}: ngspice exit 1")
        return ""


def _retry_bench(tmp_path, monkeypatch, failures, message):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    runs = _Runs(tmp_path, failures, message)
    monkeypatch.setattr(mismatch.spice, "run", runs)
    monkeypatch.setattr(mismatch.spice, "deck_text", lambda title, body, header, path: body)
    monkeypatch.setattr(mismatch.spice, "read_wrdata",
                        lambda path, count: (np.zeros(3), [np.zeros(3)] * count))
    monkeypatch.setattr(mismatch, "draw_per_instance", lambda text, cells, sigma, seed: (text, {}))
    bench = mismatch.Bench("", netlist, tmp_path, 0.7, 0.01, 1)
    return bench, runs


def test_a_deck_whose_step_fails_runs_with_half_the_step_then_sparse(tmp_path, monkeypatch):
    message = "Timestep too small; time = 6.284e-09: trouble with node ckref"
    bench, runs = _retry_bench(tmp_path, monkeypatch, 2, message)
    bench.simulate("seed2008", 2008, 0.35, None, 3e-9, 4e-12)
    assert [re.search(r"\.option (\w+)", deck).group(1) for deck in runs.decks] == ["klu", "klu", "sparse"]
    assert [re.search(r"\.tran (\S+)", deck).group(1) for deck in runs.decks] == ["4.0000e-12"] + ["2.0000e-12"] * 2


def test_a_probe_deck_writes_the_first_edge_columns(tmp_path, monkeypatch):
    bench, runs = _retry_bench(tmp_path, monkeypatch, 0, "")
    waves = bench.simulate("probe2000", 2000, 0.35, None, 3e-9, 4e-12, combiner=False)
    written = re.search(r"wrdata probe2000\.dat (.*)", runs.decks[0]).group(1).split()
    assert written == mismatch.FIRST_EDGE_PROBES
    assert "Xcombiner" not in runs.decks[0] and waves.output is None
    bench.simulate("seed2000", 2000, 0.35, None, 3e-9, 4e-12)
    assert re.search(r"wrdata seed2000\.dat (.*)", runs.decks[1]).group(1).split() == mismatch.PROBES


def test_a_deck_without_an_operating_point_runs_with_vduty_shifted_then_sparse(tmp_path, monkeypatch):
    message = "Timestep too small; initial timepoint: trouble with node ckref"
    bench, runs = _retry_bench(tmp_path, monkeypatch, 2, message)
    monkeypatch.setattr(mismatch.spice, "deck_text", lambda title, body, header, path: Path(path).read_text() + body)
    bench.simulate("seed2007", 2007, 0.35, None, 3e-9, 4e-12)
    assert [re.search(r"\.option (\w+)", deck).group(1) for deck in runs.decks] == ["klu", "klu", "sparse"]
    assert [re.search(r"^Vduty vduty 0 (\S+)", deck, re.M).group(1) for deck in runs.decks] == \
        ["{vdd/2}", "0.350100", "0.350100"]
    assert [re.search(r"\.tran (\S+)", deck).group(1) for deck in runs.decks] == ["4.0000e-12"] * 3


class _ListingRuns:
    """spice.run stand-in: the first `failures` transient decks find no operating point, and an
    operating point deck writes its 'print all' listing."""

    listing = "vcntl = 3.5e-01\nout_p = 4.1e-01\nn.xline.xstage2.ncap0_p#di = 1e-3\nvdd#branch = -2e-05\n"

    def __init__(self, workdir, failures):
        self.workdir, self.failures, self.decks, self.transients = workdir, failures, [], 0

    def __call__(self, deck, name, workdir, stop_time=None):
        self.decks.append(deck)
        written = re.search(r"print all > (\S+)", deck)
        if written:
            (self.workdir / written.group(1)).write_text(self.listing)
            return ""
        self.transients += 1
        if self.transients <= self.failures:
            (self.workdir / f"{name}.log").write_text("Timestep too small; initial timepoint: trouble with node ckref")
            raise mismatch.spice.SimulationError(f"{name}: ngspice exit 1")
        return ""


def test_a_deck_without_an_operating_point_starts_last_from_the_nominal_point(tmp_path, monkeypatch):
    bench, _ = _retry_bench(tmp_path, monkeypatch, 0, "")
    runs = _ListingRuns(tmp_path, 3)
    monkeypatch.setattr(mismatch.spice, "run", runs)
    bench.simulate("seed2007", 2007, 0.35, 0.33, 3e-9, 4e-12)
    assert len(runs.decks) == 5
    assert ".op" in runs.decks[3].split("\n") and ".nodeset" not in runs.decks[3]
    last = runs.decks[4]
    assert ".option sparse" in last and ".nodeset" in last
    assert "+ v(vcntl)=3.500000e-01" in last and "+ v(out_p)=4.100000e-01" in last
    assert "#" not in last.split(".option")[0]
    for deck in runs.decks[:3]:
        assert ".nodeset" not in deck

    # it fails once the start from the nominal point fails too, and when the nominal point fails
    runs = _ListingRuns(tmp_path, 4)
    monkeypatch.setattr(mismatch.spice, "run", runs)
    with pytest.raises(mismatch.spice.SimulationError):
        bench.simulate("seed2007", 2007, 0.35, 0.33, 3e-9, 4e-12)
    assert len(runs.decks) == 5
    runs = _Runs(tmp_path, 4, "Timestep too small; initial timepoint")
    monkeypatch.setattr(mismatch.spice, "run", runs)
    with pytest.raises(mismatch.spice.SimulationError):
        bench.simulate("seed2007", 2007, 0.35, 0.33, 3e-9, 4e-12)
    assert len(runs.decks) == 4


def test_a_nominal_point_without_its_listing_fails(tmp_path, monkeypatch):
    bench, runs = _retry_bench(tmp_path, monkeypatch, 3, "Timestep too small; initial timepoint")
    (tmp_path / "seed2007_nominal.txt").write_text("vcntl = 0.35\n")
    with pytest.raises(MeasurementError):
        bench.simulate("seed2007", 2007, 0.35, 0.33, 3e-9, 4e-12)
    assert len(runs.decks) == 4


def test_nodeset_keeps_the_external_nodes_and_fails_on_a_garbled_listing():
    card = mismatch.nodeset("band1 = 6.65e-01\n\nxline.o3_p = 3.0e-01\nn.xref.nin_p#t = 2e-05\n"
                            "vdd#branch = -1e-05\n")
    assert card.split("\n") == [".nodeset", "+ v(band1)=6.650000e-01", "+ v(xline.o3_p)=3.000000e-01"]
    for garbled in ("vcntl 0.35", "vcntl = abc", "vcntl = nan", "", "n.x#di = 1e-3\n"):
        with pytest.raises(MeasurementError):
            mismatch.nodeset(garbled)


def test_a_deck_that_fails_otherwise_or_three_times_fails(tmp_path, monkeypatch):
    bench, runs = _retry_bench(tmp_path, monkeypatch, 1, "singular matrix")
    with pytest.raises(mismatch.spice.SimulationError):
        bench.simulate("seed2000", 2000, 0.35, None, 3e-9, 4e-12)
    assert len(runs.decks) == 1
    bench, runs = _retry_bench(tmp_path, monkeypatch, 3, "Timestep too small")
    with pytest.raises(mismatch.spice.SimulationError):
        bench.simulate("seed2000", 2000, 0.35, None, 3e-9, 4e-12)
    assert len(runs.decks) == 3


def test_run_figures_read_the_amplifier_edges():
    shift = np.zeros(10)
    shift[4] = 5 * PS
    shift[9] = -3 * PS
    run = mismatch.run_figures(synthetic_run(np.full(9, STAGE), np.full(9, STAGE), amplifier_shift=shift), 1, 1)
    for sense in mismatch.SENSES:
        expected = np.full(10, 30 * PS) + shift
        assert run["edges"][sense]["amplifier"] == pytest.approx(expected, abs=0.2 * PS)
        assert run["edges"][sense]["amplifier_b"] == pytest.approx(np.full(9, 31 * PS), abs=0.2 * PS)
    # an amplifier output of the wrong polarity has no edge of its sense nearby, and fails
    with pytest.raises(MeasurementError):
        mismatch.run_figures(synthetic_run(np.full(9, STAGE), np.full(9, STAGE), amplifier_sense="swapped"), 1, 1)


def test_nearest_takes_either_side_and_fails_far_away():
    edges = [1e-9, 3.5e-9, 6e-9]
    assert list(mismatch.nearest("x", edges, [1.02e-9, 3.47e-9])) == [1e-9, 3.5e-9]
    assert list(mismatch.nearest("x", edges, [0.99e-9, 6.01e-9])) == [1e-9, 6e-9]
    with pytest.raises(MeasurementError):
        mismatch.nearest("x", edges, [2.2e-9])
    with pytest.raises(MeasurementError):
        mismatch.nearest("x", [], [1e-9])
    with pytest.raises(MeasurementError):
        mismatch.nearest("x", [3e-9, 1e-9], [1e-9])


def test_bad_amplifier_edges_fail():
    for name, size in (("amplifier", 9), ("amplifier_b", 10)):
        edges = edge_set(np.full(9, STAGE), np.full(9, STAGE))
        edges["fall"][name] = np.full(size, 30 * PS)
        with pytest.raises(MeasurementError):
            mismatch.checked_edges(edges)
    edges = edge_set(np.full(9, STAGE), np.full(9, STAGE))
    del edges["rise"]["amplifier_b"]
    with pytest.raises(MeasurementError):
        mismatch.checked_edges(edges)


def test_shifter_split_adds_up_edge_by_edge():
    nominal = edge_set(np.full(9, STAGE), np.full(9, STAGE))
    seed = edge_set(np.full(9, STAGE), np.full(9, STAGE))
    # shifter 3: amplifier 2 ps late and its tap 5 ps late, so its inverter is 3 ps late
    seed["rise"]["amplifier"][3] += 2 * PS
    seed["rise"]["tap"][2] += 5 * PS
    errors = mismatch.block_errors([{"c": seed}], {"c": nominal})
    assert errors["shifter"] == pytest.approx(np.sqrt(25 / 40) * PS)
    assert errors["amplifier"] == pytest.approx(np.sqrt(4 / 40) * PS)
    assert errors["inverter"] == pytest.approx(np.sqrt(9 / 40) * PS)
    # shifter 9's out_b drives tap 9 and the timing tap: a late amplifier with on-time outputs is
    # an early inverter on both, and the whole shifter does not move
    seed = edge_set(np.full(9, STAGE), np.full(9, STAGE))
    seed["fall"]["amplifier"][9] += 4 * PS
    errors = mismatch.block_errors([{"c": seed}], {"c": nominal})
    assert errors["shifter"] == 0
    assert errors["amplifier"] == pytest.approx(np.sqrt(32 / 40) * PS)
    assert errors["inverter"] == pytest.approx(np.sqrt(32 / 40) * PS)
    # out_a stands behind tap_b alone
    seed = edge_set(np.full(9, STAGE), np.full(9, STAGE))
    seed["rise"]["amplifier_b"][0] -= 6 * PS
    seed["rise"]["tap_b"][0] -= 6 * PS
    errors = mismatch.block_errors([{"c": seed}], {"c": nominal})
    assert errors["amplifier"] == errors["shifter"] == pytest.approx(np.sqrt(36 / 40) * PS)
    assert errors["inverter"] == pytest.approx(0, abs=1e-20)


def labelled(changes):
    periods = {(sense, k): STAGE for sense in mismatch.SENSES for k in range(1, 10)}
    for key, change in changes.items():
        periods[key] += change
    return periods


def test_period_spread_by_kind_against_nominal():
    nominal = {"plus": labelled({("rise", 9): -8.9 * PS}), "minus": labelled({("rise", 9): 8.9 * PS})}
    seed = {"plus": labelled({("rise", 9): -8.9 * PS + 3 * PS, ("fall", 9): -4 * PS, ("rise", 2): 2 * PS}),
            "minus": labelled({("rise", 9): 8.9 * PS + 1 * PS, ("fall", 9): -4 * PS})}
    spread = mismatch.period_spread([seed], nominal)
    assert spread["rise_wrap"] == pytest.approx(np.sqrt(5) * PS)
    assert spread["fall_wrap"] == pytest.approx(4 * PS)
    assert spread["inside"] == pytest.approx(np.sqrt(4 / 32) * PS)
    # the nominal's own static wrap error is not spread
    assert mismatch.period_spread([nominal], nominal) == {"rise_wrap": 0, "fall_wrap": 0, "inside": 0}
    # swapped senses swap the wraps
    swapped = {c: {(mismatch.opposite(sense), k): value for (sense, k), value in periods.items()}
               for c, periods in seed.items()}
    nominal_swapped = {c: {(mismatch.opposite(sense), k): value for (sense, k), value in periods.items()}
                       for c, periods in nominal.items()}
    spread = mismatch.period_spread([swapped], nominal_swapped)
    assert spread["fall_wrap"] == pytest.approx(np.sqrt(5) * PS) and spread["rise_wrap"] == pytest.approx(4 * PS)


def test_period_spread_fails_on_missing_or_garbled_periods():
    nominal = {"plus": labelled({})}
    short = labelled({})
    del short[("fall", 9)]
    garbled = labelled({})
    garbled[("rise", 3)] = "x"
    unknown = labelled({})
    unknown[("rise", 4)] = np.nan
    for periods in ({"plus": short}, {"plus": garbled}, {"plus": unknown}, {"plus": None}, {}):
        with pytest.raises(MeasurementError):
            mismatch.period_spread([periods], nominal)
    with pytest.raises(MeasurementError):
        mismatch.period_spread([], nominal)


def printed(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_report_prints_the_wraps_and_the_split(capsys):
    nominal = mismatch.placed_figures({"edges": edge_set(np.full(9, STAGE), np.full(9, STAGE))})
    results = {}
    for late in ("rise", "fall"):
        edges = edge_set(np.full(9, STAGE), np.full(9, STAGE))
        edges[late]["combiner"][8] += 6 * PS
        edges[mismatch.opposite(late)]["combiner"][8] += 2 * PS
        edges["rise"]["amplifier"][5] += 1 * PS
        mismatch.report(nominal, [mismatch.placed_figures({"edges": edges})], [1 * PS])
        results[late] = printed(capsys.readouterr().out)
    for late, other in (("rise", "fall"), ("fall", "rise")):
        figures = results[late]
        assert figures[f"{late}_wrap_rms_ps"] == pytest.approx(6, abs=1e-6)
        assert figures[f"{other}_wrap_rms_ps"] == pytest.approx(2, abs=1e-6)
        assert figures[f"{late}_wrap_rms_pct"] == pytest.approx(6 * PS / STAGE * 100, abs=1e-3)
        assert figures["wrap_rms_max_ps"] == pytest.approx(6, abs=1e-6)
        # phase 8's period takes what the wrap gives up, at both conditions
        assert figures["inside_period_rms_ps"] == pytest.approx(np.sqrt(2 * (36 + 4) / 32), abs=1e-3)
        assert figures["amplifier_edge_rms_ps"] == pytest.approx(np.sqrt(2 / 80), abs=1e-3)
        assert figures["inverter_edge_rms_ps"] == pytest.approx(np.sqrt(2 / 80), abs=1e-3)
        assert figures["shifter_edge_rms_ps"] == 0


# landing

def test_second_probe_beyond_the_limit_on_either_edge():
    assert not mismatch.needs_second_probe([T + 19 * PS, T - 19 * PS])
    assert mismatch.needs_second_probe([T + 21 * PS, T])
    assert mismatch.needs_second_probe([T, T + 21 * PS])
    assert mismatch.needs_second_probe([T - 21 * PS, T])
    assert mismatch.needs_second_probe([T, T - 21 * PS])
    for bad in ([T], [T, np.nan], [T, T, T], "x"):
        with pytest.raises((MeasurementError, ValueError)):
            mismatch.needs_second_probe(bad)


COARSE = ((0.33, 0.37), (2.6e-9, 2.0e-9))
FIRST = (T, T + 17 * PS)
KNOB = (2 * PS / 1e-3, -2 * PS / 1e-3)


def nominal_delay(vcntl):
    (v_low, v_high), (d_low, d_high) = COARSE
    return d_low + (vcntl - v_low) * (d_high - d_low) / (v_high - v_low)


def seed_model(scale, duty):
    """A seed whose curve is the nominal one scaled and whose D_fall - D_rise at zero skew is duty off."""
    def probe(vcntl, vduty):
        rise = scale * nominal_delay(vcntl) + KNOB[0] * (vduty - 0.35)
        return np.array([rise, rise + FIRST[1] - FIRST[0] + duty + (KNOB[1] - KNOB[0]) * (vduty - 0.35)])
    return probe


def test_corrected_point_by_hand():
    lock = mismatch.interpolate_voltage(*COARSE, T)
    vcntl, vduty = mismatch.corrected_point(COARSE, FIRST, KNOB, 0.7, lock, 0.35, [T + 50 * PS, T + 107 * PS])
    # 40 ps of skew against nominal at -4 ps/mV is 10 mV up, which adds 20 ps to the rising edge
    assert vduty == pytest.approx(0.36)
    assert vcntl == pytest.approx(mismatch.interpolate_voltage(*COARSE, T * T / (T + 70 * PS)))
    # the skew's sign sets the way vduty moves, and swapped edges are a different skew
    _, lower = mismatch.corrected_point(COARSE, FIRST, KNOB, 0.7, lock, 0.35, [T + 50 * PS, T + 27 * PS])
    assert lower == pytest.approx(0.34)
    _, swapped = mismatch.corrected_point(COARSE, FIRST, KNOB, 0.7, lock, 0.35, [T + 107 * PS, T + 50 * PS])
    assert swapped == pytest.approx(0.35 - 74 * PS / (4 * PS / 1e-3))


def test_a_second_probe_lands_closer_and_a_seed_on_nominal_stays():
    # the knob's rising move is not scaled with the seed's curve, so the first point misses a little
    lock = mismatch.interpolate_voltage(*COARSE, T)
    for scale, duty in ((1.06, 30 * PS), (0.95, -45 * PS)):
        probe = seed_model(scale, duty)
        first = mismatch.corrected_point(COARSE, FIRST, KNOB, 0.7, lock, 0.35, probe(lock, 0.35))
        miss = np.max(np.abs(probe(*first) - FIRST))
        second = mismatch.corrected_point(COARSE, FIRST, KNOB, 0.7, *first, probe(*first))
        assert 0.1 * PS < miss < 3 * PS
        assert np.max(np.abs(probe(*second) - FIRST)) < miss / 10
    nominal = mismatch.corrected_point(COARSE, FIRST, KNOB, 0.7, lock, 0.35, seed_model(1, 0)(lock, 0.35))
    assert nominal == pytest.approx((lock, 0.35), abs=1e-9)


def test_corrected_point_fails_on_a_garbled_probe():
    for bad in ([T], [T, np.nan], None):
        with pytest.raises((MeasurementError, ValueError)):
            mismatch.corrected_point(COARSE, FIRST, KNOB, 0.7, 0.34, 0.35, bad)


def test_landings_print_each_seed_and_the_worst_either_way(capsys):
    def run(rise, fall, first, second=None):
        return {"delay_rise": T + rise * PS, "delay_fall": T + fall * PS,
                "landing": [np.array(first) * PS, None if second is None else np.array(second) * PS]}
    for runs, worst_rise, worst_fall in (
            ({1: run(8, -3, [40, 30], [-12, 5]), 2: run(-15, 12, [5, -9])}, -15, 12),
            ({1: run(-15, 12, [5, -9]), 2: run(8, -3, [40, 30], [-12, 5])}, -15, 12),
            ({1: run(15, -12, [5, -9]), 2: run(-8, 3, [40, 30], [-12, 5])}, 15, -12)):
        mismatch.landings([1, 2], runs)
        out = capsys.readouterr().out
        figures = printed(out)
        assert figures["reprobed_seeds"] == 1
        assert figures["landing_rise_ps"] == pytest.approx(worst_rise)
        assert figures["landing_fall_ps"] == pytest.approx(worst_fall)
        assert "probed again, landed -12.0 ps, +5.0 ps" in out and "not probed again" in out
    with pytest.raises((MeasurementError, KeyError, TypeError)):
        mismatch.landings([1], {1: {"delay_rise": T, "delay_fall": T}})
    with pytest.raises(MeasurementError):
        mismatch.landings([1], {1: run(np.nan, 0, [0, 0])})


def test_lock_point_probes_again_only_a_seed_that_lands_far(capsys):
    corner = mismatch.Corner.__new__(mismatch.Corner)
    corner.coarse, corner.first, corner.knob, corner.vdd = COARSE, FIRST, KNOB, 0.7
    corner.vcntl, corner.low, corner.high = mismatch.interpolate_voltage(*COARSE, T), 0.15, 0.55
    # the nominal's first falling edge is 17 ps late, so a seed of the same skew lands 17 ps from T
    cases = ((1.0, -5 * PS, 1), (1.0, -36 * PS, 1), (1.0075, -30 * PS, 1), (1.0, 5 * PS, 2), (1.0, -38 * PS, 2),
             (1.0085, -30 * PS, 2), (0.9915, -17 * PS, 2))
    for scale, duty, probes in cases:
        calls = []

        def probe(name, seed, vcntl, vduty=None, model=seed_model(scale, duty)):
            calls.append((name, vcntl, vduty))
            return model(vcntl, 0.35 if vduty is None else vduty)

        corner.bench = type("FakeBench", (), {"probe": staticmethod(probe)})()
        vcntl, vduty, skew, landing = corner.lock_point(2000)
        assert len(calls) == probes
        assert skew == pytest.approx(duty)
        assert landing[0] == pytest.approx(seed_model(scale, duty)(corner.vcntl, 0.35) - T)
        if probes == 1:
            assert landing[1] is None
        else:
            first = mismatch.corrected_point(COARSE, FIRST, KNOB, 0.7, corner.vcntl, 0.35, landing[0] + T)
            assert calls[1][1:] == pytest.approx(first)
            assert landing[1] == pytest.approx(seed_model(scale, duty)(*first) - T)
        capsys.readouterr()
