import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import pfdcp
from benches.pfdcp import MeasurementError
from shudlx.mismatch import MismatchError, apply_mismatch

ROOT = Path(__file__).resolve().parent.parent
PS = 1e-12

NETLIST = """* two cells
.subckt charge_pump a b vdd vss
.param icp_ref_m=24
Nref a a b vdd pmos_slvt nfin=2 l=60n m={icp_ref_m}
Nsrc b a vss vss nmos_slvt nfin=2 l=60n m=96
Nsw b a
+ vss vss nmos_lvt nfin=2 l=20n
Rref a vdd {2k*rscale}
.ends charge_pump
.subckt clock_buffer in out vdd vss
Nout_p out in vdd vdd pmos_lvt nfin=12 l=20n
.ends clock_buffer
"""


def drift_line(offsets, zero, slope_left, slope_right):
    """Drift with a knee at zero offset and a crossing at zero."""
    offsets = np.asarray(offsets)
    knee = np.where(offsets < 0, slope_left * offsets, slope_right * offsets)
    at_zero = slope_left * zero if zero < 0 else slope_right * zero
    return knee - at_zero


# drift per cycle

def test_drifts_of_known_ramps():
    steps = [-2e-4, -2e-4, 0.0, 0.0, 3e-4, 3e-4]
    samples = np.concatenate([[0.35], 0.35 + np.cumsum(steps)])
    drifts = pfdcp.segment_drifts(samples, [-5 * PS, 0.0, 5 * PS], cycles=2, skip=1)
    assert drifts == pytest.approx([-2e-4, 0.0, 3e-4], abs=1e-12)


def test_drift_over_two_cycles_cancels_a_two_cycle_ripple():
    steps = np.repeat([-1e-4, 0.5e-4], 2) + 4e-6 * (-1.0) ** np.arange(4)
    samples = np.concatenate([[0.35], 0.35 + np.cumsum(steps)])
    drifts = pfdcp.segment_drifts(samples, [0.0, 1 * PS], cycles=2, skip=0)
    assert drifts == pytest.approx([-1e-4, 0.5e-4], abs=1e-12)


def test_drift_skips_the_first_cycle_of_a_segment():
    # the step as fb moves is a transient and must not count
    steps = [5e-4, -1e-4, -1e-4, 9e-4, 2e-4, 2e-4]
    samples = np.concatenate([[0.35], 0.35 + np.cumsum(steps)])
    drifts = pfdcp.segment_drifts(samples, [0.0, 1 * PS], cycles=3, skip=1)
    assert drifts == pytest.approx([-1e-4, 2e-4], abs=1e-12)


@pytest.mark.parametrize("samples", [[0.35] * 6, [0.35] * 8, [0.35, np.nan, 0.35, 0.35, 0.35, 0.35, 0.35]])
def test_drifts_from_wrong_or_garbled_samples_fail(samples):
    with pytest.raises(MeasurementError):
        pfdcp.segment_drifts(samples, [-5 * PS, 0.0, 5 * PS], cycles=2, skip=1)


# zero crossing

@pytest.mark.parametrize("zero", [-3.2 * PS, -0.4 * PS, 0.0, 0.7 * PS, 4.1 * PS])
def test_zero_offset_across_the_knee(zero):
    offsets = [-5 * PS, 0.0, 5 * PS]
    drifts = drift_line(offsets, zero, 20.0e6, 34.0e6)
    assert pfdcp.zero_offset(offsets, drifts) == pytest.approx(zero, abs=1e-16)


def test_zero_offset_outside_the_range_is_extended():
    offsets = [-5 * PS, 0.0, 5 * PS]
    drifts = drift_line(offsets, 8 * PS, 20.0e6, 34.0e6)
    assert pfdcp.zero_offset(offsets, drifts) == pytest.approx(8 * PS, abs=1e-16)
    drifts = drift_line(offsets, -7 * PS, 20.0e6, 34.0e6)
    assert pfdcp.zero_offset(offsets, drifts) == pytest.approx(-7 * PS, abs=1e-16)


def test_zero_offset_does_not_depend_on_order():
    offsets = [5 * PS, -5 * PS, 0.0]
    drifts = drift_line(offsets, 1.5 * PS, 20.0e6, 34.0e6)
    assert pfdcp.zero_offset(offsets, drifts) == pytest.approx(1.5 * PS, abs=1e-16)


def test_zero_offset_of_two_points():
    # 26 uV per ps, zero at +2 ps: a swapped sign would give -2 ps
    assert pfdcp.zero_offset([-2 * PS, 6 * PS], [-104e-6, 104e-6]) == pytest.approx(2 * PS, abs=1e-16)


@pytest.mark.parametrize("offsets, drifts", [
    ([-5 * PS, 5 * PS], [1e-4, -1e-4]),
    ([-5 * PS, 0.0, 5 * PS], [-1e-4, 1e-4, 0.5e-4]),
    ([-5 * PS, 5 * PS], [1e-4, 1e-4]),
    ([0.0], [1e-4]),
    ([-5 * PS, 5 * PS], [1e-4]),
    ([-5 * PS, -5 * PS], [-1e-4, 1e-4]),
    ([-5 * PS, 5 * PS], [-1e-4, np.nan]),
])
def test_zero_offset_of_bad_input_fails(offsets, drifts):
    with pytest.raises(MeasurementError):
        pfdcp.zero_offset(offsets, drifts)


# worst over seeds and window

def test_worst_offset_in_both_orders():
    assert pfdcp.worst_offset([1.0 * PS, -2.5 * PS, 2.0 * PS]) == -2.5 * PS
    assert pfdcp.worst_offset([2.0 * PS, -2.5 * PS, 1.0 * PS]) == -2.5 * PS
    assert pfdcp.worst_offset([0.5 * PS, 3.0 * PS]) == 3.0 * PS
    assert pfdcp.worst_offset([3.0 * PS, 0.5 * PS]) == 3.0 * PS


@pytest.mark.parametrize("values", [[], [1.0 * PS, float("nan")], [1.0 * PS, None], ["1e-12"]])
def test_worst_offset_of_bad_input_fails(values):
    with pytest.raises(MeasurementError):
        pfdcp.worst_offset(values)


# window limiter

def limiter_signals(dnen_low_at=None, upcut_high_at=None):
    time = np.linspace(0.0, 10e-9, 1001)
    dnen = np.full_like(time, 0.7)
    upcut = np.zeros_like(time)
    if dnen_low_at is not None:
        dnen[np.abs(time - dnen_low_at) < 0.1e-9] = 0.05
    if upcut_high_at is not None:
        upcut[np.abs(time - upcut_high_at) < 0.1e-9] = 0.65
    return time, dnen, upcut


def test_idle_limiter():
    assert not pfdcp.limiter_acted(*limiter_signals(), vdd=0.7, start=1e-9)


@pytest.mark.parametrize("dnen_low_at, upcut_high_at", [(6e-9, None), (None, 6e-9), (6e-9, 3e-9)])
def test_limiter_that_cuts_a_source(dnen_low_at, upcut_high_at):
    assert pfdcp.limiter_acted(*limiter_signals(dnen_low_at, upcut_high_at), vdd=0.7, start=1e-9)


def test_limiter_before_the_start_does_not_count():
    # the operating point and the held cycle may pass through the limiter
    assert not pfdcp.limiter_acted(*limiter_signals(0.5e-9, 0.5e-9), vdd=0.7, start=1e-9)


@pytest.mark.parametrize("change", ["short", "nan", "late"])
def test_limiter_of_bad_input_fails(change):
    time, dnen, upcut = limiter_signals()
    start = 1e-9
    if change == "short":
        dnen = dnen[:-1]
    elif change == "nan":
        upcut[500] = np.nan
    else:
        start = 20e-9
    with pytest.raises(MeasurementError):
        pfdcp.limiter_acted(time, dnen, upcut, vdd=0.7, start=start)


# threshold shifts

def shifts(text):
    return re.findall(r"delvtrand=\{(\S+)/sqrt\(([^)]*)\)\}", text)


def test_mismatch_draws_every_device_of_the_named_cells():
    text, count = apply_mismatch(NETLIST, ["charge_pump"], 0.01, seed=7)
    assert count == 3
    found = shifts(text)
    assert [m for _, m in found] == ["icp_ref_m", "96", "1"]
    # continuation lines are joined, so the shift lands on the instance
    assert re.search(r"^Nsw b a vss vss nmos_lvt nfin=2 l=20n delvtrand=", text, re.MULTILINE)
    assert "Nout_p out in vdd vdd pmos_lvt nfin=12 l=20n\n" in text
    assert "Rref a vdd {2k*rscale}\n" in text


def test_mismatch_is_seeded_and_scaled():
    first, _ = apply_mismatch(NETLIST, ["charge_pump"], 0.01, seed=7)
    again, _ = apply_mismatch(NETLIST, ["charge_pump"], 0.01, seed=7)
    other, _ = apply_mismatch(NETLIST, ["charge_pump"], 0.01, seed=8)
    double, _ = apply_mismatch(NETLIST, ["charge_pump"], 0.02, seed=7)
    assert first == again
    assert first != other
    for (a, _), (b, _) in zip(shifts(first), shifts(double)):
        assert float(b) == pytest.approx(2 * float(a))


def test_mismatch_sigma_over_many_draws():
    body = "\n".join(f"N{k} d g s b nmos_lvt nfin=2 l=20n" for k in range(4000))
    text, _ = apply_mismatch(f".subckt charge_pump d g s b\n{body}\n.ends charge_pump\n",
                             ["charge_pump"], 0.01, seed=1)
    draws = np.array([float(a) for a, _ in shifts(text)])
    assert draws.std() == pytest.approx(0.01, rel=0.05)
    assert abs(draws.mean()) < 0.001


@pytest.mark.parametrize("netlist, cells, sigma", [
    (NETLIST, ["phase_detector"], 0.01),
    (NETLIST.replace("m=96", "m=96 delvtrand=0.01"), ["charge_pump"], 0.01),
    (NETLIST.replace("m={icp_ref_m}", "m={}"), ["charge_pump"], 0.01),
    (NETLIST, ["charge_pump"], float("nan")),
    (NETLIST, ["charge_pump"], -0.01),
    (".subckt charge_pump a b\nRone a b 1k\n.ends\n", ["charge_pump"], 0.01),
])
def test_mismatch_of_bad_input_fails(netlist, cells, sigma):
    with pytest.raises(MismatchError):
        apply_mismatch(netlist, cells, sigma, seed=1)


# deck

def test_fb_moves_by_each_offset():
    offsets = [-5 * PS, 0.0, 5 * PS]
    ref, fb, stop = pfdcp.clock_points(offsets)
    ref_rises = [t for (t, a), (_, b) in zip(ref, ref[1:]) if not a and b]
    fb_rises = [t for (t, a), (_, b) in zip(fb, fb[1:]) if not a and b]
    skew = np.array(fb_rises) - np.array(ref_rises)
    wanted = [offsets[0]] * pfdcp.HOLD_CYCLES + [o for o in offsets for _ in range(pfdcp.SEGMENT_CYCLES)]
    assert skew == pytest.approx(wanted, abs=1e-18)
    assert np.all(np.diff([t for t, _ in fb]) > 0)
    assert len(pfdcp.sample_times(offsets)) == len(offsets) * pfdcp.SEGMENT_CYCLES + 1
    assert pfdcp.sample_times(offsets)[-1] < stop


def test_samples_half_a_period_after_ref_from_the_held_cycle_on():
    offsets = [-5 * PS, 0.0, 5 * PS]
    ref, _, stop = pfdcp.clock_points(offsets)
    rises = np.array([t for (t, a), (_, b) in zip(ref, ref[1:]) if not a and b]) + pfdcp.EDGE / 2
    samples = np.array(pfdcp.sample_times(offsets))
    assert len(rises) == pfdcp.HOLD_CYCLES + len(offsets) * pfdcp.SEGMENT_CYCLES
    wanted = rises[pfdcp.HOLD_CYCLES - 1:] + pfdcp.PERIOD / 2
    assert samples == pytest.approx(wanted, abs=1e-18)
    # the run ends just after the last sample, not a half period later
    assert samples[-1] < stop < samples[-1] + pfdcp.PERIOD / 10


def test_bench_outside_signoff_fails(tmp_path):
    env = {"PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, str(ROOT / "benches/pfdcp.py")], cwd=tmp_path, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr


def test_bench_with_garbled_sigma_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    monkeypatch.setenv("SIGNOFF_SIGMA_VT", "ten")
    with pytest.raises(MeasurementError, match="SIGNOFF_SIGMA_VT"):
        pfdcp.corner_number("SIGNOFF_SIGMA_VT", header, "sigma_vt")
    monkeypatch.delenv("SIGNOFF_SIGMA_VT")
    with pytest.raises(MeasurementError, match="SIGNOFF_SIGMA_VT"):
        pfdcp.corner_number("SIGNOFF_SIGMA_VT", header, "sigma_vt")
    header.write_text(".param vdd=0.7\n.param sigma_vt=0.01\n")
    assert pfdcp.corner_number("SIGNOFF_SIGMA_VT", header, "sigma_vt") == 0.01


# time step

def grid_times(body):
    block = re.search(r"^Vgrid step_grid 0 PWL\((.*?)\+ \)", body, re.MULTILINE | re.DOTALL).group(1)
    words = " ".join(line.strip()[1:] for line in block.splitlines() if line.strip().startswith("+")).split()
    assert set(words[1::2]) == {"0"}
    return np.array([float(t) for t in words[::2]])


def assert_fine_across(times, start, stop):
    inside = times[(times >= start - 1e-18) & (times <= stop + 1e-18)]
    spacing = pfdcp.GRID_SPACING * (1 + 1e-6)
    assert len(inside) >= 2
    assert inside[0] - start < spacing and stop - inside[-1] < spacing
    assert np.max(np.diff(inside)) <= spacing


def test_grid_windows_of_known_edges():
    compared = [(1.0e-9, 1.02e-9), (3.5e-9, 3.52e-9)]
    passed = [(1.05e-9, 1.07e-9), (0.15e-9, 0.17e-9)]
    windows = pfdcp.edge_windows(compared, passed)
    before, after, passed_after = pfdcp.WINDOW_BEFORE, pfdcp.WINDOW_AFTER, pfdcp.PASSED_AFTER
    wanted = [(0.15e-9 - before, 0.17e-9 + passed_after),
              (1.0e-9 - before, max(1.02e-9 + after, 1.07e-9 + passed_after)),
              (3.5e-9 - before, 3.52e-9 + after)]
    assert np.array(windows) == pytest.approx(np.array(wanted), abs=1e-18)
    points = pfdcp.grid_points([(1e-9, 1.01e-9)], spacing=2e-12)
    assert [t for t, _ in points] == pytest.approx([0.0, 1e-9, 1.002e-9, 1.004e-9, 1.006e-9, 1.008e-9, 1.01e-9],
                                                   abs=1e-18)
    assert {level for _, level in points} == {0}


def test_grid_is_fine_around_the_clock_edges_and_absent_between():
    offsets = [-5 * PS, 5 * PS]
    body, stop = pfdcp.deck_body(0.15, offsets, "x.dat", 1)
    times = grid_times(body)
    half = pfdcp.EDGE / 2
    for name in ("ref", "fb"):
        for rise in pwl_edges(body, name, True):
            assert_fine_across(times, rise - half - pfdcp.WINDOW_BEFORE, rise + half + pfdcp.WINDOW_AFTER)
        for fall in pwl_edges(body, name, False):
            assert_fine_across(times, fall - half - pfdcp.WINDOW_BEFORE, fall + half + pfdcp.PASSED_AFTER)
    rises = pwl_edges(body, "ref", True)
    assert not np.any((times > rises[1] + pfdcp.PERIOD / 8) & (times < rises[1] + 3 * pfdcp.PERIOD / 8))
    assert np.all(np.diff(times) > 0) and times[-1] < stop
    assert f".tran {pfdcp.PRINT_STEP} {stop:.6e} 0 {pfdcp.QUIET_STEP}" in body


def test_duty_grid_follows_the_compared_falls():
    body, _ = pfdcp.duty_deck_body(0.35, [-4 * PS, 3 * PS], "x.dat")
    times = grid_times(body)
    half = pfdcp.EDGE / 2
    for fall in pwl_edges(body, "phase9", False):
        assert_fine_across(times, fall - half - pfdcp.WINDOW_BEFORE, fall + half + pfdcp.WINDOW_AFTER)
    for rise in pwl_edges(body, "phase0", True):
        assert_fine_across(times, rise - half - pfdcp.WINDOW_BEFORE, rise + half + pfdcp.PASSED_AFTER)


def test_fixed_step_replaces_the_grid(monkeypatch):
    monkeypatch.setenv("PFDCP_FIXED_STEP", "1.0")
    body, stop = pfdcp.deck_body(0.15, [-5 * PS, 5 * PS], "x.dat", 1)
    assert f".tran 1.0000e-12 {stop:.6e} 0 1.0000e-12" in body
    assert "Vgrid" not in body


@pytest.mark.parametrize("value", ["one", "0", "-1", "nan"])
def test_garbled_fixed_step_fails(monkeypatch, value):
    monkeypatch.setenv("PFDCP_FIXED_STEP", value)
    with pytest.raises(MeasurementError, match="PFDCP_FIXED_STEP"):
        pfdcp.fixed_step()


# operating point

LOG = """Circuit: * pfdcp bench, bottom_nominal

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        0.7
xpump.kick                           0.0261129
vcntl                                     0.15
vhold#branch                       1.83564e-11
vdd#branch                        -0.000212526


No. of Data Rows : 3572
sim_end = 6.6013000000e-09
"""


def test_operating_point_of_a_log():
    voltages = pfdcp.operating_point(LOG)
    assert voltages == {"vdd": 0.7, "xpump.kick": 0.0261129, "vcntl": 0.15}
    body, _ = pfdcp.deck_body(0.15, [-5 * PS, 5 * PS], "x.dat", 1, voltages)
    assert re.search(r"^\.nodeset v\(xpump\.kick\)=0\.0261129$", body, re.MULTILINE)
    assert body.index(".nodeset") < body.index(".tran")
    duty, _ = pfdcp.duty_deck_body(0.35, [-4 * PS, 3 * PS], "x.dat", {"vduty": 0.35})
    assert ".nodeset v(vduty)=0.35" in duty
    assert ".nodeset" not in pfdcp.deck_body(0.15, [-5 * PS, 5 * PS], "x.dat", 1)[0]


@pytest.mark.parametrize("log", ["", LOG.split("Node ")[0] + "\nNo. of Data Rows : 1\n",
                                 LOG.replace("0.15\n", "nan\n")])
def test_operating_point_of_a_garbled_log_fails(log):
    with pytest.raises(MeasurementError):
        pfdcp.operating_point(log)


# duty loop: zero-charge skew

def duty_samples(skews, zero, gain_early, gain_late, cycles=1, capacitance=400e-15):
    """vduty read once a cycle from a net charge per cycle that crosses zero at a known skew."""
    charge = drift_line(skews, zero, gain_early, gain_late) * capacitance
    steps = np.repeat(charge / capacitance, cycles)
    return np.concatenate([[0.35], 0.35 + np.cumsum(steps)])


@pytest.mark.parametrize("zero", [-2.7 * PS, -0.3 * PS, 0.0, 1.1 * PS, 3.6 * PS])
@pytest.mark.parametrize("cycles", [1, 2])
def test_duty_zero_skew_of_a_known_charge(zero, cycles):
    skews = [-5 * PS, 0.0, 5 * PS]
    samples = duty_samples(skews, zero, 36e6, 42e6, cycles)
    assert pfdcp.duty_zero_skew(samples, skews, cycles) == pytest.approx(zero, abs=1e-16)


def test_duty_zero_skew_of_two_skews():
    # 30 uV a cycle per ps, zero at -1.5 ps: half the gain or a swapped sign would miss it
    samples = duty_samples([-5.5 * PS, 2.5 * PS], -1.5 * PS, 30e6, 30e6)
    assert pfdcp.duty_zero_skew(samples, [-5.5 * PS, 2.5 * PS], 1) == pytest.approx(-1.5 * PS, abs=1e-16)


def test_duty_skew_sign_changes_the_answer():
    skews = np.array([-4 * PS, 4 * PS])
    samples = duty_samples(skews, 1.2 * PS, 30e6, 30e6)
    assert pfdcp.duty_zero_skew(samples, skews, 1) == pytest.approx(1.2 * PS, abs=1e-16)
    # the same charges read as if phase 9 fell early instead of late
    with pytest.raises(MeasurementError, match="does not rise"):
        pfdcp.duty_zero_skew(samples, -skews, 1)
    mirrored = duty_samples(skews, -1.2 * PS, 30e6, 30e6)
    assert pfdcp.duty_zero_skew(mirrored, skews, 1) == pytest.approx(-1.2 * PS, abs=1e-16)


def test_duty_swapped_up_and_down_fails():
    # up lowering vduty makes the charge fall with the skew
    skews = [-4 * PS, 4 * PS]
    samples = duty_samples(skews, 0.5 * PS, 30e6, 30e6)
    swapped = 2 * samples[0] - samples
    with pytest.raises(MeasurementError, match="does not rise"):
        pfdcp.duty_zero_skew(swapped, skews, 1)


@pytest.mark.parametrize("samples", [[0.35, 0.3501], [0.35, 0.3501, 0.3502, 0.3503],
                                     [0.35, np.nan, 0.3502], [[0.35, 0.3501, 0.3502]], []])
def test_duty_zero_skew_of_missing_or_garbled_samples_fails(samples):
    with pytest.raises(MeasurementError):
        pfdcp.duty_zero_skew(samples, [-4 * PS, 4 * PS], 1)


def test_worst_duty_offset_in_both_orders():
    assert pfdcp.worst_offset([-0.5 * PS, 2.2 * PS, -3.1 * PS, 3.0 * PS]) == -3.1 * PS
    assert pfdcp.worst_offset([3.0 * PS, -3.1 * PS, 2.2 * PS, -0.5 * PS]) == -3.1 * PS


def test_seeds_are_centred_on_the_nominal_zero():
    assert pfdcp.centred(1.234 * PS, 4 * PS) == pytest.approx((-2.8 * PS, 5.2 * PS), abs=1e-18)
    assert pfdcp.centred(-0.66 * PS, 4 * PS) == pytest.approx((-4.7 * PS, 3.3 * PS), abs=1e-18)


# duty loop: deck

def edges(points, rising):
    """Times of the midpoints of the rising or falling edges of PWL points."""
    return np.array([(t0 + t1) / 2 for (t0, a), (t1, b) in zip(points, points[1:]) if a != b and bool(b) == rising])


def test_duty_clock_moves_only_the_fall_of_phase_9():
    skews = [-4 * PS, 3 * PS]
    phase0, phase9, stop = pfdcp.duty_clock_points(skews)
    wanted = [skews[0]] * pfdcp.DUTY_HOLD_CYCLES + [s for s in skews for _ in range(pfdcp.DUTY_SEGMENT_CYCLES)]
    assert edges(phase9, True) - edges(phase0, True) == pytest.approx(np.zeros(len(wanted)), abs=1e-18)
    # positive skew: phase 9 falls later, so fb rises after ref and the detector gives up
    assert edges(phase9, False) - edges(phase0, False) == pytest.approx(wanted, abs=1e-18)
    assert np.all(np.diff([t for t, _ in phase9]) > 0)
    assert phase0[0] == (0.0, 0) and phase9[0] == (0.0, 0)
    assert pfdcp.duty_sample_times(skews)[-1] < stop


def test_duty_samples_fall_between_the_compared_edges():
    skews = [-4 * PS, 4 * PS]
    phase0, _, _ = pfdcp.duty_clock_points(skews)
    falls = edges(phase0, False)
    rises = edges(phase0, True)
    samples = np.array(pfdcp.duty_sample_times(skews))
    compared = len(skews) * pfdcp.DUTY_SEGMENT_CYCLES
    assert len(samples) == compared + 1
    assert len(falls) == compared + pfdcp.DUTY_HOLD_CYCLES
    # one compared fall between samples, each sample 3/8 of a period after it, clear of the 250 ps limit
    assert samples[1:] - falls[-compared:] == pytest.approx(np.full(compared, 3 * pfdcp.PERIOD / 8), abs=1e-18)
    assert samples[0] < falls[-compared] - pfdcp.PERIOD / 8
    # the first sample follows the rising edge that arms the detector
    assert samples[0] > rises[0] + pfdcp.PERIOD / 8


def pwl_edges(body, name, rising):
    block = re.search(rf"^V{name} \S+ 0 PWL\((.*?)\+ \)", body, re.MULTILINE | re.DOTALL).group(1)
    words = " ".join(line.strip()[1:] for line in block.splitlines() if line.strip().startswith("+")).split()
    points = [(float(t), level != "0") for t, level in zip(words[::2], words[1::2])]
    return edges(points, rising)


CORE = """* core
Xdetector phase0 phase9 arm over under up up_b down down_b vdd vss phase_detector
Nduty_ref_p duty_ref phase0 vdd vdd pmos_lvt nfin=3 l=20n
Nduty_ref_n duty_ref phase0 vss vss nmos_lvt nfin=2 l=20n
Nduty_fb_p duty_fb phase9 vdd vdd pmos_lvt nfin=3 l=20n
Nduty_fb_n duty_fb phase9 vss vss nmos_lvt nfin=2 l=20n
Cw_duty_ref duty_ref vss {wire_cap}
Cw_duty_fb duty_fb vss {wire_cap}
Cw_up up vss {wire_cap}
"""


def test_duty_deck_compares_the_falling_edges_through_inverters():
    skews = [-4 * PS, 3 * PS]
    body, _ = pfdcp.duty_deck_body(0.35, skews, "x.dat")
    wanted = [skews[0]] * pfdcp.DUTY_HOLD_CYCLES + [s for s in skews for _ in range(pfdcp.DUTY_SEGMENT_CYCLES)]
    skew = pwl_edges(body, "phase9", False) - pwl_edges(body, "phase0", False)
    assert skew == pytest.approx(wanted, abs=1e-12 * PS)
    rise = pwl_edges(body, "phase9", True) - pwl_edges(body, "phase0", True)
    assert rise == pytest.approx(np.zeros(len(wanted)), abs=1e-12 * PS)
    assert "Xinputs phase0 phase9 ref fb vdd vss duty_inputs" in body
    assert "Xdetector ref fb arm up up_b down down_b vdd vss duty_detector" in body
    assert "Xpump up up_b down down_b duty_release duty_zero vduty vdd vss duty_pump" in body
    assert re.search(r"^Vduty_zero duty_zero 0 0$", body, re.MULTILINE)


def test_duty_inputs_are_the_core_inverters():
    text = pfdcp.duty_inputs(CORE)
    lines = text.splitlines()
    assert lines[0] == ".subckt duty_inputs phase0 phase9 duty_ref duty_fb vdd vss"
    # each output is the inverse of its phase: PMOS to vdd and NMOS to vss, gates on the phase
    for out, phase in (("duty_ref", "phase0"), ("duty_fb", "phase9")):
        devices = [line.split() for line in lines if line.startswith("N") and line.split()[1] == out]
        assert sorted((d[2], d[3], d[5][:4]) for d in devices) == [(phase, "vdd", "pmos"), (phase, "vss", "nmos")]
    assert "Xdetector" not in text and "Cw_up" not in text


@pytest.mark.parametrize("core", [CORE.replace("Nduty_fb_n", "Nother_n"), CORE.replace("Cw_duty_ref", "Cw_ref"),
                                  CORE.replace("Nduty_ref_p duty_ref", "Nduty_ref_p other"), ""])
def test_duty_inputs_missing_from_the_core_fail(core):
    with pytest.raises(MeasurementError):
        pfdcp.duty_inputs(core)


DUTY_CELLS = """.subckt duty_detector ref fb arm up up_b down down_b vdd vss
Nu ref fb vdd vdd pmos_lvt nfin=2 l=20n
.ends duty_detector
.subckt duty_pump up up_b down down_b duty_release duty_zero vduty vdd vss
Nsrc up vduty vss vss nmos_slvt nfin=2 l=60n m=16
.ends duty_pump
"""


def test_duty_inverters_draw_their_own_mismatch():
    text = pfdcp.duty_netlist(NETLIST + DUTY_CELLS, CORE, 0.01, 1003)
    draws = dict(re.findall(r"^(Nduty_\w+) .* delvtrand=\{(\S+)/sqrt\(1\)\}$", text, re.MULTILINE))
    assert sorted(draws) == ["Nduty_fb_n", "Nduty_fb_p", "Nduty_ref_n", "Nduty_ref_p"]
    assert len(set(draws.values())) == 4
    assert "Nu ref fb vdd vdd pmos_lvt nfin=2 l=20n delvtrand=" in text
    # the main deck's cells keep no draw
    assert "Nout_p out in vdd vdd pmos_lvt nfin=12 l=20n\n" in text
    assert "Nsw b a vss vss nmos_lvt nfin=2 l=20n\n" in text
    assert pfdcp.duty_netlist(NETLIST + DUTY_CELLS, CORE, 0.01, None).count("delvtrand") == 0
    assert pfdcp.duty_netlist(NETLIST + DUTY_CELLS, CORE, 0.01, 1004) != text


def test_duty_netlist_without_its_cells_fails():
    with pytest.raises(MismatchError):
        pfdcp.duty_netlist(NETLIST, CORE, 0.01, 1000)


def test_garbled_duty_run_fails(tmp_path):
    data = tmp_path / "duty.dat"
    data.write_text("0 0.35 0 0.1 0 0 0 0.7 0 0\n1e-9 0.35 1e-9 0.1 1e-9 0 1e-9 0.7 1e-9 0\n")
    with pytest.raises(MeasurementError, match="does not run"):
        pfdcp.load_run(data, 5e-9)
    data.write_text("0 0.35 0 0.1\n")
    with pytest.raises(MeasurementError):
        pfdcp.load_run(data, 5e-9)
    with pytest.raises(MeasurementError):
        pfdcp.load_run(tmp_path / "missing.dat", 5e-9)


@pytest.mark.parametrize("value", ["two", "-1", "1.5"])
def test_garbled_counts_fail(monkeypatch, value):
    monkeypatch.setenv("PFDCP_WORKERS", value)
    with pytest.raises(MeasurementError, match="PFDCP_WORKERS"):
        pfdcp.whole_number("PFDCP_WORKERS", 4, 1)


# seed points

def nominal_runs(**offsets):
    return {where: {"offset": value} for where, value in offsets.items()}


def test_seeds_run_at_the_highest_and_lowest_nominal_offset():
    found = pfdcp.extreme_points(nominal_runs(low=-0.03 * PS, zero=-0.51 * PS, high=0.87 * PS))
    assert found == ["zero", "high"]
    found = pfdcp.extreme_points(nominal_runs(low=0.87 * PS, zero=-0.51 * PS, high=-0.03 * PS))
    assert found == ["low", "zero"]
    found = pfdcp.extreme_points(nominal_runs(bottom=0.75 * PS, middle=0.57 * PS, top=0.28 * PS))
    assert found == ["bottom", "top"]
    found = pfdcp.extreme_points(nominal_runs(bottom=0.28 * PS, middle=0.57 * PS, top=0.75 * PS))
    assert found == ["bottom", "top"]


def test_seed_points_of_equal_offsets_are_still_two():
    assert len(pfdcp.extreme_points(nominal_runs(low=0.1 * PS, zero=0.1 * PS, high=0.1 * PS))) == 2


@pytest.mark.parametrize("runs", [nominal_runs(low=0.1 * PS), nominal_runs(low=0.1 * PS, high=float("nan")),
                                  nominal_runs(low=0.1 * PS, high=None), {}])
def test_seed_points_of_bad_input_fail(runs):
    with pytest.raises(MeasurementError):
        pfdcp.extreme_points(runs)
