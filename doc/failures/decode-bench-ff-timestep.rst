Decode bench stops at ff with a 4 or 5 ps step
==============================================

With a maximum step of 5 ps the decode bench at ff stopped with "Timestep too small, trouble with
node p0" a few tens of picoseconds after a phase 0 edge (2.52 ns in one run, 18.8 ns in another),
while tt and ss ran to the end. A maximum step of 4 ps ran one deck to its end but stopped the
sweep deck at 34.6 ns.
A 3 fF capacitance on every phase node did not help, while a stiff source (1 Ohm, or 20 fF on the
phase 0 node) did, so the failure comes from how the phase 0 node and its gate loads are stepped,
and we found no fault in the circuits. The bench now uses the 2 ps maximum step that every other
run of the project uses, and each run still checks that the transient reached its stop time.

To bring CI under its time limit the step was raised again, to 3 ps. Both decode decks ran to their
end at ff with it, with no wrong decision and no arming error, as at 2 ps. The detector gain moved
from 1.395 to 1.425 and the complement skew from 0.93 to 1.04 ps, which no row judges.
