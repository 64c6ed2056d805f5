Line delay follows the supply through the bias floor
====================================================

The first runs of the ripple bench put 10 mV peak to peak of 50 MHz on the whole supply of the
transistor loop, locked at 400 MHz, and judged the rising edges of clk9_p over two ripple periods
against a T/9 grid tied to the reference. The figure came to 37.8 ps at tt, 31.6 ps at ss and
27.4 ps at ff, against a limit of 15 ps (schematic, ``signoff sim signoff/shudlx.toml
ripple --corner CORNER`` on commit 23c1f0f with the ripple bench that landed in commit 019a0cb). The
same run at tt with a quiet supply (the bench's ``--ripple-mv 0``) gives 2.3 ps, most of it the 8/9
sawtooth of the 1.7 ps static error.

Phase 9 against the next reference edge swings by 31.5 ps at tt, so the line's delay moves by about
3 ps per mV of supply, where the budget allows 0.8. The loop corrects about a quarter of an error
each cycle and cannot follow a ripple that lasts eight reference cycles, so nearly all of it reaches
the output. With the ripple on the delay line and its bias alone, and the rest of the IP on a quiet
supply, the output gives 33.7 ps (a variant of the bench's deck made for this note and not kept).
The difference between the two runs, edge by edge, is 4.1 ps peak to peak, which is the share of the
reference buffer, level shifters, combiner, output buffers and loop core, about 0.4 ps per mV
against the 0.3 budgeted.

An operating point of the line bias at the tt lock voltage (0.342 V) shows the cause. The tail
current rises by 1.4% for 10 mV more supply, and about 85% of that comes through the floor resistor.
Its current is the PMOS diode's node over 33 kOhm, and that node sits one Vsg below the supply and
follows it almost one for one. Since the stage delay goes as one over the tail current, 1.4% of
2.5 ns is about 34 ps, close to what the loop run shows. The replica keeps the swing nearly constant
(vbp follows the supply to within 6%), so the swing is not the problem.

Note that the bias and the stages can't be judged apart this way. With the ripple on the bias alone
the output moved by 113 ps (again a variant made for this note and not kept), because vbp then moves
against load devices whose sources sit on the quiet supply, which the replica is built to avoid.

No fix is in place yet. The floor needs a current that does not follow the supply, for example a
device held from a voltage referenced to ground in place of the resistor. The rest of the tail
current then moves by about 0.2% for 10 mV, about 6 ps at tt. Any new floor must still meet the
bottom ratio described in the note on the floor current.

Attempt 1
---------

The floor resistor was replaced by a floor reference of its own, inline in the line bias. Rref,
from vdd, carries the source-gate voltage of Nref over its resistance. Nfol passes that current to
the NMOS diode Ndiode, and Ncopy returns a copy to Nref's drain, which closes a loop that holds the
current at Vsg(Nref) / Rref whatever the supply. Nfloor copies Ndiode into sum under a wider slvt
device on the same gate, which holds Nfloor's drain near 0.16 V while sum rides on the supply.
A start-up (pull-up, sense and kick devices as in the pump's PTAT bias) turns the reference on, and
2 pF on its gate node filters the noise of the reference above about 30 MHz.

A longer channel on the floor device would not have done instead of the cascode. In the ASAP7
models an rvt device at 0.3 V on the gate moves by 0.23% for 10 mV more Vds at 80 nm and by
0.19% at 1 um, since weak-inversion drain dependence is hardly shorter there. With an ideal
floor current, a DC deck of the bias and one loaded stage left the tail current moving by 0.37% for
10 mV at the tt lock point: 0.17% from the mirror Nmirror, whose drain sits at vbn while Nsum's sits
at one Vsg, 0.13% from the stage tails, whose drains follow the supply at about half, and 0.07%
from Nctl, whose drain is sum. Nsum and Nmirror are therefore both cascoded from the reference's
node gb, which sits two Vsg below vdd, so they keep equal drain voltages of about 0.2 V at tt.
The stage tails are left as they are.

The floor current is 13.6 uA at tt, 9.8 uA at ss and 18.1 uA at ff, against 13.6, 11.8 and 17.7 uA
for the resistor (bias with one loaded stage, vcntl = 0.15 V, working tree of 2026-12-21 on commit
019a0cb). The floor now falls a little further at ss (hot, Rref 20% up), which raises the bottom
ratio there. The table gives the tail current's rise for 10 mV more supply at the lock points of
the ripple runs above.

====== ========== ========== ============ ==========
corner vcntl (V)  resistor   reference    swing
====== ========== ========== ============ ==========
tt     0.342      1.49%      0.27%        +0.02%
ss     0.347      1.38%      0.30%        0.00%
ff     0.382      1.25%      0.27%        +0.02%
====== ========== ========== ============ ==========

The swing column is the change of vdd - vbp with the reference in place, against +0.12% to +0.17%
with the resistor. What remains of the current's rise is mostly the tail devices in the stages.

Every row of the line bench is met at the three corners (schematic, ``signoff sim
signoff/shudlx.toml line --corner CORNER`` on commit 019a0cb with the new bias, which landed in
commit 442a1ba). The bottom ratio is now 1.70 at tt, 1.71 at ss and 1.87 at ff, against 1.65, 1.60
and 1.83 before. The band 0 preset is 1.82, 1.71 and 1.61 ns and the band 3 preset 3.41, 3.18 and
3.05 ns (at ff 3% above its limit of 2.95 ns). Band 3 still passes edges at vcntl = 0 at every
corner. The ff run was made with the level shifter of commit 019a0cb, because the shifter then in
the working tree stops the band 0 fast run at ff with the old bias as well as the new one (see Line
bench stops at ff with the long shifter tail).

The ripple bench then gives 4.5 ps at tt, 7.3 ps at ss and 1.9 ps at ff, against the limit of 15 ps
and the stretch of 8 ps (schematic, ``signoff sim signoff/shudlx.toml ripple --corner CORNER`` on
commit 019a0cb with the new bias and the level shifter of that commit). Phase 9 against the next
reference edge now swings by 1.6, 3.2 and 1.6 ps. The bias's noise, referred to vcntl at tt, rises
from 22.1 to 24.4 nV per root hertz at 30 MHz and to 23.3 at 100 MHz, nearly all of it the floor
device's own noise (.noise on vbn, working tree as above). The model bench's random jitter, an
estimate from .noise and the stage ISF, moves from 4.41 to 4.69 ps at tt, from 4.03 to 4.13 ps at ss
and from 3.49 to 3.65 ps at ff, against 5 ps, and every other model row is still met (schematic,
``signoff sim signoff/shudlx.toml model --corner CORNER`` on the same tree). Degenerating Ndiode,
Ncopy and Nfloor (lvt, 7.5 kOhm each) brought the bias noise back to 22.4 nV per root hertz at
30 MHz in a DC and .noise deck with the same supply dependence, but it leaves Nfol with about 40 mV
across it at tt and has not been run on the benches.

