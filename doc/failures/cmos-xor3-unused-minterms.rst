XOR3 stacks for 000 and 111 skew the 9x periods
===============================================

The full static XOR3 and XNOR3 pair has sixteen three-high stacks (48 devices). With ideal phases at
tt (3.6 GHz, a deck written for this note and not kept, on this combiner before the first commit
8a0471a) its 9x periods still deviated by 2% and the differential half-periods by 7%.
The stacks of the minterms 000 and 111 contain each input once, so they cannot be ordered by a
rotation of a, b and c like the other six, and they put a at the top (next to the output, with
the most Miller charge) and c at the bottom of all four of them. The gates of a and c then carry
different loads, so the 3x clock that drives a switches later.
The phases of one group never reach 000 or 111 while the line runs near one period, so those
stacks were removed. A weak cross-coupled PMOS pair now defines y and y_b in those two states,
because without it the ff operating point of the combiner failed with every phase low.
With that change the 9x periods agree within 0.001% at all three corners (cell bench).
