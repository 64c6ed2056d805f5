Pump limiter trips at the window bottom at ff
=============================================

At ff the pfdcp bench's worst offset was 5.03 ps, from seed 1009 at the window bottom, while the
same seed read -0.54 ps and -1.03 ps at the middle and top (``signoff sim signoff/shudlx.toml
pfdcp --corner ff`` on commit 019a0cb, before the change in the note on longer steps and one-cycle
drifts, schematic). The drift of that run did not hold steady. Cycle by cycle it jumped between -330
and +580 uV, where every other run repeats within 10 uV.

A rerun of that deck with the pump's inner nodes recorded, made for this note and not kept, showed
dnen, the lower comparator's enable of the down rail switch, low through the first two cycles and
then switching between the rails from one cycle to the next, with vcntl within 0.5 mV of 0.150 V.
The limiter's reference vlo sits at 0.135 V at ff (vdd = 0.735 V), so this seed's comparator trips
about 15 mV above it, at the window bottom itself. At tt and ss vlo lies 22 mV and 28 mV below the
window bottom. The four-cycle fit averaged the swings into a plausible number and hid the fault. The
2.9 ps step trial in the note Loop bench past its CI time, which moved one seed at ff from 5.0 ps to
10.3 ps, was probably reading the same swings rather than a step error.

The bench now records dnen and upcut, counts the runs in which the limiter cut a source after the
held cycle (limiter_runs), and stops with an error that names them, since the offset is not defined
there. With 20 seeds it finds that run alone at ff (limiter_runs = 1) and none at tt or ss
(``signoff sim signoff/shudlx.toml pfdcp --corner CORNER`` on commit 0030a8a). The margin between
the limiter and the window against comparator mismatch was not fixed then, so the bench failed at ff
until it was.

The comparators were then enlarged, the lower one to four times and the upper one to twice its size,
which halves the lower threshold's spread at ff (see the note on limiter comparators too small for
their margin to the window). With 20 seeds the bench at ff finds no limiter run and a worst offset
of 4.12 ps, with seed 1009 at -0.23 ps at the window bottom (schematic, ``signoff sim
signoff/shudlx.toml pfdcp --corner ff`` on commit 8ca8f5c).
