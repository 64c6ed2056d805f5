from pathlib import Path

import pytest

from shudlx import netlist

CIRCUITS = sorted((Path(__file__).resolve().parent.parent / "circuits").glob("*.sp"))

GOOD = """* inverter
.subckt inv in out vdd vss
Np out in vdd vdd pmos_lvt nfin=2 l=20n
Nn out in mid vss nmos_lvt nfin=1 l=20n
Rdeg mid vss {1k*rscale}
Cmid mid vss {wire_cap}
Cload out vss {2f*cscale}
.ends inv
"""


def test_every_circuit_keeps_the_rules():
    assert CIRCUITS
    for path in CIRCUITS:
        assert netlist.check_file(path) == [], path.name


def test_a_clean_subcircuit_passes():
    blocks = netlist.subcircuits(GOOD)
    assert list(blocks) == ["inv"]
    assert netlist.problems("inv", *blocks["inv"]) == []


@pytest.mark.parametrize("line, words", [
    ("Vbias mid vss 0.3", "ideal or behavioural"),
    ("Bsrc out vss i=1u", "ideal or behavioural"),
    ("Sw out vss ctl vss swmodel", "ideal or behavioural"),
    ("Rfix out vss 10k", "rscale"),
    ("Cfix out vss 1f", "neither a wire load"),
    ("Nbad out in vss vss nfet_01v8 w=1", "ASAP7 device"),
    ("Nx out in extra vss nmos_lvt nfin=1 l=20n", "extra has no wire load"),
])
def test_each_rule_break_is_found(line, words, tmp_path):
    text = GOOD.replace(".ends inv", line + "\n.ends inv")
    path = tmp_path / "bad.sp"
    path.write_text(text)
    found = netlist.check_file(path)
    assert any(words in problem for problem in found), found


def test_garbled_files_fail(tmp_path):
    path = tmp_path / "empty.sp"
    path.write_text("* nothing here\n")
    with pytest.raises(ValueError):
        netlist.check_file(path)
    path.write_text(".subckt open a b\nR1 a b {1k*rscale}\n")
    with pytest.raises(ValueError):
        netlist.check_file(path)
