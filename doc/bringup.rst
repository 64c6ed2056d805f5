Loop bring-up
=============

The loop was first closed on behavioural blocks at tt and 400 MHz, then the blocks were swapped for
transistors a group at a time, and the loop was closed again after each swap. The behavioural deck
(benches/loop_behavioural.sp, ``make behavioural``) is kept as the settling run for corners where the
transistor loop would take too long. Its line is ten stages of four sharpened first-order lags whose
time constant follows a fitted tuning curve of band 3, D = 4.25 ns x exp(-(vcntl - 0.35 V) / 0.326 V),
and its latches, decode and detector are XSPICE gates with the decode of the architecture. The swap
runs come from scripts/loop_swaps.py, which takes the behavioural deck and puts transistor
subcircuits in place of a group.

Every run starts from vcntl = 0.35 V with the line near 1.7 periods, so the over flag acts first.
Lock is the first cycle after which the phase 9 error stays within 1% of T (25 ps) to the end of the
run, and the static error is fitted to the tail from that cycle.

.. list-table::
   :header-rows: 1

   * - Run
     - Transistor blocks
     - Result
   * - behavioural
     - none
     - locked at cycle 12, static error 0.03 ps
   * - swap digital
     - clock buffers, latches, decode, detector
     - locked at cycle 12, static error 0.01 ps
   * - swap pump
     - pump, PTAT bias, loop filter
     - not locked. The first tries stopped at 16 ns with a time step too small where the XSPICE
       bridge drove the pump's gates directly; with clock buffers in between the run completed, and
       the error settled through zero and kept drifting to -48 ps
   * - swap digital and pump
     - both groups above
     - lock at cycle 20 by the 1% rule, but the error kept drifting past -24 ps at the end, so the
       fitted static error of 35 ps is not a settled figure. Near lock the detector's short pulses
       leave about 0.4 fC a cycle more in vcntl than their widths say
   * - swap digital and pump, again
     - as above, replica capacitor to the dump node
     - locked at cycle 21, static error 1.9 ps
   * - transistor loop, first run
     - every block (loop bench)
     - not locked: vcntl ran away to vdd and the under flag held (note: pump replica capacitor
       tied to vcntl)
   * - transistor loop, second run
     - every block, replica capacitor to ground
     - not locked: the pump stayed dead for the whole run after the supply ramp (note: pump dead
       after power-up)
   * - transistor loop, third run
     - every block, replica start-up switch, 200 fF on ibias
     - locked at cycle 13 after five cycles of over, static error 4.4 ps, 1.38 mW

The pump swap broke the loop twice over. Its replica loop's compensation capacitor, tied to vcntl,
made a second positive loop through the loop capacitor, and the pump took about 150 ns to come alive
after a supply ramp, which the swap runs could not show because they start from a DC operating point.
The residual drift of the two swap runs with the transistor pump came from the pump's replica
lagging vcntl after the override ramp, and went away with the replica capacitor tied to the dump
node. The detector and pump offset that is left is what the pfdcp bench measures. The notes on each design failure, with cause and fix, are
in doc/failures/.

Figures in this table are from the schematic at tt: the swap runs from scripts/loop_swaps.py, the
transistor runs from the first landing's loop bench (46 cycles, preset until 17 ns).
