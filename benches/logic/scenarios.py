"""Scenarios of the logic bench, one cocotb test each."""

from dataclasses import replace

import cocotb
import numpy as np

from harness import (ACQUIRE, FAILED, LOCK_PATTERN, LOCKED, LOST, PRESET, SEARCH, Loop,
                     control_word, zero_error)
from model.blocks import delay, nominal, vcntl_for
from model.loop import choose_band

MHZ = 1e6
BANDS = (0, 1, 2, 3)
PRESET_CYCLES = 16
SETTLE_CYCLES = 8
LOCK_CYCLES = 32
TIMEOUT_CYCLES = 256
MAXIMUM_RESTARTS = 3

# search and lock from reset: preset, at most four bands, and the timeout
START_LIMIT = PRESET_CYCLES + 4 * SETTLE_CYCLES + TIMEOUT_CYCLES + 16

# duty loop: cycles to run released, the settled error it must reach (or not exceed, when it
# started smaller), and how close and how soon duty_zero must bring vduty to vdd/2
DUTY_RUN_CYCLES = 400
DUTY_ERROR_S = 7e-12
VDUTY_ZERO_V = 1e-3
ZERO_CYCLES = 16
# line delay over the period after the step that loses lock: long of the window, short of over
STEP_RATIO = 1.45
# q at a line delay of 1.6T, which sets over
OVER_PATTERN = (0, 0, 1, 1, 1, 0, 0, 0, 0)
# the line's own duty error as a share of its delay, 50 ps at 400 MHz, so the duty loop has a
# correction to make and to hold
LINE_DUTY_ERROR = 0.02


# the search is compared with the model's on a line this much faster and slower as well
SEARCH_MARGIN = 0.002


def window_ratio(record):
    return 0.9 < record.ratio < 1.125


def scaled(blocks, factor):
    """The same line with every delay scaled."""
    tuning = {band: (np.asarray(vcntl), np.asarray(values) * factor)
              for band, (vcntl, values) in blocks.tuning.items()}
    return replace(blocks, tuning=tuning)


def search_results(blocks, f_ref):
    """(band, search_failed) of the model's search. A preset delay right on a class threshold
    may be sampled either way, so the results for a slightly faster and slower line count too."""
    return {choose_band(scaled(blocks, factor), f_ref)
            for factor in (1 - SEARCH_MARGIN, 1, 1 + SEARCH_MARGIN)}


async def lock_from_reset(loop, expected_band=None, override_disable=False):
    """Reset and run to the first lock, checking the sequence on the way; the release cycle."""
    await loop.start()
    if override_disable:
        loop.write(control_word(override_disable=True))
    locked_at = await loop.run_until(lambda r: r.locked, START_LIMIT)
    releases = loop.releases()
    if not loop.check(releases, "the preset is released"):
        return None, None
    release = releases[-1]
    record = loop.records[release]

    search = loop.records[release - 1]
    if expected_band is None:
        expected = search_results(loop.blocks, loop.f_ref)
    else:
        expected = {(expected_band, False)}
    loop.check((record.band, bool(record.search_failed)) in expected,
               f"released in band {record.band} with search_failed {record.search_failed}, "
               f"the model's search gives {sorted(expected)}")
    loop.check(search.preset and search.state == SEARCH, "the release follows the search")
    loop.check(release >= PRESET_CYCLES + SETTLE_CYCLES,
               f"preset held {release} cycles, at least the preset and one band")
    loop.check(locked_at is not None, f"locked within {START_LIMIT} cycles of reset")
    if locked_at is None:
        return release, None
    loop.check(locked_at - release <= TIMEOUT_CYCLES + 2,
               f"locked {locked_at - release} cycles after release")
    loop.check(window_ratio(loop.records[locked_at]),
               f"locked reported at a delay of {loop.records[locked_at].ratio:.3f}T")
    loop.figures["lock_cycles_after_release"] = locked_at - release
    return release, locked_at


async def lock_at(dut, name, f_ref):
    loop = Loop(dut, name, nominal(), f_ref)
    release, locked_at = await lock_from_reset(loop)
    if locked_at is not None:
        await loop.run(64)
        tail = loop.records[locked_at:]
        loop.check(all(r.locked for r in tail), "locked holds for 64 cycles")
        loop.check(not any(r.loss_of_lock for r in tail), "no loss of lock")
        loop.check(abs(loop.last().error) < 0.01 * loop.period,
                   f"model phase error {loop.last().error / 1e-12:.1f} ps at the end")
        loop.check(loop.last().state == LOCKED, "sequencer in its locked state")
    loop.check(not loop.presets(), "no restart")
    loop.check(all(r.override_enable for r in loop.records), "override stays enabled")
    loop.check(all(r.status_band == r.band for r in loop.records), "status band follows the band")
    loop.finish()


@cocotb.test()
async def lock_320(dut):
    """Lock from reset at 320 MHz in the band the search chooses."""
    await lock_at(dut, "lock_320", 320 * MHZ)


@cocotb.test()
async def lock_400(dut):
    """Lock from reset at 400 MHz in the band the search chooses."""
    await lock_at(dut, "lock_400", 400 * MHZ)


@cocotb.test()
async def lock_500(dut):
    """Lock from reset at 500 MHz in the band the search chooses."""
    await lock_at(dut, "lock_500", 500 * MHZ)


async def search_fails(loop, kept_band):
    """Reset with a line out of reach: the search keeps kept_band and sets search_failed, and
    the sequencer gives up after three timed-out restarts."""
    period = loop.period
    blocks = loop.blocks
    loop.check(all(vcntl_for(blocks, band, period) is None for band in blocks.tuning),
               "no band reaches the period (scenario)")
    loop.check(choose_band(blocks, loop.f_ref) == (kept_band, True),
               f"the model's search fails in band {kept_band} (scenario)")

    await loop.start()
    limit = (MAXIMUM_RESTARTS + 1) * (PRESET_CYCLES + 4 * SETTLE_CYCLES + TIMEOUT_CYCLES + 4)
    failed_at = await loop.run_until(lambda r: r.state == FAILED, limit)
    loop.check(failed_at is not None, f"sequencer gives up within {limit} cycles")
    await loop.run(300)

    releases = loop.releases()
    restarts = loop.presets()
    loop.check(len(restarts) == MAXIMUM_RESTARTS, f"{len(restarts)} restarts, three expected")
    loop.check(len(releases) == MAXIMUM_RESTARTS + 1, f"{len(releases)} releases")
    for release in releases:
        record = loop.records[release]
        loop.check(record.band == kept_band, f"band {record.band} at the release at {release}")
        loop.check(record.search_failed, "search_failed set by the search")
    for release, restart in zip(releases, restarts):
        loop.check(abs(restart - release - TIMEOUT_CYCLES) <= 2,
                   f"restart {restart - release} cycles after release, the timeout is 256")
    if failed_at is not None:
        tail = loop.records[failed_at:]
        loop.check(all(r.search_failed and r.band == kept_band and not r.preset for r in tail),
                   "search_failed, the band kept and the preset off after giving up")
        loop.check(all(r.state == FAILED for r in tail), "no further restart")
    loop.check(not any(r.locked for r in loop.records), "never locked")
    loop.finish()


@cocotb.test()
async def search_cannot_succeed(dut):
    """A line too fast for 320 MHz in every band: band 3 is kept and the search fails."""
    f_ref = 320 * MHZ
    nominal_blocks = nominal()
    longest = max(delay(nominal_blocks, band, nominal_blocks.window[0]) for band in BANDS)
    blocks = scaled(nominal_blocks, 0.8 / f_ref / longest)
    await search_fails(Loop(dut, "search_cannot_succeed", blocks, f_ref), 3)


@cocotb.test()
async def search_cannot_succeed_slow_line(dut):
    """A line too slow for 500 MHz in every band: band 0 is kept and the search fails."""
    f_ref = 500 * MHZ
    nominal_blocks = nominal()
    shortest = min(delay(nominal_blocks, band, nominal_blocks.window[1]) for band in BANDS)
    blocks = scaled(nominal_blocks, 1.6 / f_ref / shortest)
    await search_fails(Loop(dut, "search_cannot_succeed_slow_line", blocks, f_ref), 0)


def two_period_blocks(f_ref):
    """Band 0 at T and band 1 at 2T at the preset, with a line that passes every edge."""
    blocks = nominal()
    period = 1 / f_ref
    scale = {0: period / delay(blocks, 0, blocks.preset_v)}
    slow = 2 * period / delay(blocks, 1, blocks.preset_v)
    scale.update({band: slow for band in blocks.tuning if band != 0})
    tuning = {band: (np.asarray(vcntl), np.asarray(values) * scale[band])
              for band, (vcntl, values) in blocks.tuning.items()}
    stall_ratio = {band: 9.0 for band in blocks.tuning}
    return replace(blocks, tuning=tuning, stall_ratio=stall_ratio)


@cocotb.test()
async def pattern_two_periods(dut):
    """00110011 at D = 2T is long and never short: the search steps to the faster band."""
    f_ref = 400 * MHZ
    blocks = two_period_blocks(f_ref)
    loop = Loop(dut, "pattern_two_periods", blocks, f_ref)
    release, locked_at = await lock_from_reset(loop, expected_band=0)
    if release is not None:
        bands = loop.search_bands(release)
        loop.check(bands[:2] == [1, 0], f"search visits bands {bands}, expected 1 then 0")
        seen = [r.q[:8] for r in loop.records if r.state == SEARCH and r.band == 1]
        loop.check(seen and seen[-1] == (0, 0, 1, 1, 0, 0, 1, 1),
                   f"band 1 reads {seen[-1] if seen else None} at the preset (scenario)")
        loop.check(not loop.records[release].search_failed, "search_failed stays clear")
    loop.check(not loop.presets(), "no restart")
    loop.finish()


@cocotb.test()
async def missing_pulses(dut):
    """Four missing reference pulses in lock: the flags stay exclusive and lock comes back."""
    loop = Loop(dut, "missing_pulses", nominal(), 400 * MHZ)
    release, locked_at = await lock_from_reset(loop)
    if locked_at is not None:
        await loop.run(40)
        gap = len(loop.records)
        await loop.run(4, reference=False)
        await loop.run(TIMEOUT_CYCLES)
        after = loop.records[gap:]
        loop.check(not any(r.over and r.under for r in after), "model flags never both set")
        loop.check(not any(r.status_over and r.status_under for r in after),
                   "status flags never both set")
        loop.check(all(r.locked for r in after[-64:]), "locked again, and held, after the gap")
        loop.check(not loop.presets(), "no restart")
        loop.check(not any(r.search_failed for r in after), "search_failed stays clear")
        loop.figures["flag_cycles"] = sum(1 for r in after if r.over or r.under)
        lost = loop.first(lambda r: r.loss_of_lock, gap)
        loop.figures["loss_of_lock"] = lost is not None
        back = loop.first(lambda r: r.locked, lost) if lost is not None else None
        if back is not None:
            loop.figures["relock_cycles"] = back - gap
    loop.finish()


@cocotb.test()
async def override_off_from_preset(dut):
    """override_disable written during the first preset: a conventional DLL from the preset."""
    loop = Loop(dut, "override_off_from_preset", nominal(), 400 * MHZ)
    release, locked_at = await lock_from_reset(loop, override_disable=True)
    write_at = loop.first(lambda r: not r.override_enable)
    loop.check(write_at is not None and loop.records[write_at].preset,
               "override_enable drops while the preset holds")
    if write_at is not None:
        tail = loop.records[write_at:]
        loop.check(not any(r.over or r.under for r in tail), "no flag with the override off")
        loop.check(not any(r.override_enable for r in tail), "override_enable stays low")
        loop.check(loop.records[write_at].state == PRESET, "the write restarts the preset")
    loop.check(not loop.presets(), "no restart after release")
    if locked_at is not None:
        await loop.run(64)
        loop.check(all(r.locked for r in loop.records[locked_at:]), "lock holds")
    loop.finish()


@cocotb.test()
async def band_override(dut):
    """A band forced by the register and handed back, then forced during a commanded restart."""
    f_ref = 400 * MHZ
    blocks = nominal()
    loop = Loop(dut, "band_override", blocks, f_ref)
    release, locked_at = await lock_from_reset(loop)
    searched = loop.records[release].band if release is not None else 1
    forced = [band for band in sorted(blocks.tuning, key=lambda b: abs(b - searched))
              if band != searched and vcntl_for(blocks, band, 1 / f_ref) is not None]
    loop.check(forced, "another band reaches the period (scenario)")
    forced = forced[0] if forced else (searched + 1) % 4
    loop.figures["forced_band"] = forced

    word = control_word(band_override=forced)
    loop.write(word)
    await loop.run(2)
    written = len(loop.records) - 1
    await loop.run(TIMEOUT_CYCLES)
    tail = loop.records[written:]
    loop.check(all(r.band == forced and r.status_band == forced for r in tail),
               f"band {forced} driven and reported from the write on")
    loop.check(all(r.control == word for r in tail), "control reads back the write")
    loop.check(all(r.locked for r in tail[-LOCK_CYCLES:]), f"locked in band {forced}")
    loop.check(abs(loop.last().error) < 0.01 * loop.period,
               f"model phase error {loop.last().error / 1e-12:.1f} ps in band {forced}")
    loop.check(not loop.presets(), "the band override does not restart")
    loop.figures["loss_of_lock"] = bool(loop.last().loss_of_lock)

    loop.write(control_word())
    await loop.run(2)
    loop.check(loop.last().band == searched, "band handed back to the search")
    loop.check(not loop.presets(), "no restart")

    # restart by the register, then the band forced again in the middle of the search
    loop.write(control_word(restart=True))
    await loop.run(2)
    record = loop.last()
    loop.check(record.preset and record.state == PRESET and not record.locked,
               "the restart bit asserts the preset at once")
    loop.check(record.control == 0, "the restart bit is not stored")
    searching = await loop.run_until(lambda r: r.state == SEARCH, PRESET_CYCLES + 4)
    loop.check(searching is not None, "the search starts after the preset")
    loop.write(control_word(band_override=forced))
    await loop.run(3)
    record = loop.last()
    loop.check(not record.preset and record.band == forced,
               "a band forced during the search releases the preset at once")
    relocked = await loop.run_until(lambda r: r.locked, START_LIMIT)
    loop.check(relocked is not None, f"locked in band {forced} after the restart")
    loop.check(not any(r.search_failed for r in loop.records), "search_failed stays clear")
    loop.finish()


@cocotb.test()
async def override_written_with_flag_and_locked(dut):
    """override_disable written while over holds, and cleared again while locked."""
    blocks = nominal()
    slow = max(blocks.tuning, key=lambda band: delay(blocks, band, blocks.preset_v))
    rates = [rate * MHZ for rate in (400, 450, 500)]
    f_ref = next((rate for rate in rates if delay(blocks, slow, blocks.preset_v) * rate > 1.55),
                 rates[-1])
    loop = Loop(dut, "override_written_with_flag_and_locked", blocks, f_ref)
    loop.check(delay(blocks, slow, blocks.preset_v) * f_ref > 1.55,
               f"band {slow} starts above 1.5T (scenario)")
    loop.figures["f_ref_mhz"] = round(f_ref / MHZ)
    expected_bands = {band for band, _ in search_results(blocks, f_ref)}

    await loop.start()
    loop.write(control_word(band_override=slow))
    flagged = await loop.run_until(lambda r: not r.preset and r.status_over, START_LIMIT)
    loop.check(flagged is not None, "over holds after release in the forced band")

    # first write, while over holds
    loop.write(control_word(override_disable=True))
    await loop.run(2)
    written = len(loop.records) - 1
    record = loop.records[written]
    loop.check(record.preset and record.state == PRESET, "the write asserts the preset at once")
    loop.check(not record.override_enable, "override_enable low from the write")
    loop.check(loop.records[written - 1].status_over, "over held when the write landed")
    locked_at = await loop.run_until(lambda r: r.locked, START_LIMIT)
    release = loop.releases(written)
    loop.check(release and loop.records[release[0]].band in expected_bands,
               f"the search chooses band {sorted(expected_bands)} again")
    loop.check(locked_at is not None, "conventional loop locks after the restart")
    loop.check(not any(r.over or r.under for r in loop.records[written:]), "no flag meanwhile")

    # second write, while locked
    if locked_at is not None:
        await loop.run(16)
        loop.write(control_word(override_disable=False))
        await loop.run(2)
        second = len(loop.records) - 1
        record = loop.records[second]
        loop.check(loop.records[second - 1].locked, "locked when the write landed")
        loop.check(record.preset and record.state == PRESET and record.override_enable,
                   "the write asserts the preset and the override at once")
        again = await loop.run_until(lambda r: r.locked, START_LIMIT)
        loop.check(again is not None, "self-correcting loop locks after the restart")
        loop.check(len(loop.presets(written + 1)) == 1, "one restart for the second write")
    loop.check(not any(r.search_failed for r in loop.records), "search_failed stays clear")
    loop.finish()


@cocotb.test()
async def long_healthy_lock(dut):
    """Thousands of cycles in lock with constant q: no restart and no loss of lock."""
    loop = Loop(dut, "long_healthy_lock", nominal(), 400 * MHZ)
    release, locked_at = await lock_from_reset(loop)
    if locked_at is not None:
        await loop.run(64)
        start = len(loop.records)
        await loop.run(10000)
        tail = loop.records[start:]
        loop.check(all(r.q[:8] == LOCK_PATTERN for r in tail),
                   "q constant at the lock pattern (scenario)")
        loop.check(all(r.locked for r in tail), "locked throughout")
        loop.check(not any(r.loss_of_lock for r in tail), "no loss of lock")
        loop.figures["cycles_in_lock"] = len(tail)
    loop.check(not loop.presets(), "no restart")
    loop.finish()


@cocotb.test()
async def phase9_on_sampling_edge(dut):
    """Phase 9 within a few ps of the synchronizers' edge, seeded jitter: no restart."""
    loop = Loop(dut, "phase9_on_sampling_edge", nominal(), 488 * MHZ, seed=6,
                phase9_on_sampling_edge=True, jitter_ps=3)
    release, locked_at = await lock_from_reset(loop)
    await loop.run(400)
    offsets = loop.phase9_offsets_ps
    loop.check(any(o < 0 for o in offsets) and any(o > 0 for o in offsets),
               "phase 9 edges fall on both sides of the sampling edge (scenario)")
    loop.check(not loop.presets(), "no restart")
    loop.check(not any(r.search_failed for r in loop.records), "search_failed stays clear")
    loop.check(loop.last().locked, "locked at the end")
    loop.check(loop.metastable_samples > 50,
               f"{loop.metastable_samples} samples in the aperture (scenario)")
    loop.figures["phase9_edges"] = len(offsets)
    loop.figures["metastable_samples"] = loop.metastable_samples
    loop.finish()


def stalled_blocks(f_ref, blocks=None, spread=0.3):
    """Every band stalls above 1.02T, and band 0 cannot get below 1.05T, where q1 to q8 still
    run and read the lock pattern. With no spread every band is band 0."""
    blocks = nominal() if blocks is None else blocks
    period = 1 / f_ref
    vcntl = np.linspace(0.1, 0.6, 6)
    tuning = {band: (vcntl, period * (1.05 + 0.2 * (0.6 - vcntl)) * (1 + spread * band))
              for band in blocks.tuning}
    return replace(blocks, tuning=tuning, stall_ratio={band: 1.02 for band in blocks.tuning},
                   running_in_stall={band: 8 for band in blocks.tuning})


@cocotb.test()
async def stalled_line(dut):
    """A stalled line is a line fault, found from the phase 9 count and never from q."""
    f_ref = 400 * MHZ
    loop = Loop(dut, "stalled_line", stalled_blocks(f_ref), f_ref)
    await loop.start()
    limit = (MAXIMUM_RESTARTS + 1) * (PRESET_CYCLES + 4 * SETTLE_CYCLES + TIMEOUT_CYCLES + 4)
    failed_at = await loop.run_until(lambda r: r.state == FAILED, limit)
    releases = loop.releases()
    restarts = loop.presets()
    loop.check(restarts, "the stalled line is restarted")
    for release, restart in zip(releases, restarts):
        flagged = any(r.status_over or r.status_under for r in loop.records[release:restart])
        if not flagged:
            loop.check(restart - release <= 2 * 16 + 4,
                       f"line fault {restart - release} cycles after release")
        passed = sum(r.phase9_edges for r in loop.records[release:release + 16])
        loop.check(passed < 12, f"phase 9 passed {passed} edges in 16 cycles (scenario)")
    released = [r for r in loop.records if r.state in (ACQUIRE, LOCKED, LOST)]
    loop.check(released and all(r.q[:8] == LOCK_PATTERN for r in released[2:]),
               "q reads the lock pattern in the stalled line (scenario)")
    loop.check(not any(r.locked for r in loop.records), "never locked")
    loop.check(failed_at is not None, "search_failed after three restarts")
    loop.check(len(restarts) == MAXIMUM_RESTARTS, f"{len(restarts)} restarts")
    loop.finish()


def narrow_blocks(share):
    """Bands with a share of their nominal reach in log delay, about the preset."""
    blocks = nominal()
    tuning = {}
    for band, (vcntl, values) in blocks.tuning.items():
        centre = delay(blocks, band, blocks.preset_v)
        tuning[band] = (np.asarray(vcntl), centre * (np.asarray(values) / centre) ** share)
    return replace(blocks, tuning=tuning)


def out_of_reach(blocks, start_rate, end_rate):
    """The band chosen at start_rate cannot reach end_rate, and the one chosen there can."""
    start_band, _ = choose_band(blocks, start_rate)
    end_band, _ = choose_band(blocks, end_rate)
    return (vcntl_for(blocks, start_band, 1 / end_rate) is None
            and vcntl_for(blocks, end_band, 1 / end_rate) is not None)


@cocotb.test()
async def loss_without_recovery(dut):
    """The reference leaves the band's reach: loss_of_lock, then a restart 256 cycles later."""
    start_rate, end_rate = 500 * MHZ, 350 * MHZ
    shares = (0.4, 0.3, 0.2)
    share = next((share for share in shares
                  if out_of_reach(narrow_blocks(share), start_rate, end_rate)), shares[-1])
    blocks = narrow_blocks(share)
    loop = Loop(dut, "loss_without_recovery", blocks, start_rate)
    loop.check(out_of_reach(blocks, start_rate, end_rate),
               "the step leaves the band's reach and the next band reaches it (scenario)")
    loop.figures["rate_step_mhz"] = [round(start_rate / MHZ), round(end_rate / MHZ)]
    loop.figures["reach_share"] = share

    release, locked_at = await lock_from_reset(loop)
    if locked_at is not None:
        await loop.run(16)
        step = len(loop.records)
        loop.change_rate(end_rate)
        lost = await loop.run_until(lambda r: r.loss_of_lock, 64)
        loop.check(lost is not None, "loss_of_lock after the step")
        restart = await loop.run_until(lambda r: r.preset, TIMEOUT_CYCLES + 16)
        loop.check(restart is not None, "restart after the loss")
        if lost is not None and restart is not None:
            loop.check(abs(restart - lost - TIMEOUT_CYCLES) <= 2,
                       f"restart {restart - lost} cycles after the loss, the timeout is 256")
            loop.check(not any(r.locked for r in loop.records[lost:restart]), "no relock")
        relocked = await loop.run_until(lambda r: r.locked, START_LIMIT)
        loop.check(relocked is not None, "locked at the new rate after the restart")
        expected = {band for band, _ in search_results(blocks, end_rate)}
        loop.check(loop.last().band in expected,
                   f"band {loop.last().band}, expected {sorted(expected)}")
        loop.check(loop.last().loss_of_lock, "loss_of_lock stays set")
        loop.check(len(loop.presets(step)) == 1, "one restart")
    loop.finish()


# duty loop controls

def skewed():
    """The nominal line with a duty error of its own."""
    return replace(nominal(), duty_error=LINE_DUTY_ERROR)


def duty_error(record):
    return record.d_fall - record.period


async def lock_and_release(loop):
    """Lock from reset and run the released duty loop; the cycle at which duty_release rose."""
    release, locked_at = await lock_from_reset(loop)
    if locked_at is None:
        return None
    await loop.run(DUTY_RUN_CYCLES)
    released = loop.first(lambda r: r.duty_release, locked_at)
    loop.check(released == locked_at + 1,
               f"duty_release rises {None if released is None else released - locked_at} cycles "
               "after locked, one expected")
    if released is not None:
        tail = loop.records[released:]
        loop.check(all(r.duty_release and not r.duty_zero for r in tail),
                   "the duty loop stays released in lock")
    return released


def check_zero_level(loop, start, end):
    """vduty at vdd/2 from ZERO_CYCLES after start on, while duty_zero holds up to end."""
    worst = zero_error(loop.records, loop.blocks.vdd / 2, min(start + ZERO_CYCLES, end), end)
    loop.check(worst is not None and worst <= VDUTY_ZERO_V,
               f"vduty within {VDUTY_ZERO_V * 1e3:.0f} mV of vdd/2 while duty_zero holds "
               f"(worst {'none' if worst is None else f'{worst * 1e3:.3f}'} mV)")


async def hold_and_return(loop, upset, limit):
    """Cycles at which duty_release fell after the upset began and rose again, and the check
    that vduty is held in between and locked returns without a restart."""
    fall = loop.first(lambda r: not r.duty_release, upset)
    if fall is None:
        fall = await loop.run_until(lambda r: not r.duty_release, limit)
    loop.check(fall is not None, "duty_release falls after the upset")
    back = None
    if fall is not None:
        back = await loop.run_until(lambda r: r.duty_release, limit)
        loop.check(back is not None, f"duty_release back within {limit} cycles")
    if back is not None:
        loop.check(loop.records[back].locked and loop.records[back - 1].locked,
                   "duty_release back only after relock")
        drift = loop.check_vduty_held(fall, back)
        loop.figures["duty_hold_cycles"] = back - fall
        loop.figures["vduty_hold_drift_uv"] = round(drift * 1e6, 3)
        await loop.run(64)
        loop.check(all(r.duty_release for r in loop.records[back:]), "released after the return")
    loop.check(not loop.presets(), "no restart")
    loop.check(not any(r.search_failed for r in loop.records), "search_failed stays clear")
    return fall, back


@cocotb.test()
async def duty_release_after_lock(dut):
    """duty_zero from reset to the release, duty_release one edge after locked."""
    loop = Loop(dut, "duty_release_after_lock", skewed(), 400 * MHZ)
    released = await lock_and_release(loop)
    loop.check(released is not None, "the duty loop is released")
    if released is not None:
        loop.check(all(r.duty_zero and not r.duty_release for r in loop.records[:released]),
                   "duty_zero high and duty_release low from reset to the release")
        check_zero_level(loop, 0, released)
        start = abs(duty_error(loop.records[released]))
        end = abs(duty_error(loop.last()))
        loop.check(end <= max(start, DUTY_ERROR_S),
                   f"D_fall - T from {start / 1e-12:.1f} ps at the release to {end / 1e-12:.1f} ps")
        loop.figures["duty_error_release_ps"] = round(duty_error(loop.records[released]) / 1e-12, 2)
        loop.figures["duty_error_end_ps"] = round(duty_error(loop.last()) / 1e-12, 2)
        loop.figures["vduty_end_v"] = round(loop.last().vduty, 5)
    loop.check(not loop.presets(), "no restart")
    loop.finish()


@cocotb.test()
async def duty_hold_loss_of_lock(dut):
    """A step of the line delay loses lock with no flag: the duty loop is held from the loss
    to the relock and released again, with no restart."""
    blocks = skewed()
    loop = Loop(dut, "duty_hold_loss_of_lock", blocks, 400 * MHZ)
    released = await lock_and_release(loop)
    if released is not None:
        before = loop.last()
        slow = scaled(blocks, STEP_RATIO * loop.period / before.delay)
        loop.check(vcntl_for(slow, before.band, loop.period) is not None,
                   f"band {before.band} of the slower line still reaches T (scenario)")
        step = len(loop.records)
        loop.change_line(slow)
        lost = await loop.run_until(lambda r: r.loss_of_lock, 2 * LOCK_CYCLES)
        loop.check(lost is not None, "loss_of_lock after the step")
        loop.check(not any(r.status_over or r.status_under for r in loop.records[step:]),
                   "no flag up to the loss (scenario)")
        if lost is not None:
            loop.check(loop.records[lost - 1].duty_release and not loop.records[lost].duty_release,
                       "duty_release falls with the loss of lock")
            fall, back = await hold_and_return(loop, lost, TIMEOUT_CYCLES)
            step_v = loop.records[lost].vduty - before.vduty
            loop.figures["vduty_step_mv"] = round(step_v * 1e3, 3)
    loop.finish()


@cocotb.test()
async def duty_hold_missing_pulses(dut):
    """Four missing reference pulses in lock: the duty loop is held from the upset to the
    relock and released again, with no restart."""
    loop = Loop(dut, "duty_hold_missing_pulses", skewed(), 400 * MHZ)
    released = await lock_and_release(loop)
    if released is not None:
        before = loop.last()
        gap = len(loop.records)
        await loop.run(4, reference=False)
        fall, back = await hold_and_return(loop, gap, TIMEOUT_CYCLES)
        loop.figures["loss_of_lock"] = bool(loop.last().loss_of_lock)
        if fall is not None:
            loop.check(fall - gap <= 8, f"duty_release falls {fall - gap} cycles after the gap")
            loop.figures["vduty_gap_mv"] = round((loop.records[fall].vduty - before.vduty) * 1e3, 3)
    loop.finish()


@cocotb.test()
async def duty_hold_line_fault(dut):
    """The line stalls in lock with q still at the lock pattern: duty_release falls with the
    restart that the watchdog's line fault starts, and vduty is held through the restarts."""
    blocks = skewed()
    loop = Loop(dut, "duty_hold_line_fault", blocks, 400 * MHZ)
    released = await lock_and_release(loop)
    if released is not None:
        before = loop.last()
        stalled = stalled_blocks(loop.f_ref, blocks, spread=0)
        loop.change_line(stalled)
        stall = len(loop.records)
        restart = await loop.run_until(lambda r: r.preset, 3 * 16 + 4)
        loop.check(restart is not None, "the stalled line restarts the sequence")
        if restart is not None:
            loop.check(all(r.locked and r.duty_release for r in loop.records[stall:restart]),
                       "locked and released up to the restart (scenario)")
            record = loop.records[restart]
            loop.check(record.state == PRESET and not record.locked and not record.duty_release,
                       "duty_release falls with the restart")
            await loop.run(TIMEOUT_CYCLES)
            loop.check(not any(r.duty_release or r.duty_zero for r in loop.records[restart:]),
                       "held, not zeroed, through the restarts")
            drift = loop.check_vduty_held(restart, len(loop.records))
            loop.figures["restart_cycles_after_stall"] = restart - stall
            loop.figures["vduty_hold_drift_uv"] = round(drift * 1e6, 3)
            loop.figures["vduty_offset_mv"] = round((before.vduty - blocks.vdd / 2) * 1e3, 3)
    loop.finish()


@cocotb.test()
async def duty_hold_flag_in_lock(dut):
    """A flag and two samples away from the lock pattern, too short to lose lock: the duty loop
    is held from the flag until the lock pattern has filled 32 samples again."""
    loop = Loop(dut, "duty_hold_flag_in_lock", skewed(), 400 * MHZ)
    released = await lock_and_release(loop)
    if released is not None:
        upset = len(loop.records)
        loop.glitch(OVER_PATTERN, over=1, cycles=2)
        fall, back = await hold_and_return(loop, upset, 2 * LOCK_CYCLES)
        tail = loop.records[released:]
        loop.check(all(r.locked and not r.loss_of_lock and r.state == LOCKED for r in tail),
                   "locked throughout, no loss of lock")
        if fall is not None:
            loop.check(fall == upset + 1, f"duty_release falls {fall - upset} cycles after the "
                       "flag is driven, one expected")
            loop.check(loop.records[fall].status_over, "over reported as duty_release falls")
        if fall is not None and back is not None:
            loop.check(back - fall > LOCK_CYCLES,
                       f"held {back - fall} cycles, more than the 32 of the lock pattern")
    loop.finish()


@cocotb.test()
async def duty_disable_while_locked(dut):
    """duty_disable set in lock returns the duty loop to zero skew, and clearing it releases the
    loop again, neither with a restart."""
    loop = Loop(dut, "duty_disable_while_locked", skewed(), 400 * MHZ)
    released = await lock_and_release(loop)
    if released is not None:
        state = loop.last().state
        loop.figures["vduty_before_v"] = round(loop.last().vduty, 5)
        loop.write(control_word(duty_disable=True))
        await loop.run(2)
        written = loop.first(lambda r: r.duty_disable, released)
        loop.check(written is not None, "control reads back duty_disable")
        await loop.run(4 * ZERO_CYCLES)
        if written is not None:
            record, previous = loop.records[written], loop.records[written - 1]
            loop.check(previous.duty_release and not record.duty_release and record.duty_zero,
                       "duty_release falls and duty_zero rises on the write")
            loop.check(all(r.duty_disable and r.duty_zero and not r.duty_release
                           for r in loop.records[written:]), "held at zero while disabled")
            check_zero_level(loop, written, len(loop.records))

        loop.write(control_word())
        await loop.run(2)
        cleared = loop.first(lambda r: not r.duty_disable, written or released)
        loop.check(cleared is not None, "control reads back duty_disable clear")
        await loop.run(64)
        if cleared is not None:
            record = loop.records[cleared]
            loop.check(record.duty_release and not record.duty_zero,
                       "duty_release rises and duty_zero falls on the write that clears it")
            loop.check(all(r.duty_release for r in loop.records[cleared:]), "released again")
        tail = loop.records[released:]
        loop.check(all(r.locked and not r.loss_of_lock for r in tail), "locked throughout")
        loop.check(all(r.state == state for r in tail), "the sequencer state never changes")
        loop.check(all(not r.preset for r in tail), "no preset")
    loop.check(not loop.presets(), "no restart")
    loop.finish()
