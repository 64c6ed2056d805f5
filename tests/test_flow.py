import json

import pytest

from benches import flow
from benches.flow import FlowError


def route_log(*counts):
    lines = ["[INFO DRT-0195] Start detail routing."]
    for count in counts:
        lines.append(f"[INFO DRT-0199]   Number of violations = {count}.")
    return "\n".join(lines) + "\n"


def judge_log(corner="slow", setup="2.468000e-10", hold="1.250000e-11", extra=None, drop=None):
    figures = [("constraint_warnings", "0"), ("setup_slack_s", setup), ("hold_slack_s", hold),
               ("slew_violations", "0"), ("capacitance_violations", "1"), ("fanout_violations", "0"),
               ("cells", "573")]
    lines = ["== check_setup", "", "== paths", "slack (MET)", f"== figures {corner}"]
    lines += [f"{name} = {value}" for name, value in figures if name != drop]
    lines += extra or []
    return "\n".join(lines) + "\n"


def corner_figures(setup, hold, cells=500, warnings=0):
    return {"constraint_warnings": warnings, "setup_slack_s": setup, "hold_slack_s": hold,
            "slew_violations": 0, "capacitance_violations": 0, "fanout_violations": 0, "cells": cells}


# route violations

def test_route_violations_takes_the_last_iteration():
    metrics = json.dumps({"detailedroute__route__drc_errors__iter:0": 117,
                          "detailedroute__route__drc_errors": 0})
    assert flow.route_violations(metrics, route_log(117, 6, 0)) == 0


def test_route_violations_counts_what_is_left():
    metrics = json.dumps({"detailedroute__route__drc_errors": 3})
    assert flow.route_violations(metrics, route_log(40, 3)) == 3


def test_route_violations_needs_log_and_metrics_to_agree():
    metrics = json.dumps({"detailedroute__route__drc_errors": 0})
    with pytest.raises(FlowError, match="agree|say"):
        flow.route_violations(metrics, route_log(0, 2))


@pytest.mark.parametrize("metrics", ["{not json", json.dumps([1, 2]), json.dumps({"other": 0}),
                                     json.dumps({"detailedroute__route__drc_errors": "0"}),
                                     json.dumps({"detailedroute__route__drc_errors": -1})])
def test_route_violations_refuses_garbled_metrics(metrics):
    with pytest.raises(FlowError):
        flow.route_violations(metrics, route_log(0))


def test_route_violations_needs_the_log_count():
    metrics = json.dumps({"detailedroute__route__drc_errors": 0})
    with pytest.raises(FlowError, match="no violation count"):
        flow.route_violations(metrics, "[INFO DRT-0195] Start detail routing.\n")


# judge log

def test_judge_figures_reads_its_corner():
    figures = flow.judge_figures(judge_log("fast", setup="4.244166e-10", hold="7.176593e-12"), "fast")
    assert figures["setup_slack_s"] == pytest.approx(4.244166e-10)
    assert figures["hold_slack_s"] == pytest.approx(7.176593e-12)
    assert figures["capacitance_violations"] == 1
    assert figures["cells"] == 573


def test_judge_figures_keeps_negative_slack():
    figures = flow.judge_figures(judge_log(setup="-1.350211e-09"), "slow")
    assert figures["setup_slack_s"] == pytest.approx(-1.350211e-9)


def test_judge_figures_needs_its_own_corner():
    with pytest.raises(FlowError, match="0 figure sections"):
        flow.judge_figures(judge_log("fast"), "slow")


def test_judge_figures_refuses_two_sections():
    with pytest.raises(FlowError, match="2 figure sections"):
        flow.judge_figures(judge_log("slow") + judge_log("slow"), "slow")


@pytest.mark.parametrize("extra", [["Error: judge.tcl, 28 invalid command name"], ["cells = 12"],
                                   ["setup_slack_s 1e-10"]])
def test_judge_figures_refuses_unread_lines(extra):
    with pytest.raises(FlowError):
        flow.judge_figures(judge_log(extra=extra), "slow")


def test_judge_figures_needs_every_figure():
    with pytest.raises(FlowError, match="lacks hold_slack_s"):
        flow.judge_figures(judge_log(drop="hold_slack_s"), "slow")


@pytest.mark.parametrize("setup", ["1.000000e+30", "nan", "fast"])
def test_judge_figures_refuses_untimed_or_unreadable_slack(setup):
    with pytest.raises(FlowError):
        flow.judge_figures(judge_log(setup=setup), "slow")


# worst over corners

def test_worst_takes_each_slack_from_its_own_corner():
    result = flow.worst({"slow": corner_figures(1.0e-10, 3.0e-11),
                         "fast": corner_figures(4.0e-10, 7.0e-12)})
    assert result["setup_slack_ns"] == pytest.approx(0.1)
    assert result["setup_corner"] == "slow"
    assert result["hold_slack_ns"] == pytest.approx(0.007)
    assert result["hold_corner"] == "fast"


def test_worst_in_the_other_order():
    result = flow.worst({"slow": corner_figures(4.0e-10, 7.0e-12),
                         "fast": corner_figures(1.0e-10, 3.0e-11)})
    assert result["setup_corner"] == "fast"
    assert result["setup_slack_ns"] == pytest.approx(0.1)
    assert result["hold_corner"] == "slow"
    assert result["hold_slack_ns"] == pytest.approx(0.007)


def test_worst_keeps_a_negative_slack_and_the_largest_counts():
    result = flow.worst({"slow": corner_figures(-2.0e-11, 1.0e-11, cells=480, warnings=0),
                         "fast": corner_figures(3.0e-10, 1.0e-11, cells=470, warnings=2)})
    assert result["setup_slack_ns"] == pytest.approx(-0.02)
    assert result["cells"] == 480
    assert result["constraint_warnings"] == 2


def test_worst_needs_a_corner():
    with pytest.raises(FlowError):
        flow.worst({})


# Liberty lists

def test_library_list_reads_the_print_target(tmp_path):
    first = tmp_path / "a_SS.lib.gz"
    second = tmp_path / "b_SS.lib"
    first.write_text("")
    second.write_text("")
    printed = f"make: Entering directory '/flow'\nWC_NLDM_LIB_FILES: {first} {second}\n"
    assert flow.library_list(printed, "WC_NLDM_LIB_FILES") == [str(first), str(second)]


def test_library_list_needs_the_variable_and_its_files(tmp_path):
    with pytest.raises(FlowError, match="printed no"):
        flow.library_list("BC_NLDM_LIB_FILES: /x.lib\n", "WC_NLDM_LIB_FILES")
    with pytest.raises(FlowError, match="printed no"):
        flow.library_list("WC_NLDM_LIB_FILES: \n", "WC_NLDM_LIB_FILES")
    with pytest.raises(FlowError, match="missing files"):
        flow.library_list(f"WC_NLDM_LIB_FILES: {tmp_path / 'none.lib'}\n", "WC_NLDM_LIB_FILES")
