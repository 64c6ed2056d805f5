import importlib.util
from pathlib import Path

import numpy as np
import pytest

from shudlx import loopbench

ROOT = Path(__file__).resolve().parent.parent
PS = 1e-12
VDD = 0.7
T = loopbench.PERIOD
LOCK = (1, 1, 1, 1, 0, 0, 0, 0)
EARLY = (1, 1, 1, 1, 1, 0, 0, 0)


def load():
    spec = importlib.util.spec_from_file_location("relock", ROOT / "scripts" / "relock.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


relock = load()


def square(time, toggles, high=False, ramp=4 * PS, peaks=None):
    """A wave that starts high or low and crosses vdd/2 at each toggle; peaks replace the level reached."""
    times, levels, level = [0.0], [VDD if high else 0.0], high
    for index, moment in enumerate(toggles):
        level = not level
        target = VDD if level else 0.0
        if peaks and index in peaks:
            target = peaks[index]
        times += [moment - ramp / 2, moment + ramp / 2]
        levels += [levels[-1], target]
    times.append(time[-1])
    levels.append(levels[-1])
    return np.interp(time, times, levels)


# relock slot

def test_relock_slot_is_the_first_of_the_lock_pattern_to_the_end():
    slots = [0, 1, 2, 7, 8, 9, 10, 11, 12]
    patterns = [LOCK, LOCK, LOCK, EARLY, EARLY, LOCK, EARLY, LOCK, LOCK]
    assert relock.relock_slot(slots, patterns, 5) == 11
    # the lock pattern before the gap does not count
    assert relock.relock_slot(slots[:3] + slots[6:], patterns[:3] + [LOCK] * 3, 5) == 10


def test_relock_slot_without_the_pattern_at_the_end_is_none():
    assert relock.relock_slot([7, 8, 9], [LOCK, LOCK, EARLY], 5) is None


@pytest.mark.parametrize("slots, patterns", [([7, 8], [LOCK]), ([8, 7], [LOCK, LOCK]), ([1, 2], [LOCK, LOCK]),
                                             ([], [])])
def test_relock_slot_garbled_fails(slots, patterns):
    with pytest.raises(ValueError):
        relock.relock_slot(slots, patterns, 5)


# reference slots

def test_slot_of_takes_the_edge_before_within_the_span():
    reference = {0: 1.0e-9, 1: 3.5e-9, 5: 13.5e-9}
    assert relock.slot_of([1.2e-9, 3.6e-9, 14.0e-9], reference) == [0, 1, 5]
    assert relock.slot_of([2.5e-9], reference, lead=T / 2, span=T / 2) == [0]
    with pytest.raises(ValueError):
        relock.slot_of([8.0e-9], reference)
    with pytest.raises(ValueError):
        relock.slot_of([0.5e-9], reference)
    with pytest.raises(ValueError):
        relock.slot_of([1.1e-9, 1.2e-9], reference)


# line delays by slot

def line_waves(time, reference, rise, fall):
    """Phases 0 to 9 of a line whose rising and falling delays are rise(slot) and fall(slot)."""
    phases = []
    for k in range(10):
        toggles = []
        for slot, edge in sorted(reference.items()):
            toggles += [edge + k / 9 * rise(slot), edge + T / 2 + k / 9 * fall(slot)]
        phases.append(square(time, sorted(toggles)))
    return phases


def test_slot_delays_known_answer_across_a_gap():
    reference = {slot: loopbench.FIRST_EDGE + slot * T for slot in range(12) if slot not in (4, 5, 6)}
    time = np.arange(0, loopbench.FIRST_EDGE + 14 * T, 0.5 * PS)
    rise = lambda slot: T + (slot - 5) * PS
    fall = lambda slot: T - 2 * (slot - 5) * PS
    delays = relock.slot_delays(time, line_waves(time, reference, rise, fall), VDD, reference)
    assert sorted(delays) == sorted(reference)
    for slot, (d_rise, d_fall) in delays.items():
        assert d_rise == pytest.approx(rise(slot), abs=0.05 * PS)
        assert d_fall == pytest.approx(fall(slot), abs=0.05 * PS)


def test_slot_delays_with_phases_swapped_fail():
    reference = {slot: loopbench.FIRST_EDGE + slot * T for slot in range(6)}
    time = np.arange(0, loopbench.FIRST_EDGE + 8 * T, 0.5 * PS)
    phases = line_waves(time, reference, lambda slot: T, lambda slot: T)
    # phase 0 inverted: its rising edges come half a period late
    phases[0] = VDD - phases[0]
    with pytest.raises(ValueError):
        relock.slot_delays(time, phases, VDD, reference)


# change of D_fall - D_rise

def delays_of(skews, start=0):
    return {start + slot: (T, T + skew) for slot, skew in enumerate(skews)}


@pytest.mark.parametrize("sign", [1, -1])
def test_duty_change_catches_a_peak_right_after_the_relock(sign):
    skews = [2 * PS, 2 * PS, 0, 0, 0] + [sign * value * PS for value in (11, 8, 5, 3, 2, 2)]
    change, slot = relock.duty_change(delays_of(skews), 1, 5)
    assert change == pytest.approx(sign * 11 * PS - 2 * PS)
    assert slot == 5
    # a late cycle of the other sign does not hide it, and the order does not matter
    late = skews + [-sign * 4 * PS]
    assert relock.duty_change(delays_of(late), 1, 5)[0] == pytest.approx(sign * 11 * PS - 2 * PS)
    assert relock.duty_change(delays_of(skews[:5] + skews[5:][::-1]), 1, 5)[1] == 10


def test_duty_change_counts_from_the_relock_only():
    skews = [0, 0, 30 * PS, 1 * PS, 2 * PS]
    assert relock.duty_change(delays_of(skews), 0, 3) == (pytest.approx(2 * PS), 4)
    assert relock.duty_change(delays_of(skews), 0, 2)[0] == pytest.approx(30 * PS)


def test_duty_change_without_its_slots_fails():
    with pytest.raises(ValueError):
        relock.duty_change(delays_of([0, 1 * PS]), 5, 0)
    with pytest.raises(ValueError):
        relock.duty_change(delays_of([0, 1 * PS]), 0, 9)


# x9 output

FIRST = 1e-9
NOMINAL = FIRST + T * np.arange(5)
TIME = np.arange(0, FIRST + 5 * T, 0.25 * PS)


def output_wave(short=None, dropped=None, runt=None):
    """Nine pulses a slot, half an output period wide, starting T/18 after each slot's edge.

    short: (slot, width) of a narrow pulse; dropped: a slot that loses its last pulse;
    runt: (slot, peak) of the fifth pulse in a slot, which peaks below vdd.
    """
    toggles, peaks = [], {}
    for slot in range(4):
        for k in range(9):
            if slot == dropped and k == 8:
                continue
            start = NOMINAL[slot] + T / 18 + k * T / 9
            width = short[1] if short and short[0] == slot and k == 2 else T / 18
            if runt and runt[0] == slot and k == 4:
                peaks[len(toggles)] = runt[1]
                peaks[len(toggles) + 1] = 0.0
            toggles += [start, start + width]
    return square(TIME, toggles, peaks=peaks)


def test_output_slots_count_nine_edges_a_slot():
    wave = output_wave()
    offset = relock.output_offset(TIME, wave, VDD, NOMINAL[0]) - NOMINAL[0]
    assert offset == pytest.approx(0.0, abs=0.2 * PS)
    rows = relock.output_slots(TIME, wave, VDD, NOMINAL, offset)
    assert [row["edges"] for row in rows] == [9, 9, 9, 9]
    assert [row["runts"] for row in rows] == [0, 0, 0, 0]
    assert min(row["shortest"] for row in rows) == pytest.approx(T / 18, abs=0.5 * PS)


def test_output_slots_find_a_wrong_count_a_short_pulse_and_a_runt():
    wave = output_wave(short=(1, 10 * PS), dropped=2, runt=(3, 0.45))
    rows = relock.output_slots(TIME, wave, VDD, NOMINAL, 0.0)
    assert [row["edges"] for row in rows] == [9, 9, 8, 9]
    assert [row["runts"] for row in rows] == [0, 0, 0, 1]
    assert rows[1]["shortest"] == pytest.approx(10 * PS, abs=0.5 * PS)
    assert rows[0]["shortest"] == pytest.approx(T / 18, abs=0.5 * PS)


def test_a_runt_that_crosses_no_threshold_is_no_runt():
    wave = output_wave(runt=(3, 0.1))
    assert relock.runts(TIME, wave, VDD) == []
    high = output_wave(runt=(3, 0.5))
    assert len(relock.runts(TIME, high, VDD)) == 1


# deck

def test_duty_controls_take_the_logic_outputs():
    text = loopbench.controls(1, [(0.0, 0.35)], loopbench.HOLD_RELEASE, [(0.0, 0.36)])
    swapped = relock.duty_controls(text)
    assert "Rduty_release logic_release duty_release 1k" in swapped
    assert "Sduty_release duty_release 0 hold 0 start_switch" in swapped
    assert "Rduty_zero logic_zero duty_zero 1k" in swapped
    assert "duty_release_source" not in swapped
    with pytest.raises(ValueError):
        relock.duty_controls(text.replace("Rduty_zero 0 duty_zero 1k", "Rduty_zero drive duty_zero 1k"))


def test_the_gap_leaves_four_slots_without_an_edge(tmp_path):
    body, deck = relock.deck_body(1, VDD, 0.35, 0.36, tmp_path)
    assert deck.edges.size == relock.SLOTS - 4
    assert np.all(np.isin(np.round((deck.edges - loopbench.FIRST_EDGE) / T).astype(int),
                          [s for s in range(relock.SLOTS) if s not in relock.GAP]))
    assert 'sim_args=["relock_logic.vvp"] delay=1e-12' in body
    # one switching level, so that no input passes x on its way
    assert "adc_bridge(in_low=0.3500 in_high=0.3500" in body


# the whole run, from its waveforms

def synthetic_run():
    """Slots 0 to 13 with 4 to 7 missing, D_rise = T, D_fall - D_rise 1 ps before the gap.

    Slot 3, whose falling edge is still in the line at the first missing edge, reads 30 ps.
    After it the skew is 12, 9, 8, -3, 2, 2 ps (slots 8 to 13), the logic samples the early
    pattern and over in slot 8 and the early pattern in slot 9, duty_release falls at slot 8,
    and the output loses a pulse in slot 9.
    """
    gap = (4, 5, 6, 7)
    nominal = loopbench.FIRST_EDGE + T * np.arange(14)
    reference = {slot: nominal[slot] for slot in range(14) if slot not in gap}
    time = np.arange(0, nominal[-1] + 2 * T, 0.5 * PS)
    skew = {3: 30, 8: 12, 9: 9, 10: 8, 11: -3, 12: 2, 13: 2}
    waves = {f"phase{k}": wave for k, wave in enumerate(
        line_waves(time, reference, lambda slot: T, lambda slot: T + skew.get(slot, 1) * PS))}
    edges = sorted(reference.values())
    waves["ref_clk"] = square(time, sorted(edges + [edge + T / 2 for edge in edges]), ramp=10 * PS)
    # q and the flags change a quarter period before the edge that samples them
    early = [nominal[8] - T / 4, nominal[10] - T / 4]
    for k in range(1, 9):
        waves[f"q{k}"] = square(time, early if k == 4 else [], high=k >= 5)
    waves["over"] = square(time, [nominal[8] - T / 4, nominal[9] - T / 4])
    waves["under"] = square(time, [])
    pulses = []
    for slot in reference:
        for k in range(9 if slot != 9 else 8):
            start = nominal[slot] + 100 * PS + k * T / 9
            pulses += [start, start + T / 18]
    waves["clk9_p"] = square(time, pulses)
    outputs = {"release": [nominal[8] + 50 * PS], "locked": [], "state1": [], "state0": []}
    for name in relock.LOGIC_OUTPUTS:
        waves[f"logic_{name}"] = square(time, outputs.get(name, []), high=name in outputs)
    return time, waves, nominal, gap


def test_figures_known_answer():
    time, waves, nominal, gap = synthetic_run()
    found, table = relock.figures(time, waves, VDD, nominal, gap)
    assert found["relock_cycle"] == 2
    assert found["duty_before_ps"] == pytest.approx(1, abs=0.05)
    assert found["duty_relock_ps"] == pytest.approx(8, abs=0.05)
    assert found["duty_end_ps"] == pytest.approx(2, abs=0.05)
    assert found["duty_change_max_ps"] == pytest.approx(7, abs=0.05)
    assert found["duty_change_cycle"] == 2
    assert found["duty_release_low_cycle"] == 0
    assert found["duty_release_back_cycle"] is None
    assert found["flag_cycles"] == 1
    assert found["bad_cycles"] == [-4, -3, -2, -1, 1]
    assert found["output_runts"] == 0
    assert found["shortest_pulse_ps"] == pytest.approx(T / 18 / PS, abs=0.5)
    assert [row["reference"] for row in table] == [0 if slot in gap else 1 for slot in range(14)]


def test_figures_with_a_missing_wave_or_no_relock_fail():
    time, waves, nominal, gap = synthetic_run()
    with pytest.raises(ValueError):
        relock.figures(time, {k: v for k, v in waves.items() if k != "clk9_p"}, VDD, nominal, gap)
    waves["q4"] = square(time, [nominal[8] - T / 4], high=False)
    with pytest.raises(ValueError):
        relock.figures(time, waves, VDD, nominal, gap)


def test_figures_refuse_a_restart():
    time, waves, nominal, gap = synthetic_run()
    waves["logic_preset"] = square(time, [nominal[9]])
    with pytest.raises(ValueError):
        relock.figures(time, waves, VDD, nominal, gap)
