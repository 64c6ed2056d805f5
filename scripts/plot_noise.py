#!/usr/bin/env python3
"""Generates doc/phase_noise.png from the phase_noise.csv of a model bench run."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import noise  # noqa: E402

CURVES = (("line", "line and its bias"), ("pump", "pump and filter"),
          ("cmos", "reference buffer, shifters, combiner, buffer"), ("total", "total"))


def read(path):
    """Offsets and the four curves of a phase_noise.csv, every curve present and finite."""
    offsets, columns = noise.read_table(path)
    missing = [name for name, _ in CURVES if name not in columns]
    if missing:
        raise ValueError(f"{path}: missing column {', '.join(missing)}")
    if np.any(np.diff(offsets) <= 0) or offsets[0] <= 0:
        raise ValueError(f"{path}: offsets must be positive and rise")
    if not np.all(np.isfinite(columns["total"])):
        raise ValueError(f"{path}: the total is not finite")
    return offsets, columns


def plot(offsets, columns, run, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for name, label in CURVES:
        axes.semilogx(offsets, columns[name], label=label,
                      linewidth=2 if name == "total" else 1, color="black" if name == "total" else None)
    axes.set_xlabel("offset from 3.6 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise estimate from .noise and the stage ISF\n{run}", fontsize="medium")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize="small")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="phase_noise.csv written by the model bench")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--run", required=True, help='run named in the title, e.g. "model bench, ss, schematic"')
    arguments = parser.parse_args()

    try:
        offsets, columns = read(arguments.table)
    except (OSError, ValueError) as error:
        sys.exit(f"plot_noise: {error}")
    plot(offsets, columns, arguments.run, arguments.output)


if __name__ == "__main__":
    main()
