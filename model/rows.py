"""Model figures over the reference range, each rate in the band that the search chooses."""

import math

import numpy as np

from . import blocks as blk
from . import decode, loop

RATES = tuple(320e6 + 5e6 * k for k in range(37))
MAX_CYCLES = 1000
TAIL = 100
CHUNK = 50
SETTLE = 60
MISSING = 4
# printed for a run that has not locked within MAX_CYCLES
NOT_LOCKED = MAX_CYCLES + 1
STEP_POINTS = 40
# The duty loop settles from the line's own duty error at the nulling range that the architecture
# asks of the knob (four sigma of the line's duty error), either sign.
DUTY_START = 100e-12
DUTY_TOLERANCE = 0.01
# the duty loop's own static error limit, which D_fall - D_rise must stay within after a relock
DUTY_STATIC = 7e-12
# the control logic's lock and loss counts, emulated where the model runs without it
LOCK_HOLD = 32
LOSS_COUNT = 4
# cycles of both loops before the missing pulses
DUTY_SETTLE = 300
# bandwidth rows that the duty pump's current is held against
BANDWIDTH_LOW = 5e6
BANDWIDTH_RATIO = 0.1


def locks_after(plant, band, enable, cycles=MAX_CYCLES, tail=TAIL, records=None):
    """Cycles to lock of a plant left to run, or None when it has not locked within cycles.

    The run goes on until lock is followed by tail cycles in tolerance, so a
    pass through the band on the way does not count. Every cycle is appended
    to records when a list is given.
    """
    run = []
    while len(run) < cycles + tail:
        run += [plant.cycle(band, False, enable) for _ in range(CHUNK)]
        lock = loop.lock_cycle([r.error for r in run], plant.period)
        if lock is not None and len(run) - lock >= tail:
            break
    else:
        lock = None
    if records is not None:
        records.extend(run)
    return lock if lock is not None and lock <= cycles else None


def flag_reversals(records):
    """Flag reversals of one run: (over then under, under then over), counted in cycles.

    A reversal is a cycle in which one flag is set while the other was the
    last one held, with no cycle of the lock pattern between them (M5). The
    flags are exclusive, so a reversal is an override step that carried the
    line past the other flag's threshold instead of into the band where the
    detector takes over.
    """
    last = None
    over_under = under_over = 0
    for record in records:
        if record.over and record.under:
            raise ValueError("over and under are both set in one cycle")
        if record.over:
            under_over += last == "under"
            last = "over"
        elif record.under:
            over_under += last == "over"
            last = "under"
        elif record.phase0_edges and decode.lock_pattern(record.q):
            last = None
    return over_under, under_over


def relock_after_missing(blocks, f_ref, band, records=None):
    """Lock, four missing reference pulses, then cycles from the last missing one to lock.

    The cycles from the first missing pulse on are appended to records when a list is given.
    """
    records = [] if records is None else records
    start = blk.vcntl_for(blocks, band, 1.0 / f_ref)
    if start is None:
        return None
    plant = loop.Plant(blocks, f_ref, band, start)
    loop.run(plant, SETTLE, band, False, True)
    for _ in range(MISSING):
        records.append(plant.cycle(band, False, True, reference=False))
    lock = locks_after(plant, band, True, records=records)
    return None if lock is None else lock + 1


def duty_settle(blocks, f_ref, band, duty_error, cycles=MAX_CYCLES, tail=TAIL):
    """Cycles from duty_release to the duty loop's settling, or None when it does not settle.

    The main loop first locks with the duty loop held at zero skew and the
    line's own D_fall - D_rise at duty_error seconds. duty_zero then falls
    and duty_release rises together, as the logic drives them, at cycle 0.
    Settling is the first cycle from which the falling edges' error
    |D_fall - T| at the duty detector stays within 1% of T for tail cycles
    and to the end of the run. Returns (cycles, records).
    """
    period = 1.0 / f_ref
    start = blk.vcntl_for(blocks, band, period)
    if start is None:
        return None, []
    plant = loop.Plant(blocks, f_ref, band, start, duty_error=duty_error / period)
    loop.run(plant, SETTLE, band, False, True)
    records = []
    while len(records) < cycles + tail:
        records += [plant.cycle(band, False, True, duty_release=True, duty_zero=False) for _ in range(CHUNK)]
        settled = loop.lock_cycle([r.fall_error for r in records], period, DUTY_TOLERANCE)
        if settled is not None and len(records) - settled >= tail:
            return (settled if settled <= cycles else None), records
    return None, records


class Logic:
    """locked and duty_release of the control logic, as far as the model's own runs need them.

    locked sets after LOCK_HOLD cycles of the lock pattern and clears after
    LOSS_COUNT cycles away from it. duty_release is high while locked with no
    flag. The logic runs on the reference, so a missing pulse leaves it as it is.
    """

    def __init__(self, locked=True):
        self.locked = locked
        self.flag = False
        self.run = LOCK_HOLD if locked else 0
        self.away = 0

    def release(self):
        return self.locked and not self.flag

    def update(self, record):
        if not record.phase0_edges:
            return
        if decode.lock_pattern(record.q):
            self.run, self.away = self.run + 1, 0
        else:
            self.run, self.away = 0, self.away + 1
        if self.run >= LOCK_HOLD:
            self.locked = True
        elif self.away >= LOSS_COUNT:
            self.locked = False
        self.flag = bool(record.over or record.under)


def duty_missing(blocks, f_ref, band, settle=DUTY_SETTLE, tail=TAIL, cycles=MAX_CYCLES, records=None):
    """Both loops locked, four missing reference pulses, then the relock with the logic's duty_release.

    Returns (largest move of D_fall from the skew alone, at the lock vcntl,
    in seconds; the worst change of D_fall - D_rise from its value in the
    last cycle before the gap, with its sign, over every cycle from the
    relock to the end of the run), or None when the band does not reach T.
    The relock is the first cycle from which the lock pattern holds, as the
    transistor relock run reads it, or the relock row's lock if that comes
    first. The run goes on until the main loop has locked and tail cycles
    more, as the relock row's run, and its cycles from the first missing
    pulse on are appended to records when a list is given.
    """
    period = 1.0 / f_ref
    start = blk.vcntl_for(blocks, band, period)
    if start is None:
        return None
    plant = loop.Plant(blocks, f_ref, band, start)
    loop.run(plant, SETTLE, band, False, True)
    for _ in range(settle):
        last = plant.cycle(band, False, True, duty_release=True, duty_zero=False)
    line = blk.delay(blocks, band, start)
    before = blk.skew(blocks, plant.vduty, band)[1]

    logic = Logic(locked=True)
    run = []
    for index in range(MISSING + cycles + tail):
        record = plant.cycle(band, False, True, reference=index >= MISSING, duty_release=logic.release(),
                             duty_zero=False)
        run.append(record)
        logic.update(record)
        lock = loop.lock_cycle([r.error if r.phase0_edges else math.inf for r in run], period)
        if lock is not None and len(run) - lock >= tail and logic.locked:
            break
    else:
        lock = None
    if records is not None:
        records.extend(run)
    moves = [abs(blk.skew(blocks, r.vduty, band)[1] - before) * line for r in run]
    if lock is None:
        return max(moves), math.inf
    return max(moves), skew_change(run, last.d_fall - last.delay, min(lock, pattern_held(run)))


def pattern_held(records):
    """First cycle from which every cycle has a phase 0 edge and samples the lock pattern, len(records) if none."""
    start = len(records)
    for record in reversed(records):
        if not (record.phase0_edges and decode.lock_pattern(record.q)):
            break
        start -= 1
    return start


def skew_change(records, before, start):
    """Worst change of D_fall - D_rise from before, with its sign, over records[start:]."""
    if not 0 <= start < len(records):
        raise ValueError(f"no cycle from {start} on in a run of {len(records)}")
    if not math.isfinite(before):
        raise ValueError(f"D_fall - D_rise before the gap is {before}")
    changes = [r.d_fall - r.delay - before for r in records[start:]]
    if not all(math.isfinite(change) for change in changes):
        raise ValueError("a cycle after the relock has no D_fall or D_rise")
    return max(changes, key=abs)


def override_steps(blocks, f_ref, band, points=STEP_POINTS):
    """Delay change of one override cycle in units of T, over the span where each flag holds.

    over holds from the band's longest delay down to its release at 9T/7,
    and under from the shortest delay up to the same release.
    """
    period = 1.0 / f_ref
    low, high = blocks.window
    release = blk.vcntl_for(blocks, band, 9 * period / 7)
    spans = {"over": (low, high if release is None and blk.delay(blocks, band, high) > 9 * period / 7
                      else release),
             "under": (release, high)}
    steps = {}
    for side, (start, stop) in spans.items():
        if start is None or stop is None or stop <= start:
            steps[side] = None
            continue
        values = []
        for vcntl in np.linspace(start, stop, points):
            i_up, i_down = blk.currents(blocks, band, vcntl)
            current = i_up if side == "over" else i_down
            scale = blocks.override_scale if side == "over" else blocks.override_scale_down
            charge = scale * current * blocks.override_fraction * period
            moved = vcntl + charge / blocks.c_loop if side == "over" else vcntl - charge / blocks.c_loop
            values.append(abs(blk.delay(blocks, band, vcntl) - blk.delay(blocks, band, moved)) / period)
        steps[side] = (min(values), max(values))
    return steps


def rate_figures(blocks, f_ref):
    """Every figure of one reference rate."""
    period = 1.0 / f_ref
    band, failed = loop.choose_band(blocks, f_ref)
    found = {"f_ref": f_ref, "band": band, "search_failed": failed}

    lock_point = blk.vcntl_for(blocks, band, period)
    if lock_point is None:
        found.update(a=None, a_small=None, lag=None, a_d=None, bandwidth=None, bandwidth_high=None,
                     duty_rise=None, vduty=None, duty_reach=None, duty_settle=None, duty_missing=None)
    else:
        a = blk.gain(blocks, band, lock_point)
        vduty = blk.duty_lock(blocks, band)
        rise, fall = blk.duty_gains(blocks, band, lock_point, vduty)
        # The bandwidth is a small-signal figure, so it takes the pump's small-signal gain and the
        # line's lag at the lock point.
        small = blk.small_signal_gain(blocks, band, lock_point)
        lag = blk.line_lag_at(blocks, lock_point) / period
        found.update(a=a, a_small=small, lag=lag, a_d=-fall, duty_rise=rise, vduty=vduty)
        # The combiner takes both edges of phase 9, so both transfers are held to both bandwidth rows.
        edges = loop.coupled_bandwidth(min(small, 1.0), rise, fall, f_ref, _fall_ratio(blocks, band, vduty), lag)
        found["bandwidth"], found["bandwidth_high"] = min(edges), max(edges)
        reach = blk.delay(blocks, band, lock_point) * abs(_duty_range(blocks, band))
        found["duty_reach"] = reach
        settles = [duty_settle(blocks, f_ref, band, sign * min(DUTY_START, reach))[0] for sign in (1, -1)]
        found["duty_settle"] = None if None in settles else max(settles)
        found["duty_missing"] = duty_missing(blocks, f_ref, band)

    low, _ = blocks.window
    two_periods = blk.vcntl_for(blocks, band, 2 * period)
    starts = {"lock_self_correcting": (blocks.preset_v, True),
              "lock_two_periods": (low if two_periods is None else two_periods, True),
              "lock_longest": (low, True),
              "lock_preset": (blocks.preset_v, False)}
    reversals = {}
    for name, (vcntl, enable) in starts.items():
        plant = loop.Plant(blocks, f_ref, band, vcntl, override_enable=enable)
        run = []
        found[name] = locks_after(plant, band, enable, records=run)
        reversals[name] = flag_reversals(run)
    run = []
    found["relock"] = relock_after_missing(blocks, f_ref, band, records=run)
    reversals["relock"] = flag_reversals(run)
    found["reversals"] = reversals
    found["steps"] = override_steps(blocks, f_ref, band)
    return found


def _fall_ratio(blocks, band, vduty):
    """D_fall over D_rise, the share of a vcntl move that the falling edges see."""
    rise, fall = blk.skew(blocks, vduty, band)
    return (1 + blocks.duty_error + fall) / (1 + rise)


def _duty_range(blocks, band):
    """Smallest reach of the knob either way, in shares of D: the line's own error it can null."""
    rise, fall = blocks.skew_rise[band], blocks.skew_fall[band]
    gap = fall - rise
    return min(gap[0] + blocks.duty_error, -(gap[-1] + blocks.duty_error))


def duty_scale_limit(blocks, records, low=BANDWIDTH_LOW, ratio=BANDWIDTH_RATIO, top=20.0):
    """Largest factor on the duty pump's current with which every rate still meets both bandwidth rows.

    The lower row falls and the upper one rises as the duty loop gain grows.
    Returns 0 when the rows are missed without the duty loop, top when even
    top times the current meets them.
    """
    def meets(scale):
        for record in records:
            if record["a"] is None:
                continue
            f_ref = record["f_ref"]
            edges = loop.coupled_bandwidth(min(record["a_small"], 1.0), scale * record["duty_rise"],
                                           -scale * record["a_d"], f_ref, lag=record["lag"])
            if min(edges) < low or max(edges) > ratio * f_ref:
                return False
        return True

    if not meets(0.0):
        return 0.0
    if meets(top):
        return top
    bottom, ceiling = 0.0, top
    for _ in range(40):
        middle = 0.5 * (bottom + ceiling)
        bottom, ceiling = (middle, ceiling) if meets(middle) else (bottom, middle)
    return bottom


def worst(values, pick=max):
    """Worst of the values, a None (not locked, out of reach) being worst of all."""
    values = list(values)
    if not values:
        raise ValueError("no values to pick from")
    if any(value is None for value in values):
        return None
    return pick(values)


def figures(blocks, rates=RATES):
    """The model bench's figures over the rates, and the per-rate records behind them."""
    records = [rate_figures(blocks, f_ref) for f_ref in rates]

    unlocked = sum(1 for r in records if r["search_failed"] or r["lock_self_correcting"] is None)
    gains = [r["a"] for r in records]
    bandwidths = [r["bandwidth"] for r in records]
    ratios = [None if b is None else b / r["f_ref"] for b, r in
              zip((r["bandwidth_high"] for r in records), records)]

    def cycles(name):
        value = worst(r[name] for r in records)
        return NOT_LOCKED if value is None else value

    result = {
        "bw_min_mhz": _scaled(worst(bandwidths, min), 1e-6, 0.0),
        "bw_ratio_max": _scaled(worst(ratios, max), 1.0, math.inf),
        "unlocked_rates": unlocked,
        "lock_cycles_two_periods": cycles("lock_two_periods"),
        "lock_cycles_longest": cycles("lock_longest"),
        "lock_cycles_preset": cycles("lock_preset"),
        "relock_cycles": cycles("relock"),
        "a_min": _scaled(worst(gains, min), 1.0, 0.0),
        "a_max": _scaled(worst(gains, max), 1.0, math.inf),
        "a_small_max": _scaled(worst((r["a_small"] for r in records), max), 1.0, math.inf),
    }
    duty_gains = [r["a_d"] for r in records]
    result["a_d_min"] = _scaled(worst(duty_gains, min), 1.0, 0.0)
    result["a_d_max"] = _scaled(worst(duty_gains, max), 1.0, math.inf)
    result["duty_settle_cycles"] = cycles("duty_settle")
    missing = [r.get("duty_missing") for r in records]
    result["duty_missing_move_ps"] = _scaled(worst(m and m[0] for m in missing), 1e12, math.inf)
    result["duty_relock_error_ps"] = _scaled(worst(m and abs(m[1]) for m in missing), 1e12, math.inf)
    result["duty_scale_limit"] = duty_scale_limit(blocks, records)
    # runs, over every rate and start, in which under set after over with no lock between (M5),
    # and those in which over set after under
    runs = [counts for r in records for counts in r["reversals"].values()]
    result["flag_reversal_runs"] = sum(1 for over_under, _ in runs if over_under)
    result["flag_jump_runs"] = sum(1 for _, under_over in runs if under_over)
    for side in ("over", "under"):
        spans = [r["steps"][side] for r in records if r["steps"][side] is not None]
        result[f"{side}_step_min"] = worst((s[0] for s in spans), min) if spans else 0.0
        result[f"{side}_step_max"] = worst((s[1] for s in spans), max) if spans else math.inf
    return result, records


def _scaled(value, scale, missing):
    return missing if value is None else value * scale
