Line bench stops at ff with the long shifter tail
=================================================

With the level shifter's tail at sixteen 500 nm fins, the line bench at ff stopped in its band 0
fast run with "Timestep too small, trouble with node in_p" at 0.344 ns, the first reference edge,
while tt and ss ran to the end (working tree of 2026-12-21 on commit 019a0cb, run
/work/runs/linebias/line_ff1). The line bias of that commit stops the same deck at the same time,
and with the shifter of commit 019a0cb (one 20 nm tail device) both biases run the deck past
2 ns, so the shifter change and not the bias brings it on.

The line bench at ff was rerun with the shifter of commit 019a0cb (run /work/runs/linebias/line_ff2).
The longer tail brought nothing to the shifter's matching (note: level shifter edge error under
mismatch), so the shifter went back to its single 20 nm tail device, with which the line bench runs
at every corner.
