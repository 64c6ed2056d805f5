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

To bring CI under its CPU limit the retries were sorted by how a deck fails. At ff the placed run of
seed 2000 stopped at 2.72 ns on node band0 with KLU at 4 ps, and ran with the band inputs driven by
voltage sources rather than tied through 1 kOhm (the ripple on band0 had been under 0.2 mV), so
every deck of the bench now drives them that way. A deck that finds no operating point runs again
with the same solver and vduty 0.1 mV higher, then with the sparse solver. At ss the placed run of
seed 2007 found none with KLU or sparse at either step, while vduty 0.1 mV higher did, so the
failure depends on the exact knob values rather than on the seed. A deck that stops in its transient
runs again with KLU at half the step, then with the sparse solver at half the step. At ff seed
2008's run stopped on node ckref at 4 ps with both solvers, and KLU at 2 ps gave the same period
deviation as sparse at 2 ps (11.21946 against 11.21941%). The placement scales every edge to the
judged delays, so a seed run 0.1 mV off in vduty is judged at the same conditions.

With a DC path on every band load node (10 MOhm to vss, so that an off load no longer rests on its
switch's leakage), seed 2007's placed deck at ss again found no operating point with either solver
or with vduty 0.1 mV higher (``signoff sim benches/mismatch.toml mismatch_search --corner ss``,
schematic, working tree of 23 December 2026 on commit f3549c6). ngspice reported singular matrices at
the internal drain and thermal nodes of the base and band varactors, whose drain and source are the
same net, and its own transient start failed as well. Run as an operating point alone, twelve
placed decks of that run gave the same picture at random: seed 2007 failed with 10 MOhm and
passed with 1 MOhm, seed 2001 the other way round, and seed 2007 failed with the resistors taken
out. Started from a ``.nodeset`` of the nominal circuit's operating point at the same knobs, both
failing decks found their point with the sparse solver. So a deck that still finds none after the
sparse solver now gets one more try: the bench solves the nominal circuit's operating point, sets
every external node to it with ``.nodeset`` and runs the seed's deck again. The nodeset only
starts Newton's iteration, so the operating point that it finds is the seed's own.
