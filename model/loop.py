"""The loop one reference cycle at a time: line, detector, decode, override, pump and C."""

import math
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
    delay is the line's delay at the cycle's end. error is the phase 9 edge
    of the previous phase 0 edge minus this one, nan when either is missing.
    An edge still in the line at the end is extrapolated at the present delay.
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


class Plant:
    """The loop around the control logic, advanced one reference cycle per call.

    An edge moves down the line at the rate 1 / D(vcntl) in units of the
    whole line, so every edge in the line sees vcntl as it changes and phase
    k carries the reference as it was k/9 of the line ago. Time 0 is a phase
    0 rising edge of a line that has run at vcntl for long, with the flags
    and the detector held clear.

    The line's own voltage follows vcntl through a first-order lag of
    blocks.line_lag, solved exactly for the piecewise linear vcntl of each
    step, so a cycle of length P with vcntl held closes all but
    exp(-P / line_lag) of the gap.
    """

    def __init__(self, blocks, f_ref, band, vcntl, override_enable=True):
        if f_ref <= 0:
            raise ValueError(f"f_ref must be positive, got {f_ref}")
        self.blocks = blocks
        self.period = 1.0 / f_ref
        self.band = band
        self.override_enable = bool(override_enable)
        self.vcntl = float(vcntl)
        self.line_vcntl = self.vcntl
        self.time = 0.0
        self.progress = 0.0

        # settled reference history: (progress at launch, level)
        rate = 1.0 / blk.delay(blocks, band, self.vcntl)
        depth = math.ceil(LINE_DEPTH * blk.delay(blocks, band, self.vcntl) / self.period) + 1
        self.transitions = []
        for m in range(depth, 0, -1):
            self.transitions.append((-m * self.period * rate, 1))
            self.transitions.append((-(m - 0.5) * self.period * rate, 0))
        self.transitions.append((0.0, 1))
        self.pending = [p for p, level in self.transitions if level == 1 and p + 1 > 0]
        self.arrivals = {}

        self.q = self._sample(None)
        self.over = 0
        self.under = 0
        self.armed = False
        self.up_latch = False
        self.down_latch = False
        self.reference_high = True
        self.stall_count = 0
        self.last_launch = 0.0

    # line

    def _delay(self, vcntl=None):
        return blk.delay(self.blocks, self.band, self.line_vcntl if vcntl is None else vcntl)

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
        """q1 ... q9 now: phase k holds the last transition launched before progress - k/9."""
        levels = []
        for k in range(1, PHASES + 1):
            place = self.progress - k / PHASES
            level = 0
            for launched, value in reversed(self.transitions):
                if launched < place:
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
        place = self.progress - phase / PHASES
        last = max((launched for launched, _ in self.transitions if launched < place), default=None)
        return last is None or place - last > self.period / self._delay()

    # pump

    def _current(self, vcntl, up, down):
        i_up, i_down = blk.currents(self.blocks, self.band, vcntl)
        return up * i_up - down * i_down

    def _drive(self, force_window):
        """Up and down drive: 1 from the detector, override_scale from a flag in its window."""
        up_scale = self.blocks.override_scale
        down_scale = self.blocks.override_scale_down
        up = 1.0 if self.up_latch else (up_scale if self.over and force_window else 0.0)
        down = 1.0 if self.down_latch else (down_scale if self.under and force_window else 0.0)
        return up, down

    # detector

    def _phase0_rise(self):
        if self.armed:
            self.up_latch = True
            self._pfd_reset()

    def _phase9_rise(self):
        if self.armed:
            self.down_latch = True
            self._pfd_reset()

    def _pfd_reset(self):
        if self.up_latch and self.down_latch or not self.armed:
            self.up_latch = False
            self.down_latch = False

    def _advance(self, stop, force_window, tally):
        """Integrate vcntl and the line to time stop, taking phase 9 edges as they come."""
        c_loop = self.blocks.c_loop
        lag = self.blocks.line_lag
        step_limit = self.period / STEPS_PER_PERIOD
        while self.time < stop:
            up, down = self._drive(force_window)
            pumping = up > 0 or down > 0
            lagging = lag > 0 and abs(self.line_vcntl - self.vcntl) > LAG_SETTLED
            span = min(stop - self.time, step_limit) if pumping or lagging else stop - self.time

            # midpoint step, with the current at the middle of the step
            if pumping:
                slope = self._current(self.vcntl, up, down) / c_loop
                middle = self.vcntl + 0.5 * span * slope
                slope = self._current(middle, up, down) / c_loop
            else:
                slope = 0.0
                middle = self.vcntl
            rate = 1.0 / self._delay(middle if lag == 0 else self._line_after(slope, 0.5 * span))

            arrival = self.pending[0] + 1 if self.pending else math.inf
            if self.progress + rate * span >= arrival:
                span = max((arrival - self.progress) / rate, 0.0)
                reached = True
            else:
                reached = False

            self.line_vcntl = self._line_after(slope, span)
            self.vcntl += slope * span
            self.progress += rate * span if not reached else arrival - self.progress
            self.time += span
            tally[0] += span if up > 0 else 0.0
            tally[1] += span if down > 0 else 0.0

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

    def _launch(self, level):
        self.transitions.append((self.progress, level))
        if level:
            self.pending.append(self.progress)
        # drop what has left the line
        horizon = self.progress - LINE_DEPTH
        while len(self.transitions) > 2 and self.transitions[1][0] < horizon:
            self.transitions.pop(0)
        for launched in [p for p in self.arrivals if p < horizon]:
            del self.arrivals[launched]

    def cycle(self, band, preset, override_enable, reference=True, period=None):
        """Advance to the next phase 0 edge, period after the last one (1/f_ref by default)."""
        period = self.period if period is None else float(period)
        if period <= 0:
            raise ValueError(f"period must be positive, got {period}")
        if band not in blk.BANDS:
            raise ValueError(f"no band {band}")
        self.band = band
        self.override_enable = bool(override_enable)
        start = self.time
        launched = self.last_launch if self.reference_high else None
        tally = [0.0, 0.0, 0]

        # preset pulls vcntl to the divider and holds flags and detector clear
        if preset:
            self.vcntl = self.blocks.preset_v
            if self.blocks.line_lag == 0:
                self.line_vcntl = self.vcntl
            self.over = self.under = 0
            self.armed = False
            self._pfd_reset()

        # falling edge and the end of the override window, when the cycle began with a pulse
        had_pulse = self.reference_high
        window_end = start + self.blocks.override_fraction * self.period if had_pulse else start
        events = [(start + 0.5 * self.period, "fall")] if had_pulse else []
        events.append((window_end, "window"))
        for moment, kind in sorted(events):
            if moment >= start + period:
                continue
            self._advance(moment, self.time < window_end, tally)
            if kind == "fall":
                self._launch(0)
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

        return Cycle(q=self.q, over=self.over, under=self.under, delay=self._delay(), error=error,
                     vcntl=self.vcntl, phase0_edges=int(bool(reference)), phase9_edges=tally[2],
                     up_s=tally[0], down_s=tally[1])

    def _register_load(self, preset):
        """Falling edge of phase 0: the flag and arm registers load."""
        self.over, self.under = decode.next_flags(self.over, self.under, self.q, self.override_enable, preset)
        self.armed = not (self.over or self.under or preset)
        self._pfd_reset()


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


def choose_band(blocks, f_ref, start=0):
    """Band search at the preset: step towards the window, stop in it or at the slower of a straddle."""
    period = 1.0 / f_ref
    band = start
    previous = None
    seen = {}
    for _ in range(2 * len(blk.BANDS)):
        ratio = blk.delay(blocks, band, blocks.preset_v) / period
        running = blocks.running_in_stall[band] if ratio > blocks.stall_ratio[band] else PHASES
        pattern = decode.sampled(ratio, previous, running)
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
