Lock point of the duty decks
============================

The knob is judged at a lock point, D_rise = T, of a band at one of its rates, and its move grows
about as the cube of the delay there. The first version of the bench placed each point by
interpolating log D between the two steps of the band's own runs that bracket T. Those steps lie
0.2 V apart, across the bend of the tuning curve where the control device turns on, and at tt the
points landed from 5% below T (band 1 at its fastest rate, 1.93 ns for 2.02 ns) to 20% above it
(band 1 at its slowest rate, 3.06 ns for 2.55 ns), which moves the knob by 15% to 70%. The bench now
runs one deck at that first guess, interpolates again between the guess and its neighbour on the
other side of T, and runs the knob's levels there. At ss the points then landed within 1% of T
(``signoff sim signoff/shudlx.toml line --corner ss``, schematic, with the first cut of duty_bias,
working tree of 21 December 2026 on commit ada2b0c).
