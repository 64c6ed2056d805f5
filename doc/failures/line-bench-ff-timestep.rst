Line bench stops at ff with the long shifter tail
=================================================

With the level shifter's tail at sixteen 500 nm fins, the line bench at ff stopped in its band 0
fast run with "Timestep too small, trouble with node in_p" at 0.344 ns, the first reference edge,
while tt and ss ran to the end (``signoff sim signoff/shudlx.toml line --corner ff`` on commit
019a0cb with this tail, which landed in commit 880859c, and the new line bias of commit 442a1ba).
The line bias of commit 019a0cb stops the same deck at the same time, and with the shifter of commit
019a0cb (one 20 nm tail device) both biases run the deck past 2 ns, so the shifter change and not
the bias brings it on.

The line bench at ff was rerun with the shifter of commit 019a0cb (the same command on commit
019a0cb with the new line bias). The longer tail brought nothing to the shifter's matching (note:
level shifter edge error under mismatch), so the shifter went back to its single 20 nm tail device,
with which the line bench runs at every corner.
