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
