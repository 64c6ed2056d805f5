Mismatch bench tuned from the first edge
========================================

Each seed of the mismatch bench finds its own control voltages for D = T + 10 ps and T - 10 ps
from short runs held at fixed voltages. A short run measures the line delay of one of the first
edges after the operating point, which come through early, and the nominal runs give the early
error to add.

The first version measured the first falling edge at the nominal lock point only and took the
nominal slope from there. In a trial at tt (``signoff sim signoff/shudlx.toml mismatch --corner
tt``, one seed, on the working tree that became commit 880859c, with this first form of the bench,
which was never committed) the seed's judged runs came out at D - T = -55 ps and -75 ps instead
of +10 ps and -10 ps. The detector and the bench judge D on rising edges, and mismatch moves the
line's duty, so the falling edge's delay differed from the rising one by about 65 ps.

With the first rising edge (the same command at tt, ss and ff, with a second form of the bench, also
never committed) the misses fell to about 2 ps for seed 2000, whose first edge was 2 ps earlier than
the nominal's, but seed 2001 at tt was 9% slower than nominal and needed 14 mV more, where the
tuning curve bends, and missed by 16 ps (29 ps at worst over the three corners). The bench now reads
the second rising edge, whose early error (3.5 ps at tt) mismatch moves by about 0.4 ps, measures
each seed at the nominal lock point and again where the nominal slope puts it at T, interpolates
between the two, and fails when a judged run misses its target by more than 2 ps. In the bench of
commit 880859c at tt with one seed (``signoff sim benches/mismatch.toml mismatch --corner tt``) the
seed landed within 0.4 ps of both targets.
