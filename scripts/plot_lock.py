#!/usr/bin/env python3
"""Plot the loop bench's cycle table (lock.csv) as a lock transient."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from shudlx import loopbench, measure  # noqa: E402

COLUMNS = ("cycle", "time_ns", "vcntl_v", "error_ps", "over", "under", "up_ns", "down_ns")


def read_table(path):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in COLUMNS if name not in (reader.fieldnames or ())]
        if missing:
            raise ValueError(f"{path}: missing column {', '.join(missing)}")
        rows = list(reader)
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} cycles, at least 2 needed")

    table = {}
    for name in COLUMNS:
        try:
            table[name] = np.array([float(row[name]) for row in rows])
        except (TypeError, ValueError):
            raise ValueError(f"{path}: column {name} holds a value that is not a number") from None
        if not np.all(np.isfinite(table[name])):
            raise ValueError(f"{path}: column {name} holds non-finite values")
    if np.any(np.diff(table["cycle"]) <= 0) or np.any(np.diff(table["time_ns"]) <= 0):
        raise ValueError(f"{path}: cycles are not in order")
    for name in ("over", "under"):
        if not np.all(np.isin(table[name], (0, 1))):
            raise ValueError(f"{path}: column {name} is not a 0/1 flag")
    return table


def plot(table, run, output, period_ns=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    cycle = table["cycle"]
    if period_ns is None:
        period_ns = float(np.median(np.diff(table["time_ns"]) / np.diff(cycle)))
    band_ps = 0.01 * period_ns * 1000
    locked, lock = measure.lock_cycle(table["error_ps"], period_ns * 1000)

    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(9, 6), dpi=100,
                                                 height_ratios=(2, 3, 1.2))
    figure.suptitle(f"Lock transient ({run})")

    top.plot(cycle, table["vcntl_v"], color="tab:blue")
    top.set_ylabel("vcntl (V)")

    middle.plot(cycle, table["error_ps"], color="tab:red", marker=".", markersize=3)
    middle.axhspan(-band_ps, band_ps, color="tab:green", alpha=0.2, label=f"1% of T ({band_ps:g} ps)")
    middle.axhline(0, color="black", linewidth=0.5)
    if locked:
        middle.axvline(cycle[lock], color="black", linestyle="--", linewidth=0.8,
                       label=f"lock, cycle {cycle[lock]:g}")
        tail, _ = loopbench.settled_tail(table["error_ps"] * 1e-12, lock)
        if tail is not None:
            middle.axvspan(cycle[tail], cycle[-1], color="tab:gray", alpha=0.2,
                           label=f"static error fit, drift below {loopbench.DRIFT_LIMIT * 1e12:g} ps a cycle")
    span = np.max(np.abs(table["error_ps"]))
    if span > 20 * band_ps:
        middle.set_yscale("symlog", linthresh=band_ps)
    middle.set_ylabel("phase 9 error (ps)")
    middle.legend(loc="upper right", fontsize="small")

    # a flag holds for its whole cycle, up to the next row
    widths = np.append(np.diff(cycle), 1)
    for row, (name, color) in enumerate((("under", "tab:purple"), ("over", "tab:orange"))):
        held = table[name] > 0
        bottom.broken_barh(list(zip(cycle[held], widths[held])), (row + 0.1, 0.8), color=color)
    bottom.set_yticks([0.5, 1.5], ["under", "over"])
    bottom.set_ylim(0, 2)
    bottom.set_xlabel("reference cycle")

    for axes in (top, middle, bottom):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="lock.csv of a loop bench run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--run", required=True, help='run named in the title, e.g. "transistor loop, tt, schematic"')
    parser.add_argument("--period-ns", type=float, help="reference period, taken from time_ns when not given")
    arguments = parser.parse_args()

    try:
        table = read_table(arguments.table)
    except (OSError, ValueError) as error:
        sys.exit(f"plot_lock: {error}")
    plot(table, arguments.run, arguments.output, arguments.period_ns)


if __name__ == "__main__":
    main()
