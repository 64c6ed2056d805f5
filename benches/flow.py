"""Flow bench: the control logic through the stock ASAP7 flow, then timed at each corner."""

import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from shudlx import spice  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "shudlx_logic.sdc"
JUDGE = ROOT / "flow" / "judge.tcl"
DESIGN = "shudlx_logic"

# judged corner and the flow's Liberty list for it
CORNERS = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES"}
JUDGE_FIGURES = ("constraint_warnings", "setup_slack_s", "hold_slack_s", "slew_violations",
                 "capacitance_violations", "fanout_violations", "cells")
COUNT_FIGURES = ("constraint_warnings", "slew_violations", "capacitance_violations",
                 "fanout_violations", "cells")


class FlowError(RuntimeError):
    """A flow stage that failed, or a report that is missing or garbled."""


# reports

def route_violations(metrics_text, log_text):
    """Violations after detailed routing, from the stage's metrics and its log, which must agree."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError("route metrics are not an object")
    value = metrics.get("detailedroute__route__drc_errors")
    if type(value) is not int or value < 0:
        raise FlowError(f"route metrics give no violation count: {value!r}")

    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", log_text, re.M)
    if not counts:
        raise FlowError("route log gives no violation count")
    if int(counts[-1]) != value:
        raise FlowError(f"route log ends on {counts[-1]} violations, its metrics say {value}")
    return value


def judge_figures(text, corner):
    """The judge's figures at one corner, from the section that it prints last."""
    marker = f"== figures {corner}"
    lines = text.splitlines()
    if lines.count(marker) != 1:
        raise FlowError(f"judge log holds {lines.count(marker)} figure sections for {corner}")
    figures = {}
    for line in lines[lines.index(marker) + 1:]:
        if not line.strip():
            continue
        name, sep, value = line.partition(" = ")
        if not sep or name not in JUDGE_FIGURES:
            raise FlowError(f"judge log at {corner} has an unread line: {line!r}")
        if name in figures:
            raise FlowError(f"judge log at {corner} gives {name} twice")
        try:
            figures[name] = int(value) if name in COUNT_FIGURES else float(value)
        except ValueError:
            raise FlowError(f"judge log at {corner} has an unreadable {name}: {value!r}") from None
    missing = [name for name in JUDGE_FIGURES if name not in figures]
    if missing:
        raise FlowError(f"judge log at {corner} lacks {', '.join(missing)}")
    for name in ("setup_slack_s", "hold_slack_s"):
        if not abs(figures[name]) < 1e-6:
            raise FlowError(f"{name} at {corner} is {figures[name]}, no path was timed")
    return figures


def worst(by_corner):
    """Worst slacks and largest counts over the corners, with the corner of each slack."""
    if not by_corner:
        raise FlowError("no corner was judged")
    result = {}
    for name, unit in (("setup_slack_s", "setup"), ("hold_slack_s", "hold")):
        corner = min(sorted(by_corner), key=lambda key: by_corner[key][name])
        result[f"{unit}_slack_ns"] = by_corner[corner][name] * 1e9
        result[f"{unit}_corner"] = corner
    for name in COUNT_FIGURES:
        result[name] = max(figures[name] for figures in by_corner.values())
    return result


def library_list(make_output, variable):
    """A platform's Liberty list from the flow's print target."""
    prefix = f"{variable}: "
    found = [line[len(prefix):].split() for line in make_output.splitlines() if line.startswith(prefix)]
    if len(found) != 1 or not found[0]:
        raise FlowError(f"the flow printed no {variable}")
    missing = [path for path in found[0] if not Path(path).is_file()]
    if missing:
        raise FlowError(f"{variable} names missing files: {' '.join(missing)}")
    return found[0]


# runs

def flow_home():
    home = os.environ.get("FLOW_HOME", "")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME does not hold the flow's Makefile: {home!r}")
    return Path(home)


def flow_make(home, work, cores, targets, log):
    # abc hangs under a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-C", str(home), f"DESIGN_CONFIG={CONFIG}", f"SHUDLX_ROOT={ROOT}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}"] + targets
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(targets)} stopped with exit code {result.returncode} (see {log})")
    return log.read_text()


def judge(corner, libraries, results, folder):
    environment = dict(os.environ, FLOW_ODB=str(results / "6_final.odb"),
                       FLOW_SPEF=str(results / "6_final.spef"), FLOW_SDC=str(SDC),
                       FLOW_LIBS=" ".join(libraries), FLOW_CORNER=corner)
    log = folder / f"judge_{corner}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["openroad", "-exit", "-no_init", str(JUDGE)], stdout=stream,
                                stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise FlowError(f"the judge at {corner} stopped with exit code {result.returncode} (see {log})")
    return judge_figures(log.read_text(), corner)


def main():
    start = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "orfs"
    home = flow_home()
    cores = spice.workers(1)

    # the whole flow to the final layout and its parasitics
    flow_make(home, work, cores, ["finish"], folder / "flow.log")
    results = work / "results" / "asap7" / DESIGN / "base"
    logs = work / "logs" / "asap7" / DESIGN / "base"
    for path in (results / "6_final.odb", results / "6_final.spef", logs / "5_2_route.json",
                 logs / "5_2_route.log"):
        if not path.is_file():
            raise FlowError(f"the flow left no {path.name}")
    violations = route_violations((logs / "5_2_route.json").read_text(), (logs / "5_2_route.log").read_text())

    # each corner timed alone
    printed = flow_make(home, work, cores, [f"print-{variable}" for variable in CORNERS.values()],
                        folder / "libraries.log")
    by_corner = {corner: judge(corner, library_list(printed, variable), results, folder)
                 for corner, variable in CORNERS.items()}
    figures = worst(by_corner)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {by_corner[corner]['setup_slack_s'] * 1e9:.4f}")
        print(f"hold_slack_{corner}_ns = {by_corner[corner]['hold_slack_s'] * 1e9:.4f}")
    print(f"constraint_warnings = {figures['constraint_warnings']}")
    print(f"slew_violations = {figures['slew_violations']}")
    print(f"capacitance_violations = {figures['capacitance_violations']}")
    print(f"fanout_violations = {figures['fanout_violations']}")
    print(f"cells = {figures['cells']}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.1f}")
    print(f"run_minutes = {(time.monotonic() - start) / 60:.1f}")

    # unconstrained paths leave the slacks meaningless
    if figures["constraint_warnings"]:
        raise FlowError(f"check_setup reports {figures['constraint_warnings']} lines (see the judge logs)")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, spice.SimulationError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
