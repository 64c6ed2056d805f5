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

The decode bench takes about 15 CPU-minutes a run (here with one simulation thread in place of
its two, which changes no figure), so only ss and two crossings ran. At ss (decode-ss) and at the
hot crossing (decode-hot) it makes no wrong decision in 71 cases and no arming error in 5, so both
rows hold there. At the cold crossing (decode-cold) neither deck found an operating point, so
decode_decisions and decode_arming are not measured there (note: decode bench finds no operating
point at ss and -10 C). The run at ff and both passive crossings of the decode bench have not run.
