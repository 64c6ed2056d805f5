import subprocess

import numpy as np
import pytest

from shudlx import behavioural_line, measure, spice

VDD = 0.7
PERIOD = 2.5e-9
FIRST = 1.27e-9


def transitions(cycles=5):
    edges = [(20e-12, 0)]
    for n in range(cycles):
        edges += [(FIRST + n * PERIOD, 1), (FIRST + n * PERIOD + PERIOD / 2, 0)]
    return edges


# D_rise moves by +0.02 D and D_fall by -0.04 D at vduty = vdd/2 + 0.1 V, and the line's own
# D_fall - D_rise is 0.01 D
SKEW = behavioural_line.Skew((-0.1, 0.0, 0.1), (-0.02, 0.0, 0.02), (0.04, 0.0, -0.04), 0.01)
FLAT = behavioural_line.Skew((-0.1, 0.1), (0.0, 0.0), (1e-6, -1e-6))


def simulate(tmp_path, vcntl, table_vcntl, table_delays, cycles=5, skew=FLAT, vduty=VDD / 2):
    edges = transitions(cycles)
    probes = " ".join(f"v(p{k})" for k in range(10))
    deck = "\n".join([
        "* behavioural line at a held vcntl and vduty",
        behavioural_line.subcircuit(table_vcntl, table_delays, 1e-9, VDD, edges, skew),
        f"Vc vc 0 {vcntl}",
        f"Vd vd 0 {vduty}",
        "Xline vc vd " + " ".join(f"p{k}" for k in range(10)) + " pb behavioural_line",
        behavioural_line.initial_conditions("xline", vcntl),
        f".tran 2p {edges[-1][0] + 0.5e-9:.4e}",
        ".control", "run", f"wrdata line.dat {probes} v(pb)", ".endc", ".end", ""])
    (tmp_path / "line.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "line.sp"], cwd=tmp_path, check=True, capture_output=True)
    time, columns = spice.read_wrdata(tmp_path / "line.dat", 11)
    return time, columns


@pytest.mark.parametrize("delay", [2e-9, 4e-9])
def test_phases_follow_a_held_delay(tmp_path, delay):
    time, columns = simulate(tmp_path, 0.3, [0.1, 0.3, 0.5], [delay, delay, delay])
    shift = behavioural_line.SWING * delay
    rising = FIRST + np.arange(5) * PERIOD
    for k in range(10):
        rises = measure.crossings(time, columns[k], VDD / 2, "rise")
        falls = measure.crossings(time, columns[k], VDD / 2, "fall")
        expected = rising + shift + k * delay / 9
        expected = expected[expected < time[-1] - 20e-12]
        assert rises == pytest.approx(expected, abs=0.3e-12)
        # the first fall is the reference's own, from the level held before the run
        assert falls[0] == pytest.approx(20e-12 + shift + k * delay / 9, abs=0.3e-12)
    complement = measure.crossings(time, columns[10], VDD / 2, "fall")
    assert complement[0] == pytest.approx(FIRST + shift, abs=0.3e-12)


@pytest.mark.parametrize("offset, rise, fall", [(0.05, 1.01, 0.99), (-0.05, 0.99, 1.03), (0.2, 1.02, 0.97)])
def test_falling_edges_ramp_at_their_own_delay(tmp_path, offset, rise, fall):
    """Half the table's offset moves D_rise by 0.01 D and D_fall by -0.02 D, and past its end both hold."""
    delay = 2e-9
    time, columns = simulate(tmp_path, 0.3, [0.1, 0.5], [delay, delay], skew=SKEW, vduty=VDD / 2 + offset)
    rising = FIRST + np.arange(5) * PERIOD
    for k in (0, 4, 9):
        rises = measure.crossings(time, columns[k], VDD / 2, "rise")
        falls = measure.crossings(time, columns[k], VDD / 2, "fall")
        lead = behavioural_line.SWING + k / 9
        expected = rising + lead * rise * delay
        assert rises == pytest.approx(expected[expected < time[-1] - 20e-12], abs=0.3e-12)
        expected = np.concatenate([[20e-12], rising + PERIOD / 2]) + lead * fall * delay
        assert falls == pytest.approx(expected[expected < time[-1] - 20e-12], abs=0.3e-12)


def test_delay_is_log_linear_between_table_points(tmp_path):
    time, columns = simulate(tmp_path, 0.3, [0.2, 0.4], [4e-9, 1e-9])
    first = measure.crossings(time, columns[0], VDD / 2, "rise")[0]
    last = measure.crossings(time, columns[9], VDD / 2, "rise")[0]
    assert last - first == pytest.approx(2e-9, abs=0.5e-12)


def test_delay_holds_flat_past_the_table(tmp_path):
    time, columns = simulate(tmp_path, 0.65, [0.2, 0.4], [4e-9, 1e-9])
    first = measure.crossings(time, columns[0], VDD / 2, "rise")[0]
    last = measure.crossings(time, columns[9], VDD / 2, "rise")[0]
    assert last - first == pytest.approx(1e-9, abs=0.5e-12)


@pytest.mark.parametrize("edges", [
    [(20e-12, 0), (1e-9, 0)],
    [(20e-12, 0), (30e-12, 1)],
    [(5e-12, 0), (1e-9, 1)],
    [(20e-12, 0), (1e-9, 2)],
    [(20e-12, 0)],
    [(20e-12, 0), (np.nan, 1)],
])
def test_bad_reference_edges_fail(edges):
    with pytest.raises(ValueError):
        behavioural_line.subcircuit([0.1, 0.5], [3e-9, 1e-9], 1e-9, VDD, edges, FLAT)


@pytest.mark.parametrize("vcntl, delays", [
    ([0.5, 0.1], [1e-9, 3e-9]),
    ([0.1, 0.5], [3e-9, -1e-9]),
    ([0.1, 0.3, 0.5], [3e-9, 1e-9]),
    ([0.1], [3e-9]),
    ([0.1, np.nan], [3e-9, 1e-9]),
])
def test_bad_delay_table_fails(vcntl, delays):
    with pytest.raises(ValueError):
        behavioural_line.subcircuit(vcntl, delays, 1e-9, VDD, transitions(), FLAT)


def test_subcircuit_needs_a_skew():
    with pytest.raises(ValueError):
        behavioural_line.subcircuit([0.1, 0.5], [3e-9, 1e-9], 1e-9, VDD, transitions(), None)


# skew tables

def test_shares_of_a_known_table():
    assert SKEW.shares(0.05) == pytest.approx((0.01, 0.01 - 0.02))
    assert SKEW.shares(-0.05) == pytest.approx((-0.01, 0.01 + 0.02))
    # flat past the ends, as in the model
    assert SKEW.shares(0.3) == pytest.approx((0.02, 0.01 - 0.04))


def test_duty_lock_of_a_known_table():
    # the gap 0.01 - 0.6 x offset closes at 1/60 V
    assert SKEW.lock() == pytest.approx(1 / 60)
    assert behavioural_line.Skew(SKEW.offsets, SKEW.rise, SKEW.fall, -0.01).lock() == pytest.approx(-1 / 60)
    assert behavioural_line.Skew(SKEW.offsets, SKEW.rise, SKEW.fall, 0.07).lock() is None


def test_skew_of_blocks_takes_its_band():
    class Blocks:
        skew_offset = (-0.1, 0.1)
        skew_rise = {0: (-0.01, 0.01), 1: (-0.03, 0.03)}
        skew_fall = {0: (0.01, -0.01), 1: (0.02, -0.02)}
        duty_error = 0.004
    skew = behavioural_line.Skew.from_blocks(Blocks, 1)
    assert skew.shares(0.1) == pytest.approx((0.03, 0.004 - 0.02))


@pytest.mark.parametrize("offsets, rise, fall, own", [
    ((-0.1, 0.1), (-0.02, 0.02), (-0.04, 0.04), 0.0),
    ((-0.1, 0.1), (0.02, -0.02), (-0.04, 0.04), 0.0),
    ((0.1, -0.1), (-0.02, 0.02), (0.04, -0.04), 0.0),
    ((-0.1, 0.0, 0.1), (-0.02, 0.02), (0.04, 0.0, -0.04), 0.0),
    ((-0.1, 0.1), (-0.02, np.nan), (0.04, -0.04), 0.0),
    ((-0.1, 0.1), (-0.02, 0.02), (0.04, -0.04), 0.6),
    ((-0.1, 0.1), (-0.02, 0.02), (0.04, -0.04), "x"),
    ((-0.1, 0.1), (-0.6, 0.02), (0.7, -0.04), 0.0),
])
def test_bad_skew_fails(offsets, rise, fall, own):
    with pytest.raises(ValueError):
        behavioural_line.Skew(offsets, rise, fall, own)


def test_ramps_carry_alternate_levels():
    assert behavioural_line.ramp_levels(transitions()) == [0, 1] * (behavioural_line.RAMPS // 2)
    rising_first = [(1e-9, 1), (2e-9, 0), (3e-9, 1)]
    assert behavioural_line.ramp_levels(rising_first) == [1, 0] * (behavioural_line.RAMPS // 2)
