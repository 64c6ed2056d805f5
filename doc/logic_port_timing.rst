Logic port timing
=================

The control logic samples q1 to q8, over and under on the rising edge of ref_clk. These inputs come
from the analog side, where the sample latches load q on the rising edge of clk (the output of
phase 0's clock buffer) and the decode's flag registers load over and under on the rising edge of
clk_b, which comes from phase 0's complement tap and rises as clk falls. Every input is therefore a
register output, and the decode's gates only set up the flag registers. They do not add to the
delay at the logic's pins. Both clocks follow ref_clk through stage 0 of the line, so the input
delays depend on the stage delay, and we measure them at the longest and the shortest stage delay.
clk falling is also the edge on which the detectors arm, so its delay from ref_clk shows how much
time a logic output that has settled half a reference period after ref_clk has in hand.

What was simulated
------------------

The figures come from the schematic. Each run is the whole transistor top level (circuits/shudlx.sp)
in the deck of the loop bench's hold run, with vcntl and vduty held by their start switches for the
whole run. vduty sits at its zero-skew level (vdd/2), and every q, over and under carries 1 fF for
the logic's input pin. All delays are taken at vdd/2 and counted from the ref_clk rising edge that
launched the transition.

========  ==================================================================================
Line      Condition
========  ==================================================================================
long      band 3, 320 MHz, vcntl stepped from the preset (vdd/2) to the window bottom (0.15 V)
          at the second reference edge; figures from the seven cycles after the bias settled
short     band 0, 500 MHz, vcntl at vdd - 0.15 V from the start
========  ==================================================================================

q only changes when the line crosses a threshold, so the runs move the line. The long run toggles q
while the line slows from the preset to the window bottom. We did not start it at the bottom,
because the top level found no operating point there at tt and ff, and at ss the line then lost
pulses. In the short run the reference is high for 0.8T in every third cycle, which toggles the
phases that are sampled late in the period. In both runs override_enable falls for three cycles,
so the flag that the line sets (over in the long run, under in the short one) is cleared on a
clk_b edge and set again three cycles later.

Only clean cycles enter the clk and flag figures, which means cycles whose reference edge and the
edge before it are half a period apart. In the short run, the cycle after a wide one starts after
a short low time and was left out. The q figures add the clk to q delay of every q edge in the run
to the ref_clk to clk delay of the clean cycles, which spread by 1.4 ps at most. In the short run
the latest q edge of the clean cycles, timed directly from ref_clk, agreed with the sum within
0.1 ps at every corner.

The run was made by ``python3 scripts/port_timing.py`` (``--corner tt,ss,ff`` is the default) on
commit 4f51965, with the script and its tests uncommitted work on top of it. It runs
``signoff sim`` for the three corners at once, each running its two decks one after the other.

Results
-------

Delays in ps from the ref_clk rising edge, except clk to q, which is counted from clk rising.
clk rising is the latest of the clean cycles:

======  =====  ==========  =======  ========  ==========  ===========  ============  ===============
Corner  Line   clk rising  clk to   Latest q  Earliest q  Latest flag  Earliest      clk falling
                           q                                           flag          (detectors arm)
======  =====  ==========  =======  ========  ==========  ===========  ============  ===============
tt      long   700.8       16.9 to  723.4     716.8       2314.2       2303.6        2289.8 to
                           22.6                                                      2292.1
tt      short  143.5       17.0 to  166.1     160.4       1190.7       1178.6        1166.5 to
                           22.5                                                      1166.8
ss      long   683.5       23.0 to  714.4     705.1       2297.2       2290.3        2263.5 to
                           31.0                                                      2265.4
ss      short  174.6       23.2 to  205.5     197.3       1232.4       1219.0        1199.3 to
                           31.0                                                      1199.7
ff      long   675.2       13.1 to  692.9     687.6       2278.5       2269.1        2260.0 to
                           17.7                                                      2260.2
ff      short  119.5       13.1 to  137.1     132.4       1157.7       1147.5        1139.1 to
                           17.6                                                      1139.3
======  =====  ==========  =======  ========  ==========  ===========  ============  ===============

The latest input transition is over at 2314.2 ps (tt, long line, 320 MHz), and the earliest is q8
at 132.4 ps (ff, short line, 500 MHz). These are the figures for ``set_input_delay -max`` and
``-min``. The flags change about half a period after ref_clk, so their delay grows with the period
and with any duty error of the reference, which was 50% here. At 320 MHz they leave the logic
811 ps before the next ref_clk edge at tt.

clk falls 1139 to 1200 ps after ref_clk at 500 MHz, 139 to 200 ps after half a period, and 2260
to 2292 ps at 320 MHz, 698 to 730 ps after half a period. That is the time a logic output settled
at half a period has in hand before the detectors arm.

The long line at ss is faster than at tt (5.42 ns against 5.70 ns at the window bottom in the line
bench), so its clocks come earlier there.

Limits
------

A phase edge that reaches its latch within the latch's aperture can leave q late by more than the
clk to q delays above. This happens only while the line moves across a threshold, as in the band
search, and the input delays do not cover it. The runs have no mismatch, no
supply noise and the wire load of CI (0.15 fF on each local net).
