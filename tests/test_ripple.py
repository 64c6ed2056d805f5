import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model import blocks as blk
from shudlx import loopbench, ripple
from tests.waveforms import VDD, square

PERIOD = ripple.PERIOD
GRID = ripple.GRID
PS = 1e-12
ROOT = Path(__file__).resolve().parent.parent
CYCLES = ripple.SETTLE_CYCLES + ripple.JUDGED_CYCLES + 1
LAG = 40e-12


def load_bench():
    spec = importlib.util.spec_from_file_location("ripple_bench", ROOT / "benches" / "ripple.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def output_edges(static=0.0, ripple_amplitude=0.0, drift=0.0):
    """Rising edges of a x9 output: taps of a line of delay T + static, a 50 MHz swing and a linear drift."""
    reference = loopbench.reference_edges(CYCLES)
    edges = (reference[:, None] + LAG + np.arange(9)[None, :] * (PERIOD + static) / 9).ravel()
    edges += ripple_amplitude * np.sin(2 * np.pi * ripple.RIPPLE_FREQUENCY * edges)
    edges += drift * (edges - edges[0]) / (CYCLES * PERIOD)
    return edges


def run(rises, falls=None, static=0.0, step=1e-12):
    """(time, phases, others) as read from a ripple deck, the line locked at delay T + static."""
    time = np.arange(0, loopbench.reference_edges(CYCLES)[-1] + PERIOD, step)
    starts = loopbench.reference_edges(CYCLES) + 20e-12
    start_high = square(time, [-1e-9], 1e-9 + 0.3e-9)
    phases = [np.maximum(square(time, starts + k * (PERIOD + static) / 9, 0.3 * PERIOD), start_high)
              for k in range(10)]
    falls = rises + GRID / 2 if falls is None else falls
    edges = np.concatenate([rises, falls])
    levels = np.concatenate([np.full(rises.size, VDD), np.zeros(falls.size)])
    order = np.argsort(edges)
    output = ramped(time, edges[order], levels[order])
    flat = np.zeros_like(time)
    others = (np.full_like(time, 0.34), flat, flat, flat, flat, flat, output)
    return time, phases, others


def ramped(time, edges, levels, ramp=4e-12):
    """Levels switching at each edge time with a linear ramp centred on it."""
    value = np.zeros_like(time)
    previous = 0.0
    for edge, level in zip(edges, levels):
        share = np.clip((time - edge) / ramp + 0.5, 0, 1)
        value = value + (level - previous) * share
        previous = level
    return value


# known answers

def test_static_error_reads_as_its_sawtooth():
    static = 9 * PS
    result = ripple.figures(*run(output_edges(static), static=static), VDD)
    # taps at k (T + e) / 9 against k T / 9: a sawtooth of 8/9 e, rms e/9 sqrt(60/9)
    assert result["dj_pp_ps"] == pytest.approx(8.0, abs=0.05)
    assert result["dj_rms_ps"] == pytest.approx(np.sqrt(60 / 9), abs=0.05)
    assert result["static_phase_error_ps"] == pytest.approx(9.0, abs=0.05)


def test_static_error_of_either_sign():
    late = ripple.figures(*run(output_edges(4 * PS), static=4 * PS), VDD)
    early = ripple.figures(*run(output_edges(-8 * PS), static=-8 * PS), VDD)
    assert late["dj_pp_ps"] == pytest.approx(32 / 9, abs=0.05)
    assert early["dj_pp_ps"] == pytest.approx(64 / 9, abs=0.05)
    assert late["static_phase_error_ps"] == pytest.approx(4, abs=0.05)
    assert early["static_phase_error_ps"] == pytest.approx(-8, abs=0.05)


def test_ripple_swing_is_read_peak_to_peak():
    result = ripple.figures(*run(output_edges(ripple_amplitude=3 * PS)), VDD)
    assert result["dj_pp_ps"] == pytest.approx(6.0, abs=0.05)
    assert result["dj_rms_ps"] == pytest.approx(3 / np.sqrt(2), abs=0.05)
    assert result["static_phase_error_ps"] == pytest.approx(0, abs=0.05)
    assert abs(result["period_mean_shift_ps"]) < 0.05


def test_falling_edges_are_judged_apart_from_rising_ones():
    rises = output_edges()
    falls = output_edges(9 * PS) + GRID / 2
    result = ripple.figures(*run(rises, falls), VDD)
    assert result["dj_pp_ps"] == pytest.approx(0, abs=0.05)
    assert result["dj_fall_pp_ps"] == pytest.approx(8.0, abs=0.05)
    swapped = ripple.figures(*run(falls - GRID / 2, rises + GRID / 2), VDD)
    assert swapped["dj_pp_ps"] == pytest.approx(8.0, abs=0.05)
    assert swapped["dj_fall_pp_ps"] == pytest.approx(0, abs=0.05)


def test_drift_over_the_span_shows_between_the_ripple_periods():
    rising = ripple.figures(*run(output_edges(drift=2 * PS)), VDD)
    falling = ripple.figures(*run(output_edges(drift=-2 * PS)), VDD)
    # 2 ps over the run, and the two judged periods' centres lie 8 cycles apart
    assert rising["period_mean_shift_ps"] == pytest.approx(2 * 8 / CYCLES, abs=0.05)
    assert falling["period_mean_shift_ps"] == pytest.approx(-2 * 8 / CYCLES, abs=0.05)


@pytest.mark.parametrize("drift", [5 * PS, -5 * PS])
def test_run_still_settling_fails(drift):
    with pytest.raises(ValueError, match="settled"):
        ripple.figures(*run(output_edges(drift=drift)), VDD)


def test_grid_is_tied_to_the_reference_not_the_output():
    reference = loopbench.reference_edges(30)
    edges = output_edges()
    time = np.arange(0, reference[-1], 1e-12)
    levels = np.tile([VDD, 0.0], edges.size)
    both = np.sort(np.concatenate([edges, edges + GRID / 2]))
    output = ramped(time, both, levels)
    # a period of T + 1 ps in the output is a ramp of 16 ps over 16 cycles against the reference
    stretched = reference[0] + (edges - reference[0]) * (1 + 1 * PS / PERIOD)
    both = np.sort(np.concatenate([stretched, stretched + GRID / 2]))
    _, quiet, _ = ripple.grid_errors(time, output, VDD / 2, reference, 8, 16)
    _, errors, _ = ripple.grid_errors(time, ramped(time, both, levels), VDD / 2, reference, 8, 16)
    assert np.ptp(quiet) == pytest.approx(0, abs=0.02 * PS)
    assert np.ptp(errors) == pytest.approx(16 * PS * 143 / 144, abs=0.1 * PS)


# broken runs

def test_missing_output_edge_fails():
    rises = output_edges()
    rises = np.delete(rises, 9 * ripple.SETTLE_CYCLES + 40)
    with pytest.raises(ValueError, match="slot"):
        ripple.figures(*run(rises), VDD)


def test_extra_output_edge_fails():
    rises = output_edges()
    extra = rises[9 * ripple.SETTLE_CYCLES + 40] + GRID / 4
    rises = np.sort(np.append(rises, extra))
    falls = rises + GRID / 8
    with pytest.raises(ValueError, match="slot"):
        ripple.figures(*run(rises, falls), VDD)


def test_garbled_output_fails():
    time, phases, others = run(output_edges())
    output = others[-1].copy()
    output[5000] = np.nan
    with pytest.raises(ValueError):
        ripple.figures(time, phases, others[:-1] + (output,), VDD)


def test_short_run_fails():
    time, phases, others = run(output_edges())
    keep = time < loopbench.reference_edges(CYCLES)[ripple.SETTLE_CYCLES + 10]
    with pytest.raises(ValueError):
        ripple.figures(time[keep], [phase[keep] for phase in phases], tuple(o[keep] for o in others), VDD)


def test_run_cut_at_its_stop_gives_the_same_figures():
    time, phases, others = run(output_edges(static=3 * PS, ripple_amplitude=2 * PS), static=3 * PS)
    keep = time <= loopbench.reference_edges(CYCLES)[-1] + ripple.RUN_TAIL
    whole = ripple.figures(time, phases, others, VDD)
    cut = ripple.figures(time[keep], [phase[keep] for phase in phases], tuple(o[keep] for o in others), VDD)
    assert cut == pytest.approx(whole, abs=1e-9)


def test_slot_errors_of_known_edges():
    slots = 1e-9 + GRID * np.arange(18)
    shifts = 2 * PS * np.cos(np.arange(18))
    _, offsets = ripple.slot_errors(slots + shifts, 1e-9, 18)
    assert offsets == pytest.approx(shifts, abs=1e-16)
    with pytest.raises(ValueError):
        ripple.slot_errors(np.delete(slots, 5), 1e-9, 18)
    with pytest.raises(ValueError):
        ripple.slot_errors(slots[::-1], 1e-9, 18)


# lock point

def line_phases(delays, step=1e-12):
    """(time, phases) of a line that passes reference edge k with delays[k], phase 0 20 ps after the edge."""
    reference = loopbench.reference_edges(len(delays))
    time = np.arange(0, reference[-1] + 1.3 * PERIOD, step)
    starts = reference + 20e-12
    phases = [square(time, [start + k * delay / 9 for start, delay in zip(starts, delays)], 0.3 * PERIOD)
              for k in range(10)]
    return time, phases


def test_point_delay_reads_edge_two():
    delays = [PERIOD - 15 * PS, PERIOD - 5 * PS, PERIOD + 40 * PS, PERIOD + 41 * PS]
    time, phases = line_phases(delays)
    assert ripple.point_delay(time, phases, VDD) == pytest.approx(PERIOD + 40 * PS, abs=0.05 * PS)


def test_point_delay_of_a_short_or_shifted_run_fails():
    time, phases = line_phases([PERIOD] * 4)
    keep = time < loopbench.reference_edges(3)[2] + 0.5 * PERIOD
    with pytest.raises(ValueError):
        ripple.point_delay(time[keep], [phase[keep] for phase in phases], VDD)
    shifted = [np.roll(phase, int(0.4 * PERIOD / 1e-12)) for phase in phases]
    with pytest.raises(ValueError):
        ripple.point_delay(time, shifted, VDD)


def test_lock_voltage_moves_against_the_delay_error():
    slow = PERIOD * np.exp(0.012)
    assert ripple.lock_voltage(0.34, slow, -6.0) == pytest.approx(0.342, abs=1e-9)
    assert ripple.lock_voltage(0.34, PERIOD / np.exp(0.012), -6.0) == pytest.approx(0.338, abs=1e-9)
    assert ripple.lock_voltage(0.34, PERIOD, -6.0) == pytest.approx(0.34, abs=1e-12)
    for slope in (0.0, 6.0, np.nan):
        with pytest.raises(ValueError):
            ripple.lock_voltage(0.34, slow, slope)
    for delay in (0.0, -PERIOD, np.nan):
        with pytest.raises(ValueError):
            ripple.lock_voltage(0.34, delay, -6.0)


# decks

def test_supply_carries_the_sine_and_the_quiet_deck_none():
    supply, drive = ripple.supply_lines("{vdd}", 0.010)
    assert supply == "Vdd vdd 0 sin({vdd} 0.005 5e+07)"
    assert drive == "Vdrive drive 0 sin({vdd} 0.005 5e+07)"
    assert ripple.supply_lines("{vdd}", 0) == ("Vdd vdd 0 {vdd}", "Vdrive drive 0 {vdd}")
    with pytest.raises(ValueError):
        ripple.supply_lines("{vdd}", -0.01)


def test_controls_get_the_ripple_on_both_supplies():
    controls = ripple.with_supply(loopbench.controls(1, [(0.0, 0.34)], 2e-9), 0.010)
    assert controls.count("sin({vdd} 0.005 5e+07)") == 2
    assert "Vdd vdd 0 {vdd}\n" not in controls
    with pytest.raises(ValueError):
        ripple.with_supply("Vdrive drive 0 {vdd}", 0.010)


def test_ripple_deck_holds_its_step_and_stop(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    edges = loopbench.reference_edges(CYCLES)
    deck = ripple.Run("ripple", edges, edges[-1] + PERIOD / 2, 0.34)
    text = ripple.top_deck(deck, 1, [(0.0, 0.34)], loopbench.HOLD_RELEASE, loopbench.hold_probes(), 1.4e-12,
                           0.010, header, netlist, "test")
    assert f".tran 1.4e-12 {deck.stop:.6e}" in text
    assert ".option klu" in text and "sin({vdd} 0.005 5e+07)" in text


# band search

def nominal_tables(bands):
    blocks = blk.nominal()
    return {band: (blocks.tuning[band], dict(zip(blocks.tuning[band][0], [blocks.stall_ratio[band]] * 10)))
            for band in bands}


def test_search_on_the_nominal_line_picks_the_model_band():
    bench = load_bench()
    blocks = blk.nominal()
    band, v_lock, _ = bench.search(blocks.preset_v, nominal_tables(blk.BANDS), blocks.vdd)
    assert band == 1
    assert v_lock == pytest.approx(blk.vcntl_for(blocks, 1, PERIOD), abs=1e-4)


def test_search_asks_for_a_band_not_measured():
    bench = load_bench()
    blocks = blk.nominal()
    with pytest.raises(KeyError) as missing:
        bench.search(blocks.preset_v, nominal_tables((0,)), blocks.vdd)
    assert missing.value.args[0] == 1
    assert bench.search(blocks.preset_v, nominal_tables((0, 1)), blocks.vdd)[0] == 1


def test_chains_run_only_for_the_bands_that_the_search_reaches(monkeypatch):
    bench = load_bench()
    blocks = blk.nominal()
    measured = []
    monkeypatch.setattr(bench, "preset_voltage", lambda *arguments: blocks.preset_v)
    monkeypatch.setattr(bench, "line_table",
                        lambda band, *arguments: measured.append(band) or nominal_tables((band,))[band])
    band, v_lock, _ = bench.choose_band(0.7, "header", "netlist", "work")
    assert (band, measured) == (1, [0, 1])
    assert v_lock == pytest.approx(blk.vcntl_for(blocks, 1, PERIOD), abs=1e-4)


def test_search_slope_is_that_of_the_band_table(monkeypatch):
    bench = load_bench()
    blocks = blk.nominal()
    monkeypatch.setattr(bench, "preset_voltage", lambda *arguments: blocks.preset_v)
    monkeypatch.setattr(bench, "line_table", lambda band, *arguments: nominal_tables((band,))[band])
    band, v_lock, slope = bench.choose_band(0.7, "header", "netlist", "work")
    step = 1e-4
    expected = (np.log(blk.delay(blocks, band, v_lock + step) / blk.delay(blocks, band, v_lock - step))
                / (2 * step))
    assert slope < 0
    assert slope == pytest.approx(expected, rel=0.02)
