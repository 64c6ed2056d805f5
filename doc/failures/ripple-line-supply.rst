Line delay follows the supply through the bias floor
====================================================

The first runs of the ripple bench put 10 mV peak to peak of 50 MHz on the whole supply of the
transistor loop, locked at 400 MHz, and judged the rising edges of clk9_p over two ripple periods
against a T/9 grid tied to the reference. The figure came to 37.8 ps at tt, 31.6 ps at ss and
27.4 ps at ff, against a limit of 15 ps (schematic, working tree of 2026-12-21 on commit 23c1f0f,
runs /work/runs/ripple/tt1, ss1 and ff1). The same run at tt with a quiet supply gives 2.3 ps, most
of it the 8/9 sawtooth of the 1.7 ps static error (run tt_floor).

Phase 9 against the next reference edge swings by 31.5 ps at tt, so the line's delay moves by about
3 ps per mV of supply, where the budget allows 0.8. The loop corrects about a quarter of an error
each cycle and cannot follow a ripple that lasts eight reference cycles, so nearly all of it reaches
the output. With the ripple on the delay line and its bias alone, and the rest of the IP on a quiet
supply, the output gives 33.7 ps (run tt_lineonly). The difference between the two runs, edge by
edge, is 4.1 ps peak to peak, which is the share of the reference buffer, level shifters, combiner,
output buffers and loop core, about 0.4 ps per mV against the 0.3 budgeted.

An operating point of the line bias at the tt lock voltage (0.342 V) shows the cause. The tail
current rises by 1.4% for 10 mV more supply, and about 85% of that comes through the floor resistor.
Its current is the PMOS diode's node over 33 kOhm, and that node sits one Vsg below the supply and
follows it almost one for one. Since the stage delay goes as one over the tail current, 1.4% of
2.5 ns is about 34 ps, close to what the loop run shows. The replica keeps the swing nearly constant
(vbp follows the supply to within 6%), so the swing is not the problem.

Note that the bias and the stages can't be judged apart this way. With the ripple on the bias alone
the output moved by 113 ps (run tt_biasonly), because vbp then moves against load devices whose
sources sit on the quiet supply, which the replica is built to avoid.

No fix is in place yet. The floor needs a current that does not follow the supply, for example a
device held from a voltage referenced to ground in place of the resistor. The rest of the tail
current then moves by about 0.2% for 10 mV, about 6 ps at tt. Any new floor must still meet the
bottom ratio described in the note on the floor current.
