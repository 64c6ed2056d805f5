"""Delay-line measurements: edge times, line delay and the band figures."""

import numpy as np


class MeasurementError(ValueError):
    pass


def rising_crossings(time, values, level):
    """Times at which values rise through level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasurementError("time and values must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("waveform holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    below = values[:-1] < level
    above = values[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edge_chains(time, taps, level, period):
    """Follow every rising edge of the first tap through the later taps.

    An edge at tap k continues as the first rising edge of tap k + 1 that
    comes after it, less than a period later, so a stage slower than a
    period counts as a lost edge. Returns (launch, arrival) arrays
    of the edges that reached the last tap. An edge lost on the way is
    dropped, and so are edges whose paths merge into one arrival, since one
    of them was lost and the other may have taken its place.
    """
    if len(taps) < 2:
        raise MeasurementError("two or more taps are needed")
    crossings = [rising_crossings(time, tap, level) for tap in taps]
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


def window_delay(launch, arrival, start, end, edges=2, spread=0.05):
    """Mean delay of the first `edges` edges launched after start and arrived by end."""
    launch = np.asarray(launch, dtype=float)
    arrival = np.asarray(arrival, dtype=float)
    if launch.shape != arrival.shape:
        raise MeasurementError("launch and arrival differ in length")
    inside = (launch >= start) & (arrival <= end)
    if np.count_nonzero(inside) < edges:
        raise MeasurementError(f"{np.count_nonzero(inside)} edges crossed the line between "
                               f"{start:.4g} s and {end:.4g} s, {edges} needed")
    delays = (arrival - launch)[inside][:edges]
    mean = float(np.mean(delays))
    if np.ptp(delays) > spread * mean:
        raise MeasurementError(f"delays in one window disagree: {delays}")
    return mean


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
