import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "plot_tuning.py"
EXAMPLE = ROOT / "tests" / "cases" / "tuning_example.csv"


def plot(output, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(output), *options],
                          capture_output=True, text=True, timeout=120)


def corners(path=EXAMPLE):
    return [option for corner in ("tt", "ss", "ff") for option in ("--corner", f"{corner}={path}")]


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def edited(tmp_path, change):
    path = tmp_path / "tuning.csv"
    path.write_text("\n".join(change(EXAMPLE.read_text().splitlines())) + "\n")
    return path


def test_plot_writes_a_small_png(tmp_path):
    output = tmp_path / "tuning.png"
    result = plot(output, "--run", "synthetic table", *corners())
    assert result.returncode == 0, result.stderr
    width, height = png_size(output)
    assert 800 <= width <= 1000 and 250 <= height <= 400


def test_plot_title_names_the_run(tmp_path):
    first, second = tmp_path / "first.png", tmp_path / "second.png"
    assert plot(first, "--run", "line bench, schematic", *corners()).returncode == 0
    assert plot(second, "--run", "line bench, extracted", *corners()).returncode == 0
    assert first.read_bytes() != second.read_bytes()


def garble_value(lines):
    fields = lines[3].split(",")
    fields[2] = "n/a"
    return lines[:3] + [",".join(fields)] + lines[4:]


@pytest.mark.parametrize("change", [
    lambda lines: [lines[0].replace("delay_ns", "delay")] + lines[1:],
    garble_value,
    lambda lines: [row for row in lines if not row.startswith("2,")],
    lambda lines: lines + ["4,0.3500,2.0000,2.5000"],
    lambda lines: lines + ["1,0.2500,-2.0000,2.5000"],
    lambda lines: lines[:1],
    lambda lines: [],
])
def test_plot_fails_on_a_bad_table(tmp_path, change):
    output = tmp_path / "tuning.png"
    result = plot(output, "--run", "synthetic table", *corners(edited(tmp_path, change)))
    assert result.returncode != 0
    assert not output.exists()


def test_plot_fails_without_a_table_or_run(tmp_path):
    output = tmp_path / "tuning.png"
    assert plot(output, "--run", "synthetic table", *corners(tmp_path / "missing.csv")).returncode != 0
    assert plot(output, *corners()).returncode != 0
    assert plot(output, "--run", "synthetic table", "--corner", str(EXAMPLE)).returncode != 0
    assert not output.exists()
