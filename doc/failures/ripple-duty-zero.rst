Supply ripple through the duty pump's zero level
================================================

With the duty loop added, the ripple bench's 9x edge jitter at tt rose from 4.5 ps to 7.16 ps
peak to peak on its rising output edges (`signoff sim signoff/shudlx.toml ripple --corner tt`,
schematic, commit 796b202).
The bench runs the top level with duty_zero held, as the logic holds it before the duty loop's
first release and while duty_disable is set. The zero switch then tied vduty to the pump's 10k/10k
divider of vdd, so vduty followed the 50 MHz ripple, while duty_bias compares vduty with its own
vdd/2 reference, which its 1 pF holds below about 1.6 MHz for the sake of noise. Their difference
steered the skew current and moved D_fall - D_rise of every stage, and D_rise half as far.

A deck of duty_pump and duty_bias alone at tt (schematic, outside the benches, 10 mV peak to peak
of 50 MHz on vdd, duty_zero held) gave 2.35 mV peak to peak between vduty and duty_bias's
reference. With the pump released instead, vduty holds on its own capacitor and the difference was
0.17 mV, so the normal locked state was not affected.

The zero level now reaches vduty through 47k, so vduty's capacitor filters the ripple much as
duty_bias filters its reference. The same deck gives 0.15 mV peak to peak (33k gave 0.26 mV and
95k 0.01 mV). vduty now settles within 1 mV of the zero level in 250 ns from 0.12 V away rather
than 27 ns. The logic holds duty_zero for at least 56 reference cycles after reset (112 ns at 500
MHz), so a vduty that starts far from the zero level is released a few mV off it, which the duty
loop corrects like any other duty error.

The ripple bench at tt on these circuits (`signoff sim signoff/shudlx.toml ripple --corner tt`,
schematic, commit 0c89dd6) gives 4.67 ps peak to peak on the rising output edges, which the row
judges, against 7.16 ps before and 4.5 ps before the duty loop. The falling output edges, which
the bench prints beside them, went from 4.04 ps to 5.64 ps, so the worst of the two edges fell from
7.16 ps to 5.64 ps.
