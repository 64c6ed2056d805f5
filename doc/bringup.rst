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
SWAP_ROWS

Failures met on the way
-----------------------
FAILURE_NOTES
