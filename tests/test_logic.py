import json
import math
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import pytest

from benches import logic
from benches.logic import ResultError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import harness  # noqa: E402

SCENARIOS_SOURCE = '''
import cocotb

@cocotb.test()
async def first(dut):
    pass

@cocotb.test
async def second(dut):
    pass

async def helper(loop):
    pass

@other.test()
async def third(dut):
    pass
'''


def record(name, checks=10, failures=0, finished=True):
    return json.dumps({"scenario": name, "checks": checks, "failures": failures,
                       "cycles": 100, "finished": finished, "figures": {}, "messages": []})


def junit(cases):
    """cocotb-style results with (name, element) pairs, element None for a pass."""
    body = ""
    for name, element in cases:
        inner = f'<{element} message="x" />' if element else ""
        body += f'<testcase classname="scenarios" name="{name}">{inner}</testcase>'
    return (f'<?xml version="1.0"?><testsuites><testsuite name="scenarios">{body}'
            '</testsuite></testsuites>')


# scenario names

def test_scenario_names_takes_cocotb_tests_in_order():
    assert logic.scenario_names(SCENARIOS_SOURCE) == ["first", "second"]


def test_scenario_names_of_the_bench():
    names = logic.scenario_names((ROOT / "benches" / "logic" / "scenarios.py").read_text())
    assert len(names) >= 20
    assert len(set(names)) == len(names)
    assert "pattern_two_periods" in names
    assert "duty_disable_while_locked" in names


# reset test log

def test_reset_log_known_answer():
    text = "unknown output bit 3\nunknown output bit 7\nchecks = 486\nunknown_outputs = 2\n"
    assert logic.parse_reset_log(text) == 2


def test_reset_log_zero_is_read_as_zero():
    assert logic.parse_reset_log("checks = 12\nunknown_outputs = 0\n") == 0


@pytest.mark.parametrize("text", [
    "",
    "checks = 12\n",
    "checks = 12\nunknown_outputs = x\n",
    "checks = 12\nunknown_outputs = \n",
    "checks = 0\nunknown_outputs = 0\n",
    "unknown_outputs = 0\n",
    "checks = 12\nunknown_outputs = 0\nunknown_outputs = 0\n",
    "checks = 12\nunknown_outputs = -1\n",
])
def test_reset_log_missing_or_garbled_fails(text):
    with pytest.raises(ResultError):
        logic.parse_reset_log(text)


# scenario records

def test_records_known_answer():
    text = record("a", 10, 0) + "\n\n" + record("b", 7, 3) + "\n"
    records = logic.read_records(text)
    assert sorted(records) == ["a", "b"]
    assert records["b"]["failures"] == 3


@pytest.mark.parametrize("text", [
    "not json",
    '["a list"]',
    record("a") + "\n" + record("a"),
    record("a", checks=0),
    record("a", checks=3, failures=4),
    record("a", failures=-1),
    record("a", finished=False),
    json.dumps({"scenario": "a", "checks": "10", "failures": 0, "finished": True}),
    json.dumps({"checks": 10, "failures": 0, "finished": True}),
    record("a")[:-10],
])
def test_records_garbled_fail(text):
    with pytest.raises(ResultError):
        logic.read_records(text)


# cocotb verdicts

def test_verdicts_known_answer():
    text = junit([("a", None), ("b", "failure"), ("c", "error"), ("d", "skipped")])
    assert logic.read_verdicts(text) == {"a": "passed", "b": "failed", "c": "error",
                                         "d": "skipped"}


@pytest.mark.parametrize("text", ["", "<testsuites><testsuite>", junit([("a", None), ("a", None)]),
                                  '<testsuites><testcase classname="x" /></testsuites>'])
def test_verdicts_garbled_fail(text):
    with pytest.raises(ResultError):
        logic.read_verdicts(text)


# counting

def test_tally_sums_failures_and_counts_scenarios():
    lines = [record("a", 5, 0), record("b", 9, 2), record("c", 4, 1)]
    records = logic.read_records("\n".join(lines))
    verdicts = {"a": "passed", "b": "failed", "c": "failed"}
    assert logic.tally(["a", "b", "c"], records, verdicts) == (3, 3)


def test_tally_in_either_order():
    records = logic.read_records("\n".join([record("b", 9, 2), record("a", 5, 0)]))
    verdicts = {"b": "failed", "a": "passed"}
    assert logic.tally(["a", "b"], records, verdicts) == (2, 2)
    assert logic.tally(["b", "a"], records, verdicts) == (2, 2)


@pytest.mark.parametrize("expected, lines, verdicts", [
    ([], [], {}),
    (["a", "b"], [record("a")], {"a": "passed", "b": "failed"}),
    (["a"], [record("a")], {}),
    (["a"], [record("a")], {"a": "failed"}),
    (["a"], [record("a", 5, 1)], {"a": "passed"}),
    (["a"], [record("a")], {"a": "skipped"}),
    (["a"], [record("a")], {"a": "error"}),
    (["a"], [record("a"), record("z")], {"a": "passed", "z": "passed"}),
])
def test_tally_never_counts_a_scenario_that_did_not_finish(expected, lines, verdicts):
    records = logic.read_records("\n".join(lines))
    with pytest.raises(ResultError):
        logic.tally(expected, records, verdicts)


# the reset test's own count, against a stand-in with known unknown outputs

STAND_IN = '''
module shudlx_logic (
    input  logic       ref_clk,
    input  logic       reset_n,
    input  logic       phase0_clock,
    input  logic       phase9_clock,
    input  logic [9:1] q,
    input  logic       over,
    input  logic       under,
    input  logic       write_enable,
    input  logic [5:0] write_data,
    output logic [1:0] band,
    output logic       preset,
    output logic       override_enable,
    output logic       duty_release,
    output logic       duty_zero,
    output logic [5:0] control,
    output logic [10:0] status
);
    assign band = 2'b01;
    assign preset = !reset_n;
    assign override_enable = 1'b1;
    assign duty_release = 1'b0;
    assign duty_zero = 1'bx;
    assign control = {4'b0000, 1'bz, 1'b0};
    assign status = 11'd0;
endmodule
'''


def test_reset_test_counts_unknown_bits(tmp_path):
    stand_in = tmp_path / "stand_in.sv"
    stand_in.write_text(STAND_IN)
    program = tmp_path / "reset_test.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), "-s", "reset_test",
                    str(ROOT / "benches" / "logic" / "reset_test.sv"), str(stand_in)], check=True)
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, check=True)
    assert logic.parse_reset_log(result.stdout) == 2


# duty loop controls

LOCK_Q = harness.LOCK_PATTERN + (0,)
AWAY_Q = (0, 0, 1, 1, 1, 0, 0, 0, 0)


@dataclass
class Step:
    reference: bool = True
    locked: int = 0
    state: int = harness.ACQUIRE
    status_over: int = 0
    status_under: int = 0
    duty_release: int = 0
    duty_zero: int = 1
    duty_disable: int = 0
    status_release: int = 0
    q: tuple = LOCK_Q
    vduty: float = 0.35


def trace(length=100, locked_at=40, release_at=41):
    """The lock pattern from the start, locked at locked_at and the duty loop released at
    release_at. With every edge present the pattern fills 32 samples from cycle 34."""
    steps = []
    for index in range(length):
        locked = int(index >= locked_at)
        release = int(index >= release_at)
        steps.append(Step(locked=locked, state=harness.LOCKED if locked else harness.ACQUIRE,
                          duty_release=release, duty_zero=1 - release, status_release=release))
    return steps


def put(steps, start, end, **values):
    """Set values in cycles start to end - 1; status_release follows duty_release."""
    if "duty_release" in values:
        values.setdefault("status_release", values["duty_release"])
    for index in range(start, end):
        steps[index] = replace(steps[index], **values)
    return steps


def breach_cycles(steps):
    checks, breaches = harness.duty_breaches(steps)
    assert checks > len(steps)
    return [index for index, _ in breaches]


def test_control_word_duty_disable_is_bit_5():
    assert harness.control_word(duty_disable=True) == 32
    word = harness.control_word(override_disable=True, band_override=2, duty_disable=True)
    assert word == 0b101011


def test_lock_history_known_answer():
    history = harness.lock_history(trace())
    assert history[:34] == [None] * 34
    assert all(history[34:])


def test_lock_history_glitch_holds_for_32_edges():
    steps = put(trace(130), 60, 61, q=AWAY_Q)
    history = harness.lock_history(steps)
    assert history[62] is True
    assert history[63:95] == [False] * 32
    assert history[95] is True


@pytest.mark.parametrize("glitch, seen", [(59, False), (60, True)])
def test_lock_history_follows_dropped_edges(glitch, seen):
    # with no edge at 61, the q of cycle 59 is never registered and that of cycle 60 is
    steps = put(put(trace(130), glitch, glitch + 1, q=AWAY_Q), 61, 62, reference=False)
    history = harness.lock_history(steps)
    assert history[61] is None
    assert (history[63] is False) == seen
    assert history[95] is True


def test_duty_rules_known_good():
    steps = trace()
    put(steps, 60, 61, status_over=1, duty_release=0)
    put(steps, 70, 80, duty_disable=1, duty_zero=1, duty_release=0)
    put(steps, 90, 100, locked=0, state=harness.LOST, duty_release=0)
    put(steps, 85, 86, reference=False)
    assert breach_cycles(steps) == []


@pytest.mark.parametrize("locked_at, release_at, cycles", [
    (40, 41, []),
    (40, 42, [41]),
    (40, 40, [40]),
    (41, 40, [40, 40]),
])
def test_duty_release_rises_one_edge_after_locked(locked_at, release_at, cycles):
    assert breach_cycles(trace(locked_at=locked_at, release_at=release_at)) == cycles


@pytest.mark.parametrize("low, cycles", [
    ((60, 61), []),
    ((61, 62), [60, 61]),
    ((59, 60), [59, 60]),
])
def test_duty_release_falls_with_the_flag(low, cycles):
    steps = put(trace(), 60, 61, status_over=1)
    put(steps, *low, duty_release=0)
    assert breach_cycles(steps) == cycles


@pytest.mark.parametrize("flag", ["status_over", "status_under"])
def test_either_flag_holds_the_release(flag):
    steps = put(trace(), 60, 63, **{flag: 1})
    assert breach_cycles(steps) == [60, 61, 62]


@pytest.mark.parametrize("low, cycles", [
    ((70, 100), []),
    ((71, 100), [70]),
    ((70, 71), [71] + list(range(71, 100))),
])
def test_duty_release_falls_with_lock(low, cycles):
    steps = put(trace(), 70, 100, locked=0, state=harness.LOST)
    assert breach_cycles(put(steps, *low, duty_release=0)) == cycles


@pytest.mark.parametrize("back, cycles", [(80, []), (79, [79]), (81, [80])])
def test_duty_release_waits_for_the_lock_pattern_after_a_hold(back, cycles):
    # q away in cycle 45 is acted on at edge 48, so 32 samples fill again at edge 80
    steps = put(put(trace(), 45, 46, q=AWAY_Q), 47, 48, status_over=1)
    put(steps, 47, back, duty_release=0)
    assert breach_cycles(steps) == cycles


@pytest.mark.parametrize("zero_from, release_to, cycles", [
    (70, 80, []),
    (71, 80, [70]),
    (70, 79, [79, 79]),
])
def test_duty_zero_follows_duty_disable(zero_from, release_to, cycles):
    steps = put(trace(), 70, 80, duty_disable=1, duty_release=0)
    put(steps, zero_from, 80, duty_zero=1)
    put(steps, release_to, 80, duty_release=1, duty_zero=0)
    assert breach_cycles(steps) == cycles


def test_duty_zero_falls_only_with_the_release():
    assert breach_cycles(put(trace(), 30, 41, duty_zero=0)) == [30]
    assert breach_cycles(put(trace(), 0, 1, duty_zero=0)) == [0, 1]


def test_duty_outputs_change_only_on_an_edge():
    steps = put(trace(), 60, 61, reference=False)
    assert breach_cycles(steps) == []
    assert breach_cycles(put(steps, 60, 61, duty_release=0)) == [60]


def test_status_reports_duty_release():
    assert breach_cycles(put(trace(), 55, 56, status_release=0)) == [55]


@pytest.mark.parametrize("values", [
    {"duty_zero": None},
    {"duty_release": 2},
    {"locked": "1"},
    {"state": 9},
    {"state": 3.0},
    {"reference": None},
    {"q": LOCK_Q[:7]},
    {"q": LOCK_Q[:8] + (None,)},
    {"q": list(LOCK_Q)},
])
def test_duty_rules_garbled_fail(values):
    with pytest.raises(ValueError):
        harness.duty_breaches(put(trace(), 50, 51, **values))


def test_duty_rules_missing_field_or_record_fails():
    @dataclass
    class Short:
        reference: bool = True
        locked: int = 0

    with pytest.raises(ValueError):
        harness.duty_breaches([])
    with pytest.raises(ValueError):
        harness.duty_breaches([Short()])


def drift_trace(steps_v):
    """A hold from cycle 10 to 19, with vduty moving by the given steps in it."""
    steps = trace(30, locked_at=4, release_at=5)
    put(steps, 10, 20, duty_release=0)
    vduty = 0.35
    for index, step in enumerate(steps):
        vduty += steps_v.get(index, 0.0)
        steps[index] = replace(step, vduty=vduty)
    return steps


def test_vduty_drift_known_answer():
    held, drift = harness.vduty_drift(drift_trace({8: 5e-3, 15: 2e-6, 25: 4e-3}), 0, 30)
    assert held == 10
    assert drift == pytest.approx(2e-6, rel=1e-6)


@pytest.mark.parametrize("moves", [{12: -3e-6, 16: 2e-6}, {12: 2e-6, 16: -3e-6}])
def test_vduty_drift_takes_the_worst_either_way(moves):
    assert harness.vduty_drift(drift_trace(moves), 0, 30)[1] == pytest.approx(3e-6, rel=1e-6)


def test_vduty_drift_skips_released_and_zeroed_cycles():
    steps = put(drift_trace({12: 1e-3, 16: 1e-3}), 12, 13, duty_release=1)
    put(steps, 16, 17, duty_zero=1)
    assert harness.vduty_drift(steps, 0, 30) == (8, 0.0)
    assert harness.vduty_drift(steps, 20, 30) == (0, 0.0)


@pytest.mark.parametrize("value", [math.nan, None, math.inf])
def test_vduty_drift_garbled_fails(value):
    steps = put(drift_trace({}), 14, 15, vduty=value)
    with pytest.raises(ValueError):
        harness.vduty_drift(steps, 0, 30)


@pytest.mark.parametrize("start, end", [(-1, 10), (10, 10), (0, 31), (20, 10)])
def test_vduty_drift_range_outside_the_record_fails(start, end):
    with pytest.raises(ValueError):
        harness.vduty_drift(drift_trace({}), start, end)


def test_zero_error_known_answer():
    steps = put(trace(), 0, 41, vduty=0.35)
    put(steps, 20, 21, vduty=0.3512)
    put(steps, 30, 31, vduty=0.3495)
    assert harness.zero_error(steps, 0.35, 0, 41) == pytest.approx(1.2e-3, rel=1e-6)
    assert harness.zero_error(steps, 0.35, 25, 41) == pytest.approx(0.5e-3, rel=1e-6)
    # released cycles are not judged, and none at all gives no figure
    put(steps, 60, 61, vduty=0.2)
    assert harness.zero_error(steps, 0.35, 41, 100) is None


@pytest.mark.parametrize("value", [math.nan, None])
def test_zero_error_garbled_fails(value):
    with pytest.raises(ValueError):
        harness.zero_error(put(trace(), 10, 11, vduty=value), 0.35, 0, 41)
    with pytest.raises(ValueError):
        harness.zero_error(trace(), 0.35, 30, 20)
