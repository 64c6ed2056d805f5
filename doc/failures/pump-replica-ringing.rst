Replica loop rang with the bias capacitor on vbn
================================================

With the amplifier referencing dump and vbnf behind 2 kOhm and 1 pF, the pulse steps matched within
0.6%, but in the pump deck's 130 mV step of vcntl at tt the down current rang with a period of about
28 ns and was still 0.8% off 60 ns after the step. Behind only 2 kOhm, the 1 pF sat on the vbn
node, whose only pull-down is the vbn diode with its 24k resistor. That added a pole near 5 MHz to
the replica loop. The filter is now 20 kOhm and 100 fF, which keeps the same 2 ns time constant
while vbn sees little of the capacitor. With the amplifier still referencing dump, the step then
showed one overshoot and settled within 0.5% by 15 ns after the step.
