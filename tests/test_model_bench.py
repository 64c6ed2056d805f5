import dataclasses
import importlib.util
import math
import sys
import types
from pathlib import Path

import numpy as np
import pytest

from model import blocks as blk
from model import loop
from shudlx import behavioural_line, spice

ROOT = Path(__file__).resolve().parent.parent


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_loop_mode_starts_the_transistor_loop_in_the_searched_band(monkeypatch):
    bench = load_bench()
    started = {}
    fake = types.ModuleType("shudlx.loopbench")
    fake.start = lambda **arguments: started.update(arguments) or "handle"
    real = importlib.import_module("shudlx.loopbench")
    fake.start_voltage, fake.settle_length, fake.SETTLE_MOST = real.start_voltage, real.settle_length, real.SETTLE_MOST
    # the real module may already be imported by another test, and must never start here
    monkeypatch.setitem(sys.modules, "shudlx.loopbench", fake)
    blocks = blk.nominal()
    band, handle = bench.loop_bench(blocks, "header", "netlist", "work")
    assert handle == "handle"
    assert band == loop.choose_band(blocks, 400e6)[0]
    assert blk.delay(blocks, band, started["v_lock"]) == pytest.approx(2.5e-9, rel=1e-6)
    assert started["window"] == blocks.window
    assert started["vdd"] == blocks.vdd
    # the behavioural line follows the model's curve across the window, on a 2 mV grid
    vcntl, delays = started["line_vcntl"], started["line_delays"]
    assert vcntl[0] == pytest.approx(blocks.window[0]) and vcntl[-1] == pytest.approx(blocks.window[1])
    assert max(vcntl[1:] - vcntl[:-1]) <= 0.002 + 1e-9
    assert delays[10] == pytest.approx(blk.delay(blocks, band, vcntl[10]), rel=1e-9)
    assert started["line_lag"] == blocks.line_lag
    # the falling edges follow the model's skew tables of that band
    assert started["skew"] == behavioural_line.Skew.from_blocks(blocks, band)
    # the settling run is as long as the model's own settling from the window bottom
    assert started["settle_cycles"] >= real.SETTLE_CYCLES


def test_loop_mode_fails_without_the_loop_bench(monkeypatch):
    bench = load_bench()
    monkeypatch.setitem(sys.modules, "shudlx.loopbench", None)
    with pytest.raises(ImportError):
        bench.loop_bench(blk.nominal(), "header", "netlist", "work")


def test_bench_outside_signoff_fails(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    bench = load_bench()
    monkeypatch.setattr(sys, "argv", ["model.py"])
    with pytest.raises(spice.SimulationError):
        bench.main()


def test_missing_corner_parameter_fails(monkeypatch):
    bench = load_bench()
    monkeypatch.delenv("SIGNOFF_CSCALE", raising=False)
    with pytest.raises(ValueError):
        bench.corner_number("cscale")
    monkeypatch.setenv("SIGNOFF_CSCALE", "fast")
    with pytest.raises(ValueError):
        bench.corner_number("cscale")
    monkeypatch.setenv("SIGNOFF_CSCALE", "1.1")
    assert bench.corner_number("cscale") == pytest.approx(1.1)


def test_pump_sweep_falls_back_to_the_usual_op_ladder(monkeypatch):
    bench = load_bench()
    decks = []

    def simulate(name, title, body, stop, header, netlist, folder, includes=()):
        decks.append(body)
        if len(decks) == 1:
            raise spice.SimulationError("pump: 'doAnalyses: iteration limit reached' in pump.log")
        return "v(preset_v)[0] = 3.47e-01"

    monkeypatch.setattr(bench, "simulate", simulate)
    assert bench.pump_sweep(0.7, 1, "up", "header", "netlist", "folder") == "v(preset_v)[0] = 3.47e-01"
    assert len(decks) == 2 and "gminsteps=0" in decks[0] and "gminsteps" not in decks[1]

    def failing(*arguments):
        raise spice.SimulationError("pump: no convergence")

    monkeypatch.setattr(bench, "simulate", failing)
    with pytest.raises(spice.SimulationError):
        bench.pump_sweep(0.7, 1, "down", "header", "netlist", "folder")


@pytest.mark.parametrize("shares", [[0.05, 0.14, 0.06, 0.01], [0.01, 0.06, 0.14, 0.05]])
def test_largest_lag_share_in_either_order(shares):
    assert load_bench().largest_share(shares) == pytest.approx(14.0)


@pytest.mark.parametrize("shares", [[], [0.05, math.nan], None, "0.05"])
def test_missing_or_garbled_lag_shares_fail(shares):
    with pytest.raises(ValueError):
        load_bench().largest_share(shares)


def test_model_lag_reads_the_deck_step_in_the_deck_band(capsys):
    bench = load_bench()
    times = np.linspace(0, 40e-9, 4001)
    blocks = dataclasses.replace(blk.nominal(), down_lag=(times, 2.0 * np.exp(-times / 4e-9)))
    deck = {"up": [0.01, 0.0, 0.0, 0.0], "down": [0.055, 0.137, 0.061, 0.012]}
    found = bench.model_lag(blocks, deck)
    shares = loop.down_lag_shares(blocks, 400e6, 0, 0.285, 0.13, 0.1e-9, [n * 2.5e-9 for n in (1, 2, 4, 8)])
    assert found == pytest.approx(100 * shares[0]) and shares[0] > shares[1]
    assert "deck 5.50% 13.70% 6.10% 1.20%" in capsys.readouterr().err
    with pytest.raises(ValueError):
        bench.model_lag(blk.nominal(), deck)
