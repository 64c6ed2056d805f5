import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "plot_lock.py"
EXAMPLE = ROOT / "tests" / "cases" / "lock_example.csv"


def plot(table, output, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(table), str(output), *options],
                          capture_output=True, text=True, timeout=120)


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def edited(tmp_path, change):
    lines = EXAMPLE.read_text().splitlines()
    path = tmp_path / "lock.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def test_plot_writes_a_png(tmp_path):
    output = tmp_path / "lock.png"
    result = plot(EXAMPLE, output, "--run", "synthetic table, tt")
    assert result.returncode == 0, result.stderr
    width, height = png_size(output)
    assert 800 <= width <= 1000 and 500 <= height <= 700


def test_plot_title_names_the_run(tmp_path):
    first, second = tmp_path / "first.png", tmp_path / "second.png"
    assert plot(EXAMPLE, first, "--run", "transistor loop, tt, schematic").returncode == 0
    assert plot(EXAMPLE, second, "--run", "transistor loop, ss, schematic").returncode == 0
    assert first.read_bytes() != second.read_bytes()


def drop_column(lines, name="under"):
    index = lines[0].split(",").index(name)
    return [",".join(field for column, field in enumerate(line.split(",")) if column != index)
            for line in lines]


def garble_value(lines):
    fields = lines[5].split(",")
    fields[3] = "n/a"
    return lines[:5] + [",".join(fields)] + lines[6:]


def reorder_cycles(lines):
    return [lines[0], lines[2], lines[1]] + lines[3:]


@pytest.mark.parametrize("change", [
    drop_column,
    lambda lines: drop_column(lines, "error_ps"),
    garble_value,
    reorder_cycles,
    lambda lines: lines[:2],
    lambda lines: [],
])
def test_plot_fails_on_a_bad_table(tmp_path, change):
    output = tmp_path / "lock.png"
    result = plot(edited(tmp_path, change), output, "--run", "synthetic table, tt")
    assert result.returncode != 0
    assert not output.exists()


def test_plot_fails_without_a_table_or_run(tmp_path):
    output = tmp_path / "lock.png"
    assert plot(tmp_path / "missing.csv", output, "--run", "synthetic table, tt").returncode != 0
    assert plot(EXAMPLE, output).returncode != 0
    assert not output.exists()


def drift_to_the_end(lines):
    """Error rising 0.5 ps a cycle over the last rows, so no tail is settled."""
    rows = [lines[0]]
    for index, line in enumerate(lines[1:]):
        fields = line.split(",")
        fields[3] = f"{float(fields[3]) + 0.5 * max(0, index - 30):.3f}"
        rows.append(",".join(fields))
    return rows


def never_locks(lines):
    rows = [lines[0]]
    for line in lines[1:]:
        fields = line.split(",")
        fields[3] = f"{float(fields[3]) + 100:.3f}"
        rows.append(",".join(fields))
    return rows


@pytest.mark.parametrize("change", [drift_to_the_end, never_locks])
def test_plot_draws_an_unsettled_or_unlocked_run(tmp_path, change):
    output = tmp_path / "lock.png"
    result = plot(edited(tmp_path, change), output, "--run", "synthetic table, tt")
    assert result.returncode == 0, result.stderr
    png_size(output)
