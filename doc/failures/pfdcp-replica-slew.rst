Pump replica lagged vcntl after the override
============================================

The bring-up loop at tt (behavioural line, transistor pump, PTAT and loop filter, behavioural or
transistor detector) settled with phase 9 about 35 ps early and still drifting. vcntl kept rising
by about 0.25 mV a cycle although the down pulses were 10 to 45 ps wider than the up pulses.
A rerun of the pump swap with the pump's inner nodes recorded showed the replica node 135 mV
below vcntl when the over flag released, and vbn down from 194 mV to 160 mV. 90 ns later rep
was still 84 mV behind and vbn had fallen to 126 mV, so the down source was nearly off.
The 2.5 pF compensation capacitor went from rep to ground, and the quarter-scale replica can
charge it at about 1.9 mV/ns, a fifth of the override's ramp of vcntl (23 mV a cycle). The
capacitor now goes from rep to dump, the follower's copy of vcntl, so rep follows a ramp
through the capacitor and the replica loop only trims. In the same rerun rep stays within
2 mV of vcntl and the phase error falls to lock from the late side, and the pump deck's 0.5 ns
down step at tt now matches the up step within 2.1% (6.1% before).
