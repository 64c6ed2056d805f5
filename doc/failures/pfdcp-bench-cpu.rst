pfdcp bench: longer steps moved the offsets, shorter seed runs did not
======================================================================

Before the duty loop was added to it, the pfdcp bench took 17.9 CPU-minutes at tt and 17.6 at ss, in 63
runs a corner at the 1.9 ps step (`signoff sim signoff/shudlx.toml pfdcp --corner tt`, then ss,
schematic, working tree of 21 December 2026 on commit ada2b0c). Each run spends nearly all of its
time evaluating its 159 devices at the maximum step, so the CPU time follows the simulated time:
25 s for a 16.6 ns nominal run and 15 to 17 s for an 11.6 ns seed run. Several seeds in one deck
would therefore save nothing.

Longer steps moved the offsets. At 3 ps the nominal offset at the window bottom went from 0.75 ps
to 0.41 ps at tt, and the middle from 0.57 ps to 0.84 ps. On seed 1008 at the window top, 2.5 ps
and 3 ps moved the offset by -0.14 and -0.09 ps and 5 ps by -0.81 ps, so the error does not shrink
steadily with the step. A maximum step of 6 ps or 10 ps with a shorter print step, with and without
`trtol=1`, aborted at the first ref edge with a time step too small at node ref. The step stays
at 1.9 ps.

Two cuts leave the figures in place:

- The seeds run at the two window points with the highest and the lowest nominal offset, which
  are the bottom and the top at tt, ss and ff. In the full runs, a seed's offset at the middle
  exceeded both of its ends in two seeds at tt (by up to 0.16 ps), six at ss (by up to 0.30 ps,
  seed 1004) and none at ff, but the worst of each corner lay at an end, 0.23, 0.34 and 0.44 ps
  above the largest magnitude at the middle.
- A seed reads its drift over one cycle at each offset instead of two. The two cycles see the
  two-cycle ripple of the window bottom with opposite signs.

The seeds' offsets then moved by -0.01 to +0.14 ps, and the worst went from 4.75 to 4.84 ps at tt,
from 6.95 to 6.99 ps at ss and from 4.12 to 4.16 ps at ff, each on the same seed and point
(`signoff sim signoff/shudlx.toml pfdcp --corner tt`, then ss and ff, schematic, working tree of
21 December 2026 on commit ada2b0c). The ff run of the bench before the change was split over two
runs of it and read back from their data files, because the machine was loaded. The shift is
upwards for nearly every seed, because the first cycle after fb moves reads a few uV low and now
carries half the weight.

The duty detector and duty_pump run in their own decks, through the loop core's two input
inverters, with one cycle at each skew and no held edge. vduty repeats its drift within 0.1 uV
from cycle to cycle, and the first compared edge after the operating point reads 1.8 uV (0.03 ps)
from the later ones at tt. The seeds run at the two knob points with the highest and the lowest
nominal offset.

The runs after the change met a machine loaded by other runs, which raised the CPU time of the
same deck by up to 2.5 times, so they took 15.5, 25.8 and 19.0 CPU-minutes at tt, ss and ff. The
work itself is the device count times the time points of every run. It fell from 63.9 million
device evaluations a corner to 27.0 million for the main detector and 17.6 million for the duty
loop, which at the 16.7 s per million of the quiet runs above is 7.5 and 4.9 CPU-minutes, 12.4
in all against 17.9 before.
