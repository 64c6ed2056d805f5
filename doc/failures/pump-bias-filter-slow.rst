Down source bias lagged the replica by tens of cycles
=====================================================

The down source took vbn through 20 kOhm and 1 pF (20 ns), which is close to the loop's own time
constant. In the closed transistor loop at tt the replica's vbn settled within two cycles after the
override, but vbnf trailed it by 60 mV and needed about 30 cycles to catch up. The down current was
short meanwhile and the locked error drifted.

The pump deck now steps vcntl by 130 mV in 1 ns with both sources held on and reports when up and
down agree within 2% (down_settle_ns). On the old netlist at tt (schematic) the two were 6.6%
apart 10 ns after the ramp and still 2.0% apart 44 ns after the step.

Shortening the filter alone did not work (see the notes on the dump kick and on the replica
ringing). The filter is now 20 kOhm and 100 fF (2 ns), and the replica amplifier compares rep with
a node that follows dump for fast moves and vcntl at DC. The same step now settles in 24 ns
at tt, 31 ns at ss and 16 ns at ff, with no slow tail. The first 10 ns carry a larger swing than
before (up to 30% at tt), because the replica loop rings once while the held source's dump offset
changes. With 50 ns on that node instead of 5 ns, the swing stayed and a 3% tail decayed over
50 ns, which is the slow mode again.
