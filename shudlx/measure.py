"""Edge, phase, lock and power measurements on simulated waveforms."""

import numpy as np

RATIO_GRID = np.round(np.arange(100) * 0.01, 2)


def checked_vector(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds non-finite values")
    return array


def _increasing(name, array, strict):
    steps = np.diff(array)
    backwards = steps <= 0 if strict else steps < 0
    if np.any(backwards):
        raise ValueError(f"{name} is not sorted in time")
    return array


def _waveform(time, value):
    time = _increasing("time", checked_vector("time", time, 2), strict=False)
    value = checked_vector("value", value, 2)
    if time.size != value.size:
        raise ValueError(f"time has {time.size} samples, value {value.size}")
    return time, value


def checked_number(name, value, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} is not finite")
    if positive and number <= 0:
        raise ValueError(f"{name} must be positive, got {number}")
    return number


def checked_count(name, value, minimum):
    try:
        whole = int(value) == value and not isinstance(value, bool)
    except (TypeError, ValueError):
        whole = False
    if not whole or value < minimum:
        raise ValueError(f"{name} must be an integer of at least {minimum}, got {value!r}")
    return int(value)


def crossings(time, value, level, edge, start=None, stop=None):
    """Times at which value crosses level, rising ("rise") or falling ("fall").

    A sample exactly at level counts as above it, so a waveform that touches
    the level gives one crossing, not two. start and stop, when given, keep
    only the crossings from start to stop, both ends included.
    """
    time, value = _waveform(time, value)
    level = checked_number("level", level)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")

    above = value >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    before, after = value[index], value[index + 1]
    fraction = (level - before) / (after - before)
    found = time[index] + fraction * (time[index + 1] - time[index])

    # window
    if start is not None:
        found = found[found >= checked_number("start", start)]
    if stop is not None:
        found = found[found <= checked_number("stop", stop)]
    return found


def nearest_skew(first, second):
    """Worst |second - first| with each edge of first paired to the nearest edge of second."""
    first = _increasing("first", checked_vector("first", first), strict=True)
    second = _increasing("second", checked_vector("second", second), strict=True)
    index = np.searchsorted(second, first)
    lower = second[np.clip(index - 1, 0, second.size - 1)]
    upper = second[np.clip(index, 0, second.size - 1)]
    return float(np.max(np.minimum(np.abs(first - lower), np.abs(upper - first))))


def _window_grid(time, start, stop, step):
    start = checked_number("start", start)
    stop = checked_number("stop", stop)
    step = checked_number("step", step, positive=True)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start} to {stop} s is not inside {time[0]} to {time[-1]} s")
    return np.arange(start, stop, step), step


def high_time(time, value, threshold, start, stop, step=0.05e-12):
    """Time from start to stop for which value is at or above threshold.

    The wave is interpolated onto a grid of step from start, and every grid
    point that is high counts for one step, so each edge is placed to within
    a step whatever the simulator's own time step.
    """
    time, value = _waveform(time, value)
    threshold = checked_number("threshold", threshold)
    grid, step = _window_grid(time, start, stop, step)
    return np.count_nonzero(np.interp(grid, time, value) >= threshold) * step


def overlap_time(time, first, second, threshold, start, stop, step=0.05e-12):
    """Time from start to stop for which first and second are both at or above threshold.

    Sampled on the grid of high_time.
    """
    time, first = _waveform(time, first)
    _, second = _waveform(time, second)
    threshold = checked_number("threshold", threshold)
    grid, step = _window_grid(time, start, stop, step)
    both = (np.interp(grid, time, first) >= threshold) & (np.interp(grid, time, second) >= threshold)
    return np.count_nonzero(both) * step


def line_delays(ref_edges, fb_edges, offset=0):
    """Line delay D_k = fb[k + offset] - ref[k] of every reference edge that came out.

    The line passes every edge from the start of the run, so the k-th edge
    of phase 9 (fb) came from the k-th edge of phase 0 (ref). offset skips
    phase 9 edges from before the line filled. Edges still in flight at the
    end leave ref longer than fb. A phase 9 edge ahead of its own reference
    edge, or more phase 9 edges than reference edges, means the inputs are
    swapped or the offset is wrong, and raises ValueError.
    """
    ref_edges = _increasing("ref_edges", checked_vector("ref_edges", ref_edges), strict=True)
    fb_edges = _increasing("fb_edges", checked_vector("fb_edges", fb_edges), strict=True)
    offset = checked_count("offset", offset, 0)

    fb_edges = fb_edges[offset:]
    if fb_edges.size == 0:
        raise ValueError(f"no phase 9 edge left after an offset of {offset}")
    if fb_edges.size > ref_edges.size:
        raise ValueError(f"{fb_edges.size} phase 9 edges from {ref_edges.size} reference edges")

    delays = fb_edges - ref_edges[:fb_edges.size]
    if np.any(delays <= 0):
        first = int(np.flatnonzero(delays <= 0)[0])
        raise ValueError(f"phase 9 edge {first + offset} does not follow reference edge {first}")
    return delays


def phase_errors(delays, period):
    """Phase error e_k = D_k - T of phase 9 against the next phase 0 edge.

    period is T, or one period per delay (the reference edge k to k + 1)
    when the reference steps in phase. Positive errors mean phase 9 is late.
    """
    delays = checked_vector("delays", delays)
    period = np.asarray(period, dtype=float)
    if period.ndim == 0:
        period = np.full(delays.size, checked_number("period", period, positive=True))
    else:
        period = checked_vector("period", period)
        if period.size != delays.size:
            raise ValueError(f"{period.size} periods for {delays.size} delays")
        if np.any(period <= 0):
            raise ValueError("period must be positive")
    return delays - period


LOCK_TOLERANCE = 0.01


def lock_cycle(errors, period, tolerance=LOCK_TOLERANCE, hold=10):
    """Lock cycle of a run and whether the run shows lock.

    cycle is the first index from which |e| <= tolerance * period holds for
    every later cycle to the end of the run, or len(errors) when the last
    error is outside the band. locked is true only when that in-band tail
    errors[cycle:] is at least hold cycles long. The default of 10 cycles is
    one loop time constant at the smallest allowed loop gain (a = 0.1) and
    about three at the centre (a = 0.25), so a run that ends while the error
    is just passing into the band does not count.
    """
    errors = checked_vector("errors", errors)
    period = checked_number("period", period, positive=True)
    tolerance = checked_number("tolerance", tolerance, positive=True)
    hold = checked_count("hold", hold, 1)

    outside = np.flatnonzero(np.abs(errors) > tolerance * period)
    cycle = int(outside[-1]) + 1 if outside.size else 0
    locked = errors.size - cycle >= hold
    return locked, cycle


def static_phase_error(errors, start):
    """Fit e_k = e_s + A r^k to the settling tail errors[start:], k counted from start.

    For each r of 0, 0.01 ... 0.99 the fit is linear least squares in e_s and
    A, and the r with the smallest residual is kept (the first on a tie, so a
    flat tail gives r = 0, A = 0 and e_s its mean). Returns (e_s, A, r,
    residual), the residual being the rms misfit in the units of errors.
    A tail much shorter than 1 / (1 - r) cycles leaves e_s an extrapolation,
    so the tail should span a few loop time constants.
    """
    errors = checked_vector("errors", errors)
    start = checked_count("start", start, 0)
    tail = errors[start:]
    if tail.size < 3:
        raise ValueError(f"the tail from index {start} has {tail.size} cycles, 3 or more needed")

    steps = np.arange(tail.size)
    tie = 1e-9 * np.max(np.abs(tail))
    best = None
    for ratio in RATIO_GRID:
        basis = np.column_stack([np.ones(tail.size), ratio ** steps])
        (settled, amplitude), *_ = np.linalg.lstsq(basis, tail, rcond=None)
        misfit = tail - basis @ np.array([settled, amplitude])
        residual = float(np.sqrt(np.mean(misfit ** 2)))
        if best is None or residual < best[3] - tie:
            best = (float(settled), float(amplitude), float(ratio), residual)
    return best


def mean_power(time, current, vdd, t_start, t_stop, period=None):
    """Mean supply power in W over t_start to t_stop (trapezoidal).

    current is the current drawn from the supply, positive when the supply
    delivers power. ngspice reports a source's current the other way round,
    so i(vdd) must be negated before the call. A negative mean raises
    ValueError. The window should be a whole number of reference periods,
    which is checked when period is given.
    """
    time, current = _waveform(time, current)
    vdd = checked_number("vdd", vdd, positive=True)
    t_start = checked_number("t_start", t_start)
    t_stop = checked_number("t_stop", t_stop)
    if not time[0] <= t_start < t_stop <= time[-1]:
        raise ValueError(f"window {t_start} to {t_stop} s is not inside {time[0]} to {time[-1]} s")
    if period is not None:
        cycles = (t_stop - t_start) / checked_number("period", period, positive=True)
        if cycles < 0.5 or abs(cycles - round(cycles)) > 1e-6 * cycles:
            raise ValueError(f"window is {cycles:.6f} periods, not a whole number")

    # window ends interpolated
    inside = (time > t_start) & (time < t_stop)
    window_time = np.concatenate([[t_start], time[inside], [t_stop]])
    window_current = np.interp(window_time, time, current)

    average = np.trapezoid(window_current, window_time) / (t_stop - t_start)
    if average < 0:
        raise ValueError(f"mean supply current is negative ({average:.4g} A), check its sign")
    return vdd * average


def periods_stats(edges):
    """Periods between successive edges, their mean, and the worst |deviation| from the mean in %."""
    edges = _increasing("edges", checked_vector("edges", edges, 2), strict=True)
    periods = np.diff(edges)
    mean = float(np.mean(periods))
    worst = float(np.max(np.abs(periods - mean)) / mean * 100)
    return periods, mean, worst


def flag_at(time, value, sample_times, threshold):
    """Logic value (value >= threshold, linearly interpolated) at each sample time."""
    time, value = _waveform(time, value)
    sample_times = _increasing("sample_times", checked_vector("sample_times", sample_times), strict=False)
    threshold = checked_number("threshold", threshold)
    if sample_times[0] < time[0] or sample_times[-1] > time[-1]:
        raise ValueError("sample times reach outside the waveform")
    return np.interp(sample_times, time, value) >= threshold


def chained_delays(phase_edges):
    """Line delay of every phase 0 edge, followed stage by stage to phase 9.

    phase_edges holds the rising edges of phases 0 to 9. From each phase 0
    edge the chain takes the first edge of phase 1 after it, then the first
    edge of phase 2 after that, and so on, so the pairing stays right as long
    as one stage delays an edge by less than a reference period, whatever the
    line delay or stray edges of phase 9 from before the line filled. Edges
    whose chain has not reached phase 9 by the end of the run are dropped.
    Returns (phase 0 edges that came through, their delays).
    """
    if len(phase_edges) < 2:
        raise ValueError(f"need phase 0 and at least one later phase, got {len(phase_edges)}")
    edges = [_increasing(f"phase {k} edges", checked_vector(f"phase {k} edges", values), strict=True)
             for k, values in enumerate(phase_edges)]
    starts = edges[0]
    arrival = starts.copy()
    for later in edges[1:]:
        index = np.searchsorted(later, arrival, side="right")
        through = index < later.size
        arrival = later[index[through]]
        starts = starts[through]
    if starts.size == 0:
        raise ValueError("no phase 0 edge came through to the last phase")
    return starts, arrival - starts
