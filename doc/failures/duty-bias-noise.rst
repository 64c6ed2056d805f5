Noise of duty_bias on the falling edges
=======================================

duty_bias sets one current in the sinks of all eleven stages, so its noise moves every stage's
falling crossing one way and its rising crossing the other, in step. The knob is strong for its
current: at band 1's fastest rate at tt the line's D_fall - D_rise moves by about 150 ps for each
uA of difference between the two sinks, and by roughly twice that at 400 MHz. A few nA of noise
in that difference therefore costs about a ps of jitter on the falling edges, where the budget for
the whole duty loop is 0.5 ps.

A .noise of the first cut at tt (duty_bias driving one held stage's sinks, with ten more stages'
sinks as gate load and the stage's own devices off, schematic, working tree of 21 December 2026 on
commit ada2b0c) gave 1.5 pA/sqrt(Hz) of sink difference current from duty_bias, flat from 100 kHz to
past 10 MHz, beside 0.43 pA/sqrt(Hz) from the stage's own two sinks. About 1 pA/sqrt(Hz) of it came
from the 100 kOhm Thevenin resistance of the vdd/2 divider, which sets the pair's reference gate and
had only its wire load. The rest is the shot noise of the pair, the loads, the mirrors and the
masters, at 0.75 uA a side.

The divider now has 1 pF on its middle node, which holds it below about 1.6 MHz, inside the duty
loop's bandwidth where the loop corrects it. The masters run at four times the stage sink's current
and units, at a quarter of its degeneration, so the block's shot noise reaches the sinks at about
half its former share, and 80 fF on each skew net keeps the nets' pole near 5 ns. The same .noise
then gives 0.84 pA/sqrt(Hz) at 1 MHz and 0.38 pA/sqrt(Hz) at 30 MHz, or 3.4 nA rms from 3 MHz to
200 MHz. At the knob's strength above that is about 0.5 ps rms on D_fall of the line at band 1's
fastest rate and about 1 ps at 400 MHz, so the duty loop's 0.5 ps is still not met there. The
stage's own sinks add 5 nA rms each, independent from stage to stage.
