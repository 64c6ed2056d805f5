"""Closed loop on transistors at 400 MHz, started in band 3 from the preset.

The line starts near 1.7 periods at tt, so the over flag acts first and the
detector then takes the loop to lock. Prints locked, lock_cycles,
static_phase_error_ps and power_mw, and writes lock.csv for the plot.
"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from shudlx import loop, measure, spice  # noqa: E402

PERIOD = 2.5e-9
CYCLES = 46
POWER_CYCLES = 8
EDGE = 30e-12
STEP = 2e-12
RAMP = 0.5e-9
START = 2e-9
# the line bias settles and the line fills before the flags may act
PRESET_END = START + 6 * PERIOD

BODY = """
.include {root}/circuits/delay_line.sp
.include {root}/circuits/combiner.sp
.include {root}/circuits/shudlx.sp

* supplies ramp up from zero, so the operating point is the trivial one
Vdd vdd 0 pwl(0 0 {ramp} {{vdd}})
Vdrive drive 0 pwl(0 0 {ramp} {{vdd}})

* reference through its source resistance, real edges
Vck ck_source 0 pulse(0 {{vdd}} {start} {edge} {edge} {high} {period})
Rck ck_source ckref 100
* band 3, self-correcting mode, preset until the line has filled
Rband0 drive band0 1k
Rband1 drive band1 1k
Roverride drive override_enable 1k
Vpreset preset_source 0 pwl(0 {{vdd}} {preset_end} {{vdd}} {preset_fall} 0)
Rpreset preset_source preset 1k

Xdut ckref band0 band1 override_enable preset clk9_p clk9_n ref_clk over under
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 vcntl vdd 0 shudlx
Cspine_p clk9_p 0 30f
Cspine_n clk9_n 0 30f
Cref_clk ref_clk 0 2f

.ic v(vcntl)={{vdd/2}}
.tran {step} {stop}
.control
run
let sim_end = time[length(time)-1]
print sim_end
wrdata loop.dat {phases} v(vcntl) v(over) v(under) v(xdut.up) v(xdut.down) i(vdd)
.endc
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", type=int, default=CYCLES, help="reference cycles to simulate")
    args = parser.parse_args()
    header, netlist, workdir = spice.signoff_env()
    vdd = float(os.environ["SIGNOFF_VDD"])
    stop = START + args.cycles * PERIOD
    body = BODY.format(root=spice.ROOT, ramp=RAMP, start=START, edge=EDGE, high=PERIOD / 2 - EDGE, period=PERIOD,
                       preset_end=PRESET_END, preset_fall=PRESET_END + EDGE,
                       phases=" ".join(f"v(xdut.phase{k})" for k in range(10)), step=STEP, stop=stop)
    deck = spice.deck_text("shudlx closed loop", body, header, netlist)
    spice.run(deck, "loop", workdir, stop_time=stop)
    time, columns = spice.read_wrdata(Path(workdir) / "loop.dat", 16)
    phases, (vcntl, over, under, up, down, supply) = columns[:10], columns[10:]
    rows, errors = loop.cycles(time, phases, vcntl, over, under, up, down, vdd, PERIOD, start=PRESET_END)
    loop.write_table(rows, Path(workdir) / "lock.csv")
    locked, cycle, static = loop.lock_figures(errors, PERIOD)
    power = measure.mean_power(time, -supply, vdd, time[-1] - POWER_CYCLES * PERIOD, time[-1], PERIOD)

    print(f"locked = {int(locked)}")
    print(f"lock_cycles = {cycle}")
    if locked:
        print(f"static_phase_error_ps = {abs(static) * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")


if __name__ == "__main__":
    main()
