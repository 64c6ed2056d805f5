"""Model bench: the blocks measured at the corner, then the loop model over 320 to 500 MHz."""

import argparse
import importlib
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from shudlx import behavioural_line, spice  # noqa: E402
from model import blocks as blk  # noqa: E402
from model import loop, measure, noise, rows  # noqa: E402
from benches import pfdcp  # noqa: E402

WORKERS = 2
LOOP_WORKERS = 4
LOOP_RATE = 400e6
LINE_GRID = 0.002
LAG_BAND = 0


def corner_number(name):
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise measure.MeasurementError(f"SIGNOFF_{name.upper()} is unset or not a number") from None
    if not math.isfinite(value):
        raise measure.MeasurementError(f"SIGNOFF_{name.upper()} is not finite")
    return value


def simulate(name, title, body, stop, header, netlist, workdir, includes=()):
    deck = spice.deck_text(title, body, header, netlist, includes)
    return spice.run(deck, name, workdir, stop_time=stop)


def measure_blocks(vdd, header, netlist, workdir, workers=WORKERS, loop_only=False):
    """Every block measurement, slowest decks first, and the pump lag.

    loop_only measures what the transistor loop and the model's step beside it read, and no pump lag.
    """
    params = {name: corner_number(name) for name in ("rscale", "cscale", "wire_cap")}
    c_loop = measure.loop_capacitance(Path(netlist).read_text(), params)
    workdir = Path(workdir)

    jobs, logs, skews = {}, {}, {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        def submit(name, folder, title, body, stop=None, includes=()):
            jobs[folder] = pool.submit(simulate, name, f"model bench, {title}", body, stop, header, netlist,
                                       workdir / folder, includes)

        def submit_pump(band, side):
            folder = f"pump{band}_{side}"
            jobs[folder] = pool.submit(pump_sweep, vdd, band, side, header, netlist, workdir / folder)

        def submit_skew(band, offset):
            body, launch, period, stop = measure.skew_deck(band, vdd, offset)
            folder = f"skew{band}_{offset * 1e3:+.0f}mV"
            submit("skew", folder, f"line skew, band {band}, vduty {offset * 1e3:+.0f} mV", body, stop)
            skews[band, offset] = (folder, launch, period)

        def collect():
            logs.update({folder: future.result() for folder, future in jobs.items()})
            jobs.clear()

        chain_points = {}
        for band in reversed(blk.BANDS):
            body, chain_points[band], stop = measure.chain_deck(band, vdd)
            submit("chain", f"chain{band}", f"line chain, band {band}", body, stop)
        body, stop, step_at = measure.line_lag_deck(vdd)
        submit("line_lag", "line_lag", "line lag after a small vcntl step", body, stop, ["circuits/delay_line.sp"])
        if not loop_only:
            body, stop, low_step_at = measure.line_lag_deck(vdd, period=measure.LINE_LAG_LOW_PERIOD,
                                                            start=measure.LINE_LAG_LOW)
            submit("line_lag", "line_lag_low", "line lag after a small vcntl step, low vcntl", body, stop,
                   ["circuits/delay_line.sp"])
            submit("lag", "lag", "pump lag after a vcntl step", *measure.lag_deck(vdd, LAG_BAND))
            gain_points = [vdd / 2 if point is None else point for point in measure.PUMP_GAIN_POINTS]
            for point in gain_points:
                folder = f"pump_gain_{point * 1e3:.0f}mV"
                jobs[folder] = pool.submit(pump_gain_run, folder, point, header, netlist, workdir / folder, vdd)
        for band in blk.BANDS:
            for side in ("up", "down"):
                submit_pump(band, side)
        if not loop_only:
            for band in blk.BANDS:
                submit("override", f"override{band}", f"override, band {band}", *measure.override_deck(band, vdd))
        # the band search reads every band at zero skew, and the loop the other levels of its own band
        for band in reversed(blk.BANDS):
            for offset in (0.0,) if loop_only else measure.SKEW_OFFSETS:
                submit_skew(band, offset)
        if not loop_only:
            submit("duty_pump", "duty_pump", "duty pump currents", measure.duty_pump_deck(vdd))
            submit("duty_detector", "duty_detector", "duty detector pulse limit", *measure.duty_detector_deck(vdd))
        submit("sampling_clock", "sampling_clock", "sampling clock", *measure.sampling_clock_deck(vdd))
        collect()

        tuning, stalls = {}, {}
        for band in blk.BANDS:
            delays, ratios = measure.chain_results(workdir / f"chain{band}" / "chain.dat", chain_points[band], vdd)
            vcntl = [point[0] for point in chain_points[band]]
            tuning[band] = (vcntl, delays)
            stalls[band] = (vcntl, ratios)
        pump = {band: measure.pump_results(workdir / f"pump{band}_up" / "pump_up.dat",
                                           workdir / f"pump{band}_down" / "pump_down.dat", vdd)
                for band in blk.BANDS}
        presets = [measure.preset_voltage(logs[f"pump{band}_up"]) for band in blk.BANDS]
        preset_v = presets[0]
        line_lag, change, rms = measure.line_lag_results(workdir / "line_lag" / "line_lag.dat", step_at)
        if not loop_only:
            low_lag, low_change, low_rms = measure.line_lag_results(workdir / "line_lag_low" / "line_lag.dat",
                                                                    low_step_at, measure.LINE_LAG_LOW_PERIOD)
            line_lags = ((measure.LINE_LAG_LOW, vdd / 2), (low_lag, line_lag))
        sample_delay = measure.sample_delay_results(workdir / "sampling_clock" / "sampling_clock.dat", vdd)

        if loop_only:
            zero = {band: skew_levels(workdir, vdd, *skews[band, 0.0]) for band in blk.BANDS}
            search = measure.build(vdd, c_loop, preset_v, pump, tuning, stalls, None, line_lag,
                                   measure.loop_duty_blocks(vdd, zero, sample_delay))
            loop_band, failed = loop.choose_band(search, LOOP_RATE)
            if failed:
                raise measure.MeasurementError(f"the search fails at {LOOP_RATE / 1e6:.0f} MHz")
            for offset in measure.SKEW_OFFSETS:
                if offset:
                    submit_skew(loop_band, offset)
            collect()

    skew = {band: {} for band in blk.BANDS}
    for (band, offset), job in skews.items():
        skew[band][offset] = skew_levels(workdir, vdd, *job)

    print(f"line lag after a {measure.LINE_LAG_STEP * 1e3:.0f} mV step: {line_lag * 1e9:.3f} ns, delay "
          f"{change * 1e12:.1f} ps, fit rms {rms * 1e12:.2f} ps", file=sys.stderr)
    if not loop_only:
        print(f"line lag from {measure.LINE_LAG_LOW:.3f} V: {low_lag * 1e9:.3f} ns, delay {low_change * 1e12:.1f} ps, "
              f"fit rms {low_rms * 1e12:.2f} ps", file=sys.stderr)
    for band in blk.BANDS:
        print(f"band {band} at vcntl {vdd / 2:.3f} V: D_rise, D_fall (ns) at vduty offsets " + ", ".join(
            f"{offset * 1e3:+.0f} mV {rise * 1e9:.4f} {fall * 1e9:.4f}"
            for offset, (rise, fall) in sorted(skew[band].items())), file=sys.stderr)
    if loop_only:
        print(f"sampling clock delay {sample_delay * 1e12:.1f} ps", file=sys.stderr)
        duty = measure.loop_duty_blocks(vdd, {band: skew[band][0.0] for band in blk.BANDS}, sample_delay,
                                        skew[loop_band])
        return measure.build(vdd, c_loop, preset_v, pump, tuning, stalls, None, line_lag, duty), None

    override = {}
    for band in blk.BANDS:
        found = measure.override_results(workdir / f"override{band}" / "override.dat", vdd, c_loop, pump, band)
        for side, values in found.items():
            override[f"{side}{band}"] = values
    lag = measure.lag_results(workdir / "lag" / "lag.dat", 1.0 / LOOP_RATE)
    down_lag = measure.lag_response(workdir / "lag" / "lag.dat")
    print("pump lag after a {:.0f} mV step, share of the settled current at 1, 2, 4, 8 cycles: {}".format(
        measure.LAG_STEP * 1e3, {side: [f"{100 * share:.2f}%" for share in shares]
                                 for side, shares in lag.items()}), file=sys.stderr)
    duty_pump = measure.duty_pump_results(workdir / "duty_pump" / "duty_pump.dat", vdd)
    c_duty = measure.port_capacitance(Path(netlist).read_text(), params, "duty_pump", 6)
    limit = measure.duty_limit_results(workdir / "duty_detector" / "duty_detector.dat", vdd)
    points, up, down, idle = duty_pump
    middle = int(np.argmin(np.abs(points)))
    print(f"duty pump {up[middle] * 1e6:.3f} uA up, {down[middle] * 1e6:.3f} uA down at the zero level, "
          f"idle at most {np.max(np.abs(idle)) * 1e9:.2f} nA, capacitor {c_duty * 1e15:.1f} fF; "
          f"duty detector pulse limit {limit * 1e12:.1f} ps; sampling clock delay {sample_delay * 1e12:.1f} ps",
          file=sys.stderr)
    duty = measure.duty_blocks(vdd, skew, duty_pump, c_duty, limit, sample_delay)
    plain = measure.build(vdd, c_loop, preset_v, pump, tuning, stalls)
    shares = []
    for point in gain_points:
        drifts = logs[f"pump_gain_{point * 1e3:.0f}mV"]
        icp = blk.icp(plain, measure.PUMP_GAIN_BAND, point)
        shares.append(measure.pump_gain_share(drifts, measure.PUMP_GAIN_OFFSET, c_loop, icp))
        print(f"detector and pump at {point:.3f} V, phase 9 at -5, 0, +5 ps: vcntl drifts "
              + " ".join(f"{d * 1e6:.2f}" for d in drifts) + f" uV a cycle, small-signal gain {shares[-1]:.3f} "
              f"of Icp {icp * 1e6:.2f} uA over {c_loop * 1e12:.3f} pF", file=sys.stderr)
    return measure.build(vdd, c_loop, preset_v, pump, tuning, stalls, override, line_lag, duty,
                         down_lag=down_lag, line_lags=line_lags, pump_gain=(gain_points, shares)), lag


def pump_gain_run(name, point, header, netlist, folder, vdd):
    """vcntl drifts a cycle of the pfdcp bench's detector and pump deck with phase 9 at -5, 0 and +5 ps."""
    offset = measure.PUMP_GAIN_OFFSET
    try:
        found = pfdcp.measure_run(name, point, header, netlist, folder, vdd, (-offset, 0.0, offset))
    except pfdcp.MeasurementError as error:
        raise measure.MeasurementError(f"{name}: {error}") from None
    if found["offset"] is None:
        raise measure.MeasurementError(f"{name}: the pump's limiter acted")
    return found["drifts"]


def pump_sweep(vdd, band, side, header, netlist, folder):
    """One pump sweep, run again with the usual op ladder where source stepping alone fails.

    Source stepping lost the bias's operating point in the lag deck at tt, though every sweep tried
    found its points.
    """
    title = f"model bench, pump {side} current, band {band}"
    try:
        return simulate("pump", title, measure.pump_deck(vdd, band, side), None, header, netlist, folder)
    except spice.SimulationError as error:
        print(f"pump sweep {side}, band {band}: {error}; again with gmin stepping", file=sys.stderr)
        return simulate("pump", title, measure.pump_deck(vdd, band, side, ladder=True), None, header, netlist,
                        folder)


def skew_levels(workdir, vdd, folder, launch, period):
    return measure.skew_results(Path(workdir) / folder / "skew.dat", vdd, launch, period)


def model_lag(blocks, deck):
    """The model's down current after the lag deck's step, printed beside the deck's."""
    vdd = blocks.vdd
    delays = [n / LOOP_RATE for n in measure.LAG_CYCLES]
    shares = loop.down_lag_shares(blocks, LOOP_RATE, LAG_BAND, vdd / 2 - measure.LAG_STEP / 2, measure.LAG_STEP,
                                  measure.LAG_RAMP, delays)
    print("down current after the {:.0f} mV step, off its settled value at {} cycles: deck {}, model {}".format(
        measure.LAG_STEP * 1e3, ", ".join(str(n) for n in measure.LAG_CYCLES),
        " ".join(f"{100 * share:.2f}%" for share in deck["down"]),
        " ".join(f"{100 * share:.2f}%" for share in shares)), file=sys.stderr)
    return largest_share(shares)


def largest_share(shares):
    """The largest of the shares, in percent."""
    values = np.asarray(shares, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasurementError(f"lag shares {shares!r} are missing or not finite")
    return 100 * float(np.max(values))


def describe(blocks, loop_only=False):
    """The measured blocks, on stderr, so the run log shows what the model was given."""
    override = "" if loop_only else (f"override {blocks.override_fraction:.3f} T at {blocks.override_scale:.3f} "
                                     f"Icp up, {blocks.override_scale_down:.3f} Icp down, ")
    lines = [f"loop capacitor {blocks.c_loop * 1e12:.4f} pF, preset {blocks.preset_v:.4f} V, "
             f"window {blocks.window[0]:.4f} to {blocks.window[1]:.4f} V, "
             f"{override}line lag {blocks.line_lag * 1e9:.3f} ns"]
    for band in blk.BANDS:
        vcntl, delays = blocks.tuning[band]
        table = " ".join(f"{v:.3f}:{d * 1e9:.3f}" for v, d in zip(vcntl, delays))
        lines.append(f"band {band}: D(ns) {table}, stall {blocks.stall_ratio[band]:.3f} T, "
                     f"Icp {blk.icp(blocks, band, blocks.preset_v) * 1e6:.2f} uA")
    print("\n".join(lines), file=sys.stderr)


def loop_bench(blocks, header, netlist, workdir):
    """The transistor loop at 400 MHz in the band of the search, and the model's step beside it."""
    loopbench = importlib.import_module("shudlx.loopbench")

    band, failed = loop.choose_band(blocks, LOOP_RATE)
    if failed:
        raise measure.MeasurementError(f"the search fails at {LOOP_RATE / 1e6:.0f} MHz")
    v_lock = blk.vcntl_for(blocks, band, 1.0 / LOOP_RATE)
    if v_lock is None:
        raise measure.MeasurementError(f"band {band} does not reach {1e9 / LOOP_RATE:.3f} ns")
    # the behavioural line follows the model's curve across the window, points 2 mV apart at most
    low, high = blocks.window
    line_vcntl = np.linspace(low, high, int(np.ceil((high - low) / LINE_GRID)) + 1)
    line_delays = blk.delay(blocks, band, line_vcntl)
    plant = loop.Plant(blocks, LOOP_RATE, band, loopbench.start_voltage(blocks.window))
    errors = [plant.cycle(band, False, True).error for _ in range(loopbench.SETTLE_MOST)]
    cycles = loopbench.settle_length(errors, 1.0 / LOOP_RATE)
    print(f"settling run of {cycles} cycles, from the model's settling at the corner", file=sys.stderr)
    handle = loopbench.start(band=band, v_lock=v_lock, vdd=blocks.vdd, window=blocks.window,
                             line_vcntl=line_vcntl, line_delays=line_delays, line_lag=blocks.line_lag,
                             skew=behavioural_line.Skew.from_blocks(blocks, band),
                             header=header, netlist=netlist, workdir=workdir, settle_cycles=cycles)
    return band, handle


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--loop", action="store_true",
                        help="also run the transistor loop at 400 MHz and compare its phase step with the model")
    args = parser.parse_args()
    header, netlist, workdir = spice.signoff_env()
    vdd = corner_number("vdd")
    if args.loop:
        spice.priority = spice.FOREGROUND

    # The transistor decks wait for the blocks, so the loop bench measures them on more processes.
    blocks, lag = measure_blocks(vdd, header, netlist, workdir,
                                 spice.workers(LOOP_WORKERS if args.loop else WORKERS), args.loop)
    describe(blocks, args.loop)
    model_lag_pct = None if lag is None else model_lag(blocks, lag)

    handle = None
    if args.loop:
        band, handle = loop_bench(blocks, header, netlist, workdir)

    # the model's rows over every rate are the model bench's; the loop bench has its own
    result = {}
    if not args.loop:
        # the noise decks run beside the rows, which use no ngspice
        with ThreadPoolExecutor(max_workers=spice.workers(WORKERS)) as decks, ThreadPoolExecutor(max_workers=1) as runner:
            noise_job = runner.submit(noise.run, blocks, header, netlist, workdir, simulate, decks)
            result, records = rows.figures(blocks)
            jitter, details = noise_job.result()
        print("rj_rms_ps, rj_line_ps, rj_pump_ps and rj_cmos_ps are random jitter estimated from .noise at "
              "the bias points and the stage ISF, not simulated jitter: " + ", ".join(
                  f"{name} {value:.4g}" for name, value in details.items()), file=sys.stderr)
        result.update(jitter)
        for record in records:
            missing = record.get("duty_missing")
            print(f"{record['f_ref'] / 1e6:.0f} MHz: band {record['band']}, a {record['a']}, small-signal "
                  f"{record['a_small']}, lag {record['lag']} T, "
                  f"locks {record['lock_self_correcting']}, {record['lock_two_periods']}, "
                  f"{record['lock_longest']}, {record['lock_preset']}, relock {record['relock']}, "
                  f"a_d {record.get('a_d')}, coupled bandwidth {record['bandwidth']} to "
                  f"{record.get('bandwidth_high')} Hz, knob reach {record.get('duty_reach')} s, "
                  f"duty settle {record.get('duty_settle')}, missing pulses (D_fall move, D_fall - D_rise change) "
                  f"{missing}, flag reversals (over then under, under then over) by run "
                  f"{record['reversals']}, override steps in T {record['steps']}", file=sys.stderr)
        print(f"the bandwidth rows hold up to {result['duty_scale_limit']:.3g} times the duty pump's "
              f"current (a_d up to {result['duty_scale_limit'] * result['a_d_max']:.4g})", file=sys.stderr)

    if handle is not None:
        loopbench = importlib.import_module("shudlx.loopbench")
        figures = loopbench.finish(handle, predict=lambda step, cycles: loop.step_response(
            blocks, LOOP_RATE, band, step, cycles))
        result.update(figures)

    if lag is not None:
        result["pump_lag_pct"] = 100 * max(max(shares) for shares in lag.values())
        result["pump_lag_model_pct"] = model_lag_pct
    result["line_lag_ns"] = blocks.line_lag * 1e9
    for name, value in result.items():
        if value is None:
            print(f"{name} has no value", file=sys.stderr)
            continue
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, ValueError, ImportError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
