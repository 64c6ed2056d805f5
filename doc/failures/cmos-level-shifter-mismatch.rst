Level shifter edge error under mismatch
=======================================

The architecture budgets 1.5 ps rms of edge error for the level shifter path. The shifter on the
committed circuit (pairs and mirror loads at m = 16, a two-fin tail and single-device output
inverters) misses it by more than three times, and none of the changes tried below reaches it at a
sensible input load and power.

All figures are at tt, schematic, from decks written for this note and not kept, on the line and
shifter of commit 26d010d. Every device of every shifter gets its own draw of 10 mV / sqrt(m), with
the private copies of ``shudlx.mismatch.draw_per_instance``. The edge error is the rms, over
shifters and over the rising and falling edges of tap and tap_b, of each edge's delay from the zero
crossing of its input against the nominal delay.

First cut
---------

Ten shifters on a twelve-stage line (band 1, vcntl at vdd/2, stage delay about 280 ps), each tap
loaded by an xor3 input and each timing tap by a clock buffer and a latch input:

========================================  ========
Devices drawn                             Edge rms
========================================  ========
all                                       5.2 ps
input pairs only                          3.8 ps
tail, output inverters and dummy only     1.4 ps
mirror loads (by difference)              3.3 ps
========================================  ========

The error is set by the input pairs and the mirror loads, not by the output inverters. The line
edge crosses zero at under 1 mV/ps, and each amplifier has about 3.5 mV rms of pair offset at
m = 16. The mirror adds nearly as much, because its PMOS run at the same current density as the
pair, so gm_p is close to gm_n.

Changes tried
-------------

To compare sizes on the same draws, a second deck drives 16 shifters from one ideal differential
ramp (0.3 V a side, 0.87 mV/ps at the crossing, through 10 kOhm) with the same loads. The copies
have the same names in every variant, so each device gets the same normal draw. The first cut
reads 4.8 ps there.

=========================================================  ========  ===========  ===========  =====================
Variant                                                    Edge rms  Tap rise     Tap fall     Power
=========================================================  ========  ===========  ===========  =====================
first cut                                                  4.81 ps   68.9 ps      67.5 ps      50.8 uW
tail at m = 16 (x1, now committed)                         4.77 ps   67.9 ps      67.4 ps      53.4 uW
x1 with all output inverters at m = 16 (x2)                4.82 ps   116.1 ps     73.9 ps      58.9 uW
x1 with mirror loads at m = 64 (x4)                        4.25 ps   85.3 ps      68.4 ps      56.3 uW
x1 with pairs and mirror loads at m = 32 (x3)              4.06 ps   93.3 ps      81.8 ps      58.1 uW
x1 with pairs and mirror loads at m = 64 (x5)              3.63 ps   134.2 ps     107.0 ps     62.3 uW
=========================================================  ========  ===========  ===========  =====================

Matching the tail and the inverters changes nothing that the deck can resolve. Larger pairs and
mirrors help far less than sqrt(m), because at the same tail current the amplifier slows down, and
they unbalance the rise and fall delays (x4 would give a duty error of -0.7% of T against the
0.5% row). Source degeneration of the mirror (3 kOhm and 6 kOhm) was worse still, at 6.1 ps and
8.0 ps, because it took the headroom of the output node.

What 1.5 ps needs
-----------------

With the amplifier speed held, the pair and mirror terms scale as 1/sqrt(m), so 1.5 ps needs
about ten times the present devices on both: roughly m = 160 on each pair device, which is about
five times the input capacitance that every line stage drives (the delay of the stage rose 9% for
four times), and about ten times the tail current to keep the slope, some 0.5 mW a shifter. The
other ways are a faster line edge at the shifter input, or a shifter whose offset is cancelled.

The tail was first put in the matched set (sixteen 500 nm fins), so that every device that sets the
amplifier's slope followed the matching rule. It moved the edge error by nothing the decks can
resolve, raised the complement skew from 2.1, 2.9 and 1.6 ps to 2.8, 4.1 and 3.0 ps at tt, ss and ff
(``signoff sim signoff/shudlx.toml cells --corner CORNER`` on commit 880859c) and the power at ff
from 75 to 85 uW, and it stopped the line bench at ff with "Timestep too small" at the first
reference edge (note: line bench stops at ff with the long shifter tail). The shifter is therefore
back at its first cut. The output inverters stay single devices, since at m = 16 they add load and
power and move nothing.

In the mismatch bench on the whole line (``signoff sim signoff/shudlx.toml mismatch --corner
CORNER`` on the working tree that became commit 880859c, with an earlier form of the bench that was
never committed, 3.5 seeds each, with the 500 nm tail) the edge error, there
``shifter_edge_rms_ps``, is 4.7 ps at tt, 5.7 ps at ss and 4.1 ps at ff, against the 1.5 ps budget.
The row stays open until the line's own spread is mended (note: line stage delay spread under
mismatch), since that sets the period deviation first.
