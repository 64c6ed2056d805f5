Reference buffer pass gate drifting from its inverter over corners
==================================================================

The first reference buffer matched an always-on pass gate against an inverter to make ref_p and
ref_n from one inverted clock, with no coupling between the two paths. Sized for the best skew at tt
(decks written for this note and not kept, on this buffer before the first commit 8a0471a, the
buffer driving stage 0 from a clock through 1 kOhm), the worst edge skew was 4.3 ps, and across the
sizings tried the skew between ref_p rising and ref_n falling moved by about 6 ps from ss to ff.
The pass gate delay is set by its on-resistance into the next gate, the inverter delay by its
saturation current, and the two scale differently with supply and temperature.
A pair of cross-coupled inverters now joins the two middle nodes and pulls their crossings
together, and the worst skew is 1.3 ps at tt, ss and ff.
