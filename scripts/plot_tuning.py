#!/usr/bin/env python3
"""Generates doc/tuning_curves.png from the tuning.csv of line bench runs."""

import argparse
import csv
import sys

import numpy as np

COLUMNS = ("band", "vcntl", "delay_ns", "period_ns")
BANDS = range(4)


def read_table(path):
    """Rows of one corner's tuning.csv as {band: {period_ns: (vcntl, delay_ns)}}, sorted by vcntl."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in COLUMNS if name not in (reader.fieldnames or ())]
        if missing:
            raise ValueError(f"{path}: missing column {', '.join(missing)}")
        rows = list(reader)

    try:
        values = np.array([[float(row[name]) for name in COLUMNS] for row in rows])
    except (TypeError, ValueError):
        raise ValueError(f"{path}: a value is not a number") from None
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: no rows, or a value that is not finite")
    band, vcntl, delay, period = values.T
    if not np.all(np.isin(band, BANDS)):
        raise ValueError(f"{path}: a band outside 0 to 3")
    if np.any(delay <= 0) or np.any(period <= 0):
        raise ValueError(f"{path}: a delay or period that is not positive")

    table = {}
    for k in BANDS:
        mine = band == k
        if np.unique(vcntl[mine]).size < 2:
            raise ValueError(f"{path}: band {k} has fewer than 2 control voltages")
        table[k] = {}
        for rate in np.unique(period[mine]):
            chosen = mine & (period == rate)
            order = np.argsort(vcntl[chosen], kind="stable")
            table[k][float(rate)] = (vcntl[chosen][order], delay[chosen][order])
    return table


def plot(tables, run, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(tables), sharey=True, figsize=(3 * len(tables), 3.2), dpi=100,
                                squeeze=False)
    figure.suptitle(f"Tuning curves ({run}, {', '.join(tables)})\n"
                    "lines at each band's fastest rate, open markers at its slowest", fontsize="medium")
    # each band's fullest run as a line, its other rates as open markers
    for panel, (corner, table) in zip(axes[0], tables.items()):
        for band, runs in table.items():
            main = max(runs, key=lambda rate: (runs[rate][0].size, -rate))
            line, = panel.plot(*runs[main], marker=".", label=f"band {band}")
            for rate, (vcntl, delay) in runs.items():
                if rate != main:
                    panel.plot(vcntl, delay, linestyle="none", marker="o", fillstyle="none",
                               color=line.get_color())
        panel.set_title(corner, fontsize="medium")
        panel.set_xlabel("vcntl (V)")
        panel.grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("line delay (ns)")
    axes[0][-1].legend(fontsize="small")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def corner_table(text):
    corner, separator, path = text.partition("=")
    if not separator or not corner or not path:
        raise argparse.ArgumentTypeError(f"expected CORNER=PATH, got {text!r}")
    return corner, path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--run", required=True, help='run named in the title, e.g. "line bench, schematic"')
    parser.add_argument("--corner", type=corner_table, action="append", required=True,
                        help="CORNER=PATH of a tuning.csv, once for each corner")
    arguments = parser.parse_args()

    try:
        tables = {corner: read_table(path) for corner, path in arguments.corner}
    except (OSError, ValueError) as error:
        sys.exit(f"plot_tuning: {error}")
    plot(tables, arguments.run, arguments.output)


if __name__ == "__main__":
    main()
