Floor current against the bottom ratio
======================================

The line bias adds a floor current from a resistor to the control current, so that the line keeps
running at vcntl = 0. With the floor at about 0.6 of the preset current (22 kOhm), a chain of seven
stages on the stage and line bias of commit 8a0471a, in a deck written for this note and not kept,
gave D(window bottom) / D(preset) of 1.49 at ss, 1.51 at tt and 1.57 at ff for band 3, against the
1.57 that the architecture asks in every band. The rvt control device is nearly off below about
0.25 V, so the floor alone sets the delay at the window bottom, and the ratio is the preset current
over the floor. The floor resistor is now 33 kOhm, which puts the floor at about half the preset
current. At tt the line then slows by about 15% at the preset, and the band loads were resized to
match. In the line bench the worst ratio is now 1.60 at ss, 1.65 at tt and 1.83 at ff. A smaller
floor is limited by band 3 at 320 MHz, whose window bottom must stay below the stall.

The resistor's current followed the supply, because its top node sits one Vsg below vdd, and the
line's delay then moved by about 3 ps per mV of supply ripple. The floor now comes from a small
reference inside the line bias, set by one transistor's gate voltage over 20 kOhm and cascoded from
node sum, at 13.6 uA at tt, 9.8 uA at ss and 18.1 uA at ff (note: line delay follows the supply
through the bias floor). The bottom ratio is then 1.70 at tt, 1.71 at ss and 1.87 at ff.
