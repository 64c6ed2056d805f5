Pump replica compensation tied to vcntl
=======================================

The first closed transistor loop at tt (loop bench, 44 cycles) never locked. vcntl climbed by about
11 mV a cycle while the detector pumped down, ran through the top of the control window and reached
vdd, and the under flag then held.
A bench with the pump, filter and line bias alone, both switches off and vcntl on the loop capacitor,
showed the pump driving current into vcntl that grew from 0.07 uA to 1.8 uA in 30 ns.
The 2.5 pF compensation capacitor of the replica loop ran from the replica node to vcntl. The replica
loop moves that node to follow vcntl, so the capacitor fed each move back into vcntl, a positive loop
through the 1 pF loop capacitor.
The capacitor was moved to ground, and the same bench then held vcntl within 0.1 mV over 60 ns.
To ground it slewed too slowly behind an override ramp (see the note on the replica's slew), so it
now goes to the dump node, the follower's copy of vcntl, which closes no loop through the filter.
