Decode bench finds no operating point at ss and -10 C
=====================================================

At the cold crossing (ss, 0.665 V, -10 C) both decode decks stopped before their first time
step. Gmin stepping, source stepping and the transient operating point all failed, and ngspice
named node p0, the phase 0 input behind its source resistor, as at ff with a long step (see the
note on the decode bench at ff). The same decks reach their end at ss and 110 C. The rows
decode_decisions and decode_arming are therefore not measured at this crossing, and the cause is
not found yet. The latches and the detector at their weakest, cold and slow at low supply, are
the first place to look, and a .nodeset on the latch outputs the first thing to try.
