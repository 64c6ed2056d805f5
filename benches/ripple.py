"""Ripple bench: deterministic jitter of the x9 output with 10 mV of 50 MHz on the supply, transistors."""

import argparse
import os
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from shudlx import ripple, spice  # noqa: E402
from model import blocks as blk  # noqa: E402
from model import loop, measure  # noqa: E402

# The ripple bench runs where the loop gain peaks, since a larger a lifts the loop's error transfer
# at 50 MHz. The model bench's a_max is 0.257 at tt (395 MHz, band 1), 0.247 at ss (335 MHz, band 2)
# and 0.319 at ff (345 MHz, band 2), from `signoff sim signoff/shudlx.toml model --corner <c>` on
# commit f3549c6 (model). The corners peak at different rates, so the bench takes ff's, the highest
# of the three. At 345 MHz the model's search chooses band 2 at every corner, with a of 0.222 at
# tt, 0.238 at ss and 0.319 at ff.
RATE = 345e6
TIMING = ripple.Timing(RATE)

PRESET_DECK = """Vdd vdd 0 {vdd}
Von on 0 {vdd}
Xfilter preset_v on vdd 0 loop_filter
.control
op
print v(preset_v)
.endc"""


@dataclass
class LineModel:
    """The part of the model's blocks that the band search reads: line tables, stall ratios and the preset.

    The window is the span of the tables, since the pump decks that give the
    limiter's window are not run here. The search reads the line with the duty
    loop at zero skew, and this bench measures neither the line's own duty
    error nor the sampling delay, so both are zero, as the search was before
    it read falling edges.
    """
    preset_v: float
    tuning: dict
    stall_ratio: dict
    vdd: float
    running_in_stall: dict = field(default_factory=lambda: {band: 3 for band in blk.BANDS})
    curves: dict = field(default_factory=dict)
    duty_error: float = 0.0
    sample_delay: float = 0.0
    skew_offset: tuple = (-1.0, 1.0)
    skew_rise: dict = field(default_factory=lambda: {band: (0.0, 0.0) for band in blk.BANDS})
    skew_fall: dict = field(default_factory=lambda: {band: (0.0, 0.0) for band in blk.BANDS})

    @property
    def window(self):
        spans = [(vcntl[0], vcntl[-1]) for vcntl, _ in self.tuning.values()]
        return max(low for low, _ in spans), min(high for _, high in spans)


def simulate(name, title, body, stop, header, netlist, folder):
    return spice.run(spice.deck_text(title, body, header, netlist), name, folder, stop_time=stop)


def preset_voltage(vdd, header, netlist, workdir):
    """vcntl that the filter's preset switch sets, from its operating point."""
    log = simulate("preset", "ripple bench, preset voltage", PRESET_DECK.format(vdd=vdd), None, header, netlist,
                   Path(workdir) / "preset")
    return measure.preset_voltage(log)


def line_table(band, vdd, header, netlist, workdir):
    """The model bench's tuning chain of one band: (vcntl, delay) rising in vcntl, and the stall ratios."""
    body, points, stop = measure.chain_deck(band, vdd)
    folder = Path(workdir) / f"chain{band}"
    simulate("chain", f"ripple bench, line chain, band {band}", body, stop, header, netlist, folder)
    delays, ratios = measure.chain_results(folder / "chain.dat", points, vdd)
    vcntl = [point[0] for point in points]
    return measure.flattened(band, vcntl, delays), dict(zip(vcntl, ratios))


def search(preset_v, tables, vdd):
    """The model's band search on the measured tables; a KeyError names a band that it needs and lacks."""
    tuning = {band: table for band, (table, _) in tables.items()}
    # the search judges the line at the preset, so the stall ratio is taken there
    stall = {band: ratios[min(ratios, key=lambda v: abs(v - preset_v))] for band, (_, ratios) in tables.items()}
    line = LineModel(preset_v, tuning, stall, vdd)
    band, failed = loop.choose_band(line, RATE)
    if failed:
        raise measure.MeasurementError(f"the band search fails at {RATE / 1e6:.0f} MHz")
    v_lock = blk.vcntl_for(line, band, 1 / RATE)
    if v_lock is None:
        raise measure.MeasurementError(f"band {band} does not reach {1e9 / RATE:.3f} ns")
    return band, v_lock, line.window


def choose_band(vdd, header, netlist, workdir):
    """Band, a first lock voltage and d ln D / d vcntl there, each band's chain run only when the search reaches it."""
    preset_v = preset_voltage(vdd, header, netlist, workdir)
    tables = {}
    while True:
        try:
            band, v_lock, _ = search(preset_v, tables, vdd)
            break
        except KeyError as missing:
            needed = missing.args[0]
            if needed in tables or needed not in blk.BANDS:
                raise
            tables[needed] = line_table(needed, vdd, header, netlist, workdir)
    delays = {b: blk.delay(LineModel(preset_v, {b: tables[b][0]}, {}, vdd), b, preset_v) for b in tables}
    print(f"preset {preset_v:.4f} V, delay there " + ", ".join(f"band {b} {d * 1e9:.3f} ns" for b, d in
                                                              sorted(delays.items()))
          + f"; band {band}, chains put D = T at {v_lock:.4f} V", file=sys.stderr)
    line = LineModel(preset_v, {band: tables[band][0]}, {}, vdd)
    slope = -blk.kd(line, band, v_lock) / blk.delay(line, band, v_lock)
    return band, v_lock, slope


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ripple-mv", type=float, default=ripple.RIPPLE_PP * 1e3,
                        help="peak-to-peak supply ripple in mV (0 gives the quiet floor)")
    parser.add_argument("--step-ps", type=float, default=ripple.STEP * 1e12,
                        help="largest time step of the lock-point and ripple runs in ps")
    args = parser.parse_args()
    header, netlist, workdir = spice.signoff_env()
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise measure.MeasurementError("SIGNOFF_VDD is unset or not a number") from None
    step = args.step_ps * 1e-12

    band, v_guess, slope = choose_band(vdd, header, netlist, workdir)
    v_start, step = ripple.find_lock_point(TIMING, band, v_guess, slope, vdd, header, netlist, workdir, step)
    _, (time, phases, others) = ripple.ripple_run(TIMING, band, v_start, header, netlist, workdir, step,
                                                  args.ripple_mv * 1e-3)
    result = ripple.figures(time, phases, others, vdd, TIMING, table=Path(workdir) / "ripple_edges.csv")
    result["band"] = band
    result["v_start"] = v_start

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ripple bench: {(cpu.ru_utime + cpu.ru_stime) / 60:.1f} CPU-minutes of ngspice", file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, ValueError) as error:
        print(f"ripple bench failed: {error}", file=sys.stderr)
        sys.exit(1)
