"""Block parameters of the loop model and the curves built on them."""

import bisect
import math
from dataclasses import dataclass, field

import numpy as np

BANDS = (0, 1, 2, 3)
LEAK_SHARE = 0.01


@dataclass
class Blocks:
    vdd: float
    c_loop: float
    preset_v: float
    window: tuple
    tuning: dict
    stall_ratio: dict
    running_in_stall: dict
    pump: dict
    override_fraction: float = 0.5
    override_scale: float = 1.0
    # the down side's own share when under drives more or less charge than over (None: the same)
    override_scale_down: float = None
    # time constant with which the line's delay follows vcntl (the line bias decoupling)
    line_lag: float = 0.0
    # the same at two or more vcntl points, (vcntl, lag), for the small-signal transfer at each
    # lock point, since the bias slows as its current falls (None: line_lag everywhere)
    line_lags: tuple = None
    # the detector and pump's small-signal charge over Icp times the pulse-width change, at vcntl
    # points (vcntl, share), where the shortest pulses have not reached their full swing (None: 1)
    pump_gain: tuple = None
    # duty loop: the skew tables are shares of the zero-skew delay against vduty - vdd / 2, and the
    # line's own duty error is (D_fall - D_rise) / D at zero skew
    duty_error: float = 0.0
    skew_offset: tuple = (-0.12, 0.0, 0.12)
    skew_rise: tuple = (-0.03, 0.0, 0.03)
    skew_fall: tuple = (0.03, 0.0, -0.03)
    # duty pump currents against vduty - vdd / 2, its capacitor and clamp
    duty_pump: tuple = ((-0.12, 0.12), (8e-6, 8e-6), (8e-6, 8e-6))
    c_duty: float = 0.2e-12
    duty_clamp: float = 0.12
    # each duty detector pulse ends this long after it starts
    duty_limit: float = 250e-12
    # phase 0's timing tap to the sampling clock (the clock buffer)
    sample_delay: float = 0.0
    # down current's response to a vcntl step: (time since the step, share of the settled current
    # off its settled value per volt of step), held at 0 past the table (None: no lag)
    down_lag: tuple = None
    curves: dict = field(default=None, init=False, repr=False, compare=False)

    def __post_init__(self):
        if self.override_scale_down is None:
            self.override_scale_down = self.override_scale
        for name in ("vdd", "c_loop", "preset_v", "override_fraction", "override_scale", "override_scale_down"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"{name} must be a positive number, got {value!r}")
        lag = self.line_lag
        if isinstance(lag, bool) or not isinstance(lag, (int, float)) or not math.isfinite(lag) or lag < 0:
            raise ValueError(f"line_lag must be a finite time of 0 or more, got {lag!r}")
        self.line_lag = float(lag)
        self.line_lags = _point_table("line_lags", self.line_lags, 0.0)
        self.pump_gain = _point_table("pump_gain", self.pump_gain, None)
        self.down_lag = _down_lag_table(self.down_lag)
        self._check_duty()
        if self.override_fraction > 1:
            raise ValueError(f"override_fraction is a share of T, got {self.override_fraction}")
        low, high = (float(v) for v in self.window)
        if not 0 <= low < high <= self.vdd:
            raise ValueError(f"window {self.window} is not inside 0 to vdd")
        self.window = (low, high)
        if not low <= self.preset_v <= high:
            raise ValueError(f"preset {self.preset_v} V lies outside the window {self.window}")

        for table, name in ((self.tuning, "tuning"), (self.pump, "pump"), (self.stall_ratio, "stall_ratio"),
                            (self.running_in_stall, "running_in_stall")):
            if set(table) != set(BANDS):
                raise ValueError(f"{name} needs bands {BANDS}, got {sorted(table)}")

        self.tuning = {band: _tuning_table(band, *self.tuning[band]) for band in BANDS}
        self.pump = {band: _pump_table(band, *self.pump[band]) for band in BANDS}
        for band in BANDS:
            ratio = self.stall_ratio[band]
            if not math.isfinite(ratio) or ratio <= 1:
                raise ValueError(f"band {band}: stall ratio must exceed 1, got {ratio}")
            running = self.running_in_stall[band]
            if int(running) != running or not 3 <= running <= 9:
                raise ValueError(f"band {band}: running_in_stall must be 3 to 9, got {running}")
        self.curves = {}


def _check_duty(self):
    for name in ("c_duty", "duty_clamp", "duty_limit"):
        value = getattr(self, name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number, got {value!r}")
    for name in ("duty_error", "sample_delay"):
        value = getattr(self, name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} must be a finite number, got {value!r}")
    if self.sample_delay < 0 or abs(self.duty_error) >= 0.5:
        raise ValueError(f"sample_delay {self.sample_delay} or duty_error {self.duty_error} out of range")

    offsets = _array("skew offsets", self.skew_offset, 2)
    # one skew table for every band, or one a band
    rises = self.skew_rise if isinstance(self.skew_rise, dict) else {band: self.skew_rise for band in BANDS}
    falls = self.skew_fall if isinstance(self.skew_fall, dict) else {band: self.skew_fall for band in BANDS}
    if set(rises) != set(BANDS) or set(falls) != set(BANDS):
        raise ValueError(f"skew tables need bands {BANDS}")
    if np.any(np.diff(offsets) <= 0):
        raise ValueError("skew offsets must rise strictly")
    for band in BANDS:
        rise = _array(f"band {band} rising skew", rises[band], 2)
        fall = _array(f"band {band} falling skew", falls[band], 2)
        if not offsets.size == rise.size == fall.size:
            raise ValueError("skew arrays differ in length")
        # raising vduty lowers D_fall - D_rise, which is how the detector's up is wired
        if np.any(np.diff(fall - rise) >= 0):
            raise ValueError("D_fall - D_rise must fall as vduty rises")
        if np.any(np.abs(rise) >= 0.5) or np.any(np.abs(fall) >= 0.5):
            raise ValueError("skew of half the delay or more")
        rises[band], falls[band] = rise, fall
    self.skew_offset, self.skew_rise, self.skew_fall = offsets, dict(rises), dict(falls)

    if len(self.duty_pump) != 3:
        raise ValueError("duty_pump needs offsets, up and down currents")
    points = _array("duty pump offsets", self.duty_pump[0], 2)
    up = _array("duty pump up current", self.duty_pump[1], 2)
    down = _array("duty pump down current", self.duty_pump[2], 2)
    if not points.size == up.size == down.size:
        raise ValueError("duty pump arrays differ in length")
    if np.any(np.diff(points) <= 0):
        raise ValueError("duty pump offsets must rise strictly")
    if np.any(up < 0) or np.any(down < 0) or max(np.max(up), np.max(down)) <= 0:
        raise ValueError("duty pump currents must be positive")
    self.duty_pump = (points, up, down)


Blocks._check_duty = _check_duty


def _array(name, values, minimum):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size < minimum:
        raise ValueError(f"{name} needs {minimum} or more values in one dimension, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a non-finite value")
    return array


def _point_table(name, table, minimum):
    """(vcntl, values) as two float arrays, vcntl rising, values finite and above minimum or positive."""
    if table is None:
        return None
    try:
        points, values = (np.asarray(column, dtype=float) for column in table)
    except (TypeError, ValueError):
        raise ValueError(f"{name} needs vcntl points and values") from None
    if points.ndim != 1 or points.shape != values.shape or points.size < 2:
        raise ValueError(f"{name} needs two or more points, each with a value")
    if not np.all(np.isfinite(points)) or not np.all(np.isfinite(values)) or np.any(np.diff(points) <= 0):
        raise ValueError(f"{name} needs finite values at rising vcntl points")
    if np.any(values < minimum) if minimum is not None else np.any(values <= 0):
        raise ValueError(f"{name} holds a value out of range")
    return points, values


def _down_lag_table(table):
    if table is None or (isinstance(table, (tuple, list)) and len(table) == 0):
        return None
    try:
        times, shares = table
    except (TypeError, ValueError):
        raise ValueError("down_lag needs times and shares") from None
    times = _array("down lag times", times, 2)
    shares = _array("down lag shares", shares, 2)
    if times.size != shares.size:
        raise ValueError(f"down lag: {times.size} times for {shares.size} shares")
    if times[0] < 0 or np.any(np.diff(times) <= 0):
        raise ValueError("down lag times must start at 0 or later and rise strictly")
    return times, shares


def _tuning_table(band, vcntl, delay):
    vcntl = _array(f"band {band} tuning vcntl", vcntl, 3)
    delay = _array(f"band {band} tuning delay", delay, 3)
    if vcntl.size != delay.size:
        raise ValueError(f"band {band}: {vcntl.size} vcntl points for {delay.size} delays")
    if np.any(np.diff(vcntl) <= 0):
        raise ValueError(f"band {band}: tuning vcntl must rise strictly")
    if np.any(delay <= 0) or np.any(np.diff(delay) > 0) or delay[-1] >= delay[0]:
        raise ValueError(f"band {band}: delay must be positive and fall as vcntl rises")
    return vcntl, delay


def _pump_table(band, vcntl, up, down):
    vcntl = _array(f"band {band} pump vcntl", vcntl, 3)
    up = _array(f"band {band} up current", up, 3)
    down = _array(f"band {band} down current", down, 3)
    if not vcntl.size == up.size == down.size:
        raise ValueError(f"band {band}: pump arrays differ in length")
    if np.any(np.diff(vcntl) <= 0):
        raise ValueError(f"band {band}: pump vcntl must rise strictly")
    # A cut source leaks a little the wrong way when hot (0.14% of Icp at ss), which is kept.
    floor = -LEAK_SHARE * max(np.max(up), np.max(down))
    if np.any(up < floor) or np.any(down < floor):
        raise ValueError(f"band {band}: pump current of the wrong sign beyond {LEAK_SHARE:.0%} of Icp")
    return vcntl, up, down


def _pchip_slopes(x, y):
    """Fritsch-Carlson slopes, so the curve stays monotonic between the points."""
    h = np.diff(x)
    secant = np.diff(y) / h
    slopes = np.zeros_like(y)
    for k in range(1, len(x) - 1):
        if secant[k - 1] * secant[k] <= 0:
            continue
        w1 = 2 * h[k] + h[k - 1]
        w2 = h[k] + 2 * h[k - 1]
        slopes[k] = (w1 + w2) / (w1 / secant[k - 1] + w2 / secant[k])
    slopes[0] = _end_slope(h[0], h[1], secant[0], secant[1])
    slopes[-1] = _end_slope(h[-1], h[-2], secant[-1], secant[-2])
    return slopes


def _end_slope(h0, h1, s0, s1):
    slope = ((2 * h0 + h1) * s0 - h0 * s1) / (h0 + h1)
    if slope * s0 <= 0:
        return 0.0
    if s0 * s1 <= 0 and abs(slope) > 3 * abs(s0):
        return 3 * s0
    return slope


def _pchip_point(x, y, slopes, at):
    """_pchip at one point, in plain floats: the loop model asks for one point at a time, and
    numpy's call overhead was half of the model bench's Python time."""
    at = min(max(float(at), x[0]), x[-1])
    index = min(max(bisect.bisect_right(x, at) - 1, 0), len(x) - 2)
    x0, x1, y0, y1 = x[index], x[index + 1], y[index], y[index + 1]
    m0, m1 = slopes[index], slopes[index + 1]
    h = x1 - x0
    s = (at - x0) / h
    h00 = (1 + 2 * s) * (1 - s) ** 2
    h10 = s * (1 - s) ** 2
    h01 = s ** 2 * (3 - 2 * s)
    h11 = s ** 2 * (s - 1)
    value = h00 * y0 + h10 * h * m0 + h01 * y1 + h11 * h * m1
    d00 = 6 * s ** 2 - 6 * s
    d10 = 3 * s ** 2 - 4 * s + 1
    d01 = -d00
    d11 = 3 * s ** 2 - 2 * s
    slope = d00 * y0 / h + d10 * m0 + d01 * y1 / h + d11 * m1
    return value, slope


def _pchip(x, y, slopes, at):
    at = np.clip(np.asarray(at, dtype=float), x[0], x[-1])
    index = np.clip(np.searchsorted(x, at, side="right") - 1, 0, len(x) - 2)
    h = x[index + 1] - x[index]
    s = (at - x[index]) / h
    h00 = (1 + 2 * s) * (1 - s) ** 2
    h10 = s * (1 - s) ** 2
    h01 = s ** 2 * (3 - 2 * s)
    h11 = s ** 2 * (s - 1)
    value = (h00 * y[index] + h10 * h * slopes[index] + h01 * y[index + 1]
             + h11 * h * slopes[index + 1])
    d00 = 6 * s ** 2 - 6 * s
    d10 = 3 * s ** 2 - 4 * s + 1
    d01 = -d00
    d11 = 3 * s ** 2 - 2 * s
    slope = (d00 * y[index] / h + d10 * slopes[index] + d01 * y[index + 1] / h
             + d11 * slopes[index + 1])
    return value, slope


def _log_delay(blocks, band):
    key = ("log_delay", band)
    if key not in blocks.curves:
        vcntl, delay = blocks.tuning[band]
        logs = np.log(delay)
        blocks.curves[key] = (vcntl, logs, _pchip_slopes(vcntl, logs))
    return blocks.curves[key]


def _log_delay_points(blocks, band):
    key = ("log_delay_points", band)
    if key not in blocks.curves:
        blocks.curves[key] = tuple(values.tolist() for values in _log_delay(blocks, band))
    return blocks.curves[key]


def delay(blocks, band, vcntl):
    """Line delay, monotonic cubic in log D between the table points, held flat past its ends."""
    if isinstance(vcntl, float) or np.ndim(vcntl) == 0:
        value, _ = _pchip_point(*_log_delay_points(blocks, band), vcntl)
        return math.exp(value)
    x, y, slopes = _log_delay(blocks, band)
    value, _ = _pchip(x, y, slopes, vcntl)
    return np.exp(value)


def kd(blocks, band, vcntl):
    """|dD/dvcntl| in s/V."""
    if isinstance(vcntl, float) or np.ndim(vcntl) == 0:
        value, slope = _pchip_point(*_log_delay_points(blocks, band), vcntl)
        return abs(math.exp(value) * slope)
    x, y, slopes = _log_delay(blocks, band)
    value, slope = _pchip(x, y, slopes, vcntl)
    return np.abs(np.exp(value) * slope)


def reach(blocks, band):
    """Shortest and longest delay of a band inside the limiter's window."""
    low, high = blocks.window
    return delay(blocks, band, high), delay(blocks, band, low)


def vcntl_for(blocks, band, target):
    """vcntl at which the band gives delay target, or None beyond its reach."""
    shortest, longest = reach(blocks, band)
    if not shortest <= target <= longest:
        return None
    low, high = blocks.window
    for _ in range(60):
        middle = 0.5 * (low + high)
        if delay(blocks, band, middle) > target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def currents(blocks, band, vcntl):
    """Up and down currents at vcntl, linear between the table points."""
    x, up, down = blocks.pump[band]
    return float(np.interp(vcntl, x, up)), float(np.interp(vcntl, x, down))


def icp(blocks, band, vcntl):
    """Mean of the up and down currents."""
    up, down = currents(blocks, band, vcntl)
    return 0.5 * (up + down)


def gain(blocks, band, vcntl):
    """Loop gain a = Icp Kd / C per cycle (for a delay error, the period cancels)."""
    return icp(blocks, band, vcntl) * kd(blocks, band, vcntl) / blocks.c_loop


def line_lag_at(blocks, vcntl):
    """The line's lag at vcntl, straight through the line_lags points and on past them, 0 at least."""
    if blocks.line_lags is None:
        return blocks.line_lag
    points, lags = blocks.line_lags
    k = int(np.clip(np.searchsorted(points, vcntl) - 1, 0, points.size - 2))
    slope = (lags[k + 1] - lags[k]) / (points[k + 1] - points[k])
    return max(0.0, float(lags[k] + slope * (vcntl - points[k])))


def pump_gain_at(blocks, vcntl):
    """The detector and pump's small-signal gain over Icp at vcntl, flat past the table's ends."""
    if blocks.pump_gain is None:
        return 1.0
    return float(np.interp(vcntl, *blocks.pump_gain))


def small_signal_gain(blocks, band, vcntl):
    """Loop gain for small errors: a times the pump's small-signal share."""
    return gain(blocks, band, vcntl) * pump_gain_at(blocks, vcntl)


def skew(blocks, vduty, band=1):
    """Shares by which D_rise and D_fall move from their zero-skew values at vduty, flat past the ends."""
    offset = vduty - blocks.vdd / 2
    return (float(np.interp(offset, blocks.skew_offset, blocks.skew_rise[band])),
            float(np.interp(offset, blocks.skew_offset, blocks.skew_fall[band])))


def skew_slopes(blocks, vduty, band=1):
    """d(share)/d(vduty) of D_rise and D_fall at vduty, from the table segment that holds it."""
    offsets = blocks.skew_offset
    offset = min(max(vduty - blocks.vdd / 2, offsets[0]), offsets[-1])
    k = int(np.clip(np.searchsorted(offsets, offset, side="right") - 1, 0, offsets.size - 2))
    width = offsets[k + 1] - offsets[k]
    rise, fall = blocks.skew_rise[band], blocks.skew_fall[band]
    return (rise[k + 1] - rise[k]) / width, (fall[k + 1] - fall[k]) / width


def rise_delay(blocks, band, vcntl, vduty):
    share, _ = skew(blocks, vduty, band)
    return delay(blocks, band, vcntl) * (1 + share)


def fall_delay(blocks, band, vcntl, vduty, duty_error=None):
    own = blocks.duty_error if duty_error is None else duty_error
    _, share = skew(blocks, vduty, band)
    return delay(blocks, band, vcntl) * (1 + own + share)


def duty_currents(blocks, vduty):
    """Duty pump up and down currents at vduty, linear between the table points."""
    points, up, down = blocks.duty_pump
    offset = vduty - blocks.vdd / 2
    return float(np.interp(offset, points, up)), float(np.interp(offset, points, down))


def duty_lock(blocks, band, duty_error=None):
    """vduty at which D_fall equals D_rise, held at the clamp when the knob cannot reach it."""
    own = blocks.duty_error if duty_error is None else duty_error
    low, high = blocks.vdd / 2 - blocks.duty_clamp, blocks.vdd / 2 + blocks.duty_clamp

    def gap(v):
        rise, fall = skew(blocks, v, band)
        return own + fall - rise

    if gap(low) <= 0:
        return low
    if gap(high) >= 0:
        return high
    for _ in range(60):
        middle = 0.5 * (low + high)
        if gap(middle) > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def duty_gains(blocks, band, vcntl, vduty):
    """Per-cycle moves of D_rise and D_fall for a unit D_fall error at the duty detector.

    The pump runs for the error, so vduty moves by I_d e / C_duty and each
    delay by its slope against vduty. The falling one is negative, and its
    size is the duty loop gain a_d.
    """
    up, down = duty_currents(blocks, vduty)
    rise, fall = skew_slopes(blocks, vduty, band)
    volts = 0.5 * (up + down) / blocks.c_duty
    line = delay(blocks, band, vcntl)
    return line * rise * volts, line * fall * volts


def nominal():
    """Blocks at tt, typed in from the model bench at tt (schematic, run build/lag/model_tt), for
    benches that run no ngspice. c_loop is loop_filter's capacitor, which the model bench reads from
    the netlist."""
    return Blocks(vdd=0.7, c_loop=3.7e-12, preset_v=0.3471, window=(0.1275, 0.5723),
                  tuning={band: (NOMINAL_VCNTL, delays) for band, delays in NOMINAL_DELAY.items()},
                  stall_ratio=dict(NOMINAL_STALL), running_in_stall={band: 3 for band in BANDS},
                  pump={band: (PUMP_VCNTL, up, NOMINAL_DOWN[band]) for band, up in NOMINAL_UP.items()},
                  override_fraction=NOMINAL_OVERRIDE[0], override_scale=NOMINAL_OVERRIDE[1],
                  override_scale_down=NOMINAL_OVERRIDE[2], line_lag=NOMINAL_LINE_LAG,
                  duty_error=NOMINAL_DUTY_ERROR, skew_offset=NOMINAL_SKEW_OFFSET,
                  skew_rise=dict(NOMINAL_SKEW_RISE), skew_fall=dict(NOMINAL_SKEW_FALL),
                  duty_pump=NOMINAL_DUTY_PUMP, c_duty=NOMINAL_C_DUTY, duty_clamp=NOMINAL_DUTY_CLAMP,
                  duty_limit=NOMINAL_DUTY_LIMIT, sample_delay=NOMINAL_SAMPLE_DELAY)


# nominal figures, see nominal()
NOMINAL_VCNTL = [0.10, 0.15, 0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.55, 0.60]
NOMINAL_DELAY = {
    0: [3.3155e-9, 3.3086e-9, 3.2587e-9, 3.0440e-9, 2.5007e-9, 1.8665e-9, 1.4092e-9, 1.1146e-9, 0.7937e-9,
        0.7075e-9],
    1: [4.1882e-9, 4.1807e-9, 4.1234e-9, 3.8491e-9, 3.1580e-9, 2.3551e-9, 1.7748e-9, 1.4017e-9, 0.9954e-9,
        0.8864e-9],
    2: [5.3883e-9, 5.3795e-9, 5.3085e-9, 4.9659e-9, 4.0676e-9, 3.0238e-9, 2.2763e-9, 1.7947e-9, 1.2705e-9,
        1.1302e-9],
    3: [6.2640e-9, 6.2541e-9, 6.1792e-9, 5.7963e-9, 4.7490e-9, 3.5196e-9, 2.6423e-9, 2.0827e-9, 1.4731e-9,
        1.3101e-9],
}
NOMINAL_STALL = {0: 2.287, 1: 2.294, 2: 2.302, 3: 2.298}
PUMP_VCNTL = [0.05, 0.10, 0.12, 0.13, 0.14, 0.15, 0.20, 0.35, 0.50, 0.55, 0.56, 0.57, 0.58, 0.60, 0.65]
NOMINAL_UP = {
    0: [47.09, 47.07, 47.06, 47.06, 47.05, 47.04, 46.98, 46.50, 45.54, 44.58, 44.21, 43.72, 0, 0, 0],
    1: [39.89, 39.87, 39.87, 39.86, 39.85, 39.85, 39.78, 39.32, 38.49, 37.78, 37.53, 37.20, 0, 0, 0],
    2: [32.59, 32.58, 32.57, 32.56, 32.56, 32.55, 32.48, 32.04, 31.32, 30.80, 30.62, 30.40, 0, 0, 0],
    3: [26.34, 26.32, 26.32, 26.31, 26.31, 26.30, 26.23, 25.81, 25.18, 24.78, 24.65, 24.49, 0, 0, 0],
}
NOMINAL_DOWN = {
    0: [0, 0, 0, 47.00, 47.01, 47.02, 46.98, 46.51, 45.56, 44.64, 44.30, 43.86, 43.27, 41.48, 32.60],
    1: [0, 0, 0, 39.83, 39.83, 39.83, 39.78, 39.33, 38.51, 37.83, 37.59, 37.30, 36.91, 35.74, 29.37],
    2: [0, 0, 0, 32.55, 32.55, 32.54, 32.48, 32.05, 31.34, 30.84, 30.68, 30.48, 30.23, 29.48, 25.28],
    3: [0, 0, 0, 26.30, 26.30, 26.30, 26.23, 25.82, 25.20, 24.81, 24.69, 24.55, 24.38, 23.89, 21.14],
}
NOMINAL_UP = {band: [value * 1e-6 for value in values] for band, values in NOMINAL_UP.items()}
NOMINAL_DOWN = {band: [value * 1e-6 for value in values] for band, values in NOMINAL_DOWN.items()}
# share of T, up and down current over Icp
NOMINAL_OVERRIDE = (0.499, 0.980, 1.058)
# line lag of the model bench at tt (run build/lag/model_tt, 10 mV step at 0.35 V in band 1)
NOMINAL_LINE_LAG = 0.955e-9
# duty loop at tt from the same bench (schematic, signoff sim signoff/shudlx.toml model --corner tt):
# skew shares of the zero-skew D_rise at vcntl = vdd / 2, the duty pump at its zero level flat over
# the clamp window, which the table ends at
NOMINAL_DUTY_ERROR = -0.0021
NOMINAL_SKEW_OFFSET = (-0.12, 0.0, 0.12)
NOMINAL_SKEW_RISE = {0: (-0.0589, 0.0, 0.0640), 1: (-0.0572, 0.0, 0.0657), 2: (-0.0600, 0.0, 0.0668),
                     3: (-0.0596, 0.0, 0.0662)}
NOMINAL_SKEW_FALL = {0: (0.0633, 0.0, -0.0597), 1: (0.0633, 0.0, -0.0602), 2: (0.0643, 0.0, -0.0635),
                     3: (0.0638, 0.0, -0.0618)}
NOMINAL_DUTY_PUMP = ((-0.15, 0.15), (10.03e-6, 10.03e-6), (9.84e-6, 9.84e-6))
NOMINAL_C_DUTY = 400e-15
NOMINAL_DUTY_CLAMP = 0.15
NOMINAL_DUTY_LIMIT = 260.3e-12
NOMINAL_SAMPLE_DELAY = 16.3e-12
