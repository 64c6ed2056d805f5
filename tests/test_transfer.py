import cmath
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from model import loop
from shudlx import ripple, transfer
from tests.waveforms import VDD, square

PS = 1e-12
ROOT = Path(__file__).resolve().parent.parent
OMEGA = 2 * math.pi / transfer.MODULATION_CYCLES


def load_bench():
    spec = importlib.util.spec_from_file_location("transfer_bench", ROOT / "benches" / "transfer.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def sampled_loop(a, lag, cycles, period=1.0, amplitude=0.01, start_error=0.0):
    """Delays and periods of a first-order sampled loop with a line lag, driven by the bench's modulation.

    The delay of edge n is the lagged control averaged over the edge's
    flight, stepped as in loop.lag_shares, and the pump moves the control by
    -a times the error of each edge as the next edge is launched.
    """
    edges = period * np.arange(cycles + 1) + transfer.phase_offsets(cycles + 1, amplitude)
    periods = np.diff(edges)
    shares = [1.0] if lag == 0 else [1 - lag * (1 - math.exp(-1 / lag)) * math.exp(-k / lag) for k in range(cycles)]
    moves = []
    delays = np.empty(cycles)
    for n in range(cycles):
        delays[n] = period * (1.0 + start_error) + sum(move * shares[min(n - m - 1, len(shares) - 1)]
                                                       for m, move in enumerate(moves))
        moves.append(-a * (delays[n] - periods[n]))
    return delays, periods


# sine fit

def test_sine_fit_reads_a_known_phasor_through_an_offset_and_a_drift():
    n = np.arange(20)
    values = 3.0 + 0.01 * n + 2.0 * np.cos(OMEGA * n + 0.7)
    phasor, residual = transfer.sine_fit(values)
    assert abs(phasor) == pytest.approx(2.0, rel=1e-9)
    assert cmath.phase(phasor) == pytest.approx(0.7, abs=1e-9)
    assert residual < 1e-12


def test_sine_fit_counts_cycles_from_first():
    n = np.arange(7, 27)
    phasor, _ = transfer.sine_fit(np.cos(OMEGA * n - 0.3), first=7)
    assert cmath.phase(phasor) == pytest.approx(-0.3, abs=1e-9)


@pytest.mark.parametrize("bad", [[], [1.0] * 3, [1.0, np.nan] * 5, "text", [[1.0, 2.0]] * 6])
def test_sine_fit_refuses_missing_or_garbled_values(bad):
    with pytest.raises(ValueError):
        transfer.sine_fit(bad)


# transfer from the fitted sines

@pytest.mark.parametrize("a, lag", [(0.2, 0.0), (0.456, 0.0), (0.3, 0.34), (0.53, 0.34)])
def test_transfer_of_a_sampled_loop_matches_the_model(a, lag):
    cycles = 120
    delays, periods = sampled_loop(a, lag, cycles)
    first = cycles - 2 * transfer.MODULATION_CYCLES
    response, _ = transfer.transfer_at(delays[first:], periods[first:], first)
    expected = loop.coupled_response(a, 0.0, 0.0, [OMEGA], lag=lag)[0][0]
    assert abs(response) == pytest.approx(abs(expected), rel=2e-3)
    assert cmath.phase(response) == pytest.approx(cmath.phase(expected), abs=3e-3)


def test_the_limit_gain_without_lag_sits_at_half_power():
    delays, periods = sampled_loop(0.456, 0.0, 120)
    response, _ = transfer.transfer_at(delays[100:], periods[100:], 100)
    assert abs(response) == pytest.approx(2 ** -0.5, abs=0.002)


def test_a_slow_start_error_is_taken_by_the_drift_term():
    # a start error that is still dying away adds a slope, not a sine
    clean, periods = sampled_loop(0.3, 0.34, 40)
    slow, _ = sampled_loop(0.3, 0.34, 40, start_error=0.05)
    first = 20
    base, _ = transfer.transfer_at(clean[first:], periods[first:], first)
    moved, _ = transfer.transfer_at(slow[first:], periods[first:], first)
    assert abs(moved) == pytest.approx(abs(base), rel=0.02)


def test_twice_the_answer_reads_twice_the_transfer():
    delays, periods = sampled_loop(0.3, 0.0, 60)
    once, _ = transfer.transfer_at(delays[40:], periods[40:], 40)
    twice, _ = transfer.transfer_at(1.0 + 2 * (delays[40:] - 1.0), periods[40:], 40)
    assert abs(twice) == pytest.approx(2 * abs(once), rel=1e-6)


def test_an_answer_of_the_wrong_sign_reads_half_a_turn_away():
    delays, periods = sampled_loop(0.3, 0.0, 60)
    right, _ = transfer.transfer_at(delays[40:], periods[40:], 40)
    wrong, _ = transfer.transfer_at(2.0 - delays[40:], periods[40:], 40)
    assert abs(cmath.phase(wrong / right)) == pytest.approx(math.pi, abs=1e-6)


def test_a_delay_that_is_no_sine_fails():
    delays, periods = sampled_loop(0.3, 0.0, 60)
    delays = delays.copy()
    delays[45] += 0.2
    with pytest.raises(ValueError, match="fit leaves"):
        transfer.transfer_at(delays[40:], periods[40:], 40)


def test_unmodulated_periods_fail():
    with pytest.raises(ValueError, match="no modulation"):
        transfer.transfer_at(np.ones(20), np.ones(20), 0)


def test_delays_and_periods_must_pair():
    with pytest.raises(ValueError, match="delays for"):
        transfer.transfer_at(np.ones(20), np.ones(19), 0)


# the whole figure from waveforms

def line_run(rate, a, lag, step=1e-12):
    """(run, time, phases, others) of a line whose delays follow a sampled loop, as a transfer deck reads them."""
    timing = ripple.Timing(rate)
    cycles = transfer.SETTLE_CYCLES + transfer.JUDGED_PERIODS * transfer.MODULATION_CYCLES + 2
    edges = timing.reference_edges(cycles) + transfer.phase_offsets(cycles)
    delays, _ = sampled_loop(a, lag, cycles - 1, timing.period, transfer.AMPLITUDE)
    # phase 0 one stage after each reference edge, phase k a ninth of that edge's delay further
    starts = edges[:-1] + timing.period / 18
    time = np.arange(0, edges[-1] + timing.period, step)
    start_high = square(time, [-1e-9], 1e-9 + 0.3e-9)
    phases = [np.maximum(square(time, starts + k * delays / 9, 0.3 * timing.period), start_high)
              for k in range(10)]
    flat = np.zeros_like(time)
    others = (np.full_like(time, 0.34), flat, flat, flat, flat, flat, flat)
    return ripple.Run("transfer", edges, edges[-1], 0.34), time, phases, others, timing


def test_figures_read_the_transfer_of_the_simulated_line():
    run, time, phases, others, timing = line_run(320e6, 0.3, 0.34)
    found = transfer.figures(run, time, phases, others, VDD, timing)
    expected = abs(loop.coupled_response(0.3, 0.0, 0.0, [OMEGA], lag=0.34)[0][0])
    # the run holds only seven settling cycles, as the bench's does
    assert found["h_fref10"] == pytest.approx(expected, rel=0.03)


def test_figures_refuse_a_flag_in_the_judged_cycles():
    run, time, phases, others, timing = line_run(320e6, 0.3, 0.34)
    over = np.where(time > timing.first_edge + 12 * timing.period, VDD, 0.0)
    with pytest.raises(ValueError, match="flag held"):
        transfer.figures(run, time, phases, (others[0], over) + others[2:], VDD, timing)


def test_figures_refuse_a_run_cut_short():
    run, time, phases, others, timing = line_run(320e6, 0.3, 0.34)
    keep = time < run.edges[-8]
    with pytest.raises(ValueError):
        transfer.figures(run, time[keep], [p[keep] for p in phases], tuple(o[keep] for o in others), VDD, timing)


def test_phase_offsets_are_a_sine_of_the_modulation_period():
    offsets = transfer.phase_offsets(20)
    assert offsets[0] == 0.0
    assert np.max(offsets) == pytest.approx(transfer.AMPLITUDE, rel=0.05)
    assert offsets[:10] == pytest.approx(offsets[10:], abs=1e-18)


# bench

def test_bench_cases_cover_the_fast_corner_hot_and_cold():
    bench = load_bench()
    assert bench.CASES["ff"] == [(320e6, 110.0, 3)]
    assert (345e6, None, 2) in bench.MORE_CASES["ff"]
    assert all(bench.MORE_CASES[corner] for corner in ("tt", "ss", "ff"))


def test_hot_header_takes_the_new_temperature(tmp_path):
    bench = load_bench()
    header = tmp_path / "header.spice"
    header.write_text("* ff\n.include models\n.temp -10.0\n.param vdd=0.735\n")
    moved = bench.corner_header(header, 110.0, tmp_path / "hot")
    assert ".temp 110\n" in moved.read_text()
    assert ".temp -10" not in moved.read_text()
    assert bench.corner_header(header, None, tmp_path / "cold") == header


def test_hot_header_refuses_a_header_without_one_temperature(tmp_path):
    bench = load_bench()
    header = tmp_path / "header.spice"
    header.write_text("* ff\n.include models\n")
    with pytest.raises(Exception, match="temp"):
        bench.corner_header(header, 110.0, tmp_path / "hot")


@pytest.mark.parametrize("every, corner", [("yes", "ff"), ("0", "tt")])
def test_bench_refuses_a_garbled_switch_or_a_corner_without_cases(monkeypatch, tmp_path, every, corner):
    bench = load_bench()
    for name in ("header", "netlist"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_PROCESS", corner)
    monkeypatch.setenv("TRANSFER_ALL", every)
    monkeypatch.setattr("sys.argv", ["transfer.py"])
    with pytest.raises(Exception, match="TRANSFER_ALL"):
        bench.main()
