Line load halves of unequal strength
====================================

The first stage load had a weak diode (about 4 uA at 0.3 V) beside a strong vbp device, with an
amplifier in the bias holding the replica low level at 3/7 of vdd below vdd. In a line bench deck
written for this note and not kept (tt, band 3, vcntl at the preset, on this load before the first
commit 8a0471a), the differential swing settled at about 55% of its full value and the first pulses
after start-up were lost between stages 3 and 5. The vbp half carried most of the current as a
current source, so the falling output approached its low level only through the small conductance of
the diode, and the rising and falling edges had different speeds. Both halves are now the same
device, each carrying half the tail current at the low level, and vbp comes from a replica whose two
load halves are diode connected. In weak inversion this gives a current-source half and a sharp
clamp, and the swing stays near 0.3 V (0.28 V to 0.34 V over the window at tt).
