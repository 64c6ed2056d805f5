Line bench finds no operating point at ff
=========================================

With the skew sinks and duty_bias in the line, the line bench stopped at ff and -10 C (``signoff sim
signoff/shudlx.toml line --corner ff``, schematic, working tree of 21 December 2026 on commit
ada2b0c) before the first time step of its band 1 run at 500 MHz (vcntl at the window top). Dynamic
and true gmin stepping, source stepping and the transient operating point all failed, and ngspice
named the inner drain and thermal nodes of the band and base loads (``ncap0_n#di``, ``nbase_p#t``).
The first cut of duty_bias and the stage's sinks failed in the same deck, the present sizes with the
first cut's stage sinks converged, and a trial of duty_bias failed the same way in a duty deck at a
clamp end. A .nodeset of the skew nets, gmin of 1e-10, and 100 gmin or source steps did not help.
``noopiter`` (straight to gmin stepping) cured that deck and broke the band 3 run at 320 MHz, which
had converged.

Which deck fails follows small changes far from the failing nodes: with a 100 MOhm shunt both of
those decks converged and band 1 at its slowest rate failed. The cause is the leakage-held inner
nodes themselves, as in the note on the decode bench at the cold crossing, and not the skew sinks.
A deck whose operating point fails now runs again, first with a 100 MOhm shunt, then with
``noopiter`` at 1 GOhm and at 100 MOhm, and the bench log names every rerun. The stronger shunt
draws at most 7 nA from a node, which moves the zero level of duty_bias by about 0.35 mV (about
1 ps of D_fall - D_rise) and the line's delays by far less. The band loads' inner nodes are the
ones that the architecture's section on the line asks to give a DC path, and the reruns can go
once they have one.
