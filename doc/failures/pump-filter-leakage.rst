Preset switch leaked into vcntl at ss
=====================================

With the divider switched off at both ends outside preset, a DC run at ss held vcntl at points
over the window and found about 15 nA flowing from the loop filter into vcntl (lvt preset switch).
The floating midpoint rose to 0.63 V, so the off switch had up to 0.48 V across it. At
20 uA and 400 MHz that leakage would give about 1.7 ps of static phase error. The switches are now
rvt, and a 300k divider holds the midpoint at vdd/2 when preset is low, which brings the leakage
below 0.2 nA over the window at ss.
