Ratioed XOR3 too slow and uneven at 3.6 GHz
===========================================

The first xor3 was a differential cascode voltage switch gate: the eight minterm stacks in NMOS with
a cross-coupled PMOS load (26 devices). In the combiner run with nine ideal phases through 1 kOhm at
tt (a deck written for this note and not kept, on this xor3 before the first commit 8a0471a), NMOS
stacks of two fins against one-fin PMOS could not pull the output down, and with four fins the gate
switched but the single-ended rise took 55 ps against 14 ps for the fall, and the 9x periods
deviated by 4% from their mean.
The cause is the ratioed pull-up, which at 0.7 V against three-high stacks is both weak and
strongly dependent on the stack that fights it.
The gate was replaced by two static complementary gates, which are not ratioed.
