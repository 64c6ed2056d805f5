#!/usr/bin/env python3
"""Lock figures of the behavioural loop run (benches/loop_behavioural.sp)."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from shudlx import loop, spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file of the behavioural run")
    parser.add_argument("--table", help="write the cycle table here")
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--period", type=float, default=2.5e-9)
    args = parser.parse_args()

    time, columns = spice.read_wrdata(args.data, 15)
    rows, errors = loop.cycles(time, columns[:10], *columns[10:], args.vdd, args.period)
    if args.table:
        loop.write_table(rows, args.table)
    locked, cycle, static = loop.lock_figures(errors, args.period)
    print(f"locked = {int(locked)}")
    print(f"lock_cycles = {cycle}")
    if locked:
        print(f"static_phase_error_ps = {abs(static) * 1e12:.3f}")
    return 0 if locked else 1


if __name__ == "__main__":
    sys.exit(main())
