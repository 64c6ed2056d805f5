Sample latch capture window skewed by the local clock
=====================================================

The first C2MOS master had equal pull-up and pull-down stacks. In the aperture deck at tt, rising
data had to arrive 5 ps before the phase 0 edge and falling data could arrive up to 5 ps after it,
a 10 ps skew between the two edges of a phase. The decode thresholds at 1.5T (q3 falls, q6 rises)
sit on opposite edges, so the skew moves them apart.
The master pull-down is clocked by the local inverted clock and is cut off one inverter delay later
than the pull-up. Swapping the stack strengths (3 fins up, 1 down) overshot to a 6 ps skew the
other way.
The master now has a 3-fin pull-up and a pull-down of 1 fin (clock) over 2 fins (data), and a
2-fin input inverter sets the data delay against the clock buffer. In the aperture deck with the
decode on the clock, data is captured when it leads the phase 0 tap edge by 1 to 4 ps at tt, ss
and ff, for either edge.
