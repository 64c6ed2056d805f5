import numpy as np
import pytest

from shudlx import loop
from tests.waveforms import VDD, square

PERIOD = 2.5e-9


def run(delays, up_width=0.0, over_cycles=()):
    time = np.arange(0, (len(delays) + 4) * PERIOD, 1e-12)
    ref = 1e-9 + PERIOD * np.arange(len(delays))
    fb = ref + np.asarray(delays)
    phases = [square(time, ref + k * (fb - ref) / 9, PERIOD / 2) for k in range(10)]
    vcntl = 0.3 + 1e-3 * time / PERIOD
    over = square(time, [ref[k] - 0.1e-9 for k in over_cycles], 0.2e-9)
    under = np.zeros_like(time)
    up = square(time, ref + 0.2e-9, up_width) if up_width else np.zeros_like(time)
    down = np.zeros_like(time)
    return loop.cycles(time, phases, vcntl, over, under, up, down, VDD, PERIOD)


def test_errors_follow_the_line_delay_by_count():
    delays = [1.7 * PERIOD, 1.2 * PERIOD, 1.01 * PERIOD, 0.98 * PERIOD, PERIOD + 3e-12]
    rows, errors = run(delays)
    assert errors == pytest.approx(np.asarray(delays) - PERIOD, abs=0.2e-12)
    assert [row[0] for row in rows] == [0, 1, 2, 3, 4]
    assert rows[0][3] == pytest.approx(0.7 * PERIOD * 1e12, abs=0.2)


def test_flags_and_pump_time_per_cycle():
    rows, _ = run([1.6 * PERIOD] * 4, up_width=0.5e-9, over_cycles=(1, 2))
    assert [row[4] for row in rows] == [0, 1, 1, 0]
    assert [row[5] for row in rows] == [0, 0, 0, 0]
    assert [row[6] for row in rows] == pytest.approx([0.5] * 4, abs=0.02)
    assert [row[7] for row in rows] == pytest.approx([0.0] * 4, abs=1e-9)


def test_pump_time_between_coarse_samples():
    # a 3.7 ps time step puts the pulse edges between samples
    time = np.arange(0, 8 * PERIOD, 3.7e-12)
    ref = 1e-9 + PERIOD * np.arange(4)
    phases = [square(time, ref + k * PERIOD / 9, PERIOD / 2) for k in range(10)]
    flat = np.zeros_like(time)
    up = square(time, ref + 0.2e-9, 0.3e-9)
    down = square(time, ref + 0.6e-9, 0.1e-9)
    rows, _ = loop.cycles(time, phases, flat, flat, flat, up, down, VDD, PERIOD)
    # each pulse is above vdd/2 for its width less one 10 ps ramp
    assert [row[6] for row in rows] == pytest.approx([0.29] * 4, abs=1e-4)
    assert [row[7] for row in rows] == pytest.approx([0.09] * 4, abs=1e-4)


def test_vcntl_read_at_each_reference_edge():
    rows, _ = run([PERIOD] * 3)
    assert [row[2] for row in rows] == pytest.approx([0.3 + 1e-3 * (1e-9 + k * PERIOD) / PERIOD
                                                      for k in range(3)], abs=1e-5)


def test_lock_figures_settled_and_unsettled():
    settled = np.concatenate([[400e-12, 100e-12, 30e-12], 4e-12 + 20e-12 * 0.7 ** np.arange(40)])
    locked, cycle, static = loop.lock_figures(settled, PERIOD)
    assert locked and cycle == 3
    assert static == pytest.approx(4e-12, abs=0.2e-12)
    locked, cycle, static = loop.lock_figures(np.full(30, 40e-12), PERIOD)
    assert not locked and static is None and cycle == 30


def test_dead_line_fails():
    time = np.arange(0, 10 * PERIOD, 1e-12)
    ref = 1e-9 + PERIOD * np.arange(6)
    phases = [square(time, ref + k * 0.3e-9, PERIOD / 2) for k in range(9)]
    flat = np.zeros_like(time)
    with pytest.raises(ValueError):
        loop.cycles(time, phases + [flat], flat, flat, flat, flat, flat, VDD, PERIOD)


def test_edges_before_start_are_left_out():
    delays = [1.5 * PERIOD] * 6
    time = np.arange(0, 10 * PERIOD, 1e-12)
    ref = 1e-9 + PERIOD * np.arange(6)
    phases = [square(time, ref + k * 1.5 * PERIOD / 9, PERIOD / 2) for k in range(10)]
    flat = np.zeros_like(time)
    rows, errors = loop.cycles(time, phases, flat, flat, flat, flat, flat, VDD, PERIOD, start=ref[2] - 1e-12)
    assert rows[0][1] == pytest.approx(ref[2] * 1e9 + 0.005, abs=1e-3)
    assert errors == pytest.approx(np.full(4, 0.5 * PERIOD), abs=0.2e-12)


def test_table_has_the_plot_columns(tmp_path):
    rows, _ = run([PERIOD] * 3)
    path = tmp_path / "lock.csv"
    loop.write_table(rows, path)
    lines = path.read_text().splitlines()
    assert lines[0] == "cycle,time_ns,vcntl_v,error_ps,over,under,up_ns,down_ns"
    assert len(lines) == 4
