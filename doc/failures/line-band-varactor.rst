Band load as a varactor on the band bit
=======================================

The band load was first a slvt NMOS with its gate on the band bit and its channel on the stage
output. A small-signal probe at tt gave 0.045 fF per fin on average over the 0.4 V to 0.7 V output
range with the bit high and 0.023 fF per fin with it low. With the gate at vdd the channel is only
weakly inverted (the output sits 0 to 0.3 V below vdd), and the off state keeps its overlap
capacitance, so the band steps could not reach the ratio the ladder needs. The band load is now an
inverted NMOS gate capacitance whose channel is grounded by a switch on the band bit. With the bit
low the capacitance floats in series with the small switch parasitics.
