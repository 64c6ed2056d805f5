"""Sampled line pattern and the flag decode, as the architecture's decode table."""

import math

PHASES = 9


def _held(previous, running):
    """The pattern that a stalled line's later phases hold, all low when none is given."""
    if not 1 <= running <= PHASES:
        raise ValueError(f"running must be 1 to {PHASES}, got {running}")
    if previous is None:
        return (0,) * PHASES
    if len(previous) != PHASES:
        raise ValueError(f"previous needs {PHASES} values, got {len(previous)}")
    return previous


def sampled(ratio, previous=None, running=PHASES):
    """Pattern q1 ... q9 latched on the phase 0 edge of a line of delay ratio * T.

    Phase k is high when frac(k * ratio / 9) lies in [0.5, 1). In a stalled
    line only phases 1 to running switch, and the later ones hold their
    value from previous (low when previous is None).
    """
    if not math.isfinite(ratio) or ratio < 0:
        raise ValueError(f"ratio must be finite and not negative, got {ratio}")
    previous = _held(previous, running)

    pattern = []
    for k in range(1, PHASES + 1):
        if k > running:
            pattern.append(int(previous[k - 1]))
            continue
        fraction = math.fmod(k * ratio / PHASES, 1.0)
        pattern.append(int(0.5 <= fraction < 1.0))
    return tuple(pattern)


def sampled_edges(rise_ratio, fall_ratio, sample_ratio=0.0, lead_ratio=0.0, previous=None, running=PHASES):
    """Pattern q1 ... q9 of a line whose rising and falling delays differ, all in units of T.

    The sampling clock comes sample_ratio after the phase 0 rising edge, and
    phase 0 falls lead_ratio later than half a period after it rises. Phase
    k's last rising edge reached it r periods before the sampling clock and
    its last falling edge f periods before, each counted from the arrivals of
    edges launched one period apart, and it reads high when r < f. An edge
    that arrives exactly at the sampling clock counts as not yet there, as in
    sampled(). The stalled line holds its later phases as sampled() does.
    """
    for name, value in (("rise_ratio", rise_ratio), ("fall_ratio", fall_ratio), ("sample_ratio", sample_ratio),
                        ("lead_ratio", lead_ratio)):
        if not math.isfinite(value):
            raise ValueError(f"{name} must be finite, got {value}")
    if rise_ratio < 0 or fall_ratio < 0 or not 0 <= sample_ratio < 0.5 or abs(lead_ratio) >= 0.25:
        raise ValueError(f"ratios out of range: rise {rise_ratio}, fall {fall_ratio}, sample {sample_ratio}, "
                         f"lead {lead_ratio}")
    previous = _held(previous, running)

    pattern = []
    for k in range(1, PHASES + 1):
        if k > running:
            pattern.append(int(previous[k - 1]))
            continue
        since_rise = 1.0 - math.fmod(k * rise_ratio / PHASES - sample_ratio + 2.0, 1.0)
        since_fall = 1.0 - math.fmod(0.5 + lead_ratio + k * fall_ratio / PHASES - sample_ratio + 2.0, 1.0)
        pattern.append(int(since_rise < since_fall))
    return tuple(pattern)


def _bits(q):
    if len(q) < 8:
        raise ValueError(f"q needs q1 to q8 at least, got {len(q)} values")
    return [bool(bit) for bit in q]


def over_set(q):
    """q4 without q6 ends on the rising-edge threshold of the under release, whatever the skew."""
    q = _bits(q)
    return q[0] or q[1] or q[2] or (q[3] and not q[5])


def under_set(q):
    q = _bits(q)
    return not any(q[0:6])


def over_clear(q):
    q = _bits(q)
    return q[6] and not over_set(q)


def under_clear(q):
    q = _bits(q)
    return (q[5] and not q[6] and not over_set(q)) or over_set(q)


def lock_pattern(q):
    q = _bits(q)
    return not any(q[0:4]) and all(q[4:8])


def search_class(q):
    q = _bits(q)
    if any(q[0:4]):
        return "long"
    if not any(q[0:5]):
        return "short"
    return "window"


def next_flags(over, under, q, enable, preset):
    """Flags after a register load: set, hold or clear, never both at once."""
    if preset or not enable:
        return 0, 0

    # under set takes over away, over set takes under away
    if over_set(q):
        return 1, 0
    if under_set(q):
        return 0, 1

    over = int(bool(over) and not over_clear(q))
    under = int(bool(under) and not under_clear(q))
    return over, under
