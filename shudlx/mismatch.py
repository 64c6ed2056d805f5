"""Seeded threshold shifts for mismatch runs, drawn per device with sigma/sqrt(m)."""

import math
import re

import numpy as np


class MismatchError(ValueError):
    pass


def _logical_lines(text):
    """Netlist lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def device_multiplier(line):
    """The m of one instance line as a SPICE expression, '1' when absent."""
    found = re.search(r"\bm\s*=\s*(\{[^}]*\}|[^\s{}]+)", line, re.IGNORECASE)
    if not found:
        return "1"
    value = found.group(1).strip("{}").strip()
    if not value:
        raise MismatchError(f"empty multiplier in: {line}")
    return value


def apply_mismatch(text, cells, sigma, seed):
    """Give every N instance of the named subcircuits a seeded delvtrand of sigma/sqrt(m).

    Returns the rewritten netlist and the number of devices that got a draw.
    """
    if not math.isfinite(sigma) or sigma < 0:
        raise MismatchError(f"sigma {sigma} is not a usable threshold spread")
    rng = np.random.default_rng(seed)
    wanted = {cell.lower() for cell in cells}
    seen = set()
    inside = None
    count = 0
    out = []
    for line in _logical_lines(text):
        words = line.split()
        key = words[0].lower() if words else ""
        if key == ".subckt":
            if len(words) < 2:
                raise MismatchError("a .subckt line without a name")
            inside = words[1].lower()
            seen.add(inside)
        elif key == ".ends":
            inside = None
        elif inside in wanted and key.startswith("n"):
            if "delvtrand" in line.lower():
                raise MismatchError(f"instance already has a threshold shift: {line}")
            multiplier = device_multiplier(line)
            draw = float(rng.standard_normal()) * sigma
            line = f"{line} delvtrand={{{draw:.6e}/sqrt({multiplier})}}"
            count += 1
        out.append(line)
    missing = wanted - seen
    if missing:
        raise MismatchError(f"no subcircuit {', '.join(sorted(missing))} in the netlist")
    if count == 0:
        raise MismatchError("no devices to give a threshold shift")
    return "\n".join(out) + "\n", count
