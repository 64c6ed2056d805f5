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
