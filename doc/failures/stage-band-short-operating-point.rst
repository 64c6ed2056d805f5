Band load shorts stop the operating point
=========================================

An off band switch leaves its load's node floating, held only by the switch's leakage and the
decks' 1 GOhm shunt, so some decks find no operating point at the crossings (M4). We tried to give
that node a DC path by shorting each off load to its output with a one-fin pmos whose gate is the
band bit. The load then carries no charge, and the switch's drain is all it leaves on the output.

With 20 nm shorts (commit ad183dc) the line bench met every row at tt, ss and ff and the model
bench every row at tt, ss and ff. The mismatch bench's nominal deck at tt (``signoff sim
signoff/shudlx.toml mismatch --corner tt``) found no operating point with KLU, with vduty 0.1 mV
higher, or with the sparse solver, and gmin stepping and source stepping both failed. The model
bench's band 3 skew deck at ss and -10 C failed the same way.

Taken from that run and run by hand, the nominal deck found its point with the shorts removed, with
1 MOhm resistors in their place, and with 60 nm shorts, but not with 20 nm shorts of either
threshold. With 60 nm shorts the line bench still met every row at ss, but the mismatch bench then
lost seed 2002 at tt in the same way, and so did its deck run by hand with 200 nm shorts, with more
Newton iterations and gmin and source steps, or with the sparse solver. The same deck with the
shorts removed or replaced by 1 MOhm found its point. The cause inside the device model was not
traced.

A resistor is no fix. With the band on, the switch holds the node at ground, so a resistor to the
output draws V_out / R from the stage's low side (0.5 uA a side at 1 MOhm, about 3% of a load
half), where the pmos is off.

The shorts are taken out again, so the stage is as it was before commit ad183dc and the DC path of
M4 stays open in signoff/pending. A short that is off whenever its switch is on, but that the
device model can start from, is still needed, for example an nmos on the inverted band bit.
