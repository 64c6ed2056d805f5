import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
PS = 1e-12
NS = 1e-9
VDD = 0.7
T = 2 * NS
FIRST = 1 * NS


def load():
    spec = importlib.util.spec_from_file_location("port_timing", ROOT / "scripts" / "port_timing.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


port_timing = load()
CONDITION = port_timing.Condition("test", 0, 1 / T, "top", cycles=11, settle=2, enable_low=(4, 7), odd_width=0.8)
CYCLES = CONDITION.cycles
TIME = np.arange(0, FIRST + (CYCLES + 1) * T, 0.5 * PS)


def wave(high, toggles, ramp=10 * PS):
    """A logic wave that starts high or low and crosses vdd/2 exactly at each toggle."""
    times, levels, level = [0.0], [VDD if high else 0.0], high
    for moment in sorted(toggles):
        times += [moment - ramp / 2, moment + ramp / 2]
        level = not level
        levels += [levels[-1], VDD if level else 0.0]
    times.append(TIME[-1])
    levels.append(levels[-1])
    return np.interp(TIME, times, levels)


def edges(offset, cycles=range(CYCLES)):
    return [FIRST + n * T + offset for n in cycles]


def rise(n):
    """clk rises 300 ps after ref_clk, and 310 ps in cycle 10."""
    return (310 if n == 10 else 300) * PS


def synthetic():
    """Waves with known delays from ref_clk, which is high from FIRST + n T for half a period.

    clk rises at rise(n) and falls at T/2 + 320 ps (325 ps in cycle 7), clk_b rises at T/2 + 330 ps.
    q1 follows clk by 40 ps in even cycles and by 60 ps in odd ones, and q2 by 25 ps in cycle 5.
    over falls at T/2 + 380 ps in cycle 4 and rises at T/2 + 375 ps in cycle 7. q3 moves only before
    the first reference edge, and under then and in cycle 5, which is not a clean cycle.
    """
    clock = [FIRST + n * T + rise(n) for n in range(CYCLES)]
    clock += [FIRST + n * T + T / 2 + (325 if n == 7 else 320) * PS for n in range(CYCLES)]
    waves = {"ref_clk": wave(False, edges(0) + edges(T / 2)),
             "clk": wave(False, clock),
             "clk_b": wave(True, edges(310 * PS) + edges(T / 2 + 330 * PS))}
    waves["q1"] = wave(False, [FIRST + n * T + rise(n) + (40 if n % 2 == 0 else 60) * PS for n in range(CYCLES)])
    waves["q2"] = wave(False, edges(325 * PS, [5]))
    waves["q3"] = wave(False, [0.2 * NS])
    for k in range(4, 9):
        waves[f"q{k}"] = wave(k % 2 == 0, [])
    waves["over"] = wave(True, edges(T / 2 + 380 * PS, [4]) + edges(T / 2 + 375 * PS, [7]))
    waves["under"] = wave(False, [0.2 * NS] + edges(T / 2 + 530 * PS, [5]))
    return waves


def test_clean_cycles():
    assert CONDITION.clean_cycles() == [4, 7, 10]
    steady = port_timing.Condition("steady", 3, 1 / T, "bottom", cycles=9, settle=6, enable_low=(7, 8))
    assert steady.clean_cycles() == [6, 7, 8]


def test_port_figures_known_answer():
    figures = port_timing.port_figures(TIME, synthetic(), VDD, CONDITION)
    expected = {"clk_rise_min": 300, "clk_rise_max": 310, "clk_fall_min": 1320, "clk_fall_max": 1325,
                "clock_to_q_min": 25, "clock_to_q_max": 60, "q_min": 325, "q_max": 370,
                "flag_min": 1375, "flag_max": 1380, "input_min": 325, "input_max": 1380}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value * PS, abs=0.2 * PS), name
    assert figures["q_min_signal"] == "q2"
    assert figures["q_max_signal"] == "q1"
    assert figures["flag_min_signal"] == figures["flag_max_signal"] == "over"
    assert (figures["input_min_signal"], figures["input_max_signal"]) == ("q2", "over")
    assert figures["q_transitions"] == CYCLES + 1
    assert figures["flag_transitions"] == 2


def test_port_figures_missing_wave_raises():
    waves = synthetic()
    del waves["under"]
    with pytest.raises(ValueError, match="under"):
        port_timing.port_figures(TIME, waves, VDD, CONDITION)


def test_port_figures_stray_reference_edge_raises():
    waves = synthetic()
    waves["ref_clk"] = wave(False, edges(0) + edges(T / 2) + [FIRST + 3.6 * T, FIRST + 3.7 * T])
    with pytest.raises(ValueError, match="ref_clk rises"):
        port_timing.port_figures(TIME, waves, VDD, CONDITION)


def test_port_figures_stopped_clock_raises():
    waves = synthetic()
    # clk stops after cycle 5, so later q edges reach back more than a period
    waves["clk"] = wave(False, edges(300 * PS, range(6)) + edges(T / 2 + 320 * PS, range(6)))
    with pytest.raises(ValueError, match="reaches back"):
        port_timing.port_figures(TIME, waves, VDD, CONDITION)


def test_port_figures_without_q_edges_raises():
    waves = synthetic()
    for k in range(1, 4):
        waves[f"q{k}"] = wave(False, [])
    with pytest.raises(ValueError, match="no transition"):
        port_timing.port_figures(TIME, waves, VDD, CONDITION)


def test_launch_delays_through_chain():
    found = port_timing.launch_delays([14.5, 4.0], [[3.0, 13.0], [0.0, 10.0]], 10.0)
    assert found == [(1, pytest.approx(4.5)), (0, pytest.approx(4.0))]


def test_launch_delays_direct():
    assert port_timing.launch_delays([2.0, 12.5], [[0.0, 10.0]], 10.0) == [(0, 2.0), (1, 2.5)]


@pytest.mark.parametrize("transitions, chain", [
    ([2.0], [[3.0, 13.0], [0.0, 10.0]]),          # before its clock
    ([3.5], [[3.0, 13.0], [4.0, 10.0]]),          # clock before the reference
    ([24.0], [[3.0, 13.0], [0.0, 10.0, 20.0]]),   # a clock edge missing
    ([4.0], [[13.0, 3.0], [0.0, 10.0]]),          # unsorted
    ([float("nan")], [[3.0], [0.0]]),
    ([4.0], []),
    ([4.0], [[3.0, "x"], [0.0]]),
])
def test_launch_delays_bad_input_raises(transitions, chain):
    with pytest.raises(ValueError):
        port_timing.launch_delays(transitions, chain, 10.0)


def test_cycle_delays_keeps_listed_cycles():
    assert port_timing.cycle_delays([(0, 1.0), (2, 3.0), (5, 4.0)], range(2, 6)) == [3.0, 4.0]


@pytest.mark.parametrize("delays, answer", [
    ({"a": [1.0, 5.0], "b": [2.0, 3.0]}, (1.0, "a", 5.0, "a")),
    ({"b": [2.0, 3.0], "a": [1.0, 5.0]}, (1.0, "a", 5.0, "a")),
    ({"a": [1.0, 3.0], "b": [2.0, 5.0]}, (1.0, "a", 5.0, "b")),
    ({"b": [5.0, 2.0], "a": [3.0, 1.0]}, (1.0, "a", 5.0, "b")),
    ({"a": [], "b": [-1.0, 4.0]}, (-1.0, "b", 4.0, "b")),
])
def test_extremes_picks_the_worst_either_order(delays, answer):
    assert port_timing.extremes(delays) == answer


@pytest.mark.parametrize("delays", [{}, {"a": []}, {"a": [1.0, float("nan")]}])
def test_extremes_bad_input_raises(delays):
    with pytest.raises(ValueError):
        port_timing.extremes(delays)


def test_reference_widths_pattern():
    widths = port_timing.reference_widths(CONDITION)
    assert widths[:6] == pytest.approx([T / 2, T / 2, 0.8 * T, T / 2, T / 2, 0.8 * T])
    long = port_timing.CONDITIONS[0]
    assert port_timing.reference_widths(long) == pytest.approx([long.period / 2] * long.cycles)


def test_vcntl_steps_from_the_preset_to_the_bottom():
    long = port_timing.CONDITIONS[0]
    points = port_timing.vcntl_points(long, VDD, port_timing.reference_edges(long))
    assert points[0][1] == pytest.approx(VDD / 2)
    assert points[-1][1] == pytest.approx(0.15)
    assert points[-1][0] < port_timing.reference_edges(long)[long.step_cycle]
    short = port_timing.CONDITIONS[1]
    assert port_timing.vcntl_points(short, VDD, port_timing.reference_edges(short)) == [(0.0, pytest.approx(0.55))]


def test_deck_body_steps_override_enable():
    short = port_timing.CONDITIONS[1]
    body, stop = port_timing.deck_body(short, VDD, "short")
    assert "Roverride drive override_enable" not in body
    assert "Roverride override_source override_enable 1k" in body
    assert "Vck ck_source" in body and ".tran" in body
    assert stop == pytest.approx(port_timing.reference_edges(short)[-1] + short.period)
