"""Run ngspice decks for the command benches, with the signoff header and cells."""

import math
import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {osdi}
"""


class SimulationError(RuntimeError):
    pass


def signoff_env():
    """Header, netlist and work folder of a signoff command bench."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        workdir = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SimulationError(f"not run by signoff: {missing} is unset") from None
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"missing {path}")
    return header, netlist, workdir


def workers(default=1):
    """How many ngspice runs a bench keeps going at once: the cores signoff hands it.

    signoff gives every bench run its cores and sets OMP_NUM_THREADS to their count. A bench that
    ran more decks than that at once would crowd the runs that signoff starts beside it, and on this
    machine eight simulations at once take 45% more CPU time each than four. Without the variable
    (a bench run by hand) the bench's own default stands.
    """
    text = os.environ.get("OMP_NUM_THREADS")
    if text is None:
        return default
    try:
        count = int(text)
    except ValueError:
        raise SimulationError(f"OMP_NUM_THREADS is not a whole number: {text!r}") from None
    if count < 1:
        raise SimulationError(f"OMP_NUM_THREADS must be at least 1, got {count}")
    return count


def write_spiceinit(workdir):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.is_file():
        raise SimulationError(f"missing {osdi}")
    # Benches start several decks at once in one folder, and an ngspice that read the file half
    # written loaded no model, so the file is written aside and renamed into place.
    path = Path(workdir) / ".spiceinit"
    spare = path.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    spare.write_text(SPICEINIT.format(osdi=osdi))
    os.replace(spare, path)


def deck_text(title, body, header, netlist, includes=()):
    """A deck with the corner header, the listed cells and our own assemblies."""
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / name}" for name in includes]
    return "\n".join(lines) + "\n" + body.strip() + "\n.end\n"


def pwl_source(name, node, points):
    """Voltage source V<name> from node to ground through (time, level) points.

    A true level is {vdd} and a false one 0. Times are written to seven
    significant digits, which holds edges to 0.01 ps up to 100 ns.
    """
    times = []
    for time, _ in points:
        try:
            time = float(time)
        except (TypeError, ValueError):
            raise ValueError(f"V{name}: PWL time {time!r} is not a number") from None
        if not math.isfinite(time):
            raise ValueError(f"V{name}: PWL time {time} is not finite")
        times.append(time)
    if not times:
        raise ValueError(f"V{name}: no PWL points")
    if times[0] < 0 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError(f"V{name}: PWL times must start at or after 0 and rise")

    words = [f"{time:.6e} {'{vdd}' if level else '0'}" for time, (_, level) in zip(times, points)]
    lines = [f"V{name} {node} 0 PWL("]
    for i in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[i:i + 6]))
    lines.append("+ )")
    return "\n".join(lines)


# CI runs every bench at every corner side by side, and the loop bench is its long pole. The other
# benches' simulations run at a lower priority, so that the loop keeps its cores on a loaded machine.
BACKGROUND = 10
FOREGROUND = 0
priority = BACKGROUND


def wait_with_usage(process, timeout):
    """Wait for a child and return its exit code and CPU seconds; kill it after timeout seconds."""
    deadline = None if timeout is None else time.monotonic() + timeout
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid == process.pid:
            process.returncode = os.waitstatus_to_exitcode(status)
            return process.returncode, usage.ru_utime + usage.ru_stime
        if deadline is not None and time.monotonic() > deadline:
            process.kill()
            process.wait()
            raise subprocess.TimeoutExpired(process.args, timeout)
        time.sleep(0.2)


def run(deck, name, workdir, stop_time=None, timeout=None, niceness=None):
    """Run one deck in workdir and return its log text.

    stop_time is the end of the transient. ngspice can abort a transient
    with a small time step and still exit 0, so the run must print
    'sim_end = <time>' from its control block and reach stop_time.
    niceness raises ngspice's nice value, priority when it is None.
    """
    niceness = priority if niceness is None else niceness
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(workdir)
    deck_path = workdir / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = workdir / f"{name}.log"
    started = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=workdir, stdout=log,
                                   stderr=subprocess.STDOUT,
                                   preexec_fn=(lambda: os.nice(niceness)) if niceness else None)
        returncode, cpu = wait_with_usage(process, timeout)
    # CI time is spent here, so every deck reports its own share on the bench's log
    print(f"{name} in {workdir.name}: {cpu:.0f} s CPU, {time.monotonic() - started:.0f} s wall",
          file=sys.stderr)
    text = log_path.read_text(errors="replace")
    if returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {returncode}, see {log_path}")
    for pattern in (r"^\s*Error", r"simulation\(s\) aborted", r"Timestep too small",
                    r"doAnalyses: .*", r"run simulation\(s\) aborted"):
        found = re.search(pattern, text, re.MULTILINE)
        if found:
            raise SimulationError(f"{name}: '{found.group(0).strip()}' in {log_path}")
    if stop_time is not None:
        end = re.findall(r"^sim_end\s*=\s*(\S+)", text, re.MULTILINE)
        if not end:
            raise SimulationError(f"{name}: no sim_end line in {log_path}")
        if float(end[-1]) < stop_time * (1 - 1e-6):
            raise SimulationError(f"{name}: stopped at {end[-1]} s before {stop_time} s")
    return text


# '.tran TSTEP TSTOP' or '.tran TSTEP TSTOP TSTART TMAX'; the largest step is TMAX where it is
# given, and TSTEP otherwise
TRAN_LINE = re.compile(r"^\.tran (\S+) (\S+)(?: (\S+) (\S+))?$", re.MULTILINE)


def _tran_line(deck):
    lines = list(TRAN_LINE.finditer(deck))
    if len(lines) != 1:
        raise SimulationError(f"the deck holds {len(lines)} '.tran' lines of two or four fields, 1 expected")
    return lines[0]


def largest_step(deck):
    """The largest time step of the deck's one .tran line, in seconds."""
    found = _tran_line(deck)
    text = found.group(4) if found.group(4) is not None else found.group(1)
    try:
        return float(text)
    except ValueError:
        raise SimulationError(f"the .tran line's step '{text}' is not a plain number") from None


def with_step(deck, step):
    """The deck with the largest step of its one .tran line set to step."""
    step = float(step)
    if not math.isfinite(step) or step <= 0:
        raise ValueError(f"step must be above zero, got {step}")
    found = _tran_line(deck)
    if found.group(4) is not None:
        line = f".tran {found.group(1)} {found.group(2)} {found.group(3)} {step:.4g}"
    else:
        line = f".tran {step:.4g} {found.group(2)}"
    return deck[:found.start()] + line + deck[found.end():]


def run_or_shorter_step(deck, name, workdir, step, **options):
    """run() the deck, and once more at the largest step `step` if it stopped with a time step too small.

    options are run()'s own. A deck already at that step, or one that failed in
    another way, fails as run() does.
    """
    try:
        return run(deck, name, workdir, **options)
    except SimulationError:
        log = (Path(workdir) / f"{name}.log").read_text(errors="replace")
        shorter = with_step(deck, step)
        if "Timestep too small" not in log or shorter == deck:
            raise
    print(f"{name}: time step too small, running again at a {step * 1e12:.3g} ps step", file=sys.stderr)
    return run(shorter, name, workdir, **options)


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors into (time, [values...])."""
    import numpy as np
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing {path}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * columns:
        raise SimulationError(f"{path}: expected {2 * columns} columns, got shape {data.shape}")
    time = data[:, 0]
    return time, [data[:, 2 * k + 1] for k in range(columns)]


def measures(text):
    """Every 'name = value' line of a log, last value of a name kept."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE):
        found[match.group(1).lower()] = float(match.group(2))
    return found
