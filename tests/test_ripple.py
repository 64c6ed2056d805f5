import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from model import blocks as blk
from model import loop
from shudlx import loopbench, ripple
from tests.waveforms import VDD, square

PS = 1e-12
ROOT = Path(__file__).resolve().parent.parent
LAG = 40e-12


def load_bench():
    spec = importlib.util.spec_from_file_location("ripple_bench", ROOT / "benches" / "ripple.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


# the bench's own rate, where a ripple period is not a whole number of reference cycles
TIMING = load_bench().TIMING
PERIOD = TIMING.period
GRID = TIMING.grid
CYCLES = ripple.SETTLE_CYCLES + TIMING.judged_cycles + 1


def output_edges(static=0.0, ripple_amplitude=0.0, drift=0.0):
    """Rising edges of a x9 output: taps of a line of delay T + static, a 50 MHz swing and a linear drift."""
    reference = TIMING.reference_edges(CYCLES)
    edges = (reference[:, None] + LAG + np.arange(9)[None, :] * (PERIOD + static) / 9).ravel()
    edges += ripple_amplitude * np.sin(2 * np.pi * ripple.RIPPLE_FREQUENCY * edges)
    edges += drift * (edges - edges[0]) / (CYCLES * PERIOD)
    return edges


def run(rises, falls=None, static=0.0, step=1e-12):
    """(time, phases, others) as read from a ripple deck, the line locked at delay T + static."""
    time = np.arange(0, TIMING.reference_edges(CYCLES)[-1] + PERIOD, step)
    starts = TIMING.reference_edges(CYCLES) + 20e-12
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


def figures(*arguments, **options):
    return ripple.figures(*arguments, TIMING, **options)


# timing

def test_timing_at_400_mhz_is_the_loop_bench_reference():
    timing = ripple.Timing(400e6)
    edges = loopbench.reference_edges(6)
    assert timing.reference_edges(6) == pytest.approx(edges, abs=1e-18)
    assert timing.reference_source(edges) == loopbench.reference_source(edges)
    assert timing.hold_release == pytest.approx(loopbench.HOLD_RELEASE, abs=1e-18)
    assert timing.point_span == pytest.approx(loopbench.POINT_SPAN, abs=1e-18)
    assert (timing.judged_cycles, timing.ripple_slots) == (16, 72)


def test_judged_cycles_cover_two_ripple_periods():
    # 6.9 and 10 reference cycles a ripple period, and 7.5 with its slots rounded down
    assert (ripple.Timing(345e6).judged_cycles, ripple.Timing(345e6).ripple_slots) == (14, 62)
    assert (ripple.Timing(500e6).judged_cycles, ripple.Timing(500e6).ripple_slots) == (20, 90)
    assert (ripple.Timing(375e6).judged_cycles, ripple.Timing(375e6).ripple_slots) == (15, 67)
    for bad in (0.0, -345e6, np.nan):
        with pytest.raises(ValueError):
            ripple.Timing(bad)


def pwl_points(source):
    numbers = re.findall(r"(\d[-+.\deE]*) (\{vdd\}|0)(?=\s)", source)
    return [(float(time), level != "0") for time, level in numbers]


def test_reference_runs_at_the_rate_with_half_a_period_high():
    timing = ripple.Timing(345e6)
    edges = timing.reference_edges(4)
    points = pwl_points(timing.reference_source(edges))
    rises = [time for (time, level), (_, before) in zip(points[1:], points) if level and not before]
    falls = [time for (time, level), (_, before) in zip(points[1:], points) if not level and before]
    assert np.array(rises) == pytest.approx(edges + loopbench.EDGE, abs=0.01 * PS)
    assert np.array(falls[1:]) == pytest.approx(edges + timing.period / 2 + loopbench.EDGE, abs=0.01 * PS)
    assert falls[0] == pytest.approx(loopbench.REFERENCE_FALL + loopbench.EDGE, abs=0.01 * PS)
    assert edges[0] == pytest.approx(loopbench.REFERENCE_FALL + timing.period / 2, abs=1e-18)


# known answers

def test_static_error_reads_as_its_sawtooth():
    static = 9 * PS
    result = figures(*run(output_edges(static), static=static), VDD)
    # taps at k (T + e) / 9 against k T / 9: a sawtooth of 8/9 e, rms e/9 sqrt(60/9)
    assert result["dj_pp_ps"] == pytest.approx(8.0, abs=0.05)
    assert result["dj_rms_ps"] == pytest.approx(np.sqrt(60 / 9), abs=0.05)
    assert result["static_phase_error_ps"] == pytest.approx(9.0, abs=0.05)


def test_static_error_of_either_sign():
    late = figures(*run(output_edges(4 * PS), static=4 * PS), VDD)
    early = figures(*run(output_edges(-8 * PS), static=-8 * PS), VDD)
    assert late["dj_pp_ps"] == pytest.approx(32 / 9, abs=0.05)
    assert early["dj_pp_ps"] == pytest.approx(64 / 9, abs=0.05)
    assert late["static_phase_error_ps"] == pytest.approx(4, abs=0.05)
    assert early["static_phase_error_ps"] == pytest.approx(-8, abs=0.05)


def test_ripple_swing_is_read_peak_to_peak():
    result = figures(*run(output_edges(ripple_amplitude=3 * PS)), VDD)
    assert result["dj_pp_ps"] == pytest.approx(6.0, abs=0.05)
    assert result["dj_rms_ps"] == pytest.approx(3 / np.sqrt(2), abs=0.05)
    assert result["static_phase_error_ps"] == pytest.approx(0, abs=0.05)
    assert abs(result["period_mean_shift_ps"]) < 0.05


def test_falling_edges_are_judged_apart_from_rising_ones():
    rises = output_edges()
    falls = output_edges(9 * PS) + GRID / 2
    result = figures(*run(rises, falls), VDD)
    assert result["dj_pp_ps"] == pytest.approx(0, abs=0.05)
    assert result["dj_fall_pp_ps"] == pytest.approx(8.0, abs=0.05)
    swapped = figures(*run(falls - GRID / 2, rises + GRID / 2), VDD)
    assert swapped["dj_pp_ps"] == pytest.approx(8.0, abs=0.05)
    assert swapped["dj_fall_pp_ps"] == pytest.approx(0, abs=0.05)


def test_drift_over_the_span_shows_between_the_ripple_periods():
    rising = figures(*run(output_edges(drift=2 * PS)), VDD)
    falling = figures(*run(output_edges(drift=-2 * PS)), VDD)
    # 2 ps over the run, and the first and last ripple period's edges have centres this far apart
    apart = (9 * TIMING.judged_cycles - TIMING.ripple_slots) * GRID / (CYCLES * PERIOD)
    assert rising["period_mean_shift_ps"] == pytest.approx(2 * apart, abs=0.05)
    assert falling["period_mean_shift_ps"] == pytest.approx(-2 * apart, abs=0.05)


@pytest.mark.parametrize("drift", [5 * PS, -5 * PS])
def test_run_still_settling_fails(drift):
    with pytest.raises(ValueError, match="settled"):
        figures(*run(output_edges(drift=drift)), VDD)


def test_grid_is_tied_to_the_reference_not_the_output():
    reference = TIMING.reference_edges(30)
    edges = output_edges()
    time = np.arange(0, reference[-1], 1e-12)
    levels = np.tile([VDD, 0.0], edges.size)
    both = np.sort(np.concatenate([edges, edges + GRID / 2]))
    output = ramped(time, both, levels)
    # a period of T + 1 ps in the output is a ramp of 12 ps over 12 cycles against the reference
    stretched = reference[0] + (edges - reference[0]) * (1 + 1 * PS / PERIOD)
    both = np.sort(np.concatenate([stretched, stretched + GRID / 2]))
    _, quiet, _ = ripple.grid_errors(time, output, VDD / 2, reference, 8, 12)
    _, errors, _ = ripple.grid_errors(time, ramped(time, both, levels), VDD / 2, reference, 8, 12)
    assert np.ptp(quiet) == pytest.approx(0, abs=0.02 * PS)
    assert np.ptp(errors) == pytest.approx(12 * PS * 107 / 108, abs=0.1 * PS)


# broken runs

def test_missing_output_edge_fails():
    rises = output_edges()
    rises = np.delete(rises, 9 * ripple.SETTLE_CYCLES + 40)
    with pytest.raises(ValueError, match="slot"):
        figures(*run(rises), VDD)


def test_extra_output_edge_fails():
    rises = output_edges()
    extra = rises[9 * ripple.SETTLE_CYCLES + 40] + GRID / 4
    rises = np.sort(np.append(rises, extra))
    falls = rises + GRID / 8
    with pytest.raises(ValueError, match="slot"):
        figures(*run(rises, falls), VDD)


def test_garbled_output_fails():
    time, phases, others = run(output_edges())
    output = others[-1].copy()
    output[5000] = np.nan
    with pytest.raises(ValueError):
        figures(time, phases, others[:-1] + (output,), VDD)


def test_short_run_fails():
    time, phases, others = run(output_edges())
    keep = time < TIMING.reference_edges(CYCLES)[ripple.SETTLE_CYCLES + 10]
    with pytest.raises(ValueError):
        figures(time[keep], [phase[keep] for phase in phases], tuple(o[keep] for o in others), VDD)


def test_run_cut_at_its_stop_gives_the_same_figures():
    time, phases, others = run(output_edges(static=3 * PS, ripple_amplitude=2 * PS), static=3 * PS)
    keep = time <= TIMING.reference_edges(CYCLES)[-1] + TIMING.run_tail
    whole = figures(time, phases, others, VDD)
    cut = figures(time[keep], [phase[keep] for phase in phases], tuple(o[keep] for o in others), VDD)
    assert cut == pytest.approx(whole, abs=1e-9)


def test_slot_errors_of_known_edges():
    slots = 1e-9 + GRID * np.arange(18)
    shifts = 2 * PS * np.cos(np.arange(18))
    _, offsets = ripple.slot_errors(slots + shifts, 1e-9, 18, GRID)
    assert offsets == pytest.approx(shifts, abs=1e-16)
    with pytest.raises(ValueError):
        ripple.slot_errors(np.delete(slots, 5), 1e-9, 18, GRID)
    with pytest.raises(ValueError):
        ripple.slot_errors(slots[::-1], 1e-9, 18, GRID)
    # a tenth of a slot off, inside the default third and outside a twentieth
    moved = slots.copy()
    moved[7] += GRID / 10
    assert ripple.slot_errors(moved, 1e-9, 18, GRID)[1][7] == pytest.approx(GRID / 10, abs=1e-16)
    with pytest.raises(ValueError):
        ripple.slot_errors(moved, 1e-9, 18, GRID, GRID / 20)


# lock point

def line_phases(delays, step=1e-12):
    """(time, phases) of a line that passes reference edge k with delays[k], phase 0 20 ps after the edge."""
    reference = TIMING.reference_edges(len(delays))
    time = np.arange(0, reference[-1] + 1.3 * PERIOD, step)
    starts = reference + 20e-12
    phases = [square(time, [start + k * delay / 9 for start, delay in zip(starts, delays)], 0.3 * PERIOD)
              for k in range(10)]
    return time, phases


def test_point_delay_reads_edge_two():
    delays = [PERIOD - 15 * PS, PERIOD - 5 * PS, PERIOD + 40 * PS, PERIOD + 41 * PS]
    time, phases = line_phases(delays)
    assert ripple.point_delay(time, phases, VDD, TIMING) == pytest.approx(PERIOD + 40 * PS, abs=0.05 * PS)


def test_point_delay_of_a_short_or_shifted_run_fails():
    time, phases = line_phases([PERIOD] * 4)
    keep = time < TIMING.reference_edges(3)[2] + 0.5 * PERIOD
    with pytest.raises(ValueError):
        ripple.point_delay(time[keep], [phase[keep] for phase in phases], VDD, TIMING)
    shifted = [np.roll(phase, int(0.4 * PERIOD / 1e-12)) for phase in phases]
    with pytest.raises(ValueError):
        ripple.point_delay(time, shifted, VDD, TIMING)
    # the same line against a 400 MHz reference is out of step by edge two
    with pytest.raises(ValueError):
        ripple.point_delay(time, phases, VDD, ripple.Timing(400e6))


def test_lock_voltage_moves_against_the_delay_error():
    slow = PERIOD * np.exp(0.012)
    assert ripple.lock_voltage(0.34, slow, -6.0, PERIOD) == pytest.approx(0.342, abs=1e-9)
    assert ripple.lock_voltage(0.34, PERIOD / np.exp(0.012), -6.0, PERIOD) == pytest.approx(0.338, abs=1e-9)
    assert ripple.lock_voltage(0.34, PERIOD, -6.0, PERIOD) == pytest.approx(0.34, abs=1e-12)
    # the period is the target: a delay of 2.5 ns is long against 345 MHz' period, short against 320 MHz'
    assert ripple.lock_voltage(0.34, 2.5e-9, -6.0, 1 / 320e6) == pytest.approx(0.34 - np.log(1.25) / 6, abs=1e-9)
    assert ripple.lock_voltage(0.34, 2.5e-9, -6.0, PERIOD) == pytest.approx(0.34 - np.log(PERIOD / 2.5e-9) / 6,
                                                                            abs=1e-9)
    for slope in (0.0, 6.0, np.nan):
        with pytest.raises(ValueError):
            ripple.lock_voltage(0.34, slow, slope, PERIOD)
    for delay in (0.0, -PERIOD, np.nan):
        with pytest.raises(ValueError):
            ripple.lock_voltage(0.34, delay, -6.0, PERIOD)
    for period in (0.0, np.nan):
        with pytest.raises(ValueError):
            ripple.lock_voltage(0.34, slow, -6.0, period)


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
    edges = TIMING.reference_edges(CYCLES)
    deck = ripple.Run("ripple", edges, edges[-1] + PERIOD / 2, 0.34)
    text = ripple.top_deck(deck, TIMING, 1, [(0.0, 0.34)], TIMING.hold_release, loopbench.hold_probes(), 1.4e-12,
                           0.010, header, netlist, "test")
    assert f".tran 1.4e-12 {deck.stop:.6e}" in text
    assert ".option klu" in text and "sin({vdd} 0.005 5e+07)" in text
    assert TIMING.reference_source(edges) in text
    assert f"{TIMING.hold_release:.6e} 1" in text


# band search

def nominal_tables(bands):
    blocks = blk.nominal()
    return {band: (blocks.tuning[band], dict(zip(blocks.tuning[band][0], [blocks.stall_ratio[band]] * 10)))
            for band in bands}


def test_search_on_the_nominal_line_picks_the_model_band():
    bench = load_bench()
    blocks = blk.nominal()
    band, v_lock, _ = bench.search(blocks.preset_v, nominal_tables(blk.BANDS), blocks.vdd)
    assert band == loop.choose_band(blocks, bench.RATE)[0] == 2
    assert v_lock == pytest.approx(blk.vcntl_for(blocks, 2, 1 / bench.RATE), abs=1e-4)


def test_search_asks_for_a_band_not_measured():
    bench = load_bench()
    blocks = blk.nominal()
    with pytest.raises(KeyError) as missing:
        bench.search(blocks.preset_v, nominal_tables((0,)), blocks.vdd)
    assert missing.value.args[0] == 1
    with pytest.raises(KeyError) as missing:
        bench.search(blocks.preset_v, nominal_tables((0, 1)), blocks.vdd)
    assert missing.value.args[0] == 2
    assert bench.search(blocks.preset_v, nominal_tables((0, 1, 2)), blocks.vdd)[0] == 2


def test_chains_run_only_for_the_bands_that_the_search_reaches(monkeypatch):
    bench = load_bench()
    blocks = blk.nominal()
    measured = []
    monkeypatch.setattr(bench, "preset_voltage", lambda *arguments: blocks.preset_v)
    monkeypatch.setattr(bench, "line_table",
                        lambda band, *arguments: measured.append(band) or nominal_tables((band,))[band])
    band, v_lock, _ = bench.choose_band(0.7, "header", "netlist", "work")
    assert (band, measured) == (2, [0, 1, 2])
    assert v_lock == pytest.approx(blk.vcntl_for(blocks, 2, PERIOD), abs=1e-4)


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


# the step of the ripple bench's decks follows the lock-point deck

def test_deck_step_reads_the_tran_line_of_the_deck_that_ran(tmp_path):
    (tmp_path / "point.sp").write_text("* deck\n.tran 4e-12 1.0e-08\n.end\n")
    assert ripple.deck_step(tmp_path, "point") == pytest.approx(4e-12)
    (tmp_path / "two.sp").write_text("* deck\n.tran 4e-12 1.0e-08\n.tran 3e-12 1.0e-08\n.end\n")
    (tmp_path / "zero.sp").write_text("* deck\n.tran 0 1.0e-08\n.end\n")
    for name in ("two", "missing"):
        with pytest.raises(ripple.spice.SimulationError):
            ripple.deck_step(tmp_path, name)
    with pytest.raises(ValueError):
        ripple.deck_step(tmp_path, "zero")


@pytest.mark.parametrize("stops_at, expected", [((), 4e-12), (("4e-12",), 3e-12)])
def test_lock_point_runs_at_the_long_step_or_else_at_the_fallback(tmp_path, monkeypatch, stops_at, expected):
    steps = []

    def run(deck, name, workdir, stop_time=None, timeout=None, niceness=None):
        step = ripple.spice.TRAN_LINE.search(deck).group(1)
        steps.append(step)
        (workdir / f"{name}.sp").write_text(deck)
        if step in stops_at:
            (workdir / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 4.6e-09\n")
            raise ripple.spice.SimulationError(f"{name}: stopped")
        return "sim_end = 1e-08\n"

    monkeypatch.setattr(ripple.spice, "run", run)
    monkeypatch.setattr(ripple.loopbench, "read_run", lambda path, columns: (None, None, None))
    # the line held at 0.34 V gives one period, so the lock point stays there
    monkeypatch.setattr(ripple, "point_delay", lambda time, phases, vdd, timing: timing.period)
    (tmp_path / "point").mkdir()
    v_lock, step = ripple.find_lock_point(TIMING, 2, 0.34, -6.0, VDD, tmp_path / "h.spice", tmp_path / "c.spice",
                                          tmp_path)
    assert v_lock == pytest.approx(0.34) and step == pytest.approx(expected)
    assert steps == ["4e-12"] + ["3e-12"] * len(stops_at)
