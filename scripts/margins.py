#!/usr/bin/env python3
"""Margin table of swept signoff runs against their baseline runs, as reStructuredText."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ("row", "where", "value")


class MarginError(ValueError):
    pass


# limits

def load_config(path, root=None):
    """The [[spec]] rows of a configuration and of every file it includes, by name.

    An include is read from root, the working folder by default, as signoff reads it.
    """
    root = Path.cwd() if root is None else Path(root)
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"missing configuration {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MarginError(f"{path}: {error}") from None
    rows = {}
    include = data.get("include")
    if include is not None:
        rows.update(load_config(root / include, root))
    for spec in data.get("spec", []):
        name = spec.get("name")
        if not name or ("min" not in spec and "max" not in spec):
            raise MarginError(f"{path}: a [[spec]] row without a name or a limit")
        rows[name] = spec
    return rows


def bench(spec):
    return str(spec.get("figure", "")).split(".")[0]


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}{unit}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}{unit}")
    return ", ".join(parts)


def margin(spec, value):
    """Distance from value to the nearer limit, negative where the row is missed."""
    distances = []
    if "min" in spec:
        distances.append(value - spec["min"])
    if "max" in spec:
        distances.append(spec["max"] - value)
    return min(distances)


# figures

def values_path(place):
    place = Path(place)
    return place / "spec" / "values.csv" if place.is_dir() else place


def read_values(place, rows):
    """Every (row, where, value) of a signoff values.csv, checked against the known rows."""
    path = values_path(place)
    if not path.is_file():
        raise MarginError(f"missing {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not set(COLUMNS) <= set(reader.fieldnames):
            raise MarginError(f"{path}: header is not row,where,value,...")
        found = []
        for number, line in enumerate(reader, start=2):
            name, where, text = (line.get(column) for column in COLUMNS)
            if not name or name not in rows:
                raise MarginError(f"{path}:{number}: unknown row {name!r}")
            try:
                value = float(text)
            except (TypeError, ValueError):
                raise MarginError(f"{path}:{number}: value {text!r} is not a number") from None
            if not math.isfinite(value):
                raise MarginError(f"{path}:{number}: value {text} is not finite")
            if not where or not where.strip():
                raise MarginError(f"{path}:{number}: row {name} has no corner")
            found.append((name, where.strip(), value))
    if not found:
        raise MarginError(f"{path}: no figures")
    return found


def corner(where):
    """The corner of a values.csv place, such as ss in 'ss temp=-10.0'."""
    words = where.split()
    if not words:
        raise MarginError("a figure without its corner")
    return words[0]


def worst_by_row(found, rows):
    """Each row's value with the least margin, by row and corner."""
    worst = {}
    for name, where, value in found:
        key = name, corner(where)
        if key not in worst or margin(rows[name], value) < margin(rows[name], worst[key]):
            worst[key] = value
    return worst


# table

def compare(case, baseline, sweep, rows):
    """Table lines of one swept run against the baseline at the same corner.

    A baseline row of one of the sweep's benches that the sweep lacks at one of its corners
    is not measured, so a baseline may be a whole signoff run.
    """
    base = worst_by_row(baseline, rows)
    swept = {(name, corner(where)) for name, where, _ in sweep}
    extra = sorted(f"{name} at {place}" for name, place in swept - set(base))
    if extra:
        raise MarginError(f"{case}: no baseline figure for {', '.join(extra)}")
    lines = []
    for name, where, value in sweep:
        spec = rows[name]
        left = margin(spec, value)
        status = "met" if left >= 0 else "**missed**"
        if spec.get("stretch"):
            status = f"stretch, {status.strip('*')}"
        lines.append([case, name, where, limit_text(spec), f"{base[name, corner(where)]:.4g}", f"{value:.4g}",
                      f"{left:.4g}", status])
    corners = {place for _, place in swept}
    benches = {bench(rows[name]) for name, _ in swept}
    lacking = [(name, place) for name, place in set(base) - swept
               if place in corners and bench(rows[name]) in benches]
    for name, place in sorted(lacking):
        lines.append([case, name, place, limit_text(rows[name]), f"{base[name, place]:.4g}", "none", "none",
                      "**not measured**"])
    return lines


def unreadable(case, error):
    return [case, "none", "", "", "", "", "", f"**unreadable** ({error})"]


def failures(lines):
    return sum(1 for line in lines if line[-1].startswith("**"))


def simple_table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    text.append(rule)
    return "\n".join(text) + "\n"


HEADER = ["Case", "Row", "Where", "Limit", "Baseline", "Sweep", "Margin", "Status"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--case", nargs=3, action="append", required=True,
                        metavar=("NAME", "BASELINE", "SWEEP"),
                        help="a label, the baseline run and the swept run (folders or values.csv)")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "shudlx.toml"))
    parser.add_argument("--out", help="rst file, else stdout")
    args = parser.parse_args(argv)

    try:
        rows = load_config(args.config)
    except MarginError as error:
        print(f"margins failed: {error}", file=sys.stderr)
        return 2
    lines = []
    broken = 0
    # one unreadable run is reported in its place, so the other cases still get their table
    for case, baseline, sweep in args.case:
        try:
            lines += compare(case, read_values(baseline, rows), read_values(sweep, rows), rows)
        except MarginError as error:
            print(f"margins failed: {error}", file=sys.stderr)
            lines.append(unreadable(case, error))
            broken += 1

    table = simple_table(HEADER, lines)
    if args.out:
        Path(args.out).write_text(table)
    else:
        sys.stdout.write(table)
    missed = failures(lines) - broken
    print(f"missed = {missed}", file=sys.stderr)
    if broken:
        return 2
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
