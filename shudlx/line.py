"""Delay-line measurements: edge times, line delay, stalls and the band figures."""

import numpy as np

from shudlx import measure


class MeasurementError(ValueError):
    pass


def tap_edges(time, taps, level, edge="rise"):
    """Crossings of every tap at level, rising ("rise") or falling ("fall")."""
    try:
        return [measure.crossings(time, tap, level, edge) for tap in taps]
    except ValueError as error:
        raise MeasurementError(str(error)) from None


def _edges(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} must be a 1-D array of finite times")
    if np.any(np.diff(array) <= 0):
        raise MeasurementError(f"{name} are not in increasing order")
    return array


def _period(period):
    if not (np.isfinite(period) and period > 0):
        raise MeasurementError(f"period must be positive, got {period}")
    return float(period)


def edge_chains(edges, period):
    """Follow every rising edge of the first tap through the later taps.

    edges holds the rising edges of each tap in order along the line. An
    edge at tap k continues as the first rising edge of tap k + 1 that comes
    after it, less than a period later, so a stage slower than a period
    counts as a lost edge. Returns (launch, arrival) arrays of the edges that
    reached the last tap. An edge lost on the way is dropped, and so are
    edges whose paths merge into one arrival, since one of them was lost and
    the other may have taken its place.
    """
    if len(edges) < 2:
        raise MeasurementError("two or more taps are needed")
    period = _period(period)
    crossings = [_edges(f"tap {k} edges", tap) for k, tap in enumerate(edges)]
    launch, arrival = [], []
    for start in crossings[0]:
        here = start
        for later in crossings[1:]:
            following = later[later > here]
            if following.size == 0 or following[0] - here >= period:
                break
            here = following[0]
        else:
            launch.append(start)
            arrival.append(here)
    launch, arrival = np.array(launch), np.array(arrival)
    values, counts = np.unique(arrival, return_counts=True)
    single = np.isin(arrival, values[counts == 1])
    return launch[single], arrival[single]


def step_delay(launches, launch, arrival, start, end, edges=2, spread=0.05):
    """Mean delay of the first `edges` edges launched at or after start.

    launches are every rising edge of the first tap, and (launch, arrival)
    the edges that came through (edge_chains). Each of the chosen edges must
    reach the last tap by end, so a line that drops a single edge in the
    window counts as stalled and raises.
    """
    launches = _edges("launches", launches)
    launch = _edges("launch", launch)
    arrival = np.asarray(arrival, dtype=float)
    if launch.shape != arrival.shape or not np.all(np.isfinite(arrival)):
        raise MeasurementError("launch and arrival differ in length or hold a non-finite time")
    if edges < 1:
        raise MeasurementError("one or more edges are needed")
    chosen = launches[launches >= start][:edges]
    if chosen.size < edges:
        raise MeasurementError(f"{chosen.size} edges launched after {start:.4g} s, {edges} needed")
    if launch.size == 0:
        raise MeasurementError("no edge reached the last tap")
    index = np.minimum(np.searchsorted(launch, chosen), launch.size - 1)
    through = (launch[index] == chosen) & (arrival[index] <= end)
    if not np.all(through):
        raise MeasurementError(f"{np.count_nonzero(~through)} of {edges} edges launched after "
                               f"{start:.4g} s did not reach the last tap by {end:.4g} s")
    delays = arrival[index] - chosen
    mean = float(np.mean(delays))
    if np.ptp(delays) > spread * mean:
        raise MeasurementError(f"delays in one window disagree: {delays}")
    return mean


def switches_every_cycle(edges, start, cycles, period):
    """Whether a tap rises exactly once in each of `cycles` periods from start.

    The periods are counted from half a period before the first edge at or
    after start, so that an edge never sits on a period boundary.
    """
    edges = _edges("edges", edges)
    period = _period(period)
    if int(cycles) != cycles or cycles < 1:
        raise MeasurementError(f"cycles must be a whole number of 1 or more, got {cycles}")
    following = edges[edges >= start]
    if following.size == 0:
        return False
    origin = following[0] - period / 2
    inside = following[following < origin + cycles * period]
    counts = np.bincount(((inside - origin) // period).astype(int), minlength=int(cycles))
    return bool(np.all(counts == 1))


def stall_delay(delays):
    """Largest delay before the first stalled step, stepping towards the slow end.

    delays are in step order, None for a step that lost an edge. Returns
    (delay, stalled), the delay being 0 when the first step already stalled.
    """
    if len(delays) == 0:
        raise MeasurementError("the stall search needs one or more steps")
    largest = 0.0
    for delay in delays:
        if delay is None:
            return largest, True
        if not (np.isfinite(delay) and delay > 0):
            raise MeasurementError(f"a step delay must be positive, got {delay}")
        largest = max(largest, float(delay))
    return largest, False


def stall_ratio(delays, period):
    """Largest delay before the first stalled step over the period, and whether a stall was found.

    delays are in step order from the preset, None for a step that lost an edge, and share the
    period's unit. The stall is found only when the first step passed and a later one stalled.
    """
    period = _period(period)
    delay, stalled = stall_delay(delays)
    return delay / period, stalled and delays[0] is not None


def _check_bands(*columns):
    """A stalled line enters as a delay of 0, and any ratio built on it is 0."""
    if len(columns[0]) < 2:
        raise MeasurementError("two or more bands are needed")
    for column in columns:
        if len(column) != len(columns[0]):
            raise MeasurementError("every band needs every delay")
        if not all(np.isfinite(value) and value >= 0 for value in column):
            raise MeasurementError("delays must be finite and not negative")


def _ratio(high, low):
    return high / low if high > 0 and low > 0 else 0.0


def overlap_pct(bottom, top):
    """Worst overlap of adjacent bands, in percent.

    For band k and the next slower band k + 1 the overlap is
    (D_bottom(k) - D_top(k + 1)) / D_top(k + 1), where D_bottom and D_top
    are the delays at the bottom and the top of the control window.
    """
    _check_bands(bottom, top)
    return min(100 * (_ratio(bottom[k], top[k + 1]) - 1) for k in range(len(bottom) - 1))


def ratio_min(numerator, denominator):
    """Smallest per-band ratio of two delays."""
    _check_bands(numerator, denominator)
    return min(_ratio(high, low) for high, low in zip(numerator, denominator))


def band_ratio_margin(preset, top):
    """Worst reach of each band below the preset delay of the next faster band.

    For each k, [D_preset(k+1) / D_top(k+1)] / [D_preset(k+1) / D_preset(k)],
    which is D_preset(k) / D_top(k+1). 1 or more means that band k + 1
    reaches the preset delay of band k inside the window.
    """
    _check_bands(preset, top)
    return min(_ratio(preset[k], top[k + 1]) for k in range(len(preset) - 1))


def delay_gain(vcntl, delay, target):
    """Delay gain |dD/dvcntl| at the table point whose delay is nearest target.

    Returns (gain, vcntl of that point). The slope is taken between the
    point's neighbours, or to its one neighbour at an end of the table.
    """
    vcntl = np.asarray(vcntl, dtype=float)
    delay = np.asarray(delay, dtype=float)
    if vcntl.ndim != 1 or vcntl.shape != delay.shape or vcntl.size < 2:
        raise MeasurementError("the delay gain needs two or more points")
    if not (np.all(np.isfinite(vcntl)) and np.all(np.isfinite(delay))):
        raise MeasurementError("table holds a non-finite value")
    order = np.argsort(vcntl)
    vcntl, delay = vcntl[order], delay[order]
    if np.any(np.diff(vcntl) <= 0):
        raise MeasurementError("repeated vcntl in the table")
    index = int(np.argmin(np.abs(delay - target)))
    low = max(index - 1, 0)
    high = min(index + 1, vcntl.size - 1)
    slope = (delay[high] - delay[low]) / (vcntl[high] - vcntl[low])
    return abs(float(slope)), float(vcntl[index])


def vcntl_for_delay(vcntl, delay, target):
    """Control voltage at which the line delay is target, from a table of one band at one rate.

    log(delay) is interpolated linearly between the two neighbouring table points that bracket
    target. A target outside the table raises, since the curve bends too much to extrapolate.
    """
    vcntl = np.asarray(vcntl, dtype=float)
    delay = np.asarray(delay, dtype=float)
    if vcntl.ndim != 1 or vcntl.shape != delay.shape or vcntl.size < 2:
        raise MeasurementError("the interpolation needs two or more points")
    if not (np.all(np.isfinite(vcntl)) and np.all(np.isfinite(delay)) and np.all(delay > 0)):
        raise MeasurementError("table holds a non-finite or non-positive value")
    if not (np.isfinite(target) and target > 0):
        raise MeasurementError(f"target delay must be positive, got {target}")
    order = np.argsort(vcntl)
    vcntl, delay = vcntl[order], np.log(delay[order])
    if np.any(np.diff(vcntl) <= 0):
        raise MeasurementError("repeated vcntl in the table")
    goal = np.log(target)
    for k in range(vcntl.size - 1):
        low, high = sorted((delay[k], delay[k + 1]))
        if low <= goal <= high and high > low:
            fraction = (goal - delay[k]) / (delay[k + 1] - delay[k])
            return float(vcntl[k] + fraction * (vcntl[k + 1] - vcntl[k]))
    raise MeasurementError(f"no two table points bracket a delay of {target:.4g}")


DUTY_LEVELS = ("zero", "high", "low")


def _skew_value(skew, level):
    try:
        value = float(skew[level])
    except (KeyError, TypeError, ValueError):
        raise MeasurementError(f"no D_fall - D_rise at the {level} level") from None
    if not np.isfinite(value):
        raise MeasurementError(f"D_fall - D_rise at the {level} level is not finite")
    return value


def duty_moves(skew):
    """Moves of D_fall - D_rise from the zero level to the two clamp ends, in the duty loop's sense.

    skew maps "zero", "high" and "low" to D_fall - D_rise at vduty = vdd/2 and at the top and
    bottom of the clamp. Raising vduty must lower D_fall - D_rise, so the moves are zero - high and
    low - zero, and a knob of the wrong sign gives negative moves. Returns (high, low).
    """
    zero, high, low = (_skew_value(skew, level) for level in DUTY_LEVELS)
    return zero - high, low - zero


def duty_range(points):
    """Smallest move of the knob over the judged points.

    points maps the name of each point to its skews (duty_moves). Returns the move, the name of
    the point and the clamp end ("high" or "low") where it lies.
    """
    if not points:
        raise MeasurementError("no judged point of the duty knob")
    moves = []
    for name, skew in points.items():
        high, low = duty_moves(skew)
        moves += [(high, name, "high"), (low, name, "low")]
    return min(moves, key=lambda move: move[0])


def duty_slope(skew, step):
    """d(D_fall - D_rise) / d(vduty) at the zero level, from skews at vduty = vdd/2 plus and minus step.

    skew maps "plus" and "minus" to D_fall - D_rise there. A knob of the right sign has a negative
    slope.
    """
    if not (np.isfinite(step) and step > 0):
        raise MeasurementError(f"the slope step must be positive, got {step}")
    return (_skew_value(skew, "plus") - _skew_value(skew, "minus")) / (2 * step)


def _next_crossing(time, value, sense, after, period):
    """Time and slope of the first zero crossing of a sense after `after`, less than a period later."""
    above = value >= 0
    index = np.flatnonzero((~above[:-1] & above[1:]) if sense == "rise" else (above[:-1] & ~above[1:]))
    slope = (value[index + 1] - value[index]) / (time[index + 1] - time[index])
    crossings = time[index] - value[index] / slope
    later = np.flatnonzero(crossings > after)
    if later.size == 0 or crossings[later[0]] - after >= period:
        raise MeasurementError(f"no {sense} crossing within a period of {after:.4g} s")
    return float(crossings[later[0]]), abs(float(slope[later[0]]))


def crossing_slope(time, outputs, start, period):
    """Mean |dV/dt| of the stage outputs' zero crossings along one edge and the one after it.

    outputs are the differential outputs of consecutive stages. The rising crossing of the first
    comes after start, each later stage's after the one before it, and every stage's falling
    crossing after its rising one, each less than a period later. A crossing's slope is that of the
    two samples around it. Returns the (rising, falling) means in V/s.
    """
    period = _period(period)
    time = _edges("time", time)
    if len(outputs) < 1:
        raise MeasurementError("one or more stage outputs are needed")
    rising, falling = [], []
    here = float(start)
    for k, output in enumerate(outputs):
        value = np.asarray(output, dtype=float)
        if value.shape != time.shape or not np.all(np.isfinite(value)):
            raise MeasurementError(f"stage output {k} does not match the time axis or is not finite")
        try:
            here, slope = _next_crossing(time, value, "rise", here, period)
            rising.append(slope)
            falling.append(_next_crossing(time, value, "fall", here, period)[1])
        except MeasurementError as error:
            raise MeasurementError(f"stage output {k}: {error}") from None
    return float(np.mean(rising)), float(np.mean(falling))


def slope_at_delay(delays, slopes, target):
    """A slope at the delay target, from points of one band at one rate.

    log(slope) is interpolated linearly in log(delay) between the two points that bracket target,
    which is exact where the slope goes as a power of the delay. A target outside raises.
    """
    delays = np.asarray(delays, dtype=float)
    slopes = np.asarray(slopes, dtype=float)
    if delays.ndim != 1 or delays.shape != slopes.shape or delays.size < 2:
        raise MeasurementError("the interpolation needs two or more points")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(slopes))
            and np.all(delays > 0) and np.all(slopes > 0)):
        raise MeasurementError("a point holds a non-finite or non-positive value")
    if not (np.isfinite(target) and target > 0):
        raise MeasurementError(f"target delay must be positive, got {target}")
    order = np.argsort(delays)
    delays, slopes = np.log(delays[order]), np.log(slopes[order])
    if np.any(np.diff(delays) <= 0):
        raise MeasurementError("two points share a delay")
    goal = np.log(target)
    for k in range(delays.size - 1):
        if delays[k] <= goal <= delays[k + 1]:
            fraction = (goal - delays[k]) / (delays[k + 1] - delays[k])
            return float(np.exp(slopes[k] + fraction * (slopes[k + 1] - slopes[k])))
    raise MeasurementError(f"no two points bracket a delay of {target:.4g}")
