Pump steering switches sized with the mirrors
=============================================

When the pump's current was made to follow the band, the up and down sources were doubled to
m=192 for band 0's 53 uA at ss, and the steering switches were doubled with them, from m=8 to m=16
(and the replica's from m=2 to m=4). The pump deck's DC match stayed below 1%, but the pfdcp bench
at ff gave a worst offset of 10.5 ps against 10 ps (seed 1004 at the window top, with a nominal
offset of -3.1 ps there), where the first pump gave 5.0 ps at its worst corner.

The offset that the mismatch seeds add is far larger than up/down current mismatch over a 15 ps
overlap can give, so it comes from the charge that the switches inject and kick onto the sources'
gates, which grows with their size. The switches carry the current only while a pulse is on, and
m=8 leaves enough headroom at the window ends in every band (pump deck at ss and ff). With the
switches back at m=8 and m=2 the pfdcp offset at tt fell from 7.3 ps to 4.7 ps, and ss gave
6.9 ps.

The same runs showed a weakness of the pfdcp bench with the 2.5 pF loop capacitor. Each drift
was fitted to two samples of a two-cycle segment, and with the drift now a fraction of a millivolt
a cycle one seed at ff read a drift that fell as the feedback delay grew, which stopped the bench.
Its segments are now four cycles long.
