"""Multiplied devices written out as separate instances, to check the sigma/sqrt(m) offsets."""

import re

MULTIPLIER = re.compile(r"\s+m\s*=\s*(\{[^}]*\}|[^\s{}]+)", re.IGNORECASE)
PARAMETER = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}|[^\s{}=]+)")


class ExpansionError(ValueError):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parameters(line):
    """Plain numbers of one .param line, by lower-case name."""
    found = {}
    words = line.split(None, 1)
    if len(words) == 2 and words[0].lower() == ".param":
        for name, value in PARAMETER.findall(words[1]):
            try:
                found[name.lower()] = float(value.strip("{}"))
            except ValueError:
                pass
    return found


def multiplier(line, known):
    """The m of an instance line as a whole count, 1 when absent."""
    found = MULTIPLIER.search(line)
    if not found:
        return 1
    value = found.group(1).strip("{}").strip()
    if value.lower() in known:
        number = known[value.lower()]
    else:
        try:
            number = float(value)
        except ValueError:
            raise ExpansionError(f"multiplier {value!r} is neither a number nor a .param: {line}") from None
    if number < 1 or number != int(number):
        raise ExpansionError(f"multiplier {value} is not a whole count of devices: {line}")
    return int(number)


def expand(text, cells):
    """Write every N instance with m = k in the named subcircuits as k instances of m = 1.

    The copies are named <instance>_<index>. Returns the netlist and the number of devices
    in the named subcircuits after expansion.
    """
    lines = logical_lines(text)

    # parameters outside every subcircuit, then each subcircuit's own on top
    top = {}
    nested = False
    for line in lines:
        key = line.split(None, 1)[0].lower() if line.strip() else ""
        nested = (nested or key == ".subckt") and key != ".ends"
        if not nested:
            top.update(parameters(line))
    wanted = {cell.lower() for cell in cells}
    seen = set()
    inside = None
    count = 0
    out = []
    for line in lines:
        words = line.split()
        key = words[0].lower() if words else ""
        if key == ".subckt":
            if len(words) < 2:
                raise ExpansionError("a .subckt line without a name")
            inside = words[1].lower()
            seen.add(inside)
            known = dict(top)
        elif key == ".ends":
            inside = None
        elif key == ".param" and inside:
            known.update(parameters(line))
        elif inside in wanted and key.startswith("n"):
            # drain, gate, source, bulk and the model
            if len(words) < 6 or "=" in "".join(words[1:6]):
                raise ExpansionError(f"not a four-terminal device line: {line}")
            copies = multiplier(line, known)
            single = MULTIPLIER.sub("", line)
            rest = single.split(None, 1)[1]
            for index in range(1, copies + 1):
                out.append(f"{words[0]}_{index} {rest}")
            count += copies
            continue
        out.append(line)
    missing = wanted - seen
    if missing:
        raise ExpansionError(f"no subcircuit {', '.join(sorted(missing))} in the netlist")
    if count == 0:
        raise ExpansionError("no devices to expand")
    return "\n".join(out) + "\n", count


def copy_subcircuit(text, cell, name):
    """The definition of one subcircuit under another name, so one instance can differ from its twins."""
    body = []
    inside = False
    for line in logical_lines(text):
        words = line.split()
        key = words[0].lower() if words else ""
        if key == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside = True
            body.append(" ".join([words[0], name] + words[2:]))
        elif inside and key == ".ends":
            body.append(f".ends {name}")
            return "\n".join(body) + "\n"
        elif inside:
            body.append(line)
    if inside:
        raise ExpansionError(f"subcircuit {cell} has no .ends")
    raise ExpansionError(f"no subcircuit {cell} in the netlist")
