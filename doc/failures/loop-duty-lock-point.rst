Duty lock point of the hold run found with vcntl moving
=======================================================

The hold run starts the transistor top level at the vcntl and vduty where the lock-point run puts
both the rising and the falling delay of the line at one period. The first version of that run held
vcntl 8 mV either side of the model's lock point and moved vduty by 2 mV at the same moment, then
interpolated D_fall / D_rise - 1 in vduty alone. At tt (band 1, 400 MHz) it read +0.95% at 0.3279 V
and 0.3469 V and +0.27% at 0.3439 V and 0.3489 V, and put the duty lock at 0.3497 V. The hold run
from there (`signoff sim signoff/shudlx.toml loop --corner tt`, schematic, working tree of
21 December 2026 on commit ada2b0c) read the falling wrap 5.7 to 6.6 ps late in each of its three
cycles in lock.

D_fall / D_rise does not depend on vduty alone. The skew sinks of duty_bias carry a fixed current,
while the stage current follows vcntl, so the line's own duty error and the knob's gain both move
with vcntl. A probe deck outside the benches (the model bench's skew chain lengthened to eleven
stages, with an 8 mV step of vduty at tt, schematic, working tree of 21 December 2026 on commit
ada2b0c) moved D_fall - D_rise by about 3.7 ps for each mV, which gives 0.3% for the 2 mV step, so
more than half of the 0.68% that the run saw came from vcntl. With that split the duty lock lies
near 0.3515 V, and 1.8 mV at 3.7 ps a mV is about the error that the hold run read.

The lock-point run now holds vcntl at the model's lock point and moves only vduty, 4 mV either side
of the model's duty lock. The duty lock and D_rise there are interpolated in vduty, and vcntl is
then moved to D_rise = T along the model's tuning curve. The model's slope only acts over the
distance between its lock point and the transistors' (1.8 mV at tt). duty_bias filters vduty with
a pole near 4 ns, so the edges of the second point leave 8 to 9.4 ns after the step, when the skew
is within about 5% of its final value. At tt it read +1.43% at 0.3439 V and -0.14% at 0.3519 V with
vcntl at 0.3359 V, and put the duty lock at 0.3511 V. The hold run from there read the falling wrap
between -0.2 and +0.5 ps in its three cycles in lock, and the rising one within 2.9 ps as before.
