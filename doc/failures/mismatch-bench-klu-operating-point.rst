Mismatch bench decks that KLU could not start
=============================================

The first run of the placed mismatch bench at tt (``signoff sim benches/mismatch.toml mismatch
--corner tt``, schematic, working tree of 21 December 2026 on commit ada2b0c) stopped at its first
deck, the nominal circuit held at vcntl = 0.330 V, with "Timestep too small; initial timepoint:
trouble with node band0". The operating point that KLU returned drew 2e8 A from the supply, so the
transient could not start. The same deck at 0.329 V, 0.331 V and 0.336 V found its operating point,
and so did the 0.330 V deck with the default sparse solver (the bench's nominal deck at tt run on
its own, schematic, same working tree). The decks differ only in vcntl, so we take it as a failure
of the solver at one point rather than of the circuit.

A probe with a 6 ps step stopped the same way later in its transient, at 5.4 ns on the same node
(the placed bench at tt with its probe step set to 6 ps, schematic, same working tree), so the
probes stay at 4 ps. The bench now runs a deck once more with ``.option sparse`` when its log shows
"Timestep too small", and fails as before on any other error. The sparse solver costs about 35% more
CPU time for the same transient, so only the decks that need it pay.
