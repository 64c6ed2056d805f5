"""Structural rules of the hand-written subcircuits: element kinds, models, wire and passive scaling."""

import re
from pathlib import Path

MODELS = {f"{kind}mos_{flavour}" for kind in "np" for flavour in ("lvt", "rvt", "slvt")}
SUPPLIES = {"vdd", "vss", "0"}
# ideal sources, behavioural sources, controlled sources, switches and XSPICE models
FORBIDDEN = set("VIBEGFHSWA")


def subcircuits(text):
    """{name: (ports, element lines)} of every .subckt in a netlist text, continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    found, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"subckt {current} has no .ends")
            current = words[1]
            found[current] = (words[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            current = None
        elif current is not None and not keyword.startswith("."):
            found[current][1].append(words)
    if current is not None:
        raise ValueError(f"subckt {current} has no .ends")
    return found


def problems(name, ports, elements):
    """Rule breaks of one subcircuit, as readable strings."""
    found = []
    nets, wired = set(), set()
    for words in elements:
        element = words[0]
        kind = element[0].upper()
        if kind in FORBIDDEN:
            found.append(f"{name}: {element} is an ideal or behavioural element")
        elif kind == "N":
            if len(words) < 6 or words[5] not in MODELS:
                found.append(f"{name}: {element} is not an ASAP7 device with d g s b and a model")
                continue
            nets.update(words[1:5])
        elif kind == "R":
            if "rscale" not in " ".join(words[3:]):
                found.append(f"{name}: {element} is not scaled by rscale")
            nets.update(words[1:3])
        elif kind == "C":
            value = " ".join(words[3:])
            if "wire_cap" in value:
                wired.update(net for net in words[1:3] if net.lower() not in SUPPLIES)
            elif "cscale" not in value:
                found.append(f"{name}: {element} is neither a wire load nor scaled by cscale")
            nets.update(words[1:3])
        elif kind == "X":
            nets.update(words[1:-1])
        else:
            found.append(f"{name}: {element} is an element of unknown kind")
    internal = {net for net in nets if net.lower() not in SUPPLIES} - set(ports)
    for net in sorted(internal - wired):
        found.append(f"{name}: internal net {net} has no wire load")
    return found


def check_file(path):
    path = Path(path)
    blocks = subcircuits(path.read_text())
    if not blocks:
        raise ValueError(f"{path} holds no subcircuit")
    return [problem for name, (ports, elements) in blocks.items() for problem in problems(name, ports, elements)]
