import os
import re
import subprocess
import sys

import numpy as np
import pytest

from shudlx import spice

DECK = """* divider
V1 a 0 pulse(0 1 0 1n 1n 1 2)
R1 a b 1k
R2 b 0 3k
.tran 10p {stop}
.control
run
let sim_end = time[length(time)-1]
print sim_end
meas tran vb_end find v(b) at={stop}
wrdata divider.dat v(a) v(b)
.endc
.end
"""


def test_run_reads_back_the_waveform(tmp_path):
    text = spice.run(DECK.format(stop="2n"), "divider", tmp_path, stop_time=2e-9)
    time, (a, b) = spice.read_wrdata(tmp_path / "divider.dat", 2)
    assert b[-1] == pytest.approx(0.75, rel=1e-3)
    assert spice.measures(text)["vb_end"] == pytest.approx(0.75, rel=1e-3)
    assert np.all(np.diff(time) >= 0)


def test_run_that_stops_early_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="before"):
        spice.run(DECK.format(stop="1n"), "divider", tmp_path, stop_time=2e-9)


def test_run_without_end_line_fails(tmp_path):
    deck = DECK.replace("print sim_end\n", "")
    with pytest.raises(spice.SimulationError, match="sim_end"):
        spice.run(deck.format(stop="2n"), "divider", tmp_path, stop_time=2e-9)


def test_broken_deck_fails(tmp_path):
    deck = DECK.replace("R2 b 0 3k", "R2 b 0 3k\nQbad x y z nomodel")
    with pytest.raises(spice.SimulationError):
        spice.run(deck.format(stop="2n"), "divider", tmp_path, stop_time=2e-9)


def test_wrdata_with_wrong_columns_fails(tmp_path):
    spice.run(DECK.format(stop="2n"), "divider", tmp_path, stop_time=2e-9)
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "divider.dat", 3)
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "missing.dat", 2)


def test_signoff_env_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.signoff_env()


# PWL sources

STEPS = [(0.0, False), (0.99e-9, False), (1.01e-9, True), (2.99e-9, True), (3.01e-9, False)]


def test_pwl_source_text():
    text = spice.pwl_source("ref", "ref_source", STEPS + [(12.3456789e-9, 1), (20e-9, 0)])
    lines = text.splitlines()
    assert lines[0] == "Vref ref_source 0 PWL("
    assert lines[1] == ("+ 0.000000e+00 0 9.900000e-10 0 1.010000e-09 {vdd} 2.990000e-09 {vdd} "
                        "3.010000e-09 0 1.234568e-08 {vdd}")
    assert lines[2] == "+ 2.000000e-08 0"
    assert lines[3] == "+ )"


def test_pwl_source_levels_through_ngspice(tmp_path):
    deck = "\n".join(["* pwl levels", ".param vdd=0.7", spice.pwl_source("a", "a", STEPS), "R1 a 0 1k",
                      ".tran 10p 4n", ".control", "run", "wrdata pwl.dat v(a)",
                      "let sim_end = time[length(time)-1]", "print sim_end", ".endc", ".end", ""])
    spice.run(deck, "pwl", tmp_path, stop_time=4e-9)
    time, (value,) = spice.read_wrdata(tmp_path / "pwl.dat", 1)
    # low, high from 1.01 to 2.99 ns, low again, crossing half way at 1.00 and 3.00 ns
    assert np.interp([0.5e-9, 2e-9, 3.5e-9], time, value) == pytest.approx([0, 0.7, 0], abs=1e-6)
    assert np.interp([1.0e-9, 3.0e-9], time, value) == pytest.approx([0.35, 0.35], abs=1e-3)


@pytest.mark.parametrize("points", [
    [],
    [(0.0, 0), (2e-9, 1), (1e-9, 0)],
    [(0.0, 0), (1e-9, 1), (1e-9, 0)],
    [(-1e-9, 0), (1e-9, 1)],
    [(0.0, 0), (float("nan"), 1)],
    [(0.0, 0), ("late", 1)],
    [(0.0, 0), (None, 1)],
    [(0.0, 0, 1)],
])
def test_pwl_source_rejects_bad_points(points):
    with pytest.raises(ValueError):
        spice.pwl_source("ref", "ref_source", points)


NICE_DECK = """* niceness of the simulator, read by a shell that it starts
V1 a 0 1
R1 a 0 1k
.tran 1p 2p
.control
run
let sim_end = time[length(time)-1]
print sim_end
shell nice
.endc
.end
"""


@pytest.mark.parametrize("niceness, raised", [(None, spice.BACKGROUND), (spice.FOREGROUND, 0), (3, 3)])
def test_run_lowers_the_simulator_priority(tmp_path, niceness, raised):
    own = os.nice(0)
    text = spice.run(NICE_DECK, "nice", tmp_path, stop_time=2e-12, niceness=niceness)
    # the shell's nice prints the value alone on its line
    assert re.findall(r"^(\d+)$", text, re.MULTILINE) == [str(min(own + raised, 19))]


def test_usage_counts_the_child_cpu_time():
    # a child that spins for about 0.4 s of CPU and then exits with 3
    spin = "import time\nend = time.process_time() + 0.4\nwhile time.process_time() < end: pass\nraise SystemExit(3)"
    process = subprocess.Popen([sys.executable, "-c", spin])
    code, cpu = spice.wait_with_usage(process, timeout=30)
    assert code == 3
    assert 0.35 < cpu < 0.8


def test_usage_of_an_idle_child_is_small():
    process = subprocess.Popen(["sleep", "0.5"])
    code, cpu = spice.wait_with_usage(process, timeout=30)
    assert code == 0
    assert cpu < 0.1


def test_usage_wait_past_its_timeout_fails():
    process = subprocess.Popen(["sleep", "30"])
    with pytest.raises(subprocess.TimeoutExpired):
        spice.wait_with_usage(process, timeout=0.5)
    assert process.returncode is not None


def test_run_reports_its_cpu_time(tmp_path, capsys):
    spice.run(DECK.format(stop="2n"), "divider", tmp_path, stop_time=2e-9)
    assert re.search(r"^divider in \S+: \d+ s CPU, \d+ s wall$", capsys.readouterr().err, re.MULTILINE)


def test_spiceinit_from_many_threads_is_always_whole(tmp_path):
    from concurrent.futures import ThreadPoolExecutor

    with ThreadPoolExecutor(8) as pool:
        list(pool.map(lambda _: spice.write_spiceinit(tmp_path), range(64)))
    text = (tmp_path / ".spiceinit").read_text()
    assert "bsimcmg.osdi" in text and "num_threads=1" in text
    assert sorted(path.name for path in tmp_path.iterdir()) == [".spiceinit"]


def test_spiceinit_without_the_model_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SimulationError):
        spice.write_spiceinit(tmp_path)


@pytest.mark.parametrize("given, default, expected", [(None, 3, 3), ("1", 3, 1), ("2", 1, 2), ("4", 2, 4)])
def test_workers_are_the_cores_signoff_gives(monkeypatch, given, default, expected):
    if given is None:
        monkeypatch.delenv("OMP_NUM_THREADS", raising=False)
    else:
        monkeypatch.setenv("OMP_NUM_THREADS", given)
    assert spice.workers(default) == expected


@pytest.mark.parametrize("given", ["", "two", "1.5", "0", "-1"])
def test_workers_from_a_garbled_count_fail(monkeypatch, given):
    monkeypatch.setenv("OMP_NUM_THREADS", given)
    with pytest.raises(spice.SimulationError):
        spice.workers(2)


# a deck that stops with a time step too small runs once more at a shorter step

def test_with_step_sets_the_largest_step_of_the_one_tran_line():
    deck = DECK.format(stop="2n")
    assert ".tran 3e-12 2n\n" in spice.with_step(deck, 3e-12)
    assert ".tran 10p" not in spice.with_step(deck, 3e-12)
    assert spice.with_step(spice.with_step(deck, 3e-12), 3e-12) == spice.with_step(deck, 3e-12)


@pytest.mark.parametrize("deck", [DECK.format(stop="2n").replace(".tran 10p 2n\n", ""),
                                  DECK.format(stop="2n").replace(".tran 10p 2n\n", ".tran 10p 2n\n.tran 5p 2n\n")])
def test_with_step_fails_without_exactly_one_tran_line(deck):
    with pytest.raises(spice.SimulationError, match="tran"):
        spice.with_step(deck, 3e-12)


@pytest.mark.parametrize("step", [0.0, -3e-12, float("nan")])
def test_with_step_refuses_a_step_that_is_not_above_zero(step):
    with pytest.raises(ValueError):
        spice.with_step(DECK.format(stop="2n"), step)


class FakeRuns:
    """spice.run that stops every deck whose step is not `passes` with the given log line."""

    def __init__(self, passes, line="doAnalyses: TRAN:  Timestep too small; time = 4.31e-10"):
        self.passes, self.line, self.steps = passes, line, []

    def __call__(self, deck, name, workdir, stop_time=None, timeout=None, niceness=None):
        step = spice.TRAN_LINE.search(deck).group(1)
        self.steps.append(step)
        if step != self.passes:
            (workdir / f"{name}.log").write_text(self.line + "\n")
            raise spice.SimulationError(f"{name}: stopped")
        return "sim_end = 2e-09\n"


def test_a_deck_that_stops_on_its_step_runs_again_at_the_shorter_one(tmp_path, monkeypatch, capsys):
    runs = FakeRuns("3e-12")
    monkeypatch.setattr(spice, "run", runs)
    deck = spice.with_step(DECK.format(stop="2n"), 6e-12)
    assert spice.run_or_shorter_step(deck, "divider", tmp_path, 3e-12) == "sim_end = 2e-09\n"
    assert runs.steps == ["6e-12", "3e-12"]
    assert "running again at a 3 ps step" in capsys.readouterr().err


def test_a_deck_at_the_shorter_step_or_with_another_error_fails_at_once(tmp_path, monkeypatch):
    runs = FakeRuns("1e-12")
    monkeypatch.setattr(spice, "run", runs)
    with pytest.raises(spice.SimulationError):
        spice.run_or_shorter_step(spice.with_step(DECK.format(stop="2n"), 3e-12), "divider", tmp_path, 3e-12)
    assert runs.steps == ["3e-12"]
    runs = FakeRuns("3e-12", line="Error on line 4: unknown model")
    monkeypatch.setattr(spice, "run", runs)
    with pytest.raises(spice.SimulationError):
        spice.run_or_shorter_step(spice.with_step(DECK.format(stop="2n"), 6e-12), "divider", tmp_path, 3e-12)
    assert runs.steps == ["6e-12"]


def test_a_deck_that_stops_at_the_shorter_step_too_fails(tmp_path, monkeypatch):
    runs = FakeRuns("1e-12")
    monkeypatch.setattr(spice, "run", runs)
    with pytest.raises(spice.SimulationError):
        spice.run_or_shorter_step(spice.with_step(DECK.format(stop="2n"), 6e-12), "divider", tmp_path, 3e-12)
    assert runs.steps == ["6e-12", "3e-12"]


def test_with_step_sets_tmax_of_a_four_field_tran_line():
    deck = DECK.format(stop="2n").replace(".tran 10p 2n\n", ".tran 1p 2n 0 4e-12\n")
    assert spice.largest_step(deck) == pytest.approx(4e-12)
    shorter = spice.with_step(deck, 3e-12)
    assert ".tran 1p 2n 0 3e-12\n" in shorter and spice.largest_step(shorter) == pytest.approx(3e-12)
    assert spice.largest_step(DECK.format(stop="2n").replace(".tran 10p", ".tran 1e-11")) == pytest.approx(10e-12)
    # the benches write plain numbers, and a step with a unit suffix is not read
    with pytest.raises(spice.SimulationError):
        spice.largest_step(DECK.format(stop="2n"))
    with pytest.raises(spice.SimulationError):
        spice.largest_step(DECK.format(stop="2n").replace(".tran 10p 2n\n", ".tran 10p 2n 0\n"))
    with pytest.raises(spice.SimulationError):
        spice.largest_step(deck.replace("0 4e-12", "0 4ps"))


def test_a_four_field_deck_that_stops_runs_again_at_the_shorter_tmax(tmp_path, monkeypatch):
    steps = []

    def run(deck, name, workdir, stop_time=None, timeout=None, niceness=None):
        steps.append(spice.largest_step(deck))
        if steps[-1] > 3.5e-12:
            (workdir / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-09\n")
            raise spice.SimulationError(f"{name}: stopped")
        return "sim_end = 2e-09\n"

    monkeypatch.setattr(spice, "run", run)
    deck = DECK.format(stop="2n").replace(".tran 10p 2n\n", ".tran 1p 2n 0 4e-12\n")
    spice.run_or_shorter_step(deck, "divider", tmp_path, 3e-12, stop_time=2e-9)
    assert steps == pytest.approx([4e-12, 3e-12])
