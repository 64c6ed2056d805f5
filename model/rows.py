"""Model figures over the reference range, each rate in the band that the search chooses."""

import math

import numpy as np

from . import blocks as blk
from . import loop

RATES = tuple(320e6 + 5e6 * k for k in range(37))
MAX_CYCLES = 1000
TAIL = 100
CHUNK = 50
SETTLE = 60
MISSING = 4
# printed for a run that has not locked within MAX_CYCLES
NOT_LOCKED = MAX_CYCLES + 1
STEP_POINTS = 40


def locks_after(plant, band, enable, cycles=MAX_CYCLES, tail=TAIL):
    """Cycles to lock of a plant left to run, or None when it has not locked within cycles.

    The run goes on until lock is followed by tail cycles in tolerance, so a
    pass through the band on the way does not count.
    """
    errors = []
    while len(errors) < cycles + tail:
        errors += [plant.cycle(band, False, enable).error for _ in range(CHUNK)]
        lock = loop.lock_cycle(errors, plant.period)
        if lock is not None and len(errors) - lock >= tail:
            return lock if lock <= cycles else None
    return None


def relock_after_missing(blocks, f_ref, band):
    """Lock, four missing reference pulses, then cycles from the last missing one to lock."""
    start = blk.vcntl_for(blocks, band, 1.0 / f_ref)
    if start is None:
        return None
    plant = loop.Plant(blocks, f_ref, band, start)
    loop.run(plant, SETTLE, band, False, True)
    for _ in range(MISSING):
        plant.cycle(band, False, True, reference=False)
    lock = locks_after(plant, band, True)
    return None if lock is None else lock + 1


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
        found["a"] = None
        found["bandwidth"] = None
    else:
        a = blk.gain(blocks, band, lock_point)
        found["a"] = a
        found["bandwidth"] = loop.bandwidth(min(a, 1.0), f_ref)

    low, _ = blocks.window
    two_periods = blk.vcntl_for(blocks, band, 2 * period)
    starts = {"lock_self_correcting": (blocks.preset_v, True),
              "lock_two_periods": (low if two_periods is None else two_periods, True),
              "lock_longest": (low, True),
              "lock_preset": (blocks.preset_v, False)}
    for name, (vcntl, enable) in starts.items():
        plant = loop.Plant(blocks, f_ref, band, vcntl, override_enable=enable)
        found[name] = locks_after(plant, band, enable)
    found["relock"] = relock_after_missing(blocks, f_ref, band)
    found["steps"] = override_steps(blocks, f_ref, band)
    return found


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
    ratios = [None if b is None else b / r["f_ref"] for b, r in zip(bandwidths, records)]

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
    }
    for side in ("over", "under"):
        spans = [r["steps"][side] for r in records if r["steps"][side] is not None]
        result[f"{side}_step_min"] = worst((s[0] for s in spans), min) if spans else 0.0
        result[f"{side}_step_max"] = worst((s[1] for s in spans), max) if spans else math.inf
    return result, records


def _scaled(value, scale, missing):
    return missing if value is None else value * scale
