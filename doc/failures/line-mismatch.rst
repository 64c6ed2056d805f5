Line stage delay spread under mismatch
======================================

The architecture budgets a stage delay spread of 2% sigma for the line, with every matched device
at m = 16 or more. With every device of every stage given its own draw of 10 mV / sqrt(m), the
stage delays spread by 4.7% to 6.5% rms, so a seed's line phases alone already sit 28% to 41% of a
9x period from their places, against the 8% limit on the output period. Where two phases come
within a few tens of ps, the combiner also swallows toggles (up to 12 in three cycles at ss).

The table gives the mismatch bench runs ``/work/runs/mismatch/bench4_tt``, ``bench4_ss`` and
``bench4b_ff`` (schematic, working tree of 21 December 2026, 3.5 seeds each, stopped by the
45-minute time-out), measured with the bench's own functions. The line figures hardly depend on
the control voltage, but these runs missed some delay targets by up to 29 ps, so their period
figures are not the bench's result.

============================================  ========  ========  ========
Figure                                        tt        ss        ff
============================================  ========  ========  ========
Stage edge error, rms                         17.0 ps   12.9 ps   18.0 ps
Same, share of the stage delay                6.1%      4.7%      6.5%
Worst line phase period against the mean      40%       28%       41%
Level shifter edge error, rms                 4.7 ps    5.7 ps    4.1 ps
============================================  ========  ========  ========

With the delay on target, one seed at tt (``/work/runs/mismatch/final1_tt``, D within 0.4 ps of
T + 10 ps and T - 10 ps) gives 24.8% from the line phases alone and 95% at the output, where six
toggles were swallowed in three cycles.

The spread is set in the stage. A scratch deck of twelve stages at tt (band 1, vcntl 0.34 V,
``/work/runs/mismatch/exp/line_*_tt``, one seed, the same draws in each case) gives 12.1 ps rms
with every stage device drawn, 10.0 ps from the load halves alone, 8.6 ps from the tails alone,
5.5 ps from the input pairs and 0.1 ps from the band and base loads. All of these run in weak
inversion at about 2 uA a fin, where 10 mV / sqrt(16) moves a current by about 7%, and the load
halves set the clamp level directly.

Reaching 2% needs the tails and loads at roughly ten times their present m, or in strong inversion
on longer devices, and the pairs at about twice. The line is not changed here, and the period
deviation row cannot be met until it is.
