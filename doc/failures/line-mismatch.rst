Line stage delay spread under mismatch
======================================

The architecture budgets a stage delay spread of 2% sigma for the line, with every matched device
at m = 16 or more. With every device of every stage given its own draw of 10 mV / sqrt(m), the
stage delays spread by 4.7% to 6.5% rms, so a seed's line phases alone already sit 28% to 41% of a
9x period from their places, against the 8% limit on the output period. Where two phases come
within a few tens of ps, the combiner also swallows toggles (up to 12 in three cycles at ss).

The table gives the mismatch bench at tt, ss and ff (``signoff sim signoff/shudlx.toml
mismatch --corner CORNER`` on the working tree that became commit 880859c, with an earlier form of
the bench that was never committed, schematic, 3.5 seeds each, stopped by the 45-minute time-out),
measured with the bench's own functions. The line figures hardly depend on the control voltage, but
these runs missed some delay targets by up to 29 ps, so their period figures are not the bench's
result.

============================================  ========  ========  ========
Figure                                        tt        ss        ff
============================================  ========  ========  ========
Stage edge error, rms                         17.0 ps   12.9 ps   18.0 ps
Same, share of the stage delay                6.1%      4.7%      6.5%
Worst line phase period against the mean      40%       28%       41%
Level shifter edge error, rms                 4.7 ps    5.7 ps    4.1 ps
============================================  ========  ========  ========

With the delay on target, one seed at tt (the bench of commit 880859c, ``signoff sim
benches/mismatch.toml mismatch --corner tt``, D within 0.4 ps of T + 10 ps and T - 10 ps) gives
24.8% from the line phases alone and 95% at the output, where six toggles were swallowed in three
cycles.

The spread is set in the stage. A deck of twelve stages written for this note and not kept (tt,
band 1, vcntl 0.34 V, the stage of commit 26d010d, one seed, the same draws in each case) gives
12.1 ps rms with every stage device drawn, 10.0 ps from the load halves alone, 8.6 ps from the tails
alone, 5.5 ps from the input pairs and 0.1 ps from the band and base loads. All of these run in weak
inversion at about 2 uA a fin, where 10 mV / sqrt(16) moves a current by about 7%, and the load
halves set the clamp level directly.

Reaching 2% needs the tails and loads at roughly ten times their present m, or in strong inversion
on longer devices, and the pairs at about twice.

Changes tried
-------------

The specification gives every device 10 mV whatever its fins, and a device of multiplier m is m
devices, so only the unit count averages the offset down. We therefore rebuilt the matched devices
of the stage from one-fin units. A bench of twelve stages with their real line_bias, a thirteenth
stage as load and a level shifter on every output, written for this note and not kept (band 1,
vcntl 0.34 V, tt, 400 MHz ideal drive, seeds 3001 to 3003 with the same instance names in every
variant, only the stage devices drawn), gives the spreads below (schematic, on commit 8413624 with
each variant in place of the stage).

=========================================================  ==================  =============
Variant (nfin/l/m)                                         Spread, rms         Stage delay
=========================================================  ==================  =============
first cut: pair 1/60n/16, tail 2/80n/16, loads 5/60n/16    17.4 ps, 6.4%       271 ps
V1: tail 1/80n/32, both load halves 1/60n/80               10.7 ps, 3.9%       271 ps
V2: pair 1/60n/32, tail 1/500n/64, vbp half 1/240n/290     6.1 ps, 2.3%        271 ps
V3: V2 with pair m = 64 and tail m = 128                   5.4 ps, 2.0%        271 ps
V4: V3 with pair m = 128                                   5.5 ps, 1.9%        282 ps
=========================================================  ==================  =============

V1 has the same fins and lengths as the first cut, so its delays and currents are unchanged, and it
meets every line bench row at tt, ss and ff (``signoff sim signoff/shudlx.toml line --corner
CORNER`` after the change, on commit 99a99ee). In the mismatch bench with one seed at tt (``signoff
sim benches/mismatch.toml mismatch --corner tt`` on the same commit, seed 2000) it gives a worst
output period of 17.9% against the mean, down from 95%, with 19.4% from the line phases alone,
11.4 ps rms of line edge error (4.1% of the stage), 3.7 ps from the shifters and no swallowed
toggle. V1 is the committed stage. Its band switch nodes left the model's chain deck at ff and -10 C
without an operating point, and the model's decks with line stages now carry the 1 GOhm shunt of the
loop bench.

V2 and V3 put the tails in 500 nm units and the current-source half of the load in 240 nm units,
with the bias diode and the replica of line_bias drawn alike so that the mirror ratios hold. The
long devices slow the line bias, whose poles fall from 178 MHz to 77 MHz on vbn and from 120 MHz to
49 MHz on vbp, so the line bench's held delays had not settled when it measured them. V3 at tt
(``signoff sim signoff/shudlx.toml line --corner tt`` on commit 8413624 with the V3 stage and bias)
read two stalled points (limit 0) and a band_ratio_top of 0, and band_ratio_bottom fell to 1.59
against 1.57. V4 shows that more pair units only add input load. V3 needs a faster vbp replica, or
less capacitance on vbp and vbn, before it can be taken.
