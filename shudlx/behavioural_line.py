"""Behavioural delay line for the loop bench's settling run."""

from dataclasses import dataclass

import numpy as np

from . import measure

RAMPS = 8
RAMP_FARADS = 1e-12
# a 20 ps reset at 1 S empties a ramp to e^-20 of its value, and its 1 ps fall is centred on the edge
RESET_WIDTH = 20e-12
RESET_EDGE = 1e-12
RESET_SIEMENS = 1.0
# an edge closer to the start than a whole reset gets a shorter one from time 0
MIN_RESET = 15e-12
# Each phase swings linearly while its ramp crosses this share of the line, which is 30 ps at
# 2.5 ns. Every threshold sits one swing above the last, so phase 0 starts after its reset ends.
SWING = 0.012
LINE = 9
NOT_PASSED = 1e3


@dataclass(frozen=True)
class Skew:
    """Shares by which D_rise and D_fall move from the zero-skew delay, against vduty - vdd / 2.

    duty_error is the line's own (D_fall - D_rise) / D at zero skew. Past the
    table's ends the shares hold flat, as in the model.
    """

    offsets: tuple
    rise: tuple
    fall: tuple
    duty_error: float = 0.0

    def __post_init__(self):
        offsets = measure.checked_vector("skew offsets", self.offsets, 2)
        rise = measure.checked_vector("rising skew", self.rise, 2)
        fall = measure.checked_vector("falling skew", self.fall, 2)
        if not offsets.size == rise.size == fall.size:
            raise ValueError(f"{offsets.size} skew offsets for {rise.size} rising and {fall.size} falling shares")
        if np.any(np.diff(offsets) <= 0):
            raise ValueError("skew offsets must rise")
        if np.any(np.abs(rise) >= 0.5) or np.any(np.abs(fall) >= 0.5):
            raise ValueError("a skew share of half the delay or more")
        # vduty up must shorten D_fall against D_rise, or the duty loop pumps the wrong way
        if np.any(np.diff(fall - rise) >= 0):
            raise ValueError("D_fall - D_rise must fall as vduty rises")
        duty_error = measure.checked_number("duty_error", self.duty_error)
        if abs(duty_error) >= 0.5:
            raise ValueError(f"duty_error {duty_error} is half the delay or more")
        object.__setattr__(self, "offsets", tuple(offsets))
        object.__setattr__(self, "rise", tuple(rise))
        object.__setattr__(self, "fall", tuple(fall))
        object.__setattr__(self, "duty_error", duty_error)

    @classmethod
    def from_blocks(cls, blocks, band):
        """The model's tables of one band (a model.blocks.Blocks)."""
        return cls(blocks.skew_offset, blocks.skew_rise[band], blocks.skew_fall[band], blocks.duty_error)

    def shares(self, offset):
        """(rising, falling) share of the zero-skew delay at vduty - vdd / 2 = offset.

        The falling share includes the line's own duty error, so D_fall is
        D (1 + falling share) and D_rise is D (1 + rising share).
        """
        offset = measure.checked_number("offset", offset)
        return (float(np.interp(offset, self.offsets, self.rise)),
                self.duty_error + float(np.interp(offset, self.offsets, self.fall)))

    def lock(self):
        """vduty - vdd / 2 at which D_fall equals D_rise, or None beyond the table.

        The gap is linear between the table points, so the interpolation is exact.
        """
        gaps = self.duty_error + np.asarray(self.fall) - np.asarray(self.rise)
        if not gaps[-1] <= 0 <= gaps[0]:
            return None
        # the gaps fall strictly, so reversed they rise as np.interp needs
        return float(np.interp(0.0, gaps[::-1], np.asarray(self.offsets)[::-1]))

    def table(self, sense):
        """Breakpoints of one share against vduty - vdd / 2 for a B-source pwl()."""
        shares = {"rise": self.rise, "fall": self.fall}[sense]
        return ", ".join(f"{offset:.6g}, {share:.8g}" for offset, share in zip(self.offsets, shares))


def thresholds():
    """Ramp value at the middle of each phase's swing, phase 0 to phase 9."""
    return [SWING + k / LINE for k in range(LINE + 1)]


def ramp_levels(edges):
    """Check that the reference edges alternate and return the level that ramp j carries.

    edges holds (time, level) with level 0 or 1, in time order.
    """
    if len(edges) < 2:
        raise ValueError(f"{len(edges)} reference edges, 2 or more needed")
    times = np.array([time for time, _ in edges], dtype=float)
    levels = [level for _, level in edges]
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= RESET_WIDTH + RESET_EDGE):
        raise ValueError("reference edges must be finite and further apart than the ramp reset")
    if times[0] < MIN_RESET + RESET_EDGE:
        raise ValueError(f"the first edge at {times[0]:.3g} s leaves no room for its ramp's reset")
    if any(level not in (0, 1) for level in levels):
        raise ValueError("edge levels must be 0 or 1")
    if any(a == b for a, b in zip(levels, levels[1:])):
        raise ValueError("reference edges must alternate between rising and falling")
    return [levels[0] if j % 2 == 0 else 1 - levels[0] for j in range(RAMPS)]


def initial_ramps():
    """Ramp values at the start, as if edge j - RAMPS had passed the whole line long ago."""
    return {j: float(2 * RAMPS - j) for j in range(RAMPS)}


def reset_source(ramp, times):
    """PWL reset of one ramp, whose fall crosses the middle exactly at each of its edges."""
    points = []
    for time in times:
        rise = time - RESET_WIDTH - RESET_EDGE / 2
        if rise - RESET_EDGE > 0:
            points += [(rise - RESET_EDGE, 0.0), (rise, 1.0)]
        else:
            points += [(0.0, 1.0)]
        points += [(time - RESET_EDGE / 2, 1.0), (time + RESET_EDGE / 2, 0.0)]
    if not points or points[0][0] > 0:
        points.insert(0, (0.0, 0.0))
    body = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return f"Vreset{ramp} reset{ramp} 0 pwl({body})"


def delay_table(vcntl, delays):
    """Breakpoints of ln D against vcntl for the B-source, vcntl rising."""
    vcntl = measure.checked_vector("vcntl", vcntl, 2)
    delays = measure.checked_vector("delays", delays, 2)
    if vcntl.size != delays.size:
        raise ValueError(f"{vcntl.size} vcntl points for {delays.size} delays")
    if np.any(np.diff(vcntl) <= 0):
        raise ValueError("vcntl points must rise")
    if np.any(delays <= 0):
        raise ValueError("delays must be positive")
    return ", ".join(f"{v:.6g}, {np.log(d):.8g}" for v, d in zip(vcntl, delays))


def subcircuit(vcntl, delays, lag, vdd, edges, skew):
    """The behavioural_line subcircuit: vcntl and vduty in, phase0 to phase9 and the complement of phase 0 out.

    Each reference edge in edges, (time, level), starts a ramp that rises at
    1 / D_rise or 1 / D_fall per second, so it reaches k / 9 when the edge
    passes phase k. D_rise = D(vcntl) (1 + rising share) and D_fall =
    D(vcntl) (1 + falling share), with the shares of skew (a Skew) at vduty.
    A phase shows the level of the youngest edge whose ramp has passed its
    threshold. Eight ramps take the edges in turn, which holds every edge of a
    line up to 3.5 periods long. D follows vcntl through a first-order lag of
    the line bias's measured time constant, log-linear between the table points.
    """
    lag = measure.checked_number("lag", lag, positive=True)
    vdd = measure.checked_number("vdd", vdd, positive=True)
    if not isinstance(skew, Skew):
        raise ValueError(f"skew must be a Skew, got {type(skew).__name__}")
    levels = ramp_levels(edges)
    table = delay_table(vcntl, delays)
    low, high = float(np.min(vcntl)), float(np.max(vcntl))
    phases = " ".join(f"phase{k}" for k in range(LINE + 1))
    lines = [f".subckt behavioural_line vcntl vduty {phases} tap0_b", "",
             "* line bias lag",
             f"Blag 0 vline i = {RAMP_FARADS:g}*(v(vcntl) - v(vline))/{lag:.6e}",
             f"Clag vline 0 {RAMP_FARADS:g}",
             f"Bdelay delay 0 v = exp(pwl(min(max(v(vline), {low:.6g}), {high:.6g}), {table}))", "",
             "* skew of each sense at vduty, as the model takes it, with no lag"]
    offset = f"min(max(v(vduty) - {vdd / 2:.6g}, {skew.offsets[0]:.6g}), {skew.offsets[-1]:.6g})"
    lines += [f"Bshare_rise share_rise 0 v = pwl({offset}, {skew.table('rise')})",
              f"Bshare_fall share_fall 0 v = {skew.duty_error:.8g} + pwl({offset}, {skew.table('fall')})",
              "", "* one ramp for each edge in flight, emptied while its next edge arrives"]
    for j in range(RAMPS):
        share = "share_rise" if levels[j] else "share_fall"
        lines += [reset_source(j, [time for time, _ in edges[j::RAMPS]]),
                  f"Bramp{j} 0 ramp{j} i = v(reset{j}) < 0.5 ? {RAMP_FARADS:g}/(v(delay)*(1 + v({share})))"
                  f" : -{RESET_SIEMENS:g}*v(ramp{j})",
                  f"Cramp{j} ramp{j} 0 {RAMP_FARADS:g}",
                  f"Bheld{j} held{j} 0 v = v(reset{j}) < 0.5 ? v(ramp{j}) : -1"]
    lines += ["", "* phases: the youngest ramp in or past the swing, and the level of its edge"]
    for k, threshold in enumerate(thresholds()):
        lines += phase_sources(k, threshold, vdd, levels[1])
    lines += [f"Btap0_b tap0_b 0 v = {vdd:g} - v(phase0)", ".ends behavioural_line"]
    return "\n".join(lines) + "\n"


def phase_sources(k, threshold, vdd, odd_level):
    """Phase k: the youngest odd and even ramps that have entered its swing, and its output."""
    entry = threshold - SWING / 2
    lines = []
    for name, first in (("odd", 1), ("even", 0)):
        terms = [f"(v(held{j}) >= {entry:.6g} ? v(held{j}) : {NOT_PASSED:g})" for j in range(first, RAMPS, 2)]
        text = terms[0]
        for term in terms[1:]:
            text = f"min({text}, {term})"
        lines.append(f"B{name}{k} {name}{k} 0 v = {text}")
    swing = f"min(max((min(v(odd{k}), v(even{k})) - {threshold:.6g})/{SWING:g} + 0.5, 0), 1)"
    rising, falling = (swing, f"(1 - {swing})") if odd_level else (f"(1 - {swing})", swing)
    lines.append(f"Bphase{k} phase{k} 0 v = {vdd:g}*(v(odd{k}) < v(even{k}) ? {rising} : {falling})")
    return lines


def initial_conditions(instance, v_start):
    """.ic line for the ramps and the lag of instance `instance` (phases start at the level before edge 0)."""
    v_start = measure.checked_number("v_start", v_start)
    values = [f"v({instance}.vline)={v_start:.6g}"]
    values += [f"v({instance}.ramp{j})={value:g}" for j, value in initial_ramps().items()]
    return ".ic " + " ".join(values)
