"""Logic bench: the cocotb scenarios around the model, and the reset test in Icarus."""

import ast
import json
import os
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic"
TOPLEVEL = "shudlx_logic"
SEED = 1
RESET_TIMEOUT_S = 120


class ResultError(RuntimeError):
    """A result that is missing, garbled or inconsistent."""


# parsing and counting

def scenario_names(source):
    """Names of the cocotb tests in a scenarios module, in order."""
    names = []
    for node in ast.parse(source).body:
        if not isinstance(node, ast.AsyncFunctionDef):
            continue
        for decorator in node.decorator_list:
            target = decorator.func if isinstance(decorator, ast.Call) else decorator
            if ast.unparse(target) == "cocotb.test":
                names.append(node.name)
    return names


def parse_reset_log(text):
    """unknown_outputs from the reset test's log."""
    values = {}
    for line in text.splitlines():
        name, sep, value = line.partition("=")
        name = name.strip()
        if sep and name in ("checks", "unknown_outputs"):
            if name in values:
                raise ResultError(f"reset test printed {name} twice")
            try:
                values[name] = int(value.strip())
            except ValueError:
                raise ResultError(f"reset test printed an unreadable {name}: {value.strip()!r}")
    if "unknown_outputs" not in values:
        raise ResultError("reset test printed no unknown_outputs")
    if values.get("checks", 0) <= 0:
        raise ResultError("reset test made no checks")
    if values["unknown_outputs"] < 0:
        raise ResultError("reset test printed a negative count")
    return values["unknown_outputs"]


def read_records(text):
    """The scenarios' own records, one JSON object a line, by scenario name."""
    records = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            entry = json.loads(line)
        except json.JSONDecodeError as error:
            raise ResultError(f"record line {number} is not JSON: {error}")
        if not isinstance(entry, dict):
            raise ResultError(f"record line {number} is not an object")
        name = entry.get("scenario")
        checks = entry.get("checks")
        failures = entry.get("failures")
        if not isinstance(name, str) or not name:
            raise ResultError(f"record line {number} names no scenario")
        if type(checks) is not int or type(failures) is not int or not 0 <= failures <= checks:
            raise ResultError(f"record of {name} has unreadable counts")
        if checks == 0:
            raise ResultError(f"record of {name} has no checks")
        if entry.get("finished") is not True:
            raise ResultError(f"record of {name} is not finished")
        if name in records:
            raise ResultError(f"two records of {name}")
        records[name] = entry
    return records


def read_verdicts(text):
    """Pass or fail of each test in cocotb's JUnit results, by test name."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ResultError(f"results.xml is not readable: {error}")
    verdicts = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise ResultError("results.xml has a test with no name")
        if name in verdicts:
            raise ResultError(f"results.xml holds {name} twice")
        verdict = "passed"
        for kind, meaning in (("failure", "failed"), ("error", "error"), ("skipped", "skipped")):
            if case.find(kind) is not None:
                verdict = meaning
        verdicts[name] = verdict
    return verdicts


def tally(expected, records, verdicts):
    """Failed checks and finished scenarios; a scenario that did not run to its end is an error."""
    if not expected:
        raise ResultError("no scenarios found")
    failures = 0
    for name in expected:
        record = records.get(name)
        verdict = verdicts.get(name)
        if verdict is None:
            raise ResultError(f"{name} has no result in results.xml")
        if verdict in ("skipped", "error"):
            raise ResultError(f"{name} was not run ({verdict} in results.xml)")
        if record is None:
            raise ResultError(f"{name} did not finish (crash or error, see the cocotb log)")
        if (verdict == "failed") != (record["failures"] > 0):
            raise ResultError(f"{name} is {verdict} in results.xml but has "
                              f"{record['failures']} failed checks (crash after its checks)")
        failures += record["failures"]
    extra = sorted(set(records) - set(expected))
    if extra:
        raise ResultError(f"records of unknown scenarios: {', '.join(extra)}")
    return failures, len(expected)


# runs

def rtl_sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise ResultError("no SystemVerilog sources in rtl/")
    return sources


def run_reset_test(folder):
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "reset_test.vvp"
    compile_command = ["iverilog", "-g2012", "-o", str(program), "-s", "reset_test",
                       str(BENCH / "reset_test.sv")] + [str(path) for path in rtl_sources()]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    (folder / "compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ResultError(f"reset test does not compile:\n{result.stderr}")
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True,
                            cwd=folder, timeout=RESET_TIMEOUT_S)
    (folder / "reset_test.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ResultError(f"reset test stopped with code {result.returncode}")
    for line in result.stdout.splitlines():
        if line.startswith("unknown output bit"):
            print(f"  reset test: {line}")
    return parse_reset_log(result.stdout)


def run_scenarios(folder):
    from cocotb_tools.runner import get_runner

    folder.mkdir(parents=True, exist_ok=True)
    records_path = folder / "logic_results.jsonl"
    records_path.unlink(missing_ok=True)
    for path in (BENCH, ROOT):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))

    runner = get_runner("icarus")
    try:
        runner.build(sources=rtl_sources(), hdl_toplevel=TOPLEVEL, build_dir=folder / "build",
                     timescale=("1ps", "1ps"), always=True, log_file=folder / "build.log")
    except (RuntimeError, SystemExit) as error:
        raise ResultError(f"the logic does not compile for cocotb ({error}), see build.log")
    try:
        results = runner.test(test_module="scenarios", hdl_toplevel=TOPLEVEL,
                              build_dir=folder / "build", test_dir=folder, seed=SEED,
                              extra_env={"LOGIC_RESULTS": str(records_path),
                                         "PYTHONDONTWRITEBYTECODE": "1"},
                              log_file=folder / "scenarios.log")
    except (RuntimeError, SystemExit) as error:
        raise ResultError(f"the cocotb run stopped ({error}), see scenarios.log")

    expected = scenario_names((BENCH / "scenarios.py").read_text())
    if not Path(results).is_file():
        raise ResultError("cocotb wrote no results.xml")
    if not records_path.is_file():
        raise ResultError("the scenarios wrote no records")
    records = read_records(records_path.read_text())
    verdicts = read_verdicts(Path(results).read_text())
    failures, scenarios = tally(expected, records, verdicts)
    for name in expected:
        record = records[name]
        print(f"  {name}: {record['checks']} checks, {record['failures']} failed, "
              f"{record['cycles']} cycles")
        # an echoed message must never read as a figure
        for message in record["messages"]:
            print(f"    {message.replace('=', 'is')}")
    return failures, scenarios


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    start = time.monotonic()
    unknown = run_reset_test(folder / "reset")
    failures, scenarios = run_scenarios(folder / "scenarios")
    print(f"failures = {failures}")
    print(f"scenarios = {scenarios}")
    print(f"unknown_outputs = {unknown}")
    print(f"run_minutes = {(time.monotonic() - start) / 60:.1f}")


if __name__ == "__main__":
    sys.dont_write_bytecode = True
    try:
        main()
    except (ResultError, subprocess.TimeoutExpired, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
