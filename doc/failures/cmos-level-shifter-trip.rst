Level shifter output inverter tripping too low
==============================================

The first level shifter used output inverters of two PMOS fins and one NMOS fin. With a stand-in
line signal at tt (300 mV swing through 8 kOhm, 250 ps edges, a deck written for this note and not
kept, on this shifter before the first commit 8a0471a) tap rose 34 ps and fell 16 ps after the input
crossing, a duty error of 0.73% of the period.
The mirror-load amplifier output swings from 0.29 V to 0.7 V, and its edges are symmetric in time
about 0.45 V, while the inverter tripped near 0.35 V, so the falling amplifier edge took longer
to reach the trip than the rising one.
The inverters now use seven lvt PMOS fins against one rvt NMOS fin, which moves the trip up. On a
real stage output (cell bench, band 1 at the preset) the duty error is 0.02% of the period at tt,
0.10% at ss and 0.04% at ff.
