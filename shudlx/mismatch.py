"""Seeded threshold shifts for mismatch runs, drawn per device with sigma/sqrt(m)."""

import math
import re
import zlib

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


def _subcircuit_name(words):
    """The subcircuit that an X line calls: its last word that is not a parameter."""
    names = [word for word in words[1:] if "=" not in word]
    if len(names) < 2:
        raise MismatchError(f"an instance line without nodes or a subcircuit: {' '.join(words)}")
    return names[-1].lower()


def copy_name(cell, parent, instance):
    """Name of the private copy of cell behind one instance line."""
    path = f"{cell}__{instance}" if parent is None else f"{cell}__{parent}__{instance}"
    return re.sub(r"[^a-z0-9_]", "_", path.lower())


def draw_per_instance(text, cells, sigma, seed):
    """Give every instance of the named subcircuits its own copy with its own seeded delvtrand.

    apply_mismatch rewrites a definition, so all its instances share one draw. Here every
    X line calling a named cell is pointed at a private copy named by its parent and instance,
    and each copy draws sigma/sqrt(m) per device from a generator seeded by seed and the copy's
    name, so a draw does not depend on the order of the lines. A parent holding such a line must
    be instanced once at most, or its instances would again share the copies.

    Returns the rewritten netlist and the number of devices that got a draw.
    """
    if not math.isfinite(sigma) or sigma < 0:
        raise MismatchError(f"sigma {sigma} is not a usable threshold spread")
    if int(seed) != seed or seed < 0:
        raise MismatchError(f"seed {seed!r} is not a whole number")
    wanted = {cell.lower() for cell in cells}
    lines = _logical_lines(text)

    # definitions and calls
    bodies = {}
    calls = {}
    inside = None
    for line in lines:
        words = line.split()
        key = words[0].lower() if words else ""
        if key == ".subckt":
            if len(words) < 2:
                raise MismatchError("a .subckt line without a name")
            inside = words[1].lower()
            bodies[inside] = [line]
        elif key == ".ends":
            if inside is not None:
                bodies[inside].append(line)
            inside = None
        else:
            if inside is not None:
                bodies[inside].append(line)
            if key.startswith("x"):
                called = _subcircuit_name(words)
                calls[called] = calls.get(called, 0) + 1
    missing = wanted - set(bodies)
    if missing:
        raise MismatchError(f"no subcircuit {', '.join(sorted(missing))} in the netlist")

    # instance lines pointed at copies
    out = []
    copies = []
    parents = set()
    inside = None
    for line in lines:
        words = line.split()
        key = words[0].lower() if words else ""
        if key == ".subckt":
            inside = words[1].lower()
        elif key == ".ends":
            inside = None
        elif key.startswith("x") and inside not in wanted and _subcircuit_name(words) in wanted:
            cell = _subcircuit_name(words)
            name = copy_name(cell, inside, words[0])
            index = max(i for i, word in enumerate(words) if word.lower() == cell)
            words[index] = name
            line = " ".join(words)
            copies.append((cell, name))
            if inside is not None:
                parents.add(inside)
        out.append(line)
    shared = sorted(parent for parent in parents if calls.get(parent, 0) > 1)
    if shared:
        raise MismatchError(f"{', '.join(shared)} is instanced more than once, so its copies would be shared")
    names = [name for _, name in copies]
    if len(set(names)) != len(names):
        raise MismatchError("two instance lines map to one copy")
    if not copies:
        raise MismatchError("no instance of the named subcircuits")

    # copies with their own draws
    count = 0
    for cell, name in copies:
        rng = np.random.default_rng([int(seed), zlib.crc32(name.encode())])
        for line in bodies[cell]:
            words = line.split()
            key = words[0].lower() if words else ""
            if key == ".subckt":
                words[1] = name
                line = " ".join(words)
            elif key == ".ends":
                line = f".ends {name}"
            elif key.startswith("n"):
                if "delvtrand" in line.lower():
                    raise MismatchError(f"instance already has a threshold shift: {line}")
                draw = float(rng.standard_normal()) * sigma
                line = f"{line} delvtrand={{{draw:.6e}/sqrt({device_multiplier(line)})}}"
                count += 1
            out.append(line)
    if count == 0:
        raise MismatchError("no devices to give a threshold shift")
    return "\n".join(out) + "\n", count
