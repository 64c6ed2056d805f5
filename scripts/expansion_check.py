#!/usr/bin/env python3
"""Expansion check: offsets drawn as sigma/sqrt(m) against every device of m drawn on its own."""

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from shudlx import measure, spice  # noqa: E402
from shudlx.expansion import copy_subcircuit, expand  # noqa: E402
from shudlx.mismatch import apply_mismatch  # noqa: E402

PS = 1e-12
SEEDS = 30
SEED_BASE = 2000
METHODS = ("multiplier", "expanded")
CELLS = ["delay_stage", "duty_bias", "line_bias", "charge_pump", "ptat_bias"]

# pump, band 0 (the largest Icp and the least headroom)
WINDOW_EDGE = 0.15

# stage, band 1 at the preset as in the cells bench
PERIOD = 1.6e-9
EDGE = 20e-12
DRIVE_OHMS = 300
MAX_STEP = 2e-12
START = 0.2e-9
SETTLE = 1
MEASURED = 2
DUT = "delay_stage_dut"

# two-sided 95%
Z95 = 1.959964


class CheckError(RuntimeError):
    pass


# statistics

def sigma_ratio(first, second):
    """sigma(second) / sigma(first) with its 95% interval.

    The interval takes ln(s2^2 / s1^2) as normal with variance 2/(n1-1) + 2/(n2-1), the
    large-sample form for normal data.
    """
    first = measure.checked_vector("first", first, 3)
    second = measure.checked_vector("second", second, 3)
    s1, s2 = np.std(first, ddof=1), np.std(second, ddof=1)
    if s1 <= 0 or s2 <= 0:
        raise CheckError("a method with no spread cannot be compared")
    ratio = s2 / s1
    half = Z95 * math.sqrt(2 / (first.size - 1) + 2 / (second.size - 1)) / 2
    return ratio, ratio * math.exp(-half), ratio * math.exp(half)


def mean_shift(first, second):
    """mean(second) - mean(first) with its 95% interval, by the normal approximation."""
    first = measure.checked_vector("first", first, 3)
    second = measure.checked_vector("second", second, 3)
    shift = np.mean(second) - np.mean(first)
    half = Z95 * math.sqrt(np.var(first, ddof=1) / first.size + np.var(second, ddof=1) / second.size)
    return shift, shift - half, shift + half


# netlists of one seed

def pump_netlist(text, method, sigma, seed):
    if method == "expanded":
        text, _ = expand(text, ["charge_pump"])
    if seed is not None:
        text, _ = apply_mismatch(text, ["charge_pump"], sigma, seed)
    return text


def stage_netlist(text, method, sigma, seed):
    """The netlist with a copy of delay_stage, the device under test, alone given offsets."""
    dut = copy_subcircuit(text, "delay_stage", DUT)
    if method == "expanded":
        dut, _ = expand(dut, [DUT])
    if seed is not None:
        dut, _ = apply_mismatch(dut, [DUT], sigma, seed)
    return text + dut


# pump: up against down over the control window

def pump_body(vdd):
    top = vdd - WINDOW_EDGE
    middle = vdd / 2
    return f"""
Vvdd vdd 0 {vdd}
Von on 0 {vdd}
Vc vc 0 {middle}
Vmu vc cu 0
Vmd vc cd 0
Vband0 b0 0 0
Vband1 b1 0 0
Xbias_up ibias_up vdd 0 ptat_bias
Xpump_up on 0 0 on ibias_up b0 b1 cu vdd 0 charge_pump
Xbias_dn ibias_dn vdd 0 ptat_bias
Xpump_dn 0 on on 0 ibias_dn b0 b1 cd vdd 0 charge_pump
.control
option itl1=500 itl2=500
* three points, the window ends and the middle, because the expanded pump takes a minute for 41
dc vc {WINDOW_EDGE} {top + 0.001:.4f} {middle - WINDOW_EDGE:.4f}
let iup = -i(vmu)
let idn = i(vmd)
let mismatch = 200*(iup - idn)/(iup + idn)
meas dc pump_bottom_pct find mismatch at={WINDOW_EDGE}
meas dc pump_middle_pct find mismatch at={middle}
meas dc pump_top_pct find mismatch at={top}
.endc
"""


def run_pump(name, netlist, header, workdir, vdd):
    deck = spice.deck_text(f"expansion check, pump, {name}", pump_body(vdd), header, netlist)
    found = spice.measures(spice.run(deck, name, workdir))
    try:
        return {where: found[f"pump_{where}_pct"] for where in ("bottom", "middle", "top")}
    except KeyError as missing:
        raise CheckError(f"{name}: no {missing} in the log") from None


# stage: rise and fall delay of stage 1 between its real neighbours

def stage_body(vdd):
    return f"""
Vvdd vdd 0 {vdd}
Vdrive_p drive_p 0 pulse(0 {vdd} {START} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})
Vdrive_n drive_n 0 pulse({vdd} 0 {START} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})
Rdrive_p drive_p in_p {DRIVE_OHMS}
Rdrive_n drive_n in_n {DRIVE_OHMS}
Vband0 band0 0 {vdd}
Vband1 band1 0 0
Vcntl vcntl 0 {vdd / 2}
Xbias vcntl vbn vbp vdd 0 line_bias
Vduty vduty 0 {{vdd/2}}
Xduty_bias vduty skew_p skew_n vdd 0 duty_bias
Xstage0 in_p in_n o0_p o0_n vbn vbp skew_p skew_n band0 band1 vdd 0 delay_stage
Xstage1 o0_p o0_n o1_p o1_n vbn vbp skew_p skew_n band0 band1 vdd 0 {DUT}
Xstage2 o1_p o1_n o2_p o2_n vbn vbp skew_p skew_n band0 band1 vdd 0 delay_stage
Xstage3 o2_p o2_n o3_p o3_n vbn vbp skew_p skew_n band0 band1 vdd 0 delay_stage
"""


def stage_stop():
    return START + (SETTLE + MEASURED + 0.5) * PERIOD


def stage_delays(time, before, after):
    """Mean rise and fall delay from the zero crossings of two differential outputs, in the window."""
    start = START + SETTLE * PERIOD
    stop = start + MEASURED * PERIOD
    delays = {}
    for edge in ("rise", "fall"):
        launch = measure.crossings(time, before, 0, edge, start, stop)
        arrival = measure.crossings(time, after, 0, edge, start)
        if launch.size != MEASURED:
            raise CheckError(f"{launch.size} {edge} edges in the window, {MEASURED} expected")
        _, delay = measure.chained_delays([launch, arrival])
        if delay.size != MEASURED:
            raise CheckError(f"an {edge} edge did not come through the stage")
        delays[edge] = float(np.mean(delay))
    return delays["rise"], delays["fall"]


def run_stage(name, netlist, header, workdir, vdd):
    stop = stage_stop()
    control = "\n".join([
        ".control",
        f"tran {MAX_STEP} {stop} 0 {MAX_STEP}",
        f"wrdata {name}.dat v(o0_p,o0_n) v(o1_p,o1_n)",
        "let sim_end = time[length(time)-1]",
        "print sim_end",
        ".endc"])
    deck = spice.deck_text(f"expansion check, stage, {name}", stage_body(vdd) + control, header, netlist)
    spice.run(deck, name, workdir, stop_time=stop)
    time, (before, after) = spice.read_wrdata(Path(workdir) / f"{name}.dat", 2)
    rise, fall = stage_delays(time, before, after)
    return {"skew": (rise - fall) / PS, "delay": (rise + fall) / 2 / PS}


# bench, run by signoff

def corner_number(name):
    try:
        number = float(os.environ[name])
    except (KeyError, ValueError):
        raise CheckError(f"{name} is unset or not a number") from None
    if not math.isfinite(number) or number <= 0:
        raise CheckError(f"{name} = {number} is not usable")
    return number


def bench(seeds):
    header, netlist, workdir = spice.signoff_env()
    workdir = Path(workdir)
    vdd = corner_number("SIGNOFF_VDD")
    sigma = corner_number("SIGNOFF_SIGMA_VT")
    text = netlist.read_text()

    results = {}
    for method in METHODS:
        for seed in range(SEED_BASE, SEED_BASE + seeds):
            tag = f"{method}_seed{seed}"
            pump_path = workdir / f"pump_{tag}.spice"
            pump_path.write_text(pump_netlist(text, method, sigma, seed))
            stage_path = workdir / f"stage_{tag}.spice"
            stage_path.write_text(stage_netlist(text, method, sigma, seed))
            found = run_pump(f"pump_{tag}", pump_path, header, workdir, vdd)
            found.update(run_stage(f"stage_{tag}", stage_path, header, workdir, vdd))
            results[method, seed] = found
            print(f"{method} seed {seed}: " + ", ".join(f"{key} {value:.4f}" for key, value in found.items()),
                  flush=True)

    # without offsets the two methods must give the same circuit
    for method in METHODS:
        pump_path = workdir / f"pump_{method}_nominal.spice"
        pump_path.write_text(pump_netlist(text, method, sigma, None))
        stage_path = workdir / f"stage_{method}_nominal.spice"
        stage_path.write_text(stage_netlist(text, method, sigma, None))
        nominal = run_pump(f"pump_{method}_nominal", pump_path, header, workdir, vdd)
        nominal.update(run_stage(f"stage_{method}_nominal", stage_path, header, workdir, vdd))
        for key, value in nominal.items():
            unit = "ps" if key in ("skew", "delay") else "pct"
            block = "stage" if unit == "ps" else "pump"
            print(f"{block}_{key}_nominal_{method}_{unit} = {value:.4f}")

    print(f"seeds = {seeds}")
    units = {"bottom": "pct", "middle": "pct", "top": "pct", "skew": "ps", "delay": "ps"}
    for key, unit in units.items():
        prefix = f"pump_{key}" if unit == "pct" else f"stage_{key}"
        values = {method: [results[method, seed][key] for seed in range(SEED_BASE, SEED_BASE + seeds)]
                  for method in METHODS}
        ratio, low, high = sigma_ratio(values["multiplier"], values["expanded"])
        for method in METHODS:
            print(f"{prefix}_mean_{method}_{unit} = {np.mean(values[method]):.4f}")
            print(f"{prefix}_sigma_{method}_{unit} = {np.std(values[method], ddof=1):.4f}")
        shift, shift_low, shift_high = mean_shift(values["multiplier"], values["expanded"])
        print(f"{prefix}_mean_shift_{unit} = {shift:.4f}")
        print(f"{prefix}_mean_shift_low_{unit} = {shift_low:.4f}")
        print(f"{prefix}_mean_shift_high_{unit} = {shift_high:.4f}")
        print(f"{prefix}_sigma_ratio = {ratio:.4f}")
        print(f"{prefix}_sigma_ratio_low = {low:.4f}")
        print(f"{prefix}_sigma_ratio_high = {high:.4f}")


# outside CI: signoff runs the bench from a configuration of its own

def configuration(seeds):
    cells = ", ".join(f'"{cell}"' for cell in CELLS)
    return f"""include = "{ROOT / 'signoff' / 'shudlx.toml'}"

[[bench]]
name = "expansion"
command = "python3 {Path(__file__).resolve()} --bench --seeds {seeds}"
cell = [{cells}]
minutes = 180
"""


def launch(out, corner, seeds):
    out = Path(out).resolve()
    # signoff empties its --out folder, so the configuration lives beside it
    config = out.parent / f"{out.name}.toml"
    config.parent.mkdir(parents=True, exist_ok=True)
    config.write_text(configuration(seeds))
    command = ["signoff", "sim", str(config), "expansion", "--corner", corner, "-j", "1", "--out", str(out)]
    return subprocess.run(command, cwd=ROOT).returncode


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/expansion", help="signoff run folder")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", type=int, default=SEEDS, help="seeds for each method")
    parser.add_argument("--bench", action="store_true", help="run as the signoff bench itself")
    args = parser.parse_args(argv)
    if args.seeds < 3:
        parser.error("at least 3 seeds are needed for a spread")
    if args.bench:
        bench(args.seeds)
        return 0
    return launch(args.out, args.corner, args.seeds)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, CheckError, ValueError) as error:
        print(f"expansion check failed: {error}", file=sys.stderr)
        sys.exit(1)
