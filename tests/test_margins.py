import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

LIMITS = """kind = "models"

[[spec]]
name = "skew"
figure = "cells.skew_ps"
max = 3
unit = "ps"

[[spec]]
name = "gain"
figure = "model.gain"
min = 0.1
"""

CONFIG = """include = "limits.toml"

[[spec]]
name = "duty"
figure = "cells.duty_pct"
min = -0.5
max = 0.5
unit = "%"

[[spec]]
name = "jitter"
figure = "ripple.dj_ps"
max = 8
stretch = true
"""

HEADER = "row,where,value,unit,netlist\n"


def load():
    spec = importlib.util.spec_from_file_location("margins", ROOT / "scripts" / "margins.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def setup(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "shudlx.toml").write_text(CONFIG)
    margins = load()
    rows = margins.load_config(tmp_path / "shudlx.toml", root=tmp_path)
    return margins, rows, tmp_path


def values(folder, lines):
    path = folder / "spec" / "values.csv"
    path.parent.mkdir(parents=True)
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return folder


def test_rows_come_from_the_configuration_and_its_include(setup):
    _, rows, _ = setup
    assert sorted(rows) == ["duty", "gain", "jitter", "skew"]


def test_margin_is_measured_from_the_nearer_limit(setup):
    margins, rows, _ = setup
    assert margins.margin(rows["skew"], 1.0) == pytest.approx(2.0)
    assert margins.margin(rows["skew"], 4.0) == pytest.approx(-1.0)
    assert margins.margin(rows["gain"], 0.3) == pytest.approx(0.2)
    assert margins.margin(rows["gain"], 0.05) == pytest.approx(-0.05)
    assert margins.margin(rows["duty"], 0.4) == pytest.approx(0.1)
    assert margins.margin(rows["duty"], -0.4) == pytest.approx(0.1)
    assert margins.margin(rows["duty"], -0.6) == pytest.approx(-0.1)


def test_the_worst_baseline_of_a_corner_is_kept_in_either_order(setup):
    margins, rows, _ = setup
    low, high = ("skew", "ss", 1.0), ("skew", "ss temp=25.0", 2.5)
    other = ("skew", "tt", 2.9)
    for found in ([low, high, other], [other, high, low]):
        assert margins.worst_by_row(found, rows) == {("skew", "ss"): 2.5, ("skew", "tt"): 2.9}
    low, high = ("gain", "ff", 0.3), ("gain", "ff", 0.12)
    for found in ([low, high], [high, low]):
        assert margins.worst_by_row(found, rows) == {("gain", "ff"): 0.12}


def test_each_sweep_is_held_against_its_own_corner(setup):
    margins, rows, _ = setup
    baseline = [("skew", "tt", 1.0), ("skew", "ss", 2.0), ("gain", "tt", 0.3)]
    sweep = [("skew", "ss temp=-10.0", 2.2)]
    lines = margins.compare("cold", baseline, sweep, rows)
    assert lines == [["cold", "skew", "ss temp=-10.0", "at most 3 ps", "2", "2.2", "0.8", "met"]]
    whole = baseline + [("duty", "ss", 0.1), ("gain", "ss", 0.3)]
    lines = margins.compare("cold", whole, sweep + [("duty", "ss temp=-10.0", 0.2)], rows)
    assert [line[1] for line in lines] == ["skew", "duty"]
    lines = margins.compare("cold", whole, sweep, rows)
    assert [line[1] for line in lines] == ["skew", "duty"] and lines[-1][-1] == "**not measured**"
    with pytest.raises(margins.MarginError, match="skew at ff"):
        margins.compare("hot", baseline, [("skew", "ff temp=110.0", 2.2)], rows)


def test_table_marks_a_miss_and_keeps_stretch_rows_apart(setup):
    margins, rows, folder = setup
    base = values(folder / "base", ["skew,ss,1.4,ps,schematic", "gain,ss,0.2,,schematic",
                                    "jitter,ss,7,ps,schematic"])
    sweep = values(folder / "sweep", ["skew,ss,3.5,ps,schematic", "gain,ss,0.15,,schematic",
                                      "jitter,ss,9,ps,schematic"])
    lines = margins.compare("cold", margins.read_values(base, rows), margins.read_values(sweep, rows), rows)
    by_row = {line[1]: line for line in lines}
    assert by_row["skew"][3:] == ["at most 3 ps", "1.4", "3.5", "-0.5", "**missed**"]
    assert by_row["gain"][3:] == ["at least 0.1", "0.2", "0.15", "0.05", "met"]
    assert by_row["jitter"][-1] == "stretch, missed"
    assert margins.failures(lines) == 1


def test_a_row_the_sweep_did_not_measure_fails(setup):
    margins, rows, folder = setup
    base = values(folder / "base", ["skew,ss,1.4,ps,schematic", "duty,ss,0.2,%,schematic"])
    sweep = values(folder / "sweep", ["skew,ss,1.5,ps,schematic"])
    lines = margins.compare("hot", margins.read_values(base, rows), margins.read_values(sweep, rows), rows)
    assert lines[-1][1] == "duty" and lines[-1][-1] == "**not measured**"
    assert margins.failures(lines) == 1
    with pytest.raises(margins.MarginError, match="no baseline"):
        margins.compare("hot", margins.read_values(sweep, rows), margins.read_values(base, rows), rows)


@pytest.mark.parametrize("text, words", [
    (HEADER + "skew,ss,abc,ps,schematic\n", "not a number"),
    (HEADER + "skew,ss,,ps,schematic\n", "not a number"),
    (HEADER + "skew,ss,nan,ps,schematic\n", "not finite"),
    (HEADER + "unknown,ss,1,ps,schematic\n", "unknown row"),
    ("name,value\nskew,1\n", "header"),
    (HEADER, "no figures"),
    (HEADER + "skew,,1,ps,schematic\n", "no corner"),
    ("", "header"),
])
def test_garbled_values_fail(setup, text, words):
    margins, rows, folder = setup
    path = folder / "values.csv"
    path.write_text(text)
    with pytest.raises(margins.MarginError, match=words):
        margins.read_values(path, rows)


def test_a_missing_file_fails(setup):
    margins, rows, folder = setup
    with pytest.raises(margins.MarginError, match="missing"):
        margins.read_values(folder / "absent", rows)
    with pytest.raises(margins.MarginError, match="missing configuration"):
        margins.load_config(folder / "absent.toml", root=folder)


def test_command_writes_the_table_and_exits_on_a_miss(setup, monkeypatch):
    margins, _, folder = setup
    monkeypatch.chdir(folder)
    base = values(folder / "base", ["skew,tt,1.4,ps,schematic"])
    good = values(folder / "good", ["skew,tt,2.0,ps,schematic"])
    bad = values(folder / "bad", ["skew,tt,3.2,ps,schematic"])
    out = folder / "table.rst"
    command = ["--config", "shudlx.toml", "--out", str(out), "--case", "cold", str(base)]
    assert margins.main(command + [str(good)]) == 0
    table = out.read_text().splitlines()
    assert table[1].split() == ["Case", "Row", "Where", "Limit", "Baseline", "Sweep", "Margin", "Status"]
    assert table[0] == table[2] == table[-1] and set(table[0]) == {"=", " "}
    assert table[3].split() == ["cold", "skew", "tt", "at", "most", "3", "ps", "1.4", "2", "1", "met"]
    assert margins.main(command + [str(bad)]) == 1
    assert "**missed**" in out.read_text()
    status = margins.main(command + [str(folder / "absent")] + ["--case", "hot", str(base), str(good)])
    assert status == 2
    table = out.read_text()
    assert "**unreadable**" in table and "hot" in table
