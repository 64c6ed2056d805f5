Corner crossings
================

The three corners of the specification tie each process corner to one temperature, one supply and
one end of the passive spread: ss runs hot at 0.665 V with resistors and capacitors high, and ff runs
cold at 0.735 V with them low. The crossings below move one of these away from its corner, so that a
block that leans on the pairing shows it. Each block's shortest bench runs at every crossing, and its
figures are held against the same bench at the corner that the crossing starts from.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd
     - Temperature
     - rscale
     - cscale
     - Held against
   * - cold
     - ss
     - 0.665 V
     - -10 C
     - 1.2
     - 1.1
     - ss
   * - hot
     - ff
     - 0.665 V
     - 110 C
     - 0.8
     - 0.9
     - ff
   * - passive_ss
     - ss
     - 0.665 V
     - 110 C
     - 0.8
     - 0.9
     - ss
   * - passive_ff
     - ff
     - 0.735 V
     - -10 C
     - 1.2
     - 1.1
     - ff

The benches are pump (the pump deck), decode, cells, line and pfdcp. ``make crossings`` runs every
bench at ss, at ff and at the four crossings, each with its own ``signoff sim`` call (for example
``signoff sim signoff/shudlx.toml pump --corner ff --at temp=110 --at vdd=0.665``), and
scripts/margins.py then writes build/crossings/margins.rst. That table gives for every row its limit,
the figure at the corner, the figure at the crossing and the margin left to the nearer limit, and
marks a missed row. A run that could not be read is marked too, and the script exits non-zero.
The wire-load step (``make wireload``) uses the same script on every bench at tt, ss and ff with
wire_cap doubled to 0.3 fF, against the last full signoff run.

Pump and decode
---------------

The runs below are in /work/runs/sweeps (one folder a run, named bench-case, for example
pump-hot), on commit 23c1f0f, schematic. The pump_match row holds at both crossings that ran.

.. list-table::
   :header-rows: 1

   * - Run
     - Row
     - Limit
     - At the corner
     - At the crossing
     - Margin
   * - pump-cold (against pump-ss)
     - pump_match
     - at most 5 %
     - 0.94 %
     - 0.068 %
     - 4.93 %
   * - pump-hot (against pump-ff)
     - pump_match
     - at most 5 %
     - 0.097 %
     - 1.13 %
     - 3.87 %
   * - pump-passive_ss, pump-passive_ff
     - pump_match
     - at most 5 %
     - 0.94 %, 0.097 %
     - not run
     - none

The match itself has margin to spare, but Icp moves far more than between the corners. Band 0 gives
53 uA at ss and 52 uA at ff, and 32 uA at the cold crossing and 82 uA at the hot one, because the
PTAT bias follows temperature whatever the process. The loop gain follows Icp, so the model bench's
loop_gain_low and loop_gain_high rows are the ones to run at the cold and hot crossings next.

signoff refused both passive crossings of the pump deck before any simulation, because the deck's
own text never names {rscale}. Those two runs wait for a deck that does.

The decode bench now runs at the cold crossing too, and the runs below complete the table.

Decode, cells and pfdcp
-----------------------

The runs below are in build/crossings (one folder a run, named bench-case), made with the
Makefile's own rules on commit 8413624 with the decode bench's node shunt, schematic. Every row
that was measured holds at every crossing. The decode bench gives exactly its corner figures at the
passive crossings, because none of its cells or loads follow rscale or cscale.

.. list-table::
   :header-rows: 1

   * - Run (against)
     - Row
     - Limit
     - At the corner
     - At the crossing
     - Margin
   * - decode-cold (decode-ss), decode-hot (decode-ff)
     - decode_decisions, decode_arming
     - at most 0
     - 0 of 71, 0 of 5
     - 0 of 71, 0 of 5
     - 0
   * - decode-passive_ss (decode-ss), decode-passive_ff (decode-ff)
     - decode_decisions, decode_arming
     - at most 0
     - 0 of 71, 0 of 5
     - 0 of 71, 0 of 5
     - 0
   * - cells-hot (cells-ff)
     - shifter_duty
     - -0.5 % to 0.5 %
     - -0.029 %
     - -0.163 %
     - 0.337 %
   * - cells-hot (cells-ff)
     - reference_skew
     - at most 3 ps
     - 1.28 ps
     - 1.01 ps
     - 1.99 ps
   * - cells-passive_ss (cells-ss)
     - shifter_duty
     - -0.5 % to 0.5 %
     - -0.118 %
     - -0.060 %
     - 0.440 %
   * - cells-passive_ss (cells-ss)
     - reference_skew
     - at most 3 ps
     - 1.28 ps
     - 1.49 ps
     - 1.51 ps
   * - cells-passive_ff (cells-ff)
     - shifter_duty
     - -0.5 % to 0.5 %
     - -0.029 %
     - -0.046 %
     - 0.454 %
   * - cells-passive_ff (cells-ff)
     - reference_skew
     - at most 3 ps
     - 1.28 ps
     - 1.10 ps
     - 1.90 ps
   * - pfdcp-cold (pfdcp-ss)
     - static_phase_error_mismatch
     - at most 10 ps
     - 6.95 ps
     - 6.25 ps
     - 3.75 ps
   * - pfdcp-hot (pfdcp-ff)
     - static_phase_error_mismatch
     - at most 10 ps
     - 4.12 ps
     - 5.08 ps
     - 4.92 ps
   * - pfdcp-passive_ss (pfdcp-ss)
     - static_phase_error_mismatch
     - at most 10 ps
     - 6.95 ps
     - 6.96 ps
     - 3.04 ps
   * - pfdcp-passive_ff (pfdcp-ff)
     - static_phase_error_mismatch
     - at most 10 ps
     - 4.12 ps
     - 6.20 ps
     - 3.80 ps

The decode decks found no operating point at the cold crossing until the bench placed 1 GOhm from
every node to ground (note: decode bench finds no operating point at ss and -10 C). With the shunt
the bench makes no wrong decision and no arming error at ss, ff and all four crossings. At tt the
decisions are the same as without it, and the detector overlap moves from 19.00 to 19.05 ps.

The detector and pump keep at least 3 ps of their 10 ps at every crossing. The resistor end matters
more than temperature here. At ff with resistors and capacitors high the worst seed goes from 4.12
to 6.20 ps. The pfdcp run at ss stopped twice before its first seed with "Unknown model type
bsimcmg_va", because the bench's threads rewrote .spiceinit in one folder while another ngspice read
it. The file is now written aside and renamed into place.

The cells bench stopped at the cold crossing in its combiner deck, which found no operating point
for the same reason as the decode bench, so neither of its rows was measured in that run. The
cells bench now carries the same shunt, and its rerun and the line bench's crossings are given
below.
