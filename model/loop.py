"""The loop one reference cycle at a time: line, detector, decode, override, pump and C."""

import math
from collections import deque
from dataclasses import dataclass

import numpy as np

from . import blocks as blk
from . import decode

PHASES = decode.PHASES
# finer steps while a pump is on, so the currents follow vcntl into the limiter
STEPS_PER_PERIOD = 32
# a stalled line lets about one phase 9 edge in five through
STALL_PASS = 5
# edges older than this many line delays are out of the line
LINE_DEPTH = 3
# The line voltage counts as caught up with vcntl within this, so a settled loop takes long steps again.
LAG_SETTLED = 1e-7


@dataclass(frozen=True)
class Cycle:
    """One reference cycle, up to and including its closing phase 0 edge.

    over and under are the flags as loaded on the falling edge of phase 0
    inside the cycle, so they follow q by half a cycle as on transistors.
    delay and d_fall are the line's rising and falling delays at the cycle's
    end. error is the phase 9 rising edge of the previous phase 0 rising edge
    minus this one, nan when either is missing, and fall_error the same for
    the falling edges. An edge still in the line at the end is extrapolated
    at the present delay.
    """

    q: tuple
    over: int
    under: int
    delay: float
    error: float
    vcntl: float
    phase0_edges: int
    phase9_edges: int
    up_s: float
    down_s: float
    d_fall: float = math.nan
    vduty: float = math.nan
    fall_error: float = math.nan
    duty_up_s: float = 0.0
    duty_down_s: float = 0.0


class Plant:
    """The loop around the control logic, advanced one reference cycle per call.

    A rising edge moves down the line at the rate 1 / D_rise and a falling
    one at 1 / D_fall, each in units of the whole line and in its own
    progress coordinate, so every edge in the line sees vcntl and vduty as
    they change and phase k carries the reference as it was k/9 of the line
    ago. Time 0 is a phase 0 rising edge of a line that has run at vcntl and
    vduty for long, with the flags and both detectors held clear.

    The line's own voltage follows vcntl through a first-order lag of
    blocks.line_lag, solved exactly for the piecewise linear vcntl of each
    step, so a cycle of length P with vcntl held closes all but
    exp(-P / line_lag) of the gap. The skew follows vduty at once.

    With blocks.down_lag the down current is its settled value at vcntl
    times one plus the sum, over the moves of vcntl inside the table's span,
    of each move times the table's share at its age.
    """

    def __init__(self, blocks, f_ref, band, vcntl, override_enable=True, vduty=None, duty_error=None):
        if f_ref <= 0:
            raise ValueError(f"f_ref must be positive, got {f_ref}")
        self.blocks = blocks
        self.period = 1.0 / f_ref
        self.band = band
        self.override_enable = bool(override_enable)
        self.vcntl = float(vcntl)
        self.line_vcntl = self.vcntl
        self.moves = deque()
        self.zero = blocks.vdd / 2
        self._shares_at = None
        self._line_at = None
        self.vduty = self.zero if vduty is None else self._clamped(float(vduty))
        self.duty_error = blocks.duty_error if duty_error is None else float(duty_error)
        self.time = 0.0
        self.progress = 0.0
        self.fall_progress = 0.0

        # settled reference history: (progress at launch in the coordinate of its sense, level)
        rate, fall_rate = 1.0 / self._delay(), 1.0 / self._fall_delay()
        lead = self._phase0_fall_lead()
        depth = math.ceil(LINE_DEPTH * max(self._delay(), self._fall_delay()) / self.period) + 1
        self.transitions = []
        for m in range(depth, 0, -1):
            self.transitions.append((-m * self.period * rate, 1))
            self.transitions.append(((-(m - 0.5) * self.period + lead) * fall_rate, 0))
        self.transitions.append((0.0, 1))
        self.pending = [p for p, level in self.transitions if level == 1 and p + 1 > 0]
        self.pending_fall = [p for p, level in self.transitions if level == 0 and p + 1 > 0]
        self.arrivals = {}
        self.fall_arrivals = {}
        self.last_fall = self.pending_fall[-1] if self.pending_fall else None

        self.q = self._sample(None)
        self.over = 0
        self.under = 0
        self.armed = False
        self.up_latch = False
        self.down_latch = False
        self.reference_high = True
        self.stall_count = 0
        self.fall_stall_count = 0
        self.last_launch = 0.0

        # duty detector: armed, and the time each latch set (None when clear)
        self.duty_armed = False
        self.duty_up = None
        self.duty_down = None
        self.duty_release = False
        self.duty_zero = True

    # line

    def _shares(self, vduty):
        # the table lookup is slow against the rest of a step, and vduty rarely moves
        if (vduty, self.band) != self._shares_at:
            self._shares_at = (vduty, self.band)
            self._shares_value = blk.skew(self.blocks, vduty, self.band)
        return self._shares_value

    def _line(self, vcntl):
        # both senses ask for the same point in turn
        key = (self.band, self.line_vcntl if vcntl is None else vcntl)
        if key != self._line_at:
            self._line_at = key
            self._line_value = blk.delay(self.blocks, *key)
        return self._line_value

    def _delay(self, vcntl=None, vduty=None):
        return self._line(vcntl) * (1 + self._shares(self.vduty if vduty is None else vduty)[0])

    def _fall_delay(self, vcntl=None, vduty=None):
        return self._line(vcntl) * (1 + self.duty_error + self._shares(self.vduty if vduty is None else vduty)[1])

    def _phase0_fall_lead(self):
        """Phase 0 falls this much later than half a period after it rises.

        Stage 0 is a line stage with the same skew, so it carries a ninth
        of the line's D_fall - D_rise.
        """
        return (self._fall_delay() - self._delay()) / PHASES

    def _line_after(self, slope, span):
        """Line voltage after span, with vcntl moving from its present value at slope."""
        lag = self.blocks.line_lag
        ramp = self.vcntl + slope * span
        if lag == 0:
            return ramp
        return ramp - slope * lag + (self.line_vcntl - self.vcntl + slope * lag) * math.exp(-span / lag)

    def stalled(self, vcntl=None):
        return self._delay(vcntl) > self.blocks.stall_ratio[self.band] * self.period

    def _sample(self, previous):
        """q1 ... q9 at the sampling clock, the sampling delay after the phase 0 edge.

        Phase k holds the level of the last transition to reach it, each
        sense placed by its own progress, so the rising and falling delays
        both enter. Transitions keep their order while the line passes them.
        """
        ahead = self.blocks.sample_delay
        places = {1: self.progress + ahead / self._delay(), 0: self.fall_progress + ahead / self._fall_delay()}
        levels = []
        for k in range(1, PHASES + 1):
            level = 0
            for launched, value in reversed(self.transitions):
                if launched < places[value] - k / PHASES:
                    level = value
                    break
            levels.append(level)
        if self.stalled():
            running = self.blocks.running_in_stall[self.band]
            held = previous if previous is not None else (0,) * PHASES
            for k in range(running + 1, PHASES + 1):
                if not self._quiet(k):
                    levels[k - 1] = held[k - 1]
        return tuple(levels)

    def _quiet(self, phase):
        """No transition has reached phase for a period, so it has settled whatever the stall."""
        spans = [(self.progress if level else self.fall_progress) - phase / PHASES - launched
                 for launched, level in self.transitions]
        reached = [span for span in spans if span > 0]
        return not reached or min(reached) > self.period / self._delay()

    # pump

    def _current(self, vcntl, up, down, moment):
        i_up, i_down = blk.currents(self.blocks, self.band, vcntl)
        if down and self.blocks.down_lag is not None:
            i_down *= 1 + self._down_share(moment)
        return up * i_up - down * i_down

    def _move(self, moment, change):
        """A move of vcntl at moment, for the down current's lag."""
        if self.blocks.down_lag is None or change == 0:
            return
        self.moves.append((moment, change))
        self._forget(moment)

    def _forget(self, moment):
        horizon = moment - self.blocks.down_lag[0][-1]
        while self.moves and self.moves[0][0] < horizon:
            self.moves.popleft()

    def _down_share(self, moment):
        """Share by which the down current is off its settled value at moment."""
        if not self.moves:
            return 0.0
        times, shares = self.blocks.down_lag
        moments, changes = np.array(self.moves).T
        return float(np.dot(np.interp(moment - moments, times, shares, right=0.0), changes))

    def _drive(self, force_window):
        """Up and down drive: 1 from the detector, override_scale from a flag in its window."""
        up_scale = self.blocks.override_scale
        down_scale = self.blocks.override_scale_down
        up = 1.0 if self.up_latch else (up_scale if self.over and force_window else 0.0)
        down = 1.0 if self.down_latch else (down_scale if self.under and force_window else 0.0)
        return up, down

    # duty pump

    def _clamped(self, vduty):
        clamp = self.blocks.duty_clamp
        return min(max(vduty, self.zero - clamp), self.zero + clamp)

    def _duty_drive(self):
        """Each output follows its latch for the pulse limit at most, and the pump takes it when enabled."""
        if self.duty_zero or not self.duty_release:
            return 0, 0
        limit = self.blocks.duty_limit * (1 - 1e-9)
        return tuple(int(since is not None and self.time < since + limit) for since in (self.duty_up, self.duty_down))

    def _duty_current(self, vduty, up, down):
        i_up, i_down = blk.duty_currents(self.blocks, vduty)
        return up * i_up - down * i_down

    # detector

    def _phase0_rise(self):
        if self.armed:
            self.up_latch = True
            self._pfd_reset()
        # the duty detector takes arm on this edge, half a period from the edges it compares
        if self.armed:
            self.duty_armed = True

    def _phase9_rise(self):
        if self.armed:
            self.down_latch = True
            self._pfd_reset()

    def _pfd_reset(self):
        if self.up_latch and self.down_latch or not self.armed:
            self.up_latch = False
            self.down_latch = False

    def _phase0_fall(self):
        if self.duty_armed and self.duty_up is None:
            self.duty_up = self.time
            self._duty_reset()

    def _phase9_fall(self):
        if self.duty_armed and self.duty_down is None:
            self.duty_down = self.time
            self._duty_reset()

    def _duty_reset(self):
        if self.duty_up is not None and self.duty_down is not None or not self.duty_armed:
            self.duty_up = None
            self.duty_down = None

    def _duty_deadline(self):
        """End of the output pulse still running, where its delayed reset gates it off.

        The latch itself stays set until the partner edge or arm resets it,
        so a limited pulse leaves no second pulse of the other sign.
        """
        ends = [since + self.blocks.duty_limit for since in (self.duty_up, self.duty_down) if since is not None]
        ends = [end for end in ends if end > self.time * (1 + 1e-12)]
        return min(ends) if ends else math.inf

    def _advance(self, stop, force_window, tally):
        """Integrate vcntl, vduty and the line to time stop, taking phase 9 edges as they come."""
        c_loop = self.blocks.c_loop
        c_duty = self.blocks.c_duty
        lag = self.blocks.line_lag
        step_limit = self.period / STEPS_PER_PERIOD
        while self.time < stop:
            up, down = self._drive(force_window)
            duty_up, duty_down = self._duty_drive()
            pumping = up > 0 or down > 0
            duty_pumping = duty_up or duty_down
            lagging = lag > 0 and abs(self.line_vcntl - self.vcntl) > LAG_SETTLED
            span = min(stop - self.time, step_limit) if pumping or lagging or duty_pumping else stop - self.time
            span = min(span, self._duty_deadline() - self.time) if duty_pumping else span

            # midpoint steps, with the currents at the middle of the step
            if pumping:
                slope = self._current(self.vcntl, up, down, self.time) / c_loop
                middle = self.vcntl + 0.5 * span * slope
                slope = self._current(middle, up, down, self.time + 0.5 * span) / c_loop
            else:
                slope = 0.0
                middle = self.vcntl
            if duty_pumping:
                duty_slope = self._duty_current(self.vduty, duty_up, duty_down) / c_duty
                duty_middle = self._clamped(self.vduty + 0.5 * span * duty_slope)
                duty_slope = self._duty_current(duty_middle, duty_up, duty_down) / c_duty
            else:
                duty_slope = 0.0
                duty_middle = self.vduty
            line_middle = middle if lag == 0 else self._line_after(slope, 0.5 * span)
            rate = 1.0 / self._delay(line_middle, duty_middle)
            fall_rate = 1.0 / self._fall_delay(line_middle, duty_middle)

            arrival = self.pending[0] + 1 if self.pending else math.inf
            fall_arrival = self.pending_fall[0] + 1 if self.pending_fall else math.inf
            rise_span = (arrival - self.progress) / rate
            fall_span = (fall_arrival - self.fall_progress) / fall_rate
            reached = fall_reached = False
            # a falling edge only splits the step where the duty detector takes it
            if self.duty_armed and fall_span <= min(span, rise_span):
                span = max(fall_span, 0.0)
                fall_reached = True
            elif rise_span <= span:
                span = max(rise_span, 0.0)
                reached = True

            self.line_vcntl = self._line_after(slope, span)
            # The down current takes each step's move as one step at its middle, so it sees the
            # move from the next step on, a period / STEPS_PER_PERIOD at most later.
            self._move(self.time + 0.5 * span, slope * span)
            self.vcntl += slope * span
            self.vduty = self._clamped(self.vduty + duty_slope * span)
            self.progress += rate * span if not reached else arrival - self.progress
            self.fall_progress += fall_rate * span if not fall_reached else fall_arrival - self.fall_progress
            self.time += span
            tally[0] += span if up > 0 else 0.0
            tally[1] += span if down > 0 else 0.0
            tally[3] += span if duty_up else 0.0
            tally[4] += span if duty_down else 0.0

            if fall_reached:
                self._fall_arrival(self.time)
            # falling edges that reach phase 9 inside the step while the duty detector ignores them
            began = self.time - span
            while self.pending_fall and self.pending_fall[0] + 1 <= self.fall_progress:
                self._fall_arrival(began + max(self.pending_fall[0] + 1 - (self.fall_progress - fall_rate * span),
                                               0.0) / fall_rate)
            if reached:
                launched = self.pending.pop(0)
                self.arrivals[launched] = self.time
                if self.stalled():
                    self.stall_count += 1
                    passed = self.stall_count % STALL_PASS == 0
                else:
                    self.stall_count = 0
                    passed = True
                if passed:
                    tally[2] += 1
                    self._phase9_rise()

    def _fall_arrival(self, moment):
        launched = self.pending_fall.pop(0)
        self.fall_arrivals[launched] = moment
        if self.stalled():
            self.fall_stall_count += 1
            passed = self.fall_stall_count % STALL_PASS == 0
        else:
            self.fall_stall_count = 0
            passed = True
        if passed:
            self._phase9_fall()

    def _launch(self, level):
        place = self.progress if level else self.fall_progress
        self.transitions.append((place, level))
        if level:
            self.pending.append(place)
        else:
            self.pending_fall.append(place)
        # drop what has left the line
        while len(self.transitions) > 2:
            launched, sense = self.transitions[1]
            if launched >= (self.progress if sense else self.fall_progress) - LINE_DEPTH:
                break
            self.transitions.pop(0)
        for arrivals, head in ((self.arrivals, self.progress), (self.fall_arrivals, self.fall_progress)):
            for launched in [p for p in arrivals if p < head - LINE_DEPTH]:
                del arrivals[launched]

    def cycle(self, band, preset, override_enable, reference=True, period=None, duty_release=False,
              duty_zero=True):
        """Advance to the next phase 0 edge, period after the last one (1/f_ref by default).

        duty_release low holds vduty and the duty detector in reset, and
        duty_zero high sets vduty to its zero-skew level, whatever release.
        """
        period = self.period if period is None else float(period)
        if period <= 0:
            raise ValueError(f"period must be positive, got {period}")
        if band not in blk.BANDS:
            raise ValueError(f"no band {band}")
        self.band = band
        self.override_enable = bool(override_enable)
        self.duty_release = bool(duty_release)
        self.duty_zero = bool(duty_zero)
        start = self.time
        launched = self.last_launch if self.reference_high else None
        tally = [0.0, 0.0, 0, 0.0, 0.0]

        # preset pulls vcntl to the divider and holds flags and detector clear
        if preset:
            self._move(self.time, self.blocks.preset_v - self.vcntl)
            self.vcntl = self.blocks.preset_v
            if self.blocks.line_lag == 0:
                self.line_vcntl = self.vcntl
            self.over = self.under = 0
            self.armed = False
            self._pfd_reset()
        if self.duty_zero:
            self.vduty = self.zero
        if not self.armed:
            self._duty_disarm()

        # falling edge and the end of the override window, when the cycle began with a pulse
        had_pulse = self.reference_high
        window_end = start + self.blocks.override_fraction * self.period if had_pulse else start
        lead = self._phase0_fall_lead()
        events = [(start + 0.5 * self.period + lead, "fall")] if had_pulse else []
        events.append((window_end, "window"))
        fall_time = None
        for moment, kind in sorted(events):
            if moment >= start + period:
                continue
            self._advance(moment, self.time < window_end, tally)
            if kind == "fall":
                self._launch(0)
                fall_time = self.time
                self._phase0_fall()
                previous_fall, self.last_fall = self.last_fall, self.fall_progress
                self._register_load(preset)

        self._advance(start + period, self.time < window_end, tally)

        # phase 0 edge
        if reference:
            self._launch(1)
            self.last_launch = self.progress
            self.q = self._sample(self.q)
            self._phase0_rise()
        self.reference_high = bool(reference)

        if launched is None or not reference:
            error = math.nan
        elif launched in self.arrivals:
            error = self.arrivals[launched] - self.time
        else:
            error = (launched + 1 - self.progress) * self._delay()

        if fall_time is None or previous_fall is None:
            fall_error = math.nan
        elif previous_fall in self.fall_arrivals:
            fall_error = self.fall_arrivals[previous_fall] - fall_time
        else:
            fall_error = self.time + (previous_fall + 1 - self.fall_progress) * self._fall_delay() - fall_time
        if fall_time is None:
            self.last_fall = None

        return Cycle(q=self.q, over=self.over, under=self.under, delay=self._delay(), error=error,
                     vcntl=self.vcntl, phase0_edges=int(bool(reference)), phase9_edges=tally[2],
                     up_s=tally[0], down_s=tally[1], d_fall=self._fall_delay(), vduty=self.vduty,
                     fall_error=fall_error, duty_up_s=tally[3], duty_down_s=tally[4])

    def _duty_disarm(self):
        self.duty_armed = False
        self._duty_reset()

    def _register_load(self, preset):
        """Falling edge of phase 0: the flag and arm registers load."""
        self.over, self.under = decode.next_flags(self.over, self.under, self.q, self.override_enable, preset)
        self.armed = not (self.over or self.under or preset)
        self._pfd_reset()
        # the duty detector is held in reset while the main one is
        if not self.armed:
            self._duty_disarm()


def lock_cycle(errors, period, tolerance=0.01):
    """First cycle from which |error| stays within tolerance * period to the end, or None."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0:
        raise ValueError("errors must be a non-empty list")
    if period <= 0 or tolerance <= 0:
        raise ValueError("period and tolerance must be positive")
    outside = ~(np.abs(errors) <= tolerance * period)
    if outside[-1]:
        return None
    index = np.flatnonzero(outside)
    return int(index[-1]) + 1 if index.size else 0


def bandwidth(a, f_ref):
    """-3 dB frequency of e[n+1] = (1 - a) e[n], the sampled first-order loop."""
    if not 0 < a <= 1:
        raise ValueError(f"a must lie in (0, 1], got {a}")
    b = 1 - a
    if b == 0:
        return 0.5 * f_ref
    cosine = (1 + b * b - 2 * a * a) / (2 * b)
    return math.acos(max(-1.0, min(1.0, cosine))) / (2 * math.pi) * f_ref


# frequency grid of the -3 dB search, as a share of f_ref up to Nyquist
BANDWIDTH_POINTS = 4000


def lag_shares(lag, z):
    """L(z): the share of a vcntl step that the line delay of each later edge carries.

    The pump moves vcntl as phase 0 launches the next edge, and the line's
    own voltage follows it through a first-order lag of `lag` periods. An
    edge launched k periods after the move sees the lagged voltage averaged
    over its flight, 1 - (lag)(1 - q) q^k with q = exp(-1 / lag), so the
    first edge carries s0 = 1 - lag (1 - q) and each later one adds
    lag (1 - q)^2 q^(k-1). L(1) is 1, and without a lag L is 1.
    """
    z = np.asarray(z, dtype=complex)
    if not math.isfinite(lag) or lag < 0:
        raise ValueError(f"lag must be a finite number of periods, 0 or more, got {lag!r}")
    if lag == 0:
        return np.ones_like(z)
    q = math.exp(-1.0 / lag)
    return 1 - lag * (1 - q) + lag * (1 - q) ** 2 / (z - q)


def coupled_response(a, rise, fall, omega, fall_ratio=1.0, lag=0.0):
    """Transfers from the reference phase to the phase 9 rising and falling edges of both loops.

    The errors at the two detectors are e = (D_rise - T, D_fall - T) less the
    reference phase w, which moves both phase 0 edges alike. Each cycle the
    main pump moves both delays by -a e_rise (the falling one fall_ratio as
    far, the two delays' ratio), through the line's lag of `lag` periods
    (lag_shares), and the duty pump moves them by rise e_fall and fall e_fall
    (rise > 0 and fall = -a_d < 0 for the duty knob):
    (z - 1) x = -M(z) (x - w (1, 1)), M(z) = [[a L(z), -rise], [fall_ratio a L(z), -fall]].
    """
    z = np.exp(1j * np.asarray(omega, dtype=float))
    shares = lag_shares(lag, z)
    m00, m01 = a * shares, -rise
    m10, m11 = fall_ratio * a * shares, -fall
    drive = m00 + m01, m10 + m11
    # (z I - (I - M))^-1 M (1, 1) for a 2x2 system
    p, q = z - 1 + m00, m01
    r, t = m10, z - 1 + m11
    det = p * t - q * r
    return (t * drive[0] - q * drive[1]) / det, (p * drive[1] - r * drive[0]) / det


def coupled_bandwidth(a, rise, fall, f_ref, fall_ratio=1.0, lag=0.0):
    """-3 dB frequencies of the rising and falling edges' transfers, f_ref / 2 when one never drops.

    Each is the first frequency where the transfer falls below 1/sqrt(2), so
    a peak above 1 before it does not count as a crossing. lag is the line's
    lag in periods.
    """
    if not 0 < a <= 1 or not math.isfinite(rise) or not math.isfinite(fall):
        raise ValueError(f"loop gains out of range: a {a}, rise {rise}, fall {fall}")
    # Without the duty pump the falling delay has no loop of its own and a pole at z = 1 that its
    # transfer cancels, so the grid starts just above DC.
    omega = np.linspace(math.pi / BANDWIDTH_POINTS ** 2, math.pi, BANDWIDTH_POINTS + 1)
    found = []
    for side in (0, 1):
        def gain(w, side=side):
            return abs(coupled_response(a, rise, fall, [w], fall_ratio, lag)[side][0])
        magnitudes = np.abs(coupled_response(a, rise, fall, omega, fall_ratio, lag)[side])
        below = np.flatnonzero(magnitudes < 2 ** -0.5)
        if below.size == 0:
            found.append(0.5 * f_ref)
            continue
        if below[0] == 0:
            found.append(0.0)
            continue
        low, high = omega[below[0] - 1], omega[below[0]]
        for _ in range(50):
            middle = 0.5 * (low + high)
            if gain(middle) < 2 ** -0.5:
                high = middle
            else:
                low = middle
        found.append(0.5 * (low + high) / (2 * math.pi) * f_ref)
    return tuple(found)


def choose_band(blocks, f_ref, start=0):
    """Band search at the preset: step towards the window, stop in it or at the slower of a straddle."""
    period = 1.0 / f_ref
    band = start
    previous = None
    seen = {}
    for _ in range(2 * len(blk.BANDS)):
        # the search runs with the duty loop held at zero skew
        rise = blk.rise_delay(blocks, band, blocks.preset_v, blocks.vdd / 2) / period
        fall = blk.fall_delay(blocks, band, blocks.preset_v, blocks.vdd / 2) / period
        running = blocks.running_in_stall[band] if rise > blocks.stall_ratio[band] else PHASES
        pattern = decode.sampled_edges(rise, fall, blocks.sample_delay / period, (fall - rise) / PHASES,
                                       previous, running)
        previous = pattern
        verdict = decode.search_class(pattern)
        seen[band] = verdict
        if verdict == "window":
            return band, False
        step = 1 if verdict == "short" else -1
        following = band + step
        if following not in blk.BANDS:
            return band, True
        if following in seen and seen[following] != verdict:
            return max(band, following), False
        band = following
    return band, True


def down_lag_shares(blocks, f_ref, band, start, step, ramp, delays):
    """Share of the down current off its settled value at delays after a vcntl ramp ends.

    vcntl ramps by step volts from start over ramp seconds, in moves as the
    plant takes them while a pump runs, and the down source is on throughout,
    as in the pump lag deck.
    """
    if blocks.down_lag is None:
        raise ValueError("the blocks carry no down lag")
    plant = Plant(blocks, f_ref, band, start)
    count = max(1, math.ceil(ramp / (plant.period / STEPS_PER_PERIOD)))
    for k in range(count):
        plant._move((k + 0.5) * ramp / count, step / count)
    plant.vcntl = start + step
    settled = blk.currents(blocks, band, plant.vcntl)[1]
    if not settled > 0:
        raise ValueError(f"band {band}: no down current at {plant.vcntl:.4f} V")
    shares = [abs(-plant._current(plant.vcntl, 0.0, 1.0, ramp + delay) - settled) / settled for delay in delays]
    if not all(math.isfinite(share) for share in shares):
        raise ValueError("down lag share is not finite")
    return shares


def run(plant, cycles, band=None, preset=False, override_enable=None):
    """Run cycles with fixed controls and return their Cycle records."""
    band = plant.band if band is None else band
    enable = plant.override_enable if override_enable is None else override_enable
    return [plant.cycle(band, preset, enable) for _ in range(cycles)]


def step_response(blocks, f_ref, band, step, cycles, settle=200):
    """Phase error of phase 9 in the cycles after a reference phase step of step seconds.

    The loop first settles for settle cycles at lock in band, then the
    period ending at the first returned cycle is T + step.
    """
    period = 1.0 / f_ref
    start = blk.vcntl_for(blocks, band, period)
    if start is None:
        raise ValueError(f"band {band} does not reach {period:.4g} s")
    plant = Plant(blocks, f_ref, band, start)
    run(plant, settle, band, False, True)
    errors = [plant.cycle(band, False, True, period=period + step).error]
    errors += [plant.cycle(band, False, True).error for _ in range(cycles - 1)]
    return np.array(errors)
