Pump dead for 150 ns after power-up
===================================

The second closed transistor loop at tt (loop bench, supplies ramped from zero in 0.5 ns) held the
over flag for 38 cycles while vcntl rose by only 2 mV: up was high for 1.27 ns a cycle and the pump
delivered almost nothing. The pump's vbn sat at 1 mV, so the upper comparator had no tail current,
its output cut the up source, and the down source was off as well.
At power-up the replica node and its 2.5 pF compensation capacitor start at ground, and only the
quarter-scale replica up source charges them, so the replica loop needs about 150 ns to come alive.
The 1 pF on ibias added another 40 ns before the PTAT current reached the mirrors. The bring-up runs
had not shown it because they started from a DC operating point.
A skewed inverter now senses vbn below about 0.1 V and closes a switch from the dump node (vcntl's
follower) to the replica node, and the ibias capacitor is 200 fF. In a start-up run of the pump and
PTAT alone with the same ramp, vbn is alive and the up current is 19 uA after 14 ns, and the loop
bench holds preset until 17 ns.
