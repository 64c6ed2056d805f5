Model bench duty detector deck armed from the start
===================================================

The model bench measures the duty detector's pulse limit with two detectors, one whose fb edge comes
0.8 ns after ref and one whose fb comes 0.8 ns before it. In the first run at tt (``signoff sim
signoff/shudlx.toml model --corner tt``, schematic, working tree of 21 December 2026 on commit
ada2b0c), arm was tied high, and the armed register came out of the operating point already set. The
second detector then took the first ref edge of the run, paired it with the fb edge 1.7 ns later and
gave a limited up pulse every cycle, so its down output showed only the 13 ps reset overlap and the
reader failed with "a limited pulse left 229 ps of the other sign". arm now rises inside the first
ref pulse, so both detectors release on its falling edge, and the early fb is the first edge the
second one sees, as in the loop. The same run's skew decks stopped before the falling edge of
bands 2 and 3 had crossed tap 3, so they now run half a period longer.
