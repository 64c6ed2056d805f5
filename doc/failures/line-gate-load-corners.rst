Gate-capacitance band loads across the corners
==============================================

Every load of the delay stage was an inverted NMOS gate. In a chain of seven stages with the line
bias, on the stage and bias of commit 8a0471a, in a deck written for this note and not kept (4 ns
reference, delay taken over three stages and scaled to nine), band 3 at the preset came to 3.20 ns
at ss, 4.32 ns at tt and 4.69 ns at ff, where the line bench gave 4.30 ns at tt. At ss the tail
current rises, because 110 C lowers the threshold of the rvt control device, and the gate load falls
by about 20%, so both make ss fast. At ff the cold gate is more strongly inverted and the load is
about 35% higher than at tt. With ff 47% slower than ss, band 3 could not be 2.95 ns or more at ss
and still keep its window bottom below the stall at 320 MHz at tt and ff.

The same chain with every load as a capacitor scaled by cscale gave 3.07, 2.99 and 2.16 ns, now
with ff far too fast, because the current rises at ff while cscale falls. Half gate and half
capacitor in every load gave 2.91, 3.34 and 3.00 ns, and the stage now uses that split. In the line
bench band 3 at the preset is then 3.08 ns at ss, 3.51 ns at tt and 3.17 ns at ff.
