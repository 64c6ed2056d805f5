Detector overlap over the limit
===============================

The first detector took its reset from the buffered up and down signals through two NAND gates.
The decode bench at tt measured 36.5 ps of up and down overlap with ref and fb together, over the
30 ps limit before any corner spread.
The reset loop held seven gate delays. It now uses one OAI gate on the flip-flop outputs, which
also takes arm, so the loop is four gates long.
A first sizing of that loop with 4-fin reset pull-ups lost the pulses altogether at tt in the
detector deck (ref and fb stepped by 5 and 20 ps), and 3-fin pull-ups with 2-fin output gates cut
the later pulse to 12 ps at tt and 10 ps at ff, because the slow output gates shrink short pulses.
The output gates are now 3 fins, the flip-flop output stage 3 fins, and the overlap is 19 ps at tt,
25 ps at ss and 16 ps at ff in that deck.
