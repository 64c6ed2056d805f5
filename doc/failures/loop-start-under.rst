Under flag from an unsettled line after power-up
================================================

The first step deck of the loop bench at tt (band 1, 400 MHz) ramped the supplies from zero in 0.5
ns, started vcntl at 0.375 V, where the line delay is close to one period, and released preset at
0.6 ns. Within 9 ns the flags read over for one cycle and then under, which held for 14 cycles and
pumped the line from T + 50 ps out to 1.34T before it released at 9T/7. The detector then needed
another 14 cycles to come back, so the deck ended before the loop had settled and the step could not
be read.

The line bias needs about 10 ns after the supply ramp to settle (stage 0 delayed the reference by
1.38, 0.40, 0.20, 0.20 and then 0.36 ns), and in that time the samplers read all phases low, which
is the under pattern. Under is only released between 9T/7 and 1.5T, so a false set near lock costs
some 30 cycles. The control logic holds preset for 16 cycles after reset, which covers this, but a
testbench that releases preset during power-up does not.

Both decks now start from the operating point with the supplies up and the reference high, so the
line holds a static high level. Preset holds until phase 0 has fallen once, and the first rising
edge then samples the falling wave in flight, which reads as the steady pattern of the line delay.
The bench fails a run in which phase 0 had not fallen before preset was released.

The operating point of the whole circuit does not converge by gmin stepping, because the switched
band capacitors leave nodes floating at DC. ngspice then falls back to a transient operating point,
which ignores .ic, and the first probe started at the preset voltage instead of the requested one.
The decks add a large resistance from every node to ground, with which gmin stepping converges, and
the bench fails a deck whose log shows a transient operating point.

That resistance was first 1 TOhm, which served at tt and ss. At ff, after the line's band loads
became half capacitor, the lock deck stopped at its first time point: gmin and source stepping both
failed on the floating nodes between the band capacitors and their open switches (deck at 0.047 V
and at 0.135 V alike). With 100 GOhm it still failed, and with 10 GOhm and 1 GOhm it converged. The
decks now use 1 GOhm, which leaks about 0.35 nA from vcntl, some 0.03 ps of static error against
the pump's 26 to 53 uA.
