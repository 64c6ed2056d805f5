import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from shudlx.expansion import ExpansionError, copy_subcircuit, expand
from shudlx.mismatch import apply_mismatch

ROOT = Path(__file__).resolve().parent.parent

NETLIST = """* two blocks
.subckt mirror in out vdd vss
.param weight=3
Nref in in vss vss nmos_lvt nfin=2 l=60n m=4
Nout out in vss vss nmos_lvt nfin=2 l=60n
+ m={weight}
Nsw out vdd vss vss nmos_lvt nfin=1 l=20n
Rdeg in vss {1k*rscale}
.ends mirror
.subckt other a b vdd vss
.param weight=7
Nkeep a b vss vss nmos_lvt nfin=1 l=20n m=8
.ends other
"""


def load_check():
    spec = importlib.util.spec_from_file_location("expansion_check", ROOT / "scripts" / "expansion_check.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def devices(text, prefix):
    return [line for line in text.splitlines() if line.startswith(prefix)]


def draws(text):
    return [float(value) for value in re.findall(r"delvtrand=\{([-+0-9.e]+)/sqrt\(1\)\}", text)]


def test_each_multiplied_device_becomes_its_own_instances():
    text, count = expand(NETLIST, ["mirror"])
    assert count == 4 + 3 + 1
    assert devices(text, "Nref_") == [f"Nref_{k} in in vss vss nmos_lvt nfin=2 l=60n" for k in range(1, 5)]
    assert len(devices(text, "Nout_")) == 3
    assert devices(text, "Nsw_") == ["Nsw_1 out vdd vss vss nmos_lvt nfin=1 l=20n"]
    assert not re.search(r"\bm\s*=", "\n".join(devices(text, "Nref") + devices(text, "Nout")))
    assert "Rdeg in vss {1k*rscale}" in text
    assert devices(text, "Nkeep") == ["Nkeep a b vss vss nmos_lvt nfin=1 l=20n m=8"]


def test_expanded_devices_get_independent_seeded_draws():
    big = ".subckt pair a b vss\nNa a b vss vss nmos_lvt nfin=1 l=20n m=400\n.ends pair\n"
    text, count = expand(big, ["pair"])
    first, drawn = apply_mismatch(text, ["pair"], 0.01, seed=5)
    assert count == drawn == 400
    values = np.array(draws(first))
    assert values.size == 400 and np.unique(values).size == 400
    assert 0.0085 < np.std(values) < 0.0115
    assert abs(np.mean(values)) < 3 * 0.01 / np.sqrt(400)
    again, _ = apply_mismatch(text, ["pair"], 0.01, seed=5)
    other, _ = apply_mismatch(text, ["pair"], 0.01, seed=6)
    assert again == first
    assert not np.any(np.array(draws(other)) == values)


@pytest.mark.parametrize("line, words", [
    ("Nbad out in vss vss nmos_lvt nfin=1 l=20n m=abc", "neither a number"),
    ("Nbad out in vss vss nmos_lvt nfin=1 l=20n m=2.5", "whole count"),
    ("Nbad out in vss vss nmos_lvt nfin=1 l=20n m=0", "whole count"),
    ("Nbad out in nmos_lvt nfin=1", "four-terminal"),
])
def test_garbled_device_lines_fail(line, words):
    with pytest.raises(ExpansionError, match=words):
        expand(NETLIST.replace(".ends mirror", f"{line}\n.ends mirror"), ["mirror"])


def test_a_missing_block_fails():
    with pytest.raises(ExpansionError, match="no subcircuit"):
        expand(NETLIST, ["mirror", "absent"])
    with pytest.raises(ExpansionError, match="no subcircuit"):
        copy_subcircuit(NETLIST, "absent", "copy")
    with pytest.raises(ExpansionError, match="no .ends"):
        copy_subcircuit(".subckt open a b\nNa a b b b nmos_lvt nfin=1 l=20n\n", "open", "copy")


def test_a_copy_carries_the_body_under_its_new_name():
    copy = copy_subcircuit(NETLIST, "other", "other_dut")
    assert copy.splitlines() == [".subckt other_dut a b vdd vss", ".param weight=7",
                                 "Nkeep a b vss vss nmos_lvt nfin=1 l=20n m=8", ".ends other_dut"]


def test_sigma_ratio_reads_the_spread_of_each_method():
    check = load_check()
    base = np.random.default_rng(1).standard_normal(30)
    ratio, low, high = check.sigma_ratio(base, 2 * base + 5)
    assert ratio == pytest.approx(2)
    assert 1 < low < 2 < high
    ratio, low, high = check.sigma_ratio(2 * base, base)
    assert ratio == pytest.approx(0.5)
    assert low < 0.5 < high < 1
    with pytest.raises(ValueError):
        check.sigma_ratio(base[:2], base)
    with pytest.raises(check.CheckError):
        check.sigma_ratio(np.ones(30), base)


def test_mean_shift_has_the_sign_of_the_second_method():
    check = load_check()
    base = np.random.default_rng(2).standard_normal(30)
    shift, low, high = check.mean_shift(base, base + 3)
    assert shift == pytest.approx(3)
    assert 2 < low < 3 < high < 4
    shift, low, high = check.mean_shift(base + 3, base)
    assert shift == pytest.approx(-3) and high < 0
    with pytest.raises(ValueError):
        check.mean_shift([], base)


def square(time, rise, fall, period):
    """A differential square of 0.3 V with 10 ps ramps, rising at rise + k period."""
    phase = np.mod(time - rise, period)
    high = fall - rise
    ramp = 10e-12
    return np.interp(phase, [0, ramp, high, high + ramp, period], [-0.3, 0.3, 0.3, -0.3, -0.3])


def test_stage_delays_keep_rise_and_fall_apart():
    check = load_check()
    time = np.arange(0, check.stage_stop(), 1e-12)
    period = check.PERIOD
    before = square(time, 0.3e-9, 0.3e-9 + period / 2, period)
    after = square(time, 0.3e-9 + 100e-12, 0.3e-9 + period / 2 + 130e-12, period)
    rise, fall = check.stage_delays(time, before, after)
    assert rise == pytest.approx(100e-12, abs=0.2e-12)
    assert fall == pytest.approx(130e-12, abs=0.2e-12)
    rise, fall = check.stage_delays(time, -before, -after)
    assert rise == pytest.approx(130e-12, abs=0.2e-12)
    assert fall == pytest.approx(100e-12, abs=0.2e-12)
    with pytest.raises(check.CheckError):
        check.stage_delays(time, np.zeros_like(time) - 0.3, after)
