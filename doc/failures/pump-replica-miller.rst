Replica loop oscillated with Miller compensation
================================================

With 250 fF across the replica amplifier's pair (rep to ra_o), a transient of 0.5 ns pulses into
the loop filter at tt gave +9.9 mV for an up pulse but -13.8 mV for a down pulse, and vbn ran up to
0.63 V after the down pulse. Adding a 100k nulling resistor left a limit cycle with a 5.5 ns period
(vbn 0.18 V to 0.23 V) that started by itself from the operating point. An AC loop-gain run showed
the cause: at the window bottom the pair's gm is low, and through the capacitor rep drives ra_o
directly with a loop gain near one and the wrong sign. The capacitor now goes from rep to vcntl (see
the note on the grounded capacitor). The same loop-gain run then gives about 44 degrees of phase
margin at the worst point (ff, window bottom) and 55 to 81 degrees elsewhere in the window.
