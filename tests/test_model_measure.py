import math

import numpy as np
import pytest

from model import blocks as blk
from model import measure
from shudlx import spice

VDD = 0.7
PERIOD = 2.5e-9


def square(time, rise, period, vdd=VDD, edge=10e-12):
    phase = np.mod(time - rise + period / 4, period) - period / 4
    high = (phase >= 0) & (phase < period / 2)
    ramp = np.clip(phase / edge + 0.5, 0, 1) * (phase < period / 4) + (phase >= period / 4) * np.clip(
        (period / 2 - phase) / edge + 0.5, 0, 1)
    return vdd * np.where(high | (ramp > 0), ramp, 0)


def chain_waves(stage, tau, launch=1e-9, amplitude=0.3):
    time = np.arange(0, 6e-9, 1e-12)
    timing = [square(time, launch + (k + 1) * stage, PERIOD) for k in range(3)]
    # stage 2 input crosses at launch + 1.5 stages, its output charges with time constant tau
    t_in = launch + 1.5 * stage
    t_fall = t_in + PERIOD / 2
    in2 = amplitude * np.tanh((time - t_in) / 20e-12) * (time < t_in + PERIOD / 4) \
        - amplitude * np.tanh((time - t_fall) / 20e-12) * (time >= t_in + PERIOD / 4)
    rise = -amplitude + 2 * amplitude * (1 - np.exp(-np.clip(time - t_in, 0, None) / tau))
    fall = amplitude - 2 * amplitude * (1 - np.exp(-np.clip(time - t_fall, 0, None) / tau))
    out2 = np.where(time < t_fall, rise, np.minimum(rise, fall))
    return time, timing, in2, out2, launch


def test_chain_point_scales_two_stages_to_nine():
    stage = 0.25e-9
    time, timing, in2, out2, launch = chain_waves(stage, 0.1e-9)
    line_delay, _ = measure.chain_point(time, timing, in2, out2, VDD, launch, PERIOD)
    assert line_delay == pytest.approx(9 * stage, rel=1e-3)


def test_chain_point_stall_ratio_of_a_single_pole():
    # zero crossing at tau ln 2, 90% of the swing at tau ln 10
    time, timing, in2, out2, launch = chain_waves(0.25e-9, 0.1e-9)
    _, stall = measure.chain_point(time, timing, in2, out2, VDD, launch, PERIOD)
    assert stall == pytest.approx(4.5 * math.log(2) / math.log(10), rel=0.01)


def test_chain_point_fails_without_edges():
    time, timing, in2, out2, launch = chain_waves(0.25e-9, 0.1e-9)
    timing[2] = np.zeros_like(time)
    with pytest.raises(measure.MeasurementError):
        measure.chain_point(time, timing, in2, out2, VDD, launch, PERIOD)


def test_chain_point_fails_on_a_collapsed_swing():
    time, timing, in2, out2, launch = chain_waves(0.25e-9, 0.1e-9)
    with pytest.raises(measure.MeasurementError):
        measure.chain_point(time, timing, in2, 0.02 * out2, VDD, launch, PERIOD)


def test_wrdata_with_the_wrong_columns_fails(tmp_path):
    path = tmp_path / "chain.dat"
    np.savetxt(path, np.zeros((20, 8)))
    with pytest.raises(spice.SimulationError):
        measure.chain_results(path, [(0.35, PERIOD, 1e-9)], VDD)
    with pytest.raises(spice.SimulationError):
        measure.pump_results(tmp_path / "missing.dat", tmp_path / "missing.dat", VDD)


def test_pump_sweep_reads_and_a_short_one_fails(tmp_path):
    up_path, down_path = tmp_path / "pump_up.dat", tmp_path / "pump_down.dat"
    vcntl = np.arange(0.05, 0.6501, 0.005)
    np.savetxt(up_path, np.column_stack([vcntl, np.full(vcntl.size, 1e-5)]))
    np.savetxt(down_path, np.column_stack([vcntl, np.full(vcntl.size, 2e-5)]))
    found, up, down = measure.pump_results(up_path, down_path, VDD)
    assert found == pytest.approx(vcntl) and up[0] == 1e-5 and down[-1] == 2e-5
    np.savetxt(down_path, np.column_stack([vcntl + 0.001, np.full(vcntl.size, 2e-5)]))
    with pytest.raises(measure.MeasurementError):
        measure.pump_results(up_path, down_path, VDD)
    np.savetxt(up_path, np.column_stack([vcntl[:20], np.full(20, 1e-5)]))
    np.savetxt(down_path, np.column_stack([vcntl[:20], np.full(20, 1e-5)]))
    with pytest.raises(measure.MeasurementError):
        measure.pump_results(up_path, down_path, VDD)


@pytest.mark.parametrize("side, drive, current",
                         [("up", "on 0 0 on", "-i(vmeter)"), ("down", "0 on on 0", "i(vmeter)")])
def test_pump_deck_drives_one_side(side, drive, current):
    body = measure.pump_deck(VDD, 2, side)
    assert f"Xpump {drive} ibias 0 on out vdd 0 charge_pump" in body
    assert f"let {side} = {current}" in body and f"wrdata pump_{side}.dat {side}" in body
    assert ("loop_filter" in body) == ("preset_v" in body) == (side == "up")


def test_preset_from_the_pump_sweep_or_an_operating_point():
    body = measure.pump_deck(VDD, 2, "up")
    assert "\nop\n" not in body
    assert body.index("dc vc") < body.index("print v(preset_v)[0]")
    assert measure.preset_voltage("No. of Data Rows : 121\nv(preset_v)[0] = 3.4711453906e-01\n") == 0.34711453906
    assert measure.preset_voltage("v(preset_v) = 3.47e-01\n") == 0.347
    with pytest.raises(measure.MeasurementError):
        measure.preset_voltage("v(preset_b)[0] = 3.47e-01\n")


def synthetic_pump(low=0.13, high=0.57, icp=(10e-6, 14e-6, 18e-6, 22e-6)):
    vcntl = np.arange(0.05, 0.6501, 0.005)
    pump = {}
    for band in blk.BANDS:
        up = icp[band] * np.clip((high - vcntl) / 0.02 + 0.5, 0, 1)
        down = icp[band] * np.clip((vcntl - low) / 0.02 + 0.5, 0, 1)
        pump[band] = (vcntl, up, down)
    return pump


def test_limiter_window_at_the_half_current_points():
    low, high = measure.limiter_window(synthetic_pump(), VDD)
    assert low == pytest.approx(0.13, abs=1e-3)
    assert high == pytest.approx(0.57, abs=1e-3)


def test_limiter_that_never_cuts_fails():
    pump = synthetic_pump()
    vcntl, up, down = pump[2]
    pump[2] = (vcntl, np.full_like(up, 1e-5), down)
    with pytest.raises(measure.MeasurementError):
        measure.limiter_window(pump, VDD)


NETLIST = """* cells
.subckt other a b
Cbig a b 5p
.ends other
.subckt loop_filter vcntl preset vdd vss
.param cloop=1p
Cloop vcntl vss {cloop*cscale}
Cextra vss vcntl 100f
Cmid mid vss {wire_cap}
.ends loop_filter
"""


def test_loop_capacitance_from_the_netlist():
    params = {"cscale": 1.1, "wire_cap": 0.15e-15}
    assert measure.loop_capacitance(NETLIST, params) == pytest.approx(1.1e-12 + 0.1e-12)


@pytest.mark.parametrize("text", [
    NETLIST.replace("loop_filter", "filter"),
    NETLIST.replace("{cloop*cscale}", "{cloop*nothing}"),
    NETLIST.replace("Cloop vcntl vss {cloop*cscale}\nCextra vss vcntl 100f\n", ""),
])
def test_loop_capacitance_fails_on_a_garbled_netlist(text):
    with pytest.raises(measure.MeasurementError):
        measure.loop_capacitance(text, {"cscale": 1.0, "wire_cap": 0.15e-15})


def test_spice_numbers():
    assert measure.spice_number("1p") == pytest.approx(1e-12)
    assert measure.spice_number("2.5k") == pytest.approx(2500)
    assert measure.spice_number("3meg") == pytest.approx(3e6)
    assert measure.evaluate("{192k/24*rscale}", {"rscale": 1.2}) == pytest.approx(9600)
    with pytest.raises(measure.MeasurementError):
        measure.evaluate("{__import__('os')}", {})


def test_override_from_a_known_pulse(tmp_path):
    # over drives the pump for 0.4 T and vcntl climbs 12 mV a cycle; under the same, down
    pump = synthetic_pump()
    c_loop = 1e-12
    time = np.arange(0, 12e-9, 1e-12)
    start = 0.5e-9
    ref = square(time, start, PERIOD)
    phase = np.mod(time - start, PERIOD)
    drive = VDD * ((phase < 0.4 * PERIOD) & (time >= start))
    climbed = np.floor(np.clip(time - start, 0, None) / PERIOD) + np.clip(phase / (0.4 * PERIOD), 0, 1)
    climbed[time < start] = 0
    vcntl_over = 0.35 + 0.012 * climbed
    vcntl_under = 0.35 - 0.012 * climbed
    np.savetxt(tmp_path / "override.dat", np.column_stack(
        [time, ref, time, drive, time, vcntl_over, time, drive, time, vcntl_under]))
    found = measure.override_results(tmp_path / "override.dat", VDD, c_loop, pump, 1)
    for side in ("over", "under"):
        fraction, scale = found[side]
        assert fraction == pytest.approx(0.4, abs=0.005)
        assert scale == pytest.approx(c_loop * 0.012 / (14e-6 * 0.4 * PERIOD), rel=0.02)


def test_tuning_points_include_the_preset_and_pass_the_limiter():
    points = measure.tuning_points(0.665)
    assert len(points) >= 7
    assert 0.665 / 2 in points
    assert min(points) < 0.12 and max(points) > 0.665 - 0.12


def test_noise_sized_rise_is_flattened_and_a_real_one_fails():
    vcntl = [0.6, 0.35, 0.15, 0.10]
    flat_vcntl, flat = measure.flattened(0, vcntl, [1e-9, 2e-9, 3e-9, 2.995e-9])
    assert list(flat_vcntl) == [0.10, 0.15, 0.35, 0.6]
    assert list(flat) == [2.995e-9, 2.995e-9, 2e-9, 1e-9]
    with pytest.raises(measure.MeasurementError):
        measure.flattened(0, vcntl, [1e-9, 2e-9, 3e-9, 2.9e-9])
    with pytest.raises(measure.MeasurementError):
        measure.flattened(0, vcntl, [1e-9, 2.2e-9, 2e-9, 3e-9])


def test_repeated_time_samples_are_dropped_and_backward_time_fails():
    time, (values,) = measure.distinct([0.0, 1.0, 1.0, 2.0], [[0.0, 1.0, 1.5, 2.0]])
    assert list(time) == [0.0, 1.0, 2.0]
    assert list(values) == [0.0, 1.5, 2.0]
    with pytest.raises(measure.MeasurementError):
        measure.distinct([0.0, 2.0, 1.0], [[0.0, 1.0, 2.0]])


# line lag

STEP_AT = 7.65e-9


def lag_edges(tau, change=-130e-12, share=0.8, settled=2.09e-9, skew=1e-12):
    """Edges every half period around the step, falling ones skew later, the delay settling with tau."""
    edges = []
    for k in range(-6, 16):
        launch = STEP_AT + 0.3e-9 + k * PERIOD / 2
        if launch < STEP_AT:
            delay = settled - change
        else:
            delay = settled - share * change * math.exp(-(launch - STEP_AT) / tau)
        rising_edge = k % 2 == 0
        edges.append((launch, delay + (0 if rising_edge else skew), rising_edge))
    return edges


@pytest.mark.parametrize("tau", [0.4e-9, 1.0e-9, 3.0e-9])
def test_line_lag_fits_its_time_constant(tau):
    found, change, rms = measure.line_lag(lag_edges(tau), STEP_AT, PERIOD)
    assert found == pytest.approx(tau, rel=1e-3)
    assert change == pytest.approx(-130e-12, rel=0.01)
    assert rms < 0.01e-12


def test_line_lag_that_settles_at_once_is_zero():
    found, change, _ = measure.line_lag(lag_edges(1e-12), STEP_AT, PERIOD)
    assert found == 0.0
    assert change == pytest.approx(-130e-12, rel=0.01)


@pytest.mark.parametrize("edges", [
    lag_edges(1e-9, change=130e-12),
    lag_edges(1e-9, change=-0.001e-12),
    lag_edges(200e-9),
    lag_edges(1e-9)[:9],
])
def test_line_lag_fails_on_a_wrong_or_missing_response(edges):
    with pytest.raises(measure.MeasurementError):
        measure.line_lag(edges, STEP_AT, PERIOD)


def differential(time, edges, swing=0.3, ramp=10e-12):
    """Low at the start, flipping at each edge."""
    points_t, points_v = [0.0], [-swing]
    level = -swing
    for edge in edges:
        points_t += [edge - ramp / 2, edge + ramp / 2]
        points_v += [level, -level]
        level = -level
    return np.interp(time, points_t, points_v)


def test_line_edges_pair_phase_0_with_phase_9():
    time = np.arange(0, 20e-9, 1e-12)
    launches = 0.5e-9 + np.arange(12) * PERIOD / 2
    delays = 2.2e-9 - 10e-12 * np.arange(12)
    edges = measure.line_edges(time, differential(time, launches), differential(time, launches + delays), PERIOD)
    assert [sense for _, _, sense in edges] == [k % 2 == 0 for k in range(12)]
    assert np.allclose([t for t, _, _ in edges], launches, atol=0.01e-12)
    assert np.allclose([d for _, d, _ in edges], delays, atol=0.01e-12)


def test_line_edges_fail_on_a_dropped_edge():
    time = np.arange(0, 20e-9, 1e-12)
    launches = 0.5e-9 + np.arange(12) * PERIOD / 2
    arrivals = np.delete(launches + 2.2e-9, [4, 5])
    with pytest.raises(measure.MeasurementError):
        measure.line_edges(time, differential(time, launches), differential(time, arrivals), PERIOD)


@pytest.mark.parametrize("band, bits", [(1, ("0.7", "0.0")), (2, ("0.0", "0.7"))])
def test_line_lag_deck_steps_vcntl_up_before_a_rising_edge(band, bits):
    body, stop, step_at = measure.line_lag_deck(VDD, band=band)
    assert f"0.35000 {step_at:.6e} 0.36000)" in body
    assert f"Vband0 band0_source 0 {bits[0]}" in body and f"Vband1 band1_source 0 {bits[1]}" in body
    rise = measure.LINE_LAG_START + measure.LINE_LAG_BEFORE * measure.LINE_LAG_PERIOD
    assert 0 < rise - step_at < 0.1 * measure.LINE_LAG_PERIOD
    assert stop > rise + (measure.LINE_LAG_AFTER + 1) * measure.LINE_LAG_PERIOD - 1e-15
    assert "delay_line" in body and "line_bias" in body


# duty loop measurements

def write_columns(path, time, columns):
    data = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, data)
    return path


def pulse_wave(time, edges, vdd=0.7, ramp=5e-12):
    wave = np.zeros_like(time)
    for start, end in edges:
        wave += vdd * (np.clip((time - start) / ramp + 0.5, 0, 1) - np.clip((time - end) / ramp + 0.5, 0, 1))
    return wave


def duty_cells_waves(limit=250e-12, partner=12e-12, t_cb=16e-12):
    period = measure.DUTY_PERIOD
    time = np.arange(0, measure.DUTY_START + (measure.DUTY_CYCLES + 0.5) * period, 0.5e-12)
    rises = [measure.DUTY_START + k * period for k in range(measure.DUTY_CYCLES + 1)]
    ref = pulse_wave(time, [(r, r + period / 2) for r in rises])
    late = [(r, r + limit) for r in rises[1:]]
    late_partner = [(r + measure.DUTY_LATE, r + measure.DUTY_LATE + partner) for r in rises[1:]]
    early = [(r - measure.DUTY_LATE, r - measure.DUTY_LATE + limit) for r in rises[1:]]
    early_partner = [(r, r + partner) for r in rises[1:]]
    clk = pulse_wave(time, [(r + t_cb, r + t_cb + period / 2) for r in rises])
    return time, [ref, pulse_wave(time, late), pulse_wave(time, late_partner), pulse_wave(time, early_partner),
                  pulse_wave(time, early), ref, clk]


def write_duty_cells(folder, time, columns):
    return (write_columns(folder / "duty_detector.dat", time, columns[:5]),
            write_columns(folder / "sampling_clock.dat", time, columns[5:]))


def test_duty_cells_known_answer(tmp_path):
    detector, clock = write_duty_cells(tmp_path, *duty_cells_waves(limit=250e-12, t_cb=16e-12))
    assert measure.duty_limit_results(detector, 0.7) == pytest.approx(250e-12, abs=1e-12)
    assert measure.sample_delay_results(clock, 0.7) == pytest.approx(16e-12, abs=0.5e-12)


@pytest.mark.parametrize("changes", [{"limit": 700e-12}, {"partner": 200e-12}])
def test_duty_cells_unlimited_or_doubled_pulse_fails(tmp_path, changes):
    detector, _ = write_duty_cells(tmp_path, *duty_cells_waves(**changes))
    with pytest.raises(measure.MeasurementError):
        measure.duty_limit_results(detector, 0.7)


def test_sampling_clock_late_or_missing_edge_fails(tmp_path):
    _, clock = write_duty_cells(tmp_path, *duty_cells_waves(t_cb=measure.DUTY_PERIOD / 3))
    with pytest.raises(measure.MeasurementError):
        measure.sample_delay_results(clock, 0.7)
    time, columns = duty_cells_waves()
    keep = time < measure.DUTY_START + measure.DUTY_PERIOD / 2
    _, clock = write_duty_cells(tmp_path, time[keep], [column[keep] for column in columns])
    with pytest.raises(measure.MeasurementError):
        measure.sample_delay_results(clock, 0.7)


def test_duty_cells_garbled_fails(tmp_path):
    time, columns = duty_cells_waves()
    columns[1][100] = np.nan
    columns[6][100] = np.nan
    detector, clock = write_duty_cells(tmp_path, time, columns)
    with pytest.raises(measure.MeasurementError):
        measure.duty_limit_results(detector, 0.7)
    with pytest.raises(measure.MeasurementError):
        measure.sample_delay_results(clock, 0.7)
    with pytest.raises(Exception):
        measure.duty_limit_results(tmp_path / "missing.dat", 0.7)
    with pytest.raises(Exception):
        measure.sample_delay_results(tmp_path / "missing.dat", 0.7)


def test_sampling_clock_deck_ends_after_its_second_edge():
    body, stop = measure.sampling_clock_deck(0.7)
    cells = [line.split()[-1] for line in body.splitlines() if line.startswith("X")]
    assert cells == ["clock_buffer"] + ["sample_latch"] * measure.SAMPLERS
    assert measure.DUTY_START + measure.DUTY_PERIOD < stop < measure.DUTY_START + 1.5 * measure.DUTY_PERIOD
    body, stop = measure.duty_detector_deck(0.7)
    assert [line.split()[-1] for line in body.splitlines() if line.startswith("X")] == ["duty_detector"] * 2


def test_skew_table_known_answer_and_wrong_sign():
    levels = {-0.12: (1.9e-9, 2.1e-9), 0.0: (2.0e-9, 2.01e-9), 0.12: (2.1e-9, 1.9e-9)}
    offsets, rise, fall, own = measure.skew_table(levels, 0.7)
    assert offsets == (-0.12, 0.0, 0.12)
    assert own == pytest.approx(0.005)
    assert rise == pytest.approx((-0.05, 0.0, 0.05))
    assert fall == pytest.approx((0.045, 0.0, -0.055))
    swapped = {offset: (fall_delay, rise_delay) for offset, (rise_delay, fall_delay) in levels.items()}
    with pytest.raises(measure.MeasurementError):
        measure.skew_table(swapped, 0.7)
    with pytest.raises(measure.MeasurementError):
        measure.skew_table({0.12: levels[0.12], -0.12: levels[-0.12]}, 0.7)


def test_loop_duty_keywords_match_the_full_ones_for_the_band_read():
    levels = {band: {-0.12: (1.9e-9 + band * 1e-11, 2.1e-9), 0.0: (2.0e-9, 2.0e-9 - band * 4e-12),
                     0.12: (2.1e-9, 1.9e-9)} for band in blk.BANDS}
    points = np.array([-0.15, 0.0, 0.15])
    full = measure.duty_blocks(0.7, levels, (points, np.full(3, 1e-5), np.full(3, 1e-5), np.zeros(3)),
                               1e-12, 250e-12, 16e-12)
    zero = {band: levels[band][0.0] for band in blk.BANDS}
    found = measure.loop_duty_blocks(0.7, zero, 16e-12, levels[2])
    assert found["duty_error"] == full["duty_error"] == pytest.approx(-0.003)
    assert found["sample_delay"] == full["sample_delay"]
    assert found["skew_rise"] == full["skew_rise"][2] != full["skew_rise"][0]
    assert found["skew_fall"] == full["skew_fall"][2]
    search = measure.loop_duty_blocks(0.7, zero, 16e-12)
    assert set(search) == {"duty_error", "sample_delay"}


def test_blocks_without_the_override_keep_the_defaults():
    nominal = blk.nominal()
    stalls = {band: (nominal.tuning[band][0], [nominal.stall_ratio[band]] * nominal.tuning[band][0].size)
              for band in blk.BANDS}
    built = measure.build(0.7, 2.5e-12, 0.35, synthetic_pump(), nominal.tuning, stalls, None, 1e-9)
    assert (built.override_fraction, built.override_scale, built.override_scale_down) == (0.5, 1.0, 1.0)
    with pytest.raises(measure.MeasurementError):
        measure.build(0.7, 2.5e-12, 0.35, synthetic_pump(), nominal.tuning, stalls, {"over0": (0.5, 1.0)})


def test_duty_pump_currents_known_answer_and_garbled(tmp_path):
    vduty = np.arange(0.35 - measure.DUTY_PUMP_SPAN, 0.35 + measure.DUTY_PUMP_SPAN + 1e-9, measure.DUTY_PUMP_STEP)
    up = np.where(vduty < 0.49, 10e-6, 0.0)
    down = np.where(vduty > 0.21, 9e-6, 0.0)
    idle = np.full_like(vduty, 1e-9)
    path = write_columns(tmp_path / "duty_pump.dat", vduty, [up, down, idle])
    offsets, found_up, found_down, found_idle = measure.duty_pump_results(path, 0.7)
    middle = int(np.argmin(np.abs(offsets)))
    assert found_up[middle] == pytest.approx(10e-6) and found_down[middle] == pytest.approx(9e-6)
    assert found_up[-1] == 0 and found_down[0] == 0
    path = write_columns(tmp_path / "short.dat", vduty[:10], [up[:10], down[:10], idle[:10]])
    with pytest.raises(measure.MeasurementError):
        measure.duty_pump_results(path, 0.7)
    path = write_columns(tmp_path / "none.dat", vduty, [up * 0, down, idle])
    with pytest.raises(measure.MeasurementError):
        measure.duty_pump_results(path, 0.7)


def test_duty_capacitor_from_the_netlist():
    text = "\n".join([".subckt duty_pump up up_b down down_b duty_release duty_zero vduty vdd vss",
                      ".param cduty=400f", "Cduty vduty vss {cduty*cscale}", "Cdump dump vss {wire_cap}",
                      ".ends duty_pump"])
    params = {"rscale": 1.0, "cscale": 1.1, "wire_cap": 1e-16}
    assert measure.port_capacitance(text, params, "duty_pump", 6) == pytest.approx(440e-15)
    with pytest.raises(measure.MeasurementError):
        measure.port_capacitance(text.replace("Cduty vduty", "Cduty other"), params, "duty_pump", 6)
    with pytest.raises(measure.MeasurementError):
        measure.port_capacitance(text, params, "duty_bias", 0)



# pump lag

LAG_ORIGIN = measure.LAG_START + measure.LAG_RAMP / 2


def ringing(age, amplitude, tau=3e-9, period=9e-9):
    return amplitude * np.exp(-age / tau) * np.cos(2 * np.pi * age / period)


def lag_waves(amplitude=2.5, up_amplitude=-0.4, settled=40e-6, up_settled=45e-6, stop=None):
    """Both currents ringing from the ramp's middle by a known share per volt, the up one smaller and opposite."""
    stop = measure.LAG_START + measure.LAG_SPAN if stop is None else stop
    time = np.arange(0, stop + 1e-15, 10e-12)
    age = np.clip(time - LAG_ORIGIN, 0, None)
    stepped = time > LAG_ORIGIN
    up = up_settled * (1 + np.where(stepped, measure.LAG_STEP * ringing(age, up_amplitude), 0.0))
    down = settled * (1 + np.where(stepped, measure.LAG_STEP * ringing(age, amplitude), 0.0))
    return time, [up, down]


def test_down_lag_response_known_answer(tmp_path):
    # a doubled or negated share, or the up column, misses by 0.3 per volt or more
    times, shares = measure.lag_response(write_columns(tmp_path / "lag.dat", *lag_waves()))
    assert times[0] == 0 and np.all(np.diff(times) > 0)
    for age in (0.5e-9, 2.5e-9, 5e-9, 10e-9):
        assert np.interp(age, times, shares) == pytest.approx(ringing(age, 2.5), abs=2e-3)


def test_down_lag_response_carries_the_deck_shares(tmp_path):
    path = write_columns(tmp_path / "lag.dat", *lag_waves())
    deck = measure.lag_results(path, PERIOD)["down"]
    times, shares = measure.lag_response(path)
    ages = [measure.LAG_RAMP / 2 + n * PERIOD for n in measure.LAG_CYCLES]
    assert np.abs(np.interp(ages, times, shares)) * measure.LAG_STEP == pytest.approx(deck, abs=1e-4)


@pytest.mark.parametrize("change", ["short", "nan", "no_current", "columns", "missing"])
def test_down_lag_response_fails_on_a_bad_waveform(tmp_path, change):
    time, (up, down) = lag_waves()
    path = tmp_path / "lag.dat"
    if change == "short":
        write_columns(path, *lag_waves(stop=20e-9))
    elif change == "nan":
        down[500] = math.nan
        write_columns(path, time, [up, down])
    elif change == "no_current":
        write_columns(path, time, [up, 0 * down])
    elif change == "columns":
        write_columns(path, time, [up])
    with pytest.raises((measure.MeasurementError, spice.SimulationError)):
        measure.lag_response(path)


def test_blocks_take_the_down_lag_only_when_given():
    nominal = blk.nominal()
    stalls = {band: (nominal.tuning[band][0], [nominal.stall_ratio[band]] * nominal.tuning[band][0].size)
              for band in blk.BANDS}
    plain = measure.build(0.7, 2.5e-12, 0.35, synthetic_pump(), nominal.tuning, stalls, None, 1e-9)
    assert plain.down_lag is None
    built = measure.build(0.7, 2.5e-12, 0.35, synthetic_pump(), nominal.tuning, stalls, None, 1e-9,
                          down_lag=([0.0, 1e-9], [2.0, 0.5]))
    assert list(built.down_lag[0]) == [0.0, 1e-9] and list(built.down_lag[1]) == [2.0, 0.5]


def test_nominal_blocks_carry_the_loop_filters_capacitor():
    # the logic bench runs on the typed-in blocks, so their loop must be as slow as the circuit's
    text = (spice.ROOT / "circuits" / "loop_filter.sp").read_text()
    built = measure.loop_capacitance(text, {"cscale": 1.0, "wire_cap": 0.0})
    assert blk.nominal().c_loop == pytest.approx(built, rel=1e-3)
    # the same check reads a capacitor of half the size as a miss
    assert blk.nominal().c_loop != pytest.approx(measure.loop_capacitance(
        text.replace(".param cloop=3.7p", ".param cloop=1.85p"), {"cscale": 1.0, "wire_cap": 0.0}), rel=1e-3)
