#!/usr/bin/env python3
"""Bring-up runs: the behavioural loop with blocks swapped for transistors, one group at a time.

Group 1 swaps the pump, its PTAT bias and the loop filter. Group 2 also swaps
the clock buffers, sampling latches, decode and detector. The whole transistor
loop is the loop bench itself. Runs at tt in build/swaps/<group>/.
"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from shudlx import loop, spice  # noqa: E402

ROOT = spice.ROOT
DIGITAL_START = "* phases and controls into the digital domain"
PUMP_START = "* pump with its window limiter"

DIGITAL = """* transistor clock buffers, samplers, decode and detector on the behavioural phases
Bphase0_b p0_b 0 v = vdd - v(p0)
Vone one_a 0 {vdd}
Xclk p0 clk vdd 0 clock_buffer
Xclk_b p0_b clk_b vdd 0 clock_buffer
""" + "".join(f"Xlatch{k} p{k} clk q{k} vdd 0 sample_latch\nXdummy{k} p{k} dummy{k} vdd 0 clock_buffer\n"
              for k in range(1, 10)) + """Xdecode q1 q2 q3 q4 q5 q6 q7 q8 clk clk_b one_a preset aover aunder aarm vdd 0 decode
Xdetector p0 p9 aarm aover aunder up up_b down down_b vdd 0 phase_detector

"""

PUMP = """* transistor pump, PTAT bias and loop filter
Xpump up up_b down down_b ibias vdd vdd vcntl vdd 0 charge_pump
Xptat ibias vdd 0 ptat_bias
Xfilter vcntl preset_gate vdd 0 loop_filter
Rpreset_gate preset preset_gate 1k
.ic v(vcntl)=0.35

"""

CELLS = {"pump": ["charge_pump", "ptat_bias", "loop_filter", "clock_buffer"],
         "digital": ["clock_buffer", "sample_latch", "decode", "phase_detector"]}


def compose(groups):
    text = (ROOT / "benches/loop_behavioural.sp").read_text()
    head, rest = text.split(DIGITAL_START, 1)
    digital, pump = rest.split(PUMP_START, 1)
    digital = DIGITAL_START + digital
    pump_body, tail = (PUMP_START + pump).split(".tran", 1)
    if "digital" in groups:
        digital = DIGITAL
    if "pump" in groups:
        pump_body = PUMP
        if "digital" not in groups:
            # the bridge's ideal edges stall the time step on a transistor gate, so clock
            # buffers drive the pump as the detector's outputs would
            for net in ("up", "up_b", "down", "down_b"):
                pump_body = pump_body.replace(f" {net} ", f" {net}_gate ", 1)
                pump_body += f"R{net} {net} {net}_drive 1k\nXbuffer_{net} {net}_drive {net}_gate vdd 0 clock_buffer\n"
    includes = [f".include {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/ngspice/7nm_TT.pm",
                ".param rscale=1 cscale=1 wire_cap=0.15f"]
    cells = sorted({cell for group in groups for cell in CELLS[group]})
    includes += [f".include {ROOT}/circuits/{cell}.sp" for cell in cells]
    title, body = head.split("\n", 1)
    return "\n".join([title] + includes) + "\n" + body + digital + pump_body + ".tran" + tail


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("groups", nargs="+", choices=sorted(CELLS))
    args = parser.parse_args()
    name = "_".join(sorted(args.groups))
    workdir = ROOT / "build/swaps" / name
    spice.run(compose(args.groups), "loop_behavioural", workdir, stop_time=100e-9)
    time, columns = spice.read_wrdata(workdir / "loop_behavioural.dat", 15)
    rows, errors = loop.cycles(time, columns[:10], *columns[10:], 0.7, 2.5e-9)
    loop.write_table(rows, workdir / "lock.csv")
    locked, cycle, static = loop.lock_figures(errors, 2.5e-9)
    print(f"swap {name}: locked = {int(locked)}, lock_cycles = {cycle}"
          + (f", static_phase_error_ps = {abs(static) * 1e12:.3f}" if locked else ""))
    return 0 if locked else 1


if __name__ == "__main__":
    sys.exit(main())
