Loop bench past its CI time
===========================

The loop bench ran the whole transistor top level twice at each corner: a lock deck of 44 cycles
from the window bottom and a step deck of 28 cycles started near lock. At about 24 s per ns of
simulated time these took 32 to 38 minutes (lock) and 28 to 33 minutes (step) of wall time at tt,
ss and ff, run side by side on this machine, after six minutes of block measurements. The landing
CI ran for 79 minutes against a limit of 60 and failed its spec check. Only the tail of that run's
output is kept, so which row it failed is not known.

The step deck also did not start in lock. Its start voltage came from the model's tuning table and
a preset pull constant measured with the 1 pF filter. The first cycle read 28 ps at tt and 30 ps at
ss, where the settled control voltage lay 10 mV above the model's.

The bench now uses the specification's two runs. The settling run keeps the transistor samplers,
decode, detector, pump and filter (circuits/loop_core.sp), and puts a behavioural line in place of
the reference buffer, line, level shifters and combiner. Each reference edge starts a ramp that
rises at 1/D(vcntl), with D taken from the model's tuning curve through the line bias's measured
lag, and a phase switches when the ramp crosses its share of the line. That halves the device
count, and the run goes at about 8 s per ns. The hold run is ten cycles of the whole top level,
started at a lock point that a short open-loop run finds on transistors (vcntl held at two
voltages 16 mV apart, and the delay interpolated to one period). A switch holds vcntl at its start
voltage until preset is released, so the preset's pull no longer moves the start.

The first hold runs still started 15 to 19 ps out of lock. Two things moved them. The preset switch
put 0.8 mV on vcntl when it let go together with the start switch, so the start switch now lets go
0.1 ns later. The first rising edge after the static start also comes through the line 6 to 16 ps
early, and the pump answered it. The lock-point run now reads edge 1 rather than edge 0, and the hold
run keeps vcntl held until the detector has answered the first edge. The next two edges still come
about 5 and 1 ps early at a held vcntl, so ten cycles cannot give a settled static error. It is
fitted to the settling run's tail instead, where the detector, pump and filter are transistors.

The first CI run of the two runs still failed on time. Every bench spawns two to four ngspice
processes, and signoff starts eight bench runs at once, so the load stood near 18 on 8 cores. The
line bench was stopped at its 40-minute time-out with two of its nine runs unfinished, the pfdcp
bench at its 20-minute time-out, and each loop corner took 53 to 55 minutes. The line bench's fast
runs now step from the preset straight to the window bottom. The delay rises as vcntl falls, so a
band that stalls in its window stalls at its bottom, and the two steps between them only placed the
stall, which no band shows. That takes 24% off the line bench's simulated time. The other benches'
simulations run at nice 10, so the loop keeps its cores, and the time-outs are set for a loaded
machine.

With both, the next run of `.ci/run` on a fresh clone finished every bench and passed, in 73 minutes
(spec check 66, faults 7), with each loop corner done in about 25 minutes. That was still over the
60-minute limit, which stayed open in signoff/pending as ci_time until the changes below.

The landing CI of that revision took 79 minutes. To see where the time goes we ran every bench at tt
with `signoff sim`, side by side, and took the CPU time of each. The benches needed 163 CPU-minutes
at tt, so about 490 over the three corners, which cannot fit in 60 minutes on 8 cores. The loop took
53, the line 38, pfdcp 30, decode 20, the model 16, the pump deck 4 and the cells 3. Nearly every
deck ran with a 2 ps maximum step, and in a line or a loop some edge is always in flight, so the
step stayed at that limit for the whole run. `spice.run` now prints the CPU time of every ngspice
run on its bench's log.

We raised the step where the figures allow it, and checked each bench at tt, ss and ff against its
2 ps figures. The line bench and the model's tuning chains go at 8 ps. The line bench's band delays
move by 0.3 ps in 1.7 to 3.5 ns, and it takes a third of the time (669 s of CPU at tt). At 16 ps the
transient stopped at the reference input (time step too small). The chains' tuning tables move by
2 ps at most, and the model's loop gain and bandwidth rows by 0.3% at most (tt). The loop bench goes at 3 ps, which
moves its static error by 0.16 ps at most and its step error by 0.3 points of the step, and takes
2234 s of CPU at tt. At 4 ps the settling and lock-point runs stopped at ff on the band input. The
decode bench goes at 3 ps (note decode-bench-ff-timestep). The pfdcp bench stays at 1.9 ps, because
at 2.9 ps its offsets moved by up to 0.8 ps at ff, and one seed's by 5 ps. The loop bench no longer
evaluates the model's rows over every rate, which the model bench prints.

With these steps `.ci/run` on a fresh clone took 50 minutes (spec check 44, faults 5), and its last
ten minutes were the pfdcp bench at ff, which two processes ran alone. The pfdcp bench now runs four
decks at once. The KLU solver gives the loop bench's three transistor runs the same phase errors as
the Sparse solver (0.001 ps at tt, ss and ff) in 20 to 25% less time, so those runs use it. It is
not set for every deck, because the pump deck's operating point did not converge with it at ss.
With both, `.ci/run` on a fresh clone took 42 minutes (spec check 37, faults 4), with the same
figures, and each loop corner took 15 to 16 minutes.

CI past 300 CPU-minutes
-----------------------

With the duty loop and the mismatch bench in CI, `.ci/run` on a fresh clone of commit 9e66c54 used
528.9 CPU-minutes (76 minutes on 8 cores). A machine with two cores has 240 CPU-minutes in CI's
120-minute limit, so CI is held to 300 and aims at 200. A profile of one pfdcp seed deck under
`perf` put 82% of ngspice's time in the BSIM-CMG model's evaluation and in the maths library it
calls, so a deck costs about its device instances times its time points, and the solver hardly
matters (KLU saved 0 to 13% on the decks tried).

The largest step is what sets the time points, and it could not be raised in any deck with the
sample latches. The loop bench's hold deck at 4, 5, 6 and 12 ps stopped with "Timestep too small"
in its first few nanoseconds, with the trapezoidal rule and with gear (also first order), with KLU
and Sparse, with tighter or looser tolerances, a stronger shunt, a larger gmin and the control
inputs driven by 1 Ohm. A decode deck of one sample latch and the clock buffer stopped at 12 ps,
while the clock buffer alone ran. Tying the band switches' floating nodes to ground through 1 MOhm
moved the hold deck's first stop at 6 ps from 1.5 to 3.2 ns, so giving those nodes a DC path (M4)
may allow a longer step later. The latch decks stay at 3 ps.

The cuts made instead, each checked against the CI run of commit 9e66c54 at tt, ss and ff:

- pfdcp bench: a zero-valued source with a corner every 2 ps around each clock edge keeps the steps
  under 1 ps where the flip-flops switch and the pump delivers its charge, and lets them grow to
  40 ps between edges. Each seed deck starts from its nominal deck's operating point. The offsets
  lie within 0.15 ps of a run at a fixed 1 ps step at tt, where the old 1.9 ps step was up to
  0.6 ps off, and the bench takes about 9 CPU-minutes a corner instead of 17 to 19.
- Pump deck and the model bench's pump sweeps: each operating point started from nothing and took
  about 4000 Newton iterations of dynamic gmin stepping. Source stepping finds the same point in
  less than half. The model bench sweeps the up and down sides in decks of their own, because a
  DC point costs as much as its slowest circuit.
- Model bench: the line lag and ISF decks have no latch and run at 7.9 ps, the CMOS noise deck at
  3.9 ps, the override and skew decks stop once their last edge is read, and the duty detector and
  the sampling clock are two decks. The loop bench measures only the blocks it reads.
- Mismatch bench: the probes leave out the combiner and end once their edges are through, and a
  deck that fails is run again in the order its log calls for (note: mismatch bench decks that KLU
  could not start).
- Ripple bench: seven settling cycles rather than eight, no spare cycles, and the lock point from
  one held vcntl and the chain's slope.
- Line and decode benches: small cuts of unread time and one run for the three gap sweeps.
- The cell bench is three benches (level shifter and combiner, reference buffer, duty knob), so the
  two planted cell faults rerun only their own decks, and the model's line curve is read in plain
  floats at single points, which halves the model bench's Python time.

With these, `.ci/run` on a fresh clone of commit cbd01f6 took 439.1 CPU-minutes (63 minutes on 8
cores), with every figure where it was and the same four rows failing, all on signoff/pending. By
the ngspice CPU that each bench logs, the spec check took 399 CPU-minutes over tt, ss and ff, of
which the loop took 104, the ripple 64, decode 58, mismatch 52, the line 50, pfdcp 29, the model 26
and the three cell benches 16, and the faults took 25 (745 s of wall time before, 399 s now). The
load stood near 20 on 8 cores, and decks that had not changed took 5 to 15% more CPU than in the
run on commit 9e66c54, which ate part of the cuts. The loop and ripple benches' transistor runs
(about 145 CPU-minutes), the decode decks and the mismatch seeds are what is left, and all of them
stop at a longer step. The limit of 300 stays open as ci_cpu_time.


Simulations side by side
------------------------

signoff hands every bench run one core, yet the benches started two to four ngspice runs each, so
the CI run on commit cbd01f6 had about 20 simulations going on eight cores. Run again alone, decks
of that run took far less CPU time than they had logged there: the band 0 tuning chain at tt 30 s
against 45 s, the hold deck 388 s against 505 s. Copies of the tuning chain started together each
took 25.6 s with two at once, 26.5 to 27.4 s with four, 38.4 to 41.5 s with six and 40.3 to 45.2 s
with eight, so past four at once the same work costs 45 to 50% more CPU time on this machine, and
CI's figure counted the crowding as much as the work.

Each bench now runs as many decks at once as signoff gives it cores (one), and `make test` has
signoff run four benches at once (all the cores up to four, `SIGNOFF_CORES`). With the decode,
mismatch, loop and ripple benches run side by side at tt by `signoff sim`, four simulations at
once, decode took 11.7 CPU-minutes against 19.1 in that CI run and mismatch 10.7 against 16.3, with
the same figures (period deviation 15.152% in both).

With this, `.ci/run` on a fresh clone of commit 2a65d39 with an empty HOME took 192.6 CPU-minutes
and 57 minutes on 8 cores, with every figure where it was in the run on commit cbd01f6 and the same
four rows failing, all on signoff/pending. By the ngspice CPU that each bench logs over tt, ss and
ff (schematic):

.. list-table::
   :header-rows: 1

   * - Bench
     - Commit cbd01f6 (about 20 at once)
     - Commit 2a65d39 (four at once)
   * - loop
     - 104.4
     - 45.9
   * - ripple
     - 63.7
     - 31.1
   * - decode
     - 58.4
     - 24.9
   * - mismatch
     - 51.9
     - 21.1
   * - line
     - 50.2
     - 17.9
   * - pfdcp
     - 28.7
     - 12.1
   * - model
     - 25.6
     - 11.7
   * - cells, knob and refbuf
     - 15.8
     - 6.4
   * - faults
     - 24.8
     - 14.6
   * - pytest, pump deck and Python
     - about 16
     - about 7

The loop bench fell by more than the crowding alone explains, because it had run up to four decks
at once in its own slot (the model's block measurements four at a time, then its settling and hold
decks two at a time). On a
two-core machine the same work would take about 100 minutes with two benches at once, inside CI's
120-minute limit. The line bench's stall runs then added about 10 CPU-minutes over the three
corners, and `.ci/run` on a fresh clone of commit 42f42f8 took 201.2 CPU-minutes (59 minutes).

The flow bench takes the control logic through the stock OpenROAD flow on one core and times the
routed layout at the slow and fast corners. In `.ci/run` on a fresh clone of commit 549218f it took
3.1 CPU-minutes, and its planted fault (a crossing bound written in ns) 3.5 more. That run took
197.6 CPU-minutes and 57 minutes on 8 cores in all, within the spread of the run on commit 42f42f8.


CI past 240 CPU-minutes with the 3.7 pF capacitor
-------------------------------------------------

With the loop capacitor at 3.7 pF (failure note "Loop bandwidth above a tenth of the reference at ff
and 110 C") the settling run lasts 54, 70 and 56 cycles at tt, ss and ff in place of 44, and the
ripple bench judges from cycle 10 in place of 7. `.ci/run` on a fresh clone of commit 4542e69 took
268.7 CPU-minutes. By the ngspice CPU that each bench logs over tt, ss and ff, the loop took 59.2,
the ripple 40.2, the line 32.0, mismatch 31.4, decode 27.3, the model 16.1, pfdcp 13.2, the
transfer bench 8.8 (ff alone) and the three cell benches 7.4, and the faults 16.5, of which the
pump_band_weights fault, which reran the model bench at three corners to trip loop_gain_low, took
13.4.

The cuts, each checked against that run:

- The pump deck prints each band's Icp over the PTAT bias current that feeds it, against 192 /
  weight with the architecture's weights typed in (2.8, 3.6 and 2.4% off at tt, ss and ff, worst
  band), and its row pump_band_ratio holds that within 10%. The pump_band_weights fault trips it
  (47.9% at ss) at the pump deck's cost. loop_gain_low is still judged in every run.
- The ripple bench runs at 4 ps where its lock-point deck allows it: 4.40 against 4.51 ps of jitter
  at tt, 7.82 against 7.75 ps at ss, with the closed-loop run in about 80% of the time. At ff the
  lock-point deck stops at 4 ps, and both decks run at 3 ps.
- The decode bench runs at 4 ps: at tt and ss every decision came out as at 3 ps and the arming
  margin within 0.006, in 70% of the time. At ff its decks stop at 4 ps, the first after 5 s, and
  once one has stopped the others start at 3 ps.
- The cell benches run at 2 ps in place of 1 ps: every figure at tt, ss and ff within 0.12 ps (the
  reference buffer's delay and skew) or 0.001% of T, in half the time.

A longer step did not pay elsewhere. The loop bench's lock-point and hold decks at 4 ps took 5 to
16% less time at tt and ss, and its settling run 10% less at tt, while the settling run's static
error moved by 0.27 ps at 4.5 ps and its deck stopped at ff after 95 s. The transfer bench's |H| moved
from 0.666 to 0.642 at 4 ps. The mismatch bench at 6 ps took about 11% less time per deck at tt and
ran into its step fallbacks at ff.

With these, `.ci/run` on a fresh clone of commit e2a4e50 (empty HOME) ended SIGNOFF OPEN with only
the rows of signoff/pending failing and every planted fault caught, in 71 minutes and 273.9
CPU-minutes, against 240. The faults took 2.4 CPU-minutes of ngspice in place of 16.5, the ripple
bench 35.3 in place of 40.2, decode 25.0 in place of 27.3 and the cell benches 4.6 in place of 7.4.
But decks that had not changed took more CPU than in the run on commit 4542e69: the loop bench's
settling deck at tt 669 s against 532 s and its hold deck 439 s against 346 s, the loop 72.6
CPU-minutes in place of 59.2, the line 40.6 in place of 32.0 and pfdcp 16.4 in place of 13.2, with
four benches at once in both runs, while the model bench took 14.4 in place of 16.1. Taken against
the run on commit 4542e69 deck for deck, the cuts come to about 27 CPU-minutes, which would put
that run near 241. The limit is not met, and it stands in signoff/pending as ci_cpu_time.
