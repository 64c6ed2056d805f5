Duty pump clamp trips inside the knob's range at ss
====================================================

The pfdcp bench measures the duty detector and duty_pump with vduty at its zero level and 0.12 V
either side. At ss three of the 20 seeds (1001, 1005 and 1016) read no offset at vdd/2 - 0.12 V,
because dnen, the enable of the down source, was low from the release to the end of the run, with
vduty between 0.2125 and 0.2129 V (`signoff sim signoff/shudlx.toml pfdcp --corner ss`, schematic,
working tree of 21 December 2026 on commit ada2b0c). The bench stops there with duty_clamp_runs = 3,
in the same way as it does for the main pump's window limiter.

duty_pump places its clamp references at 0.3 and 0.7 of vdd, which is 0.2 vdd from the zero level.
That leaves 20 mV between the clamp and the knob's end at tt, but only 13 mV at ss, where vlo sits at
0.200 V. In these seeds the lower comparator's own mismatch moves its trip point past 0.2125 V, so
the loop would lose its down current before the knob reaches the end of its range. The upper
comparator has the same 13 mV at ss and did not trip in these seeds.

The other seeds give a worst duty offset of 4.51 ps at ss (seed 1009 at vdd/2 + 0.12 V), and the
tt and ff runs meet the row with 2.59 ps and 3.78 ps and no clamp run. The fix belongs in
duty_pump: either more margin between the clamp and 0.12 V at ss, within the range where duty_bias
still steers, or comparators whose offset is small against 13 mV, as was done for the main pump's
limiter.

The clamp references now lie at vdd/4 either side of the zero level, from a 50k/50k/50k/50k
divider, which is 0.166 V at ss and leaves 46 mV past the knob's end. Past 0.12 V duty_bias steers
its whole tail, so the wider span only lets a few cycles of full pulses wind up. The pfdcp bench in
`.ci/run` on a fresh clone of commit 9e66c54 (schematic) gives worst duty offsets of 3.21, 4.51 and
3.79 ps at tt, ss and ff, with no clamp run at any corner.
