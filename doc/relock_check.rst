Relock after missing reference pulses
=====================================

When reference pulses go missing, the line empties and phase 9 keeps arriving with no phase 0 edge
to meet it. The detector's down latch then stays set through the gap and the pump pulls vcntl down,
so the line comes back long (at tt vcntl fell from 0.338 V to 0.12 V in four missing cycles) and the
decode sets over on the way back. The control logic runs on ref_clk, so it stands still in the gap
with duty_release still high. From the first edge back it holds the duty loop: duty_release falls
on the first flag and stays low until the lock pattern has held for 32 cycles with locked set. The
relock therefore keeps whatever skew the duty loop had at the first edge back, and clk9 is not a
valid clock until locked is set again.

The duty detector is armed on phase 0 rising and is not disarmed by a missing pulse, so in the
first missing cycle it compares a phase 9 falling edge with no phase 0 falling edge and gives one
pulse cut at its limit. That pulse sets the skew that the relock ends with, and the hold then keeps
it. At tt it moved vduty down by 2.56 mV in the gap, and over the 40 cycles after the gap vduty
drifted down a further 0.87 mV with duty_release low. While the line is still slowing into lock, the
falling edge of a cycle sees a longer line than its rising edge, which adds to D_fall - D_rise for a
few cycles after the relock.

What was simulated
------------------

The figures below come from the schematic. The run is the whole transistor top level
(circuits/shudlx.sp) at tt and 400 MHz, in the deck of the loop bench's hold run, with the same
3 ps maximum step, trapezoidal rule, KLU and one ngspice thread. The band is the one the search
chooses (band 1), and the run starts at the lock point of both loops that the loop bench's
lock-point run finds on transistors (vcntl 0.3377 V, vduty 0.3515 V). vcntl and vduty are held by
their start switches until the detector has answered the first edge, as in the hold run.

The reference gives six pulses, misses four, and then gives 41 more, so that 40 whole cycles follow
the gap. The control logic is its RTL, run in Icarus Verilog inside ngspice (d_cosim). It starts in
LOCKED with the duty loop released and the watchdog at the start of a window, and it reads q, over
and under on ref_clk as on the chip. It drives duty_release and duty_zero. The band, preset and
override_enable are held where the logic holds them in lock, and the run fails if the logic leaves
LOCKED and LOST. duty_zero stays low throughout, because the logic only raises it again on a reset
or on duty_disable.

Cycles are counted from the first reference edge after the gap (cycle 0). The relock cycle is the
first cycle from which the lock pattern, as the logic samples it, holds to the end of the run.
Delays are read up to cycle 38, the last whose falling edge came through the line before the run
ended, and clk9 is counted up to cycle 39. Line
delays are taken edge by edge from phase 0 to phase 9 at vdd/2, and D_fall - D_rise before the gap
is read on the last cycle whose falling edge left the line before the first missing edge. The x9
output (clk9_p) is counted in windows of one reference period, placed from a clean cycle before the
gap so that no output edge sits on a window boundary. A runt is a pulse that crosses 20% of vdd and
returns without reaching 80%, or the other way round.

The model's figures are the model bench's at tt, whose row duty_relock takes the worst change of
D_fall - D_rise from its value before the gap over every cycle from the relock to the end of the
run, with the logic's duty_release emulated. The model's relock at 400 MHz is the first cycle from
which the phase error stays within 1% of T (row relock_missing_pulses prints one more, 17).

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic, 400 MHz
     - Model, 400 MHz
     - Model, worst rate
   * - Relock, lock pattern held from cycle
     - 14
     - not printed
     - not printed
   * - Relock, phase error within 1% of T from cycle
     - 18
     - 16
     - 17
   * - D_fall - D_rise before the gap
     - -2.81 ps
     - not printed
     - not printed
   * - D_fall - D_rise at the relock cycle
     - 2.68 ps
     - not printed
     - not printed
   * - D_fall - D_rise at the end (cycle 38)
     - 7.77 ps
     - not printed
     - not printed
   * - Worst change of D_fall - D_rise from before the gap, relock to end (limit 7 ps)
     - 14.89 ps (cycle 16)
     - 5.06 ps
     - 6.55 ps (320 MHz)
   * - D_rise - T and D_fall - T at the end
     - 1.46 ps, 9.23 ps
     - not printed
     - not printed
   * - duty_release low from cycle, and back
     - 1, not back by cycle 40
     -
     -
   * - Cycles with a wrong clk9 count or a runt
     - -4 to 13 (the four missing cycles and the 14 cycles after them)
     -
     -
   * - Runts, shortest clk9 pulse
     - 6, 14.4 ps (cycle 4)
     -
     -

Every cycle from the relock cycle to the end had nine rising clk9 edges and no runt. In the cycles
of reacquisition the output stalled to one edge a cycle while over held, and gave runts and pulses
down to 14.4 ps.

The model underestimates the skew that the gap leaves. Its skew table has the knob at vduty offsets
of -120, 0 and +120 mV only, so near the duty lock point it uses the secant, about 1.8 ps/mV of
D_fall - D_rise in band 1 at tt. The lock-point run reads 5.0 ps/mV there (D_fall - D_rise from
+45.7 ps to +5.3 ps as vduty went from 0.3425 V to 0.3505 V), and 2.56 mV at that slope is about
13 ps, close to what the relock run shows.

Running it
----------

::

    make relock

runs ``scripts/relock.py --out build/relock --corner tt``, which writes a configuration beside the
run folder and calls ``signoff sim`` on it. The figures above come from ``make relock`` on commit
3af105f (run from the working tree before it was committed, which differed from it in comment
lines only), which took 20.7 CPU-minutes on one core (the relock deck 15.7, the lock-point run 3.0 and
the block measurements about 2). The model's figures come from the model bench at tt in ``.ci/run`` on
a fresh clone of commit 38ae551, whose circuits are those of commit 3af105f.

The run has no mismatch, no supply noise and the wire load of CI. It covers one rate and one corner,
and the logic's counters start from a chosen state rather than from a lock acquired in the run.
