Pump replica lagged vcntl after the override
============================================

The bring-up loop at tt (behavioural line, transistor detector, pump, PTAT and loop filter) kept
phase 9 about 35 ps early and drifting, with vcntl rising 0.25 mV a cycle although the down
pulses were 10 to 25 ps wider than the up pulses.
A rerun of the pump swap with the pump's inner nodes recorded showed rep 135 mV below vcntl when
the over flag released, and 84 mV below it 90 ns later, with vbn down from 194 mV to 126 mV.
The 2.5 pF compensation capacitor went from rep to ground, and the quarter-scale replica charges
it at about 1.9 mV/ns, a fifth of the override's ramp of vcntl, so the down source starved.
The capacitor now goes from rep to dump, the follower's copy of vcntl, so rep follows a ramp
through the capacitor and the replica loop only trims.
Rep now stays within 2 mV of vcntl, the same bring-up run locks at cycle 21 with -0.4 ps of error
at cycle 38, and the pump deck's 0.5 ns steps at tt match within 2.1% (6.1% before).
