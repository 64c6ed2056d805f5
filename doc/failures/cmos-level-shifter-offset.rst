Level shifter offset against the slow line edge
===============================================

With every matched device of the level shifter drawn at 10 mV / sqrt(m) (m = 16), twelve seeds on a
real stage output at tt (band 1 at the preset, stage delay 298 ps, a deck written for this note and
not kept, run before the first commit 8a0471a) moved the tap edges by 5.5 ps rms, against the 1.5 ps
that the architecture budgets for the level shifter path.
The differential line edge crosses zero at only 0.87 mV/ps, and the mirror-load amplifier has an
input offset of about 4.3 mV rms (3.5 mV from the pair, the rest from the PMOS mirror).
Four times the multiplier on the pairs and loads with twice the tail current brought it to
3.5 ps rms, but the input capacitance rose from 1.9 fF to about 7.6 fF and the driving stage
slowed by 9%, so the shifter was left at m = 16. Reaching 1.5 ps needs an offset near 1.3 mV rms,
roughly m = 350 on the pairs and loads, or a faster line edge.
