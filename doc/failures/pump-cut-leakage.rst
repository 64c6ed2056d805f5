Rail switches leaked past the limiter at ss
===========================================

With slvt rail switches, a 40 ns down hold into the loop filter at ss (0.665 V, 110 C) left
0.19 uA of down current below the lower threshold, and vcntl kept sinking past 0.117 V instead of
stopping. The up side leaked 0.43 uA the same way. Subthreshold leakage of the wide slvt switches at
110 C was the cause. The rail switches and their replicas are now rvt, which leaves the cut side
under 2 nA at ss. In the same hold vcntl now bottoms out at 0.118 V and settles near 0.122 V.
