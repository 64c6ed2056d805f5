Band load shorts stop the operating point
=========================================

An off band switch leaves its load's node floating, held only by the switch's leakage and the
decks' 1 GOhm shunt, so some decks find no operating point at the crossings (M4). We tried to give
that node a DC path by shorting each off load to its output with a one-fin pmos whose gate is the
band bit. The load then carries no charge, and the switch's drain is all it leaves on the output.

With 20 nm shorts (commit ad183dc) the line bench met every row at tt, ss and ff and the model
bench every row at tt, ss and ff. The mismatch bench's nominal deck at tt (``signoff sim
signoff/shudlx.toml mismatch --corner tt``) found no operating point with KLU, with vduty 0.1 mV
higher, or with the sparse solver, and gmin stepping and source stepping both failed. The model
bench's band 3 skew deck at ss and -10 C failed the same way.

Taken from that run and run by hand, the nominal deck found its point with the shorts removed, with
1 MOhm resistors in their place, and with 60 nm shorts, but not with 20 nm shorts of either
threshold. With 60 nm shorts the line bench still met every row at ss, but the mismatch bench then
lost seed 2002 at tt in the same way, and so did its deck run by hand with 200 nm shorts, with more
Newton iterations and gmin and source steps, or with the sparse solver. The same deck with the
shorts removed or replaced by 1 MOhm found its point. The cause inside the device model was not
traced.

A resistor is no fix. With the band on, the switch holds the node at ground, so a resistor to the
output draws V_out / R from the stage's low side (0.5 uA a side at 1 MOhm, about 3% of a load
half), where the pmos is off.

The shorts are taken out again, so the stage is as it was before commit ad183dc and the DC path of
M4 stays open in signoff/pending. A short that is off whenever its switch is on, but that the
device model can start from, is still needed, for example an nmos on the inverted band bit.


A resistor from the switch node to ground
-----------------------------------------

The stage now has a 10 MOhm resistor (times rscale) from every switch node to vss. We compared it
with the other ways to give that node a DC path:

- An nmos from the switch node to vss on the inverted band bit is on exactly when its band is
  off, so it grounds the off load as the switch would. Only a long, weak device avoids that, and
  then it is a resistor whose value moves with the threshold, the corner and the seed, it needs
  an inverted band bit in every stage, and it adds devices to every seed's draw.
- An nmos across the load on the inverted band bit sees its gate at vdd and its channel at the
  output level, so it has at most 0.3 V of overdrive, and with the band on it leaks from the
  output to ground. Like the pmos shorts, it also puts a device in parallel with the varactor.
- A resistor to the output draws current with the band on (above).
- A resistor to vss carries no DC current in either band state, because the node sits at vss in
  both. It draws no threshold offset, so the seeds' draws stay as they were, and it needs no new
  port. The off load's corner lies at 1 to 3 MHz, a hundred times below the slowest rate.

The line bench (``signoff sim signoff/shudlx.toml line --corner <c>``, schematic, working tree of
23 December 2026 on commit f3549c6, with and without the resistors) meets every row at tt, ss and ff in both forms. The band ratios and
presets move by 0.3% at most, and the line delay at the window bottom falls by up to 3% in the
bands with an off load (band 1 at tt, 3.726 ns to 3.604 ns), while band 3 does not move.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - band_ratio_top (at least 1.24)
     - 2.357
     - 2.356
     - 1.849
     - 1.848
     - 2.484
     - 2.482
   * - band_ratio_bottom (at least 1.57)
     - 1.663
     - 1.663
     - 1.686
     - 1.686
     - 1.827
     - 1.827
   * - band_step (at least 1)
     - 1.864
     - 1.863
     - 1.484
     - 1.484
     - 1.956
     - 1.955
   * - band0 preset, ns (at most 2.14)
     - 1.826
     - 1.822
     - 1.719
     - 1.717
     - 1.619
     - 1.616
   * - band3 preset, ns (at least 2.95)
     - 3.412
     - 3.412
     - 3.185
     - 3.185
     - 3.056
     - 3.056
   * - duty_range, ps (at least 100)
     - 162.8
     - 162.7
     - 200.1
     - 200.8
     - 164.4
     - 164.1

The resistor does not cure the lost operating points, though. We took the 30 placed decks of the
mismatch bench at ss (``signoff sim`` of a copy of benches/mismatch.toml whose bench runs
``python3 benches/mismatch.py --mode placed --seeds 30``, schematic, working tree of 23 December
2026 on commit f3549c6 without the resistors), set each deck's vduty to its own value and 0.1 and 0.2 mV either side, and ran all 150
decks by hand to the start of their transient with KLU. The first Newton attempt of every deck
ended on a singular matrix, and the node named was the base load's internal drain or the switch
node of the band that is on, never that of the off band. How the rest found their point:

.. list-table::
   :header-rows: 1

   * - Stage
     - Gmin stepping
     - Source stepping
     - No point
   * - as before, 110 C
     - 131
     - 15
     - 4
   * - with the resistors, 110 C
     - 131
     - 14
     - 5
   * - as before, no 1 GOhm shunt
     - 96
     - 35
     - 19
   * - with the resistors, no 1 GOhm shunt
     - 92
     - 39
     - 19
   * - as before, -10 C
     - 147
     - 0
     - 3
   * - with the resistors, -10 C
     - 147
     - 0
     - 3
   * - base loads removed
     - 131
     - 13
     - 6
   * - band varactors removed
     - 132
     - 18
     - 0

At -10 C the same three decks failed with and without the resistors. At 110 C the failures move
between seeds and vduty values that are 0.1 mV apart (seeds 2007, 2019, 2020 and 2023), so the
resistor changes which deck fails, not how many. In a failing deck the iteration runs away (node
voltages of 1e43 V) before the transient stops on the reference buffer's input, and with the
reference buffer replaced by sources the same decks still needed source stepping or failed. The
device model as compiled here has no voltage limiting, so a Newton step from the zero start can
reach any voltage, and the switch node's DC path is not what stops these decks. The decks without
the band varactors all found their point, which may be chance at these counts, and the cause is
still open.

The benches agree. Without the resistors, the 30-seed placed run at ss ran every seed to the end,
with seed 2007 found only at vduty 0.1 mV higher (worst period 84.2%, seed 2015, and seeds 2009,
2015 and 2028 lose an output toggle). With them, the mismatch bench at ss (``signoff sim
signoff/shudlx.toml mismatch --corner ss``, ten seeds) and the same 30-seed run also ran every seed
to the end, but seed 2007 found no point with KLU, with vduty 0.1 mV higher or with the sparse
solver, and was found only when started from the nominal circuit's operating point (worst period
78.2% with ten seeds and 82.3% with thirty, the same three seeds losing a toggle). The bench had
also gained a second probe of each seed between the two runs, so seed 2007 ran at vduty 0.3321 V
rather than 0.3323 V. The model bench (``signoff sim signoff/shudlx.toml model --corner <c>``) met
every row at tt and every row but duty_relock at ss (7.51 ps against 7 ps, as before). All of
these are schematic runs of working trees of 23 December 2026 on commit f3549c6.

The resistors give the switch nodes a DC path of their own at no cost to the line's rows, as the
design review asks of every node of the stage, but the operating point problem of the mismatch
decks remains open. The other nodes of the stage (tail, outputs, skew sources) are held by their
devices' channels or by Rskew. A deck that finds no operating point with either solver
now starts last from the nominal circuit's operating point (failure note "Mismatch bench decks that
KLU could not start").
