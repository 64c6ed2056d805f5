Window limiter cut off softly and with an offset
================================================

The first comparators had resistor-loaded gain stages driving the rail switches directly. In the DC
sweep at tt, the up current fell only from 17.9 uA to 9.4 uA between vcntl = 0.575 V and 0.65 V,
because the gain stage reached only 0.48 V and left the PMOS rail switch partly on. Two inverters
after the gain stage made the cut sharp, but at ss the lower comparator then tripped between 0.075 V
and 0.1 V instead of at 0.122 V, because the lvt gain stage's trip point lay far from the pair's
balanced output. Each gain stage now copies the comparator's load device at half the tail current,
so it trips where the pair balances. The half-current points now lie within 3 mV of the divider
references at all three corners, and 25 mV outside them the cut side carries under 0.01% of Icp.
