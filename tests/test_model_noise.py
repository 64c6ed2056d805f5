import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import noise
from shudlx import spice

PERIOD = 2.5e-9
F_REF = 1 / PERIOD
A = 0.25
KD = 15e-9
C_LOOP = 2.5e-12


# integration

def test_white_density_gives_its_known_rms():
    freq = np.geomspace(1e5, 2e8, 400)
    density = np.full_like(freq, 1e-33)
    assert noise.integrate(freq, density) == pytest.approx(math.sqrt(1e-33 * (2e8 - 1e5)), rel=1e-9)


def test_twice_the_density_is_root_two_more_jitter():
    freq = np.geomspace(1e4, 1e9, 500)
    density = 1e-30 / freq
    ratio = noise.integrate(freq, 2 * density) / noise.integrate(freq, density)
    assert ratio == pytest.approx(math.sqrt(2), rel=1e-9)
    assert noise.integrate(freq, density) == pytest.approx(math.sqrt(1e-30 * math.log(2e8 / 1e5)), rel=1e-3)


def test_integration_fails_on_a_short_or_garbled_density():
    freq = np.geomspace(1e6, 2e8, 50)
    with pytest.raises(noise.NoiseError):
        noise.integrate(freq, np.ones_like(freq))
    freq = np.geomspace(1e5, 2e8, 50)
    density = np.ones_like(freq)
    density[3] = np.nan
    with pytest.raises(noise.NoiseError):
        noise.integrate(freq, density)
    with pytest.raises(noise.NoiseError):
        noise.integrate(freq, -np.ones_like(freq))


def test_phase_noise_of_a_known_jitter_density():
    # 1e-30 s^2/Hz at 3.6 GHz: (2 pi 3.6e9)^2 1e-30 / 2 = 2.558e-10, -95.92 dBc/Hz
    assert noise.phase_noise_dbc(1e-30, 3.6e9) == pytest.approx(-95.92, abs=0.01)


# edge sequence and loop shaping

def single_edge_white(variance):
    weights = np.zeros(noise.EDGES)
    weights[5] = 1.0
    return weights, variance


def test_white_noise_on_one_edge_spreads_over_the_edge_rate():
    freq = np.geomspace(1e5, 2e8, 300)
    weights, variance = single_edge_white(1e-24)
    source = {"direct": weights, "density": np.full_like(freq, 2 * variance / F_REF), "detector": None}
    density = noise.output_density(freq, PERIOD, A, KD, C_LOOP, 0.0, {"one": [source]})["one"]
    # s^2 / 18 spread over 0 to 18 f_ref / 2
    expected = variance / noise.EDGES / (noise.EDGES * F_REF / 2)
    assert density == pytest.approx(np.full_like(freq, expected), rel=1e-9)


def common_line_source(freq, density):
    """A delay noise shared by every stage, as a vcntl noise: what the loop can correct."""
    return {"bias": True, "density": density}


def test_loop_removes_common_line_noise_well_inside_its_bandwidth():
    freq = np.array([1e5, 1e6, 1.9e8])
    density = noise.output_density(freq, PERIOD, A, KD, C_LOOP, 0.0,
                                   {"bias": [common_line_source(freq, np.ones_like(freq))]})["bias"]
    # open loop, each edge carries (k + 1) / 9 of Kd B
    taps, senses, times = noise.edge_positions(PERIOD)
    share = (taps + 1) / noise.STAGES
    open_loop = np.abs(np.sum(KD * share * np.exp(-2j * np.pi * freq[:, None] * times), axis=1)) ** 2 / 18 ** 2
    assert density[0] / open_loop[0] < 1e-3
    assert density[0] < density[1] < density[2]
    # near f_ref / 2 the sampled loop's error transfer peaks a little above one
    z = np.exp(2j * np.pi * freq[2] * PERIOD)
    error = abs(z - 1) ** 2 / abs(z - 1 + A * (1 + (1 - z) / 9)) ** 2
    assert density[2] / open_loop[2] == pytest.approx(error, rel=1e-6)
    assert 1.2 < error < 1.6


def test_pump_charge_is_low_passed_with_gain_kd_over_a_c():
    freq = np.array([1e5, 1e9 / 5.1])
    density = noise.output_density(freq, PERIOD, A, KD, C_LOOP, 0.0,
                                   {"pump": [{"charge": True, "density": np.ones_like(freq)}]})["pump"]
    taps, _, _ = noise.edge_positions(PERIOD)
    mean_share = np.sum((taps + 1) / noise.STAGES) / noise.EDGES
    assert density[0] == pytest.approx((KD / (A * C_LOOP) * mean_share) ** 2, rel=0.01)
    assert density[1] < 0.05 * density[0]


def test_loop_gain_sets_where_common_noise_returns():
    freq = np.array([2e5])
    sources = {"bias": [common_line_source(freq, np.ones_like(freq))]}
    slow = noise.output_density(freq, PERIOD, 0.1, KD, C_LOOP, 0.0, sources)["bias"]
    fast = noise.output_density(freq, PERIOD, 0.2, KD, C_LOOP, 0.0, sources)["bias"]
    # a high-pass of first order: doubling a quarters the residue below the bandwidth
    assert slow / fast == pytest.approx(4, rel=0.05)


def test_loop_copies_rising_stage_noise_onto_falling_edges():
    # Well inside the bandwidth the loop takes each rising edge's phase 9 error off all 18
    # edges. A stage j >= 1 moves 10 - j rising edges, so its cycle sum becomes 10 - j - 12
    # with the loop. Stage 0 (9 edges) is seen by the detector on both sides and left alone.
    freq = np.array([1e3])
    sources = noise.line_sources(1e-24, 0.0, freq, F_REF)
    with_loop = noise.output_density(freq, PERIOD, A, KD, C_LOOP, 0.0, {"line": sources})["line"]
    weak_loop = noise.output_density(freq, PERIOD, 1e-7, KD, C_LOOP, 0.0, {"line": sources})["line"]
    plain = sum((10 - j) ** 2 for j in range(1, 10)) + 81
    corrected = sum((10 - j - 12) ** 2 for j in range(1, 10)) + 81
    assert with_loop[0] / weak_loop[0] == pytest.approx((corrected + plain) / (2 * plain), rel=0.01)
    assert weak_loop[0] == pytest.approx(2 * plain * 2e-24 / F_REF / 18 ** 2, rel=0.01)


# ISF and the noise along an edge

def test_edge_jitter_of_a_flat_isf():
    offsets = np.linspace(0, 100e-12, 11)
    h = np.full_like(offsets, 2e4)
    variance, flicker = noise.edge_jitter(offsets, h, np.full_like(offsets, 4e-24), np.full_like(offsets, 1e-20))
    assert variance == pytest.approx(4e8 * 2e-24 * 100e-12, rel=1e-9)
    assert flicker == pytest.approx((2e4 * 1e-10 * 100e-12) ** 2, rel=1e-9)
    double, _ = noise.edge_jitter(offsets, h, np.full_like(offsets, 8e-24), np.zeros_like(offsets))
    assert double == pytest.approx(2 * variance, rel=1e-9)


def test_edge_jitter_needs_ordered_kicks():
    with pytest.raises(noise.NoiseError):
        noise.edge_jitter([0, 2e-12, 1e-12], [1, 1, 1], [1, 1, 1], [0, 0, 0])


def write_isf(path, rises, kicks, shape, stage_delay, swap=False):
    time = np.arange(0, rises[-1] + 4 * stage_delay, 2e-12)
    period = PERIOD

    def square(delay, shifts):
        wave = np.zeros_like(time)
        for index, rise in enumerate(rises):
            for sense in (0, 1):
                edge = rise + sense * period / 2 + delay + shifts.get((index, sense), 0.0)
                sign = 1 if sense == 0 else -1
                wave = np.where(time >= edge - period / 4, 0.3 * sign * np.tanh((time - edge) / 30e-12), wave)
        return wave

    b = square(2 * stage_delay, {})
    shifts = {}
    for centre, cycle, sense in kicks:
        crossing = rises[cycle] + sense * period / 2 + 2 * stage_delay
        value = shape(centre - crossing) * noise.KICK_CHARGE
        shifts[(cycle, sense)] = value if sense == 0 else -value
    plus = square(3 * stage_delay, shifts)
    minus = square(3 * stage_delay, {key: -value for key, value in shifts.items()})
    if swap:
        plus, minus = minus, plus
    level = np.full_like(time, 0.5)
    columns = [plus, minus, b, b] + [level] * 8 + [np.full_like(time, 0.29), np.full_like(time, 0.41)]
    data = np.column_stack([time] + [value for column in columns for value in (time, column)][1:])
    np.savetxt(path, data)


def isf_case(tmp_path, swap=False):
    stage_delay = PERIOD / 9
    rises, kicks = noise.kick_schedule(PERIOD, stage_delay)

    def shape(offset):
        return 5e4 * math.exp(-((offset + 100e-12) / 120e-12) ** 2)

    path = tmp_path / "isf.dat"
    write_isf(path, rises, kicks, shape, stage_delay, swap)
    return path, rises, kicks, shape


def test_isf_is_read_back_from_known_edge_shifts(tmp_path):
    path, rises, kicks, shape = isf_case(tmp_path)
    offsets, h, bias = noise.isf_results(path, rises, kicks, PERIOD)
    assert len(h) == 2 * noise.KICKS_PER_EDGE
    assert np.all(np.diff(offsets) > 0)
    expected = np.array([shape(offset) for offset in offsets])
    assert h == pytest.approx(expected, abs=0.01 * expected.max())
    assert bias[:, 4] == pytest.approx(0.29) and bias[:, 5] == pytest.approx(0.41)


def test_isf_sign_follows_the_kicked_chain(tmp_path):
    path, rises, kicks, shape = isf_case(tmp_path, swap=True)
    _, h, _ = noise.isf_results(path, rises, kicks, PERIOD)
    assert np.min(h) < 0 and np.max(h) < 0.01 * -np.min(h)


def test_isf_fails_when_the_kicks_miss_part_of_it(tmp_path):
    stage_delay = PERIOD / 9
    rises, kicks = noise.kick_schedule(PERIOD, stage_delay)
    path = tmp_path / "isf.dat"
    write_isf(path, rises, kicks, lambda offset: 5e4 * math.exp(-((offset + 500e-12) / 200e-12) ** 2), stage_delay)
    with pytest.raises(noise.NoiseError):
        noise.isf_results(path, rises, kicks, PERIOD)


def test_isf_fails_without_the_kicked_edges(tmp_path):
    path, rises, kicks, _ = isf_case(tmp_path)
    data = np.loadtxt(path)
    data[:, 1] = 0.3
    np.savetxt(path, data)
    with pytest.raises(noise.NoiseError):
        noise.isf_results(path, rises, kicks, PERIOD)


def test_cmos_node_jitter():
    variance, flicker = noise.node_jitter(4e-24, 1e-20, -20e-6, 30e-12)
    assert variance == pytest.approx(2e-24 * 30e-12 / 4e-10, rel=1e-9)
    assert flicker == pytest.approx(1e-20 * (30e-12 / 20e-6) ** 2, rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.node_jitter(4e-24, 0.0, 0.0, 30e-12)


# spectra

def write_spectrum(path, freq, amplitude):
    np.savetxt(path, np.column_stack([freq, amplitude]))


def test_white_and_flicker_are_fitted(tmp_path):
    freq = np.geomspace(1e4, 1e9, 11)
    path = tmp_path / "stage.dat"
    write_spectrum(path, freq, np.sqrt(3e-24 + 6e-20 / freq))
    found = noise.read_spectrum(path)
    white, flicker = noise.fit_white_flicker(*found)
    assert white == pytest.approx(3e-24, rel=1e-6)
    assert flicker == pytest.approx(6e-20, rel=1e-6)


def test_a_missing_noise_output_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        noise.read_spectrum(tmp_path / "absent.dat")


def test_a_garbled_noise_output_fails(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text("1e4 2e-12\n1e5 abc\n")
    with pytest.raises(ValueError):
        noise.read_spectrum(path)
    freq = np.geomspace(1e4, 1e9, 11)
    write_spectrum(path, freq[::-1], np.full_like(freq, 1e-12))
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(path)
    amplitude = np.full_like(freq, 1e-12)
    amplitude[4] = np.nan
    write_spectrum(path, freq, amplitude)
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(path)


def test_cmos_noise_ops_start_with_source_stepping():
    voltages = [0.35] * len(noise.CMOS_NODES)
    body, keys = noise.cmos_noise_deck(0.7, {("tap", 0): (1e-9, 2e-11, voltages), ("x", 1): (2e-9, 2e-11, voltages)})
    lines = body.splitlines()
    assert keys == [("tap", 0), ("x", 1)]
    assert lines.index("option noopiter gminsteps=0") < lines.index("op") and lines.count("op") == 2


def test_missing_net_current_fails():
    with pytest.raises(noise.NoiseError):
        noise.net_currents("net_0 = 1.5e-05\n", 2)
    assert noise.net_currents("net_0 = 1.5e-05\nnet_1 = -2e-05\n", 2) == [1.5e-05, -2e-05]


def test_integrated_white_noise_over_a_cycle():
    freq = np.geomspace(1e4, 1e10, 61)
    at = np.array([1e5, 1e6])
    charge = noise.sampled(freq, np.full_like(freq, 1e-24), at, F_REF, PERIOD)
    # integrating over a whole cycle keeps every alias exactly once
    assert charge == pytest.approx(PERIOD ** 2 * 1e-24, rel=1e-3)


def test_white_noise_through_a_short_window():
    freq = np.geomspace(1e4, 1e10, 61)
    at = np.array([1e5, 1e8])
    charge = noise.sampled(freq, np.full_like(freq, 1e-24), at, F_REF, 30e-12)
    # window^2 S over window f_ref of the aliases: window T S
    assert charge == pytest.approx(30e-12 * PERIOD * 1e-24, rel=0.02)


def test_bias_equivalent_adds_only_the_replica_excess():
    vbn = np.array([4.0, 4.0])
    vbp = np.array([9.0, 1.0])
    assert noise.bias_equivalent(vbn, vbp) == pytest.approx([9.0, 4.0])
    assert noise.bias_equivalent(vbp, vbn) == pytest.approx([9.0, 4.0])


def test_phase_noise_table_round_trip_and_garbled(tmp_path):
    freq = np.geomspace(1e5, 2e8, 5)
    densities = {name: np.full_like(freq, 1e-30) for name in ("line", "pump", "cmos", "total")}
    path = tmp_path / "phase_noise.csv"
    noise.write_table(path, freq, densities, 3.6e9)
    offsets, columns = noise.read_table(path)
    assert offsets == pytest.approx(freq, rel=1e-6)
    assert columns["total"] == pytest.approx(np.full(5, -95.92), abs=0.01)
    path.write_text(path.read_text().replace("-95.92", "x", 1))
    with pytest.raises(noise.NoiseError):
        noise.read_table(path)
    with pytest.raises(noise.NoiseError):
        noise.read_table(tmp_path / "absent.csv")


# plot

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "plot_noise.py"


def run_plot(table, output):
    return subprocess.run([sys.executable, str(SCRIPT), str(table), str(output), "--run", "synthetic table"],
                          capture_output=True, text=True, timeout=120)


def test_plot_writes_a_png_and_refuses_a_table_without_its_total(tmp_path):
    freq = np.geomspace(1e5, 2e8, 20)
    densities = {name: np.full_like(freq, 1e-30) for name in ("line", "pump", "cmos", "total")}
    table = tmp_path / "phase_noise.csv"
    noise.write_table(table, freq, densities, 3.6e9)
    result = run_plot(table, tmp_path / "phase_noise.png")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "phase_noise.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"

    lines = table.read_text().splitlines()
    table.write_text("\n".join(",".join(line.split(",")[:-1]) for line in lines) + "\n")
    result = run_plot(table, tmp_path / "second.png")
    assert result.returncode != 0 and "total" in result.stderr
    assert not (tmp_path / "second.png").exists()
