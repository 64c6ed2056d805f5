Dummy steering switches moved the offset instead of removing it
===============================================================

With the replica fixed, the pfdcp bench at tt still found the zero-charge offset moving from
+0.7 ps at the bottom of the control window to -1.5 ps at the top. Charge injection of the
steering switches was the first suspect, because the PMOS switch carries more channel charge
as vcntl rises and the NMOS switch less. Half-size dummies driven by the complements (on
vcntl, and on dump to keep the four switch drives equally loaded) gave +2.1 ps at the bottom,
0.0 ps at vdd/2 and -0.8 ps at the top at tt, a wider spread than before, and the extra gate
load cut the detector's pulse-width gain. Injection is therefore not the main term, and the
dummies were left out. The follower that holds dump at vcntl sits about 5 mV above vcntl at the
bottom of the window and 5 mV below it at the top (DC run at tt and ff), and an ideal follower
in its place narrowed the spread at ff from 3.3 ps to 1.7 ps, so that is where the remaining
offset should be looked for.
