Duty pump zero level slow and off vdd/2
=======================================

The first duty pump took its zero level from the middle tap of the clamp's 30k/20k/20k/30k divider
through an rvt pass pair at m=2. With the 1 pF duty capacitor, a pump transient at tt (schematic,
working tree of 21 December 2026 on commit ada2b0c, duty pump alone, vduty started 0.12 V either
side of vdd/2) still left vduty 14 mV off vdd/2 60 ns after duty_zero rose. The divider's 25k and
the weak pass pair made a time constant near 30 ns.

The zero level now comes from its own 10k/10k divider, switched on at both ends by duty_zero as in
the loop filter, with the pass pair at m=8. The clamp divider (60k/40k/40k/60k) keeps the middle
node at vdd/2 outside zero. With both end switches at m=16 the level settled 1.07 mV below vdd/2,
and with the PMOS end switch at m=32 it settled 0.89 mV above, because the PMOS switch is the
weaker of the two. At m=22 the level lands within 1 mV of vdd/2, and vduty comes within 1 mV of
it 23 to 49 ns after duty_zero rises at tt and ss. The same 1 mV moves D_fall - D_rise by about
5 ps at zero skew (tt, band 1, 400 MHz).
