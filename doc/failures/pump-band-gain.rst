Pump current ignored the band
=============================

The pump's band inputs were left unconnected, so Icp was about 19 uA in every band. The line's
delay gain at the preset grows with the band's preset delay. In the tuning table of the line bench
at tt it is about 2.9 per volt times the preset delay in bands 0 and 1, so the loop gain followed
the band. In the
closed transistor loop at tt it was about 0.23 in band 3 at 400 MHz and about 0.07 in band 0 at
500 MHz, below the specification's 0.1.

Each band now selects its own reference diode, and the weights follow the preset delays of the
new ladder (1.80, 2.2, 2.7 and 3.3 ns). To keep the reference diodes at m of 16 or more, the up
and down sources and their replicas were doubled in m with half the degeneration resistance. The
pump deck at tt gives 46 uA in band 0 falling to 26 uA in band 3, which puts the estimated loop
gain near 0.25 at each band's preset.
