"""Transfer bench: the transistor loop's closed-loop transfer at f_ref / 10 from reference phase modulation."""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import ripple as ripple_bench  # noqa: E402
from shudlx import ripple, spice, transfer  # noqa: E402
from model import blocks as blk  # noqa: E402
from model import measure  # noqa: E402

# CI runs the widest case alone: ff at 110 C and its own supply, where the PTAT pump runs 1.7 times
# its cold current and band 3 at 320 MHz has the highest gain that the model bench found at ff at
# 110 C and either supply. There the search finds every band short and keeps band 3. With
# TRANSFER_ALL=1 each corner also runs where the model bench's a peaks, in the band that the search
# keeps: 400 MHz in band 1 at tt, 335 MHz in band 2 at ss and 345 MHz in band 2 at ff. CI's CPU time
# does not hold those runs as well.
CASES = {
    "tt": [],
    "ss": [],
    "ff": [(320e6, 110.0, 3)],
}
MORE_CASES = {
    "tt": [(400e6, None, 1)],
    "ss": [(335e6, None, 2)],
    "ff": [(345e6, None, 2)],
}


def corner_header(header, temp, folder):
    """The corner's header, at another temperature when temp is given."""
    if temp is None:
        return header
    text = Path(header).read_text()
    lines = re.findall(r"^\.temp\s+\S+\s*$", text, re.MULTILINE)
    if len(lines) != 1:
        raise measure.MeasurementError(f"{header} holds {len(lines)} .temp lines, 1 expected")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(text.replace(lines[0], f".temp {temp:g}"))
    return path


def lock_voltage(band, rate, vdd, header, netlist, folder):
    """vcntl at which the band's chain table gives one period, and the preset voltage."""
    preset_v = ripple_bench.preset_voltage(vdd, header, netlist, folder)
    table, _ = ripple_bench.line_table(band, vdd, header, netlist, folder)
    line = ripple_bench.LineModel(preset_v, {band: table}, {}, vdd)
    v_lock = blk.vcntl_for(line, band, 1 / rate)
    if v_lock is None:
        raise measure.MeasurementError(f"band {band} does not reach {1e9 / rate:.3f} ns")
    return v_lock, preset_v


def run_case(rate, temp, band, vdd, header, netlist, workdir, step=transfer.STEP):
    name = f"{rate / 1e6:.0f}MHz" + ("" if temp is None else f"_{temp:g}C")
    folder = Path(workdir) / name
    header = corner_header(header, temp, folder)
    timing = ripple.Timing(rate)
    # The chain's lock voltage puts the top level within about 10 ps of lock, which the settling cycles
    # take out.
    v_start, preset_v = lock_voltage(band, rate, vdd, header, netlist, folder)
    print(f"{name}: band {band}, preset {preset_v:.4f} V, chain puts D = T at {v_start:.4f} V", file=sys.stderr)
    run, (time, phases, others) = transfer.run_deck(timing, band, v_start, header, netlist, folder, step)
    found = transfer.figures(run, time, phases, others, vdd, timing, table=folder / "transfer_cycles.csv")
    return name, found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--case", action="append", default=None, metavar="MHZ:BAND[@TEMP]",
                        help="a rate in MHz and a band, with a temperature in C after @, in place of the "
                             "corner's cases")
    parser.add_argument("--step-ps", type=float, default=transfer.STEP * 1e12,
                        help="largest time step of the transfer runs in ps")
    args = parser.parse_args()
    header, netlist, workdir = spice.signoff_env()
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError):
        raise measure.MeasurementError("SIGNOFF_VDD or SIGNOFF_CORNER is unset or not a number") from None
    if args.case:
        cases = []
        for text in args.case:
            point, _, temp = text.partition("@")
            rate, _, band = point.partition(":")
            cases.append((float(rate) * 1e6, float(temp) if temp else None, int(band)))
    else:
        process = os.environ.get("SIGNOFF_PROCESS", corner)
        if process not in CASES:
            raise measure.MeasurementError(f"no transfer cases for process {process!r}")
        every = os.environ.get("TRANSFER_ALL", "0")
        if every not in ("0", "1"):
            raise measure.MeasurementError(f"TRANSFER_ALL must be 0 or 1, got {every!r}")
        cases = MORE_CASES[process] + CASES[process] if every == "1" else CASES[process]
        if not cases:
            raise measure.MeasurementError(f"no transfer case at {corner} unless TRANSFER_ALL=1")

    result = {}
    for rate, temp, band in cases:
        name, found = run_case(rate, temp, band, vdd, header, netlist, workdir, args.step_ps * 1e-12)
        result[f"h_fref10_{name}"] = found["h_fref10"]
        result[f"phase_fref10_deg_{name}"] = found["phase_fref10_deg"]
    result["h_fref10_max"] = max(value for key, value in result.items() if key.startswith("h_fref10_"))

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"transfer bench: {(cpu.ru_utime + cpu.ru_stime) / 60:.1f} CPU-minutes of ngspice", file=sys.stderr)
    for key, value in result.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, ValueError) as error:
        print(f"transfer bench failed: {error}", file=sys.stderr)
        sys.exit(1)
