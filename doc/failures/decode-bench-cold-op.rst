Decode bench finds no operating point at ss and -10 C
=====================================================

At the cold crossing (ss, 0.665 V, -10 C) both decode decks stopped before their first time
step. Gmin stepping, source stepping and the transient operating point all failed, and ngspice
named node p0, the phase 0 input behind its source resistor, as at ff with a long step (see the
note on the decode bench at ff). The same decks reach their end at ss and 110 C. The rows
decode_decisions and decode_arming were therefore not measured at this crossing.

The cause is the operating point itself and not the latches. At ss and -10 C an off lvt fin leaks
about 15 pA, a hundred times less than at 110 C, and many nodes sit between two off devices, for
example the slave pull-up node of every sample latch, the pull-up stacks of the decode's output
gates and the detector's reset stack. Only leakage holds these nodes, Newton iteration could not
settle them, and gmin stepping failed when it removed its last step. Every node ended as NaN, so the
node that ngspice named (p0) says nothing about the cause. A .nodeset on the latch outputs, an .ic
on them and a .nodeset on every net at its ss value did not help, because the latch outputs are
driven and the loose nodes are elsewhere.

The bench now places 1 GOhm from every node to ground (.option rshunt=1e9), as the loop bench does,
and the operating point converges in a few seconds. 10 GOhm also converged and 100 GOhm did not. The
shunt draws at most 0.7 nA from a node. At tt the decisions are unchanged (no wrong decision in 71
cases, no arming error in 5), the overlap moves from 19.00 to 19.05 ps and the detector gain from
1.370 to 1.365 (``signoff sim signoff/shudlx.toml decode --corner tt`` on commit 8413624 with the
shunt, which landed in commit 99a99ee, against the same run without it). The combiner deck of the
cells bench and the model's chain deck failed the same way at cold corners and carry the same shunt.
