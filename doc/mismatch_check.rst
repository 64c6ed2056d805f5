Mismatch bench: placed form and full search
===========================================

The 9x period under mismatch is judged with both loops at the edge of their static error limits,
because the benches share no results. Each seed is judged at (D_rise, D_fall) = (T + 10 ps,
T + 7 ps) and at (T - 10 ps, T - 7 ps), where D_rise and D_fall are the delays from phase 0 to
phase 9 at the timing taps, as the main detector and the duty detector see them. Every period runs
from one output toggle to the next but one, so the rising and falling periods alternate, and the
two wraps (phase 9 to the next phase 1, rising and falling) are among them. The figure is the worst
period against the mean, T/9, over the seeds and both conditions. Every device of the listed cells
gets its own threshold draw of 10 mV / sqrt(m) from a fixed seed.

Two forms of the bench run the same decks with different ways of reaching the judged delays. The
placed form is the CI bench (``mismatch``), ten seeds a corner. The full search is ``make
mismatch``, 30 seeds a corner, outside CI.

Placed form
-----------

Each seed runs once near its own lock point, and the judged conditions are reached by moving the
line's edges in arithmetic rather than by searching the knobs.

1. Two short probes of the nominal circuit either side of vdd/2 find the nominal lock point, and
   two more there, at zero skew and with vduty 40 mV up, give the duty knob's effect on D_rise and
   D_fall.
2. A probe of the seed at the nominal lock point gives its first rising and falling line delays.
   The probes carry the line with every shifter and the loads of the timing taps, but no combiner,
   and end 1.5 periods after the last reference edge they read. Its vcntl comes from the nominal tuning curve scaled by the ratio of the
   seed's rising delay to the nominal one, and its vduty from the nominal knob, so that the run
   lands within a few tens of ps of T on both edges. At zero skew some seeds' wraps come close
   enough to a neighbour for the combiner to swallow a toggle (note: placed mismatch runs that lost
   output toggles).
3. One run of the seed there (4 ps step, 2.5 reference cycles) measures, for the second rising
   reference edge and the falling edge before it, every line output, both shifter taps and the
   timing taps of each phase, and the output toggle of each tap edge.
4. For each condition, the stages 1 to 9 of each sense are scaled together until the sense's
   delay meets its target. The shifter and combiner edges keep their measured values. The placed
   toggles of both senses, in time order, give the 18 periods of one cycle.

The scaling stands in for both knobs. vcntl scales every stage, and the duty skew reaches every
stage through its own sinks, so the correction spreads over the nine stages, as it does on
silicon. What the scaling cannot follow is a stage whose response to the knobs differs from the
others', and a shifter or combiner edge that moves with the stage output's common mode. The
comparison below measures both.

The bench also places each run at its own measured delays, where it must give back the run's own
output deviation (``placement_self_check_pct``), which checks the bookkeeping of the edges.

Full search
-----------

The full search finds, for every seed and condition, the vcntl and vduty at which the measured
D_rise and D_fall land within 0.5 ps of their targets, and judges the output of that run as it
comes. The knobs are moved by Newton steps with the nominal slopes of both delays against both
knobs (from three placed runs beside the lock point), starting from the seed's placed run. Each
searched run skips two reference cycles and judges three, at a 2 ps step. The first step lands a
few ps off, because the start run's second cycle is still a few ps early, and the second lands.

Comparison
----------

The comparison ran at tt on seeds 2000 to 2002 (schematic, on commit ada2b0c with the compare mode
that landed in commit ec36cc1). ``MISMATCH_WORKERS=1 signoff sim benches/mismatch.toml
mismatch_compare --corner tt`` ran the placed form, the slopes and the search of the nominal circuit
and of seed 2000 at the plus condition, and was then stopped for time. The other five searched runs
were made by a script written for this comparison and not kept in the project. It built the same
decks with the bench's own functions and made one Newton step for each seed and condition from the
seed's placed run, with the nominal slopes and with the nominal first-step miss taken out. Those
runs landed within 2.7 ps of their targets. The placement is therefore judged at the delays that
each searched run reached rather than at the targets, which is also how the bench's compare mode now
reports it, so the search's landing error does not enter the gap.

========  =========  ====================  ============  ============  ===================
Seed      Condition  Searched run reached  Worst period  Worst period  Largest gap of any
                     D_rise - T, D_fall-T  placed        searched      of the 18 periods
========  =========  ====================  ============  ============  ===================
2000      plus       +9.53, +7.54 ps       -9.95%        -10.10%       0.24%
2000      minus      -11.11, -6.02 ps      -10.45%       -10.36%       0.29%
2001      plus       +10.97, +8.76 ps      +10.67%       +10.80%       0.19%
2001      minus      -11.11, -6.71 ps      +9.72%        +9.79%        0.05%
2002      plus       +12.39, +4.31 ps      -6.38%        -6.58%        0.30%
2002      minus      -9.30, -9.14 ps       +7.51%        +7.56%        0.39%
========  =========  ====================  ============  ============  ===================

The searched run of seed 2000 at the plus condition before the last Newton step (D_rise - T =
+13.66 ps, D_fall - T = +4.66 ps) gives a gap of 0.28% as well. Over these runs the worst periods
agree within 0.20% and every single period within 0.39% of the 277.8 ps period, against the 0.5%
that the architecture allows. The wraps agree within 0.25% (seed 2000, rising wrap at the minus
condition, -3.24% placed against -2.99% searched).

Figures at three corners
------------------------

The bench ``mismatch`` of signoff/shudlx.toml (placed form, ten seeds a corner, schematic), in
``.ci/run`` on a fresh clone of commit 38ae551, gives the figures below. The budgets are those of
the architecture (sections Budgets and Mismatch) with its example split, and the wraps' 4.2 ps rms
is the figure that matters at the worst corner.

=====================================================  ========  ========  ========  ========
Figure                                                 tt        ss        ff        Budget
=====================================================  ========  ========  ========  ========
Worst period against the mean (period_deviation_pct)   18.97%    78.15%    13.48%    8%
Same, nominal circuit                                  3.41%     3.80%     3.38%
Worst rising wrap                                      -9.94%    -10.92%   -9.93%
Worst falling wrap                                     -8.47%    8.24%     -8.51%
Worst other period                                     18.97%    21.40%    13.48%
Rising wrap, rms against nominal                       8.50 ps   9.97 ps   8.68 ps   4.2 ps
Falling wrap, rms against nominal                      8.63 ps   8.60 ps   8.30 ps   4.2 ps
Periods inside the line, rms against nominal           14.13 ps  14.81 ps  12.81 ps  3.6 ps
D_fall - D_rise before the duty loop, worst            -82.4 ps  -64.7 ps  -98.8 ps
Stage edge error, rms                                  9.68 ps   7.72 ps   10.06 ps
Same, share of T/9                                     3.49%     2.78%     3.62%     1.1%
Level shifter edge error, rms                          4.95 ps   5.91 ps   4.40 ps
Same, amplifier edge                                   4.90 ps   5.95 ps   4.37 ps   1.2 ps
Same, output inverter                                  1.57 ps   2.38 ps   1.27 ps   0.5 ps
Combiner path error, rms                               3.18 ps   5.84 ps   1.07 ps   0.7 ps
Simulation CPU-minutes                                 8.5       9.7       10.4
=====================================================  ========  ========  ========  ========

At ss seed 2009 loses a 9x output toggle at its lock point, because two phase edges of the seed
come too close for the combiner to pass both, and its worst period then reads as a whole missing
half period (78.2%). Seed 2004 reaches 21.4% in a period inside the line at ss, and seed 2009
19.0% at tt. The shifter's split is read at its amplifier's output, where it crosses 0.45 V at
0.7 V (mid-swing and the output inverters' trip point). The two parts add up to the shifter's edge
edge by edge, and their rms in quadrature is a little above the whole (5.14 against 4.94 ps at
tt), so they are slightly anti-correlated. Every block is over its share, the amplifier edges and
the stages most, and a period inside the line spreads as much as a wrap because the stages' own
spread is not yet averaged down.

Landing
~~~~~~~

Every seed's first probe at the nominal lock point lands 30 ps or more from T, so every seed is
probed again at its corrected point. The placed runs then land at +6.8 to +17.0 ps (rising) and
+18.1 to +24.6 ps (falling) from T at tt, +6.5 to +15.5 and +17.7 to +23.9 ps at ss, and +1.6 to
+10.4 and +4.8 to +15.0 ps at ff (CI on commit 38ae551), where the note gave 27 and 41 ps before.
The falling landing follows the nominal circuit's first-edge skew (D_fall - D_rise of +20.9,
+18.6 and +6.7 ps), which the probes aim at, so at tt and ss it still lies a few ps past 20 ps
after the second probe. The second probes cost about 1.5 CPU-minutes a corner.

The placed form is less exact than the comparison above suggests. With the second probe, seed
2009 at tt landed 4.5 ps (rising) and 7 ps (falling) later than before, and its placed worst
period went from 15.15% to 17.09%, because its rising phase 2 combiner path moved from 74.7 to
68.6 ps, which the placement keeps as measured (``signoff sim signoff/shudlx.toml mismatch
--corner tt`` before and after the second probe, working trees of 23 December 2026 on commit
f3549c6, schematic). At ss the CI seeds 2000 to 2009 can be held
against the full search below. Eight of them agree within 1.3 points of their worst period, seed
2004 reads 21.4% placed against 15.6% searched, and seed 2009 loses a toggle in its placed run but
not in its searched ones (15.6%).

The first run of the placed form at tt (``MISMATCH_WORKERS=1 signoff sim benches/mismatch.toml
mismatch --corner tt``, working tree of 21 December 2026 on commit ada2b0c) gave the same tt figures
and used 26.8 CPU-minutes (``simulation_cpu_minutes``) with the machine's eight cores all busy, 65 s
a deck on average. In the first minutes of an earlier attempt, on a lighter machine, the
same decks took 37 s each, about 15 CPU-minutes for the corner.

Full search at ss
-----------------

``make mismatch`` at ss (``MISMATCH_WORKERS=4 signoff sim benches/mismatch.toml mismatch_search
--corner ss``, schematic, on commit 3af105f, run from the working tree before it was committed,
which differed from it only in comments and a log label) simulated every one of its thirty seeds at
both conditions to the end, in 252 CPU-minutes (66 minutes on four workers). Seed 2007's placed run
and three of its searched runs, and two searched runs of seed 2019, found their operating point only
when started from the nominal circuit's operating point (failure note "Mismatch bench decks that
KLU could not start"). Each searched run's worst period against the mean, in % of T/9:

========  ==========  ==========
Seed      Plus        Minus
========  ==========  ==========
2000      -11.52%     -10.69%
2001      +9.79%      +9.45%
2002      -9.61%      +8.59%
2003      -11.23%     -12.11%
2004      +15.57%     -14.44%
2005      -11.41%     -14.01%
2006      +7.21%      +7.73%
2007      +12.90%     +12.81%
2008      +10.62%     +11.18%
2009      +15.62%     -14.77%
2010      -16.47%     +92.65%
2011      -9.77%      -8.71%
2012      +11.23%     +10.11%
2013      -16.93%     +10.00%
2014      -10.85%     +16.52%
2015      +81.28%     +105.14%
2016      +10.63%     +21.04%
2017      -14.49%     -14.64%
2018      +10.08%     -11.53%
2019      +10.04%     +10.44%
2020      -18.26%     -18.17%
2021      +10.05%     +9.64%
2022      -7.57%      -10.06%
2023      +11.11%     +11.36%
2024      -11.62%     +14.97%
2025      -11.06%     -13.62%
2026      -18.36%     +10.94%
2027      +12.00%     +17.10%
2028      -14.90%     -14.37%
2029      +7.81%      -8.18%
========  ==========  ==========

The worst is 105.1% (seed 2015 at the minus condition), where the combiner swallows an output
toggle and the period reads as a missing half period. Seed 2015 does so at both conditions and
seed 2010 at the minus condition. Without them the worst is 21.0% (seed 2016), and the median of
the seeds' worst periods is 13.3%, against 8%. The bench takes the spreads from the placed
periods of its seeds' start runs, and two of those lost an output toggle, so they cover 28 seeds
at both conditions. There the rising wrap spreads by 17.5 ps rms, the falling wrap by 11.0 ps and
the periods inside the line by 14.2 ps, against the wrap budget of 4.2 ps (architecture, sections
Budgets and Mismatch). The blocks' edge errors are 2.76% of T/9 rms for the stages, 6.62 ps for the shifters' amplifier edges,
2.46 ps for their output inverters and 5.72 ps for the combiner paths, against 1.1%, 1.2 ps,
0.5 ps and 0.7 ps in the architecture's example split. Every block is therefore several times over
its share, and the line's matching is what sets period_deviation.

The placed runs of this search landed at +6.5 to +15.7 ps from T on the rising edge and +17.0 to
+23.9 ps on the falling edge, after the second probe that every seed got. The falling landing
follows the nominal circuit's first-edge skew (D_fall - D_rise = +18.6 ps at ss), which the
probes aim at.
