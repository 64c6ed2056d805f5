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
