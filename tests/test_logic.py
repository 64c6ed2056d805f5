import json
import subprocess
from pathlib import Path

import pytest

from benches import logic
from benches.logic import ResultError

ROOT = Path(__file__).resolve().parent.parent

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
    assert len(names) >= 13
    assert len(set(names)) == len(names)
    assert "pattern_two_periods" in names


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
    input  logic [4:0] write_data,
    output logic [1:0] band,
    output logic       preset,
    output logic       override_enable,
    output logic [3:0] control,
    output logic [9:0] status
);
    assign band = 2'b01;
    assign preset = !reset_n;
    assign override_enable = 1'b1;
    assign control = {2'b00, 1'bz, 1'b0};
    assign status = {1'b0, 1'bx, 8'd0};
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
