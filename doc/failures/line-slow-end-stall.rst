Line stalls at the slow end of bands 2 and 3
============================================

In the line bench at tt (400 MHz reference), bands 2 and 3 stopped passing edges at the window
bottom (0.15 V), and band 3 also at vcntl = 0. At ss, where the line is about 20% faster, every
step ran. In a probe of band 2 at the bottom, phases 0 to 4 kept a symmetric swing of about 60% of
full, but from phase 5 on the swing drifted off centre and edges were lost, so phase 9 saw about
one edge in five. An output edge slews for about twice the stage delay, and once the stage delay
passes about T/5 the outputs no longer reach their clamps within half a period. The stages then act
as linear amplifiers, and any offset or duty error grows from stage to stage instead of being
reset by the clamps each cycle. Nine such stages can therefore not hold much more than 1.8T of delay
at the rate they carry, while band 3 sits at 1.7T at the preset and R5 asks for 1.57 times that at
the window bottom. The floor current, which sets how far below the preset a band can go, is shared
by all bands and was kept at 0.6 of the preset current for the sake of bands 0 and 1. The stalled
steps are reported by the bench in stalled_points, with failing figures, rather than hidden.
