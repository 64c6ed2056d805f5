Limiter comparators too small for their margin to the window
============================================================

The pump's window limiter compares vcntl with vlo and vhi from a 55k/190k/55k divider. At ff
(vdd = 0.735 V) both thresholds lie only 15.5 mV outside the control window, against 22 mV and
28 mV at tt and ss. The comparators had their input pairs at m=16 and their loads and gain-stage
devices at m=8. All of them run in weak inversion, so a load's threshold draw reaches the input at
about its full size. In the pfdcp bench at ff, seed 1009 then tripped the lower comparator at the
window bottom (see the note on the pump limiter tripping at the window bottom at ff).

We measured the thresholds in a DC sweep of vcntl on the pump alone (band 3, both sources steered
to dump), with the same seeded draws that the pfdcp bench gives the pump (seeds 1000 to 1029,
10 mV / sqrt(m) per device). The threshold is where dnen or upcut crosses vdd/2. The sweeps were
decks written for this note and not kept (schematic, ff), on the pump of commit 4eddefd before the
change and of commit 8ca8f5c after it.

==========================================  ===========  ===========
Figure at ff                                before       after
==========================================  ===========  ===========
Lower threshold, nominal                    134.5 mV     134.5 mV
Lower threshold spread, 1 sigma             6.6 mV       3.3 mV
Highest lower threshold, seeds 1000-1019    150.5 mV     142.5 mV
Margin to the window bottom                 2.4 sigma    4.7 sigma
Upper threshold, nominal                    600.5 mV     600.5 mV
Upper threshold spread, 1 sigma             4.0 mV       3.0 mV
Lowest upper threshold, seeds 1000-1019     591.5 mV     593.5 mV
Margin to the window top                    3.9 sigma    5.3 sigma
==========================================  ===========  ===========

The lower comparator is now four times its old size and the upper one twice, tails and gain
stages included, so current densities and the copy ratio of the gain stage hold and the nominal
thresholds do not move. The upper comparator's tail and current source are biased from vbn, and
four times their gate load there would have slowed the replica loop, so that side stops at 2x.
With its NMOS pair the upper comparator had the smaller spread to begin with.

A 20 mV step of vcntl across each threshold, fed through 1 kOhm with a 0.2 ns edge, shows the
comparators as fast as before at ff (decks written for this note and not kept, on the same two
pumps). The lower one cuts in 0.24 ns (was 0.22 ns) and the upper one in 0.22 ns. Releases take
0.24 ns and 0.32 ns. The same deck with a 0.1 ns edge and a 5 ps step stopped with a time step too
small at the return edge, so we kept the slower edge and a 2 ps step.

The pump deck (``signoff sim signoff/shudlx.toml pump --corner CORNER`` at tt, ss and ff on commit
8ca8f5c) gives the same window as before at every corner (half-current points 125 mV and
vdd - 125 mV at tt, 135 mV and vdd - 130 mV at ff), the same worst current mismatch (0.13%, 0.94%
and 0.10%) and the same down settling time. The block's supply current in band 3 rises by 22 uA at
tt (189 uA to 211 uA), 29 uA at ss and 25 uA at ff, which is about 15 uW at tt. The runs before the
change are the same command of 20 December 2026 on the pump of commit 4eddefd, whose pump, bias and
filter netlists are those above but for the comparators.

The pulse steps of the same deck differ a little more than before (0.58% at tt, was 0.41%, and
4.35% at ff, was 4.10%). The pfdcp bench below reads the static offset that results.

With 20 seeds, the pfdcp bench finds no run in which the limiter acts, at any corner. Every seed's
offset lies within 0.12 ps of the runs before the change (``signoff sim signoff/shudlx.toml
pfdcp --corner CORNER`` on commit 0030a8a), and seed 1009 at the window bottom at ff now
reads -0.23 ps.

==========================  ===========  ===========  ===========
pfdcp bench, 20 seeds       tt           ss           ff
==========================  ===========  ===========  ===========
limiter_runs                0            0            0
offset_ps (at most 10)      4.75         6.95         4.12
==========================  ===========  ===========  ===========

The runs are ``signoff sim signoff/shudlx.toml pfdcp --corner CORNER`` at tt, ss and ff on commit
8ca8f5c (schematic).
