Expansion check of the mismatch draws
=====================================

The mismatch runs give every device a threshold offset of sigma 10 mV / sqrt(m), because a
transistor with multiplier m stands for m devices, and the mean of m independent offsets has that
spread to first order (architecture, section Mismatch, and design review, R8). The check writes two
blocks out device by device: a device of m = 16 becomes 16 instances of m = 1, each with its own
10 mV draw. We then compare the spread of one figure of each block between the two methods.

Benches
-------

The pump is the band 0 pump, which has the largest Icp and the least headroom. As in the pump
bench, one copy has up asserted and a second copy of the same netlist has down asserted, so that
both copies carry the same draws, and vcntl is held by a source at the window bottom (0.15 V), the
middle and the top (vdd - 0.15 V). The figure is the signed mismatch 200 (Iup - Idn) / (Iup + Idn)
in %. Every device of the charge pump gets an offset, and the PTAT bias stays nominal.
Expanded, the charge pump has 1141 devices.

The stage is stage 1 of a chain of four delay stages on the line bias, in band 1 with vcntl at
vdd / 2. Stage 0 is driven at 625 MHz from complementary clocks with 20 ps edges through 300 Ohm,
and stage 2 is the load of stage 1. Stage 1 alone is a copy of delay_stage that gets offsets.
Expanded, it has 272 devices. The figures are the rise delay minus the fall delay of stage 1
(its edge skew) and the mean of the two, from the zero crossings of the differential outputs.

Each method runs 30 seeds (2000 to 2029), so 60 runs of each block. Without offsets the two
netlists agree within 0.003 % on the pump and 0.001 ps on the stage, so the expansion itself
changes nothing that matters here. The interval on the ratio of the sigmas takes the log of the variance ratio as normal with variance
2/(n1 - 1) + 2/(n2 - 1), and the interval on the shift of the mean is the usual normal one. Both are
at 95%.

Results
-------

The run is ``make expansion`` at tt, schematic, on commit 23c1f0f with the check script and make
target that came in with commit 26d010d. The stage of commit 23c1f0f still had five-fin load halves
at m = 16 and a two-fin tail. The committed stage builds them from one-fin units (m = 80 and 32),
and the check has not run on it. Sigma and mean are over 30 seeds of each method, and the ratio is
expanded over multiplier.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - Sigma, multiplier
     - Sigma, expanded
     - Sigma ratio (95%)
     - Mean shift (95%)
   * - pump mismatch, window bottom
     - 0.06 %
     - 2.21 %
     - 2.27 %
     - 1.03 (0.71 to 1.48)
     - 0.79 % (-0.35 to 1.92)
   * - pump mismatch, middle
     - -0.01 %
     - 2.37 %
     - 2.35 %
     - 0.99 (0.69 to 1.42)
     - 0.64 % (-0.56 to 1.83)
   * - pump mismatch, window top
     - -0.18 %
     - 2.27 %
     - 2.34 %
     - 1.03 (0.72 to 1.48)
     - 0.68 % (-0.49 to 1.84)
   * - stage edge skew
     - 1.39 ps
     - 20.4 ps
     - 19.4 ps
     - 0.95 (0.66 to 1.37)
     - 0.35 ps (-9.7 to 10.4)
   * - stage delay
     - 244.5 ps
     - 8.48 ps
     - 7.16 ps
     - 0.84 (0.59 to 1.22)
     - -3.96 ps (-7.93 to 0.01)

Every sigma ratio lies within 16% of 1, and every interval contains 1, so the two methods agree on
the spread of both blocks. With 30 seeds a method, the check cannot tell apart sigmas that differ by
less than about 1.45 times. That is still well inside the factor of four by which the stage's spread
would be off if a device of m = 16 took one 10 mV draw without the sqrt(m).

The means agree too, but the stage delay of the expanded stage sits 4 ps below the multiplier's,
at the edge of its interval. We expect a shift of that sign, because a weak-inversion current is
exponential in its threshold, and the mean of the exponentials of 16 offsets is larger than the
exponential of their mean. A shift of 4 ps (1.6% of the stage delay) would fall on every stage alike, so it
moves the line's delay gain and the preset, not the spread between stages that the mismatch bench
judges.

Running it
----------

``make expansion`` runs scripts/expansion_check.py, which writes a configuration that includes
signoff/shudlx.toml and adds the check as a bench of its own, so signoff supplies the corner
header and the cells. It prints every seed and the figures above, and it is kept out of CI
because it takes about 66 CPU-minutes at tt on one core, most of it in the operating points of
the expanded pump (45 to 160 s a seed).
