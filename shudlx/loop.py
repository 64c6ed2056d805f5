"""Cycle-by-cycle reading of a closed-loop run: phase error, lock, flags and pump activity."""

import numpy as np

from . import measure

COLUMNS = "cycle,time_ns,vcntl_v,error_ps,over,under,up_ns,down_ns"


def cycles(time, phases, vcntl, over, under, up, down, vdd, period, start=0.0):
    """One row a reference cycle from phase 0 edges after start, each followed through the line.

    phases are the waveforms of phases 0 to 9. The flags and vcntl are read at
    the phase 0 edge, and up_ns and down_ns are the times that up and down are
    high from that edge to the next.
    """
    threshold = vdd / 2
    edges = [measure.crossings(time, phase, threshold, "rise") for phase in phases]
    edges[0] = edges[0][edges[0] >= start]
    starts, delays = measure.chained_delays(edges)
    errors = measure.phase_errors(delays, period)
    vcntl_at = np.interp(starts, time, vcntl)
    over_at = measure.flag_at(time, over, starts, threshold)
    under_at = measure.flag_at(time, under, starts, threshold)
    ends = np.minimum(starts + period, time[-1])
    up_time = [measure.high_time(time, up, threshold, edge, end) for edge, end in zip(starts, ends)]
    down_time = [measure.high_time(time, down, threshold, edge, end) for edge, end in zip(starts, ends)]
    return [(k, starts[k] * 1e9, vcntl_at[k], errors[k] * 1e12, int(over_at[k]), int(under_at[k]),
             up_time[k] * 1e9, down_time[k] * 1e9) for k in range(delays.size)], errors


def lock_figures(errors, period):
    """locked, lock cycle and the static phase error fitted to the in-band tail (None when unlocked)."""
    locked, cycle = measure.lock_cycle(errors, period)
    if not locked:
        return False, cycle, None
    return True, cycle, measure.static_phase_error(errors, cycle)[0]


def write_table(rows, path):
    with open(path, "w") as table:
        table.write(COLUMNS + "\n")
        for row in rows:
            table.write("%d,%.4f,%.5f,%.3f,%d,%d,%.4f,%.4f\n" % row)
