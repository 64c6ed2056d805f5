Grounded replica capacitor pulled vbn on every pump step
========================================================

With 2.5 pF from rep to ground, the replica loop was stable, but in the 0.5 ns pulse transient at tt
vbn dropped 24 mV each time vcntl stepped by 10 mV, and the next down pulse came out 8% short
(-9.19 mV against +9.98 mV). The replica had to charge 2.5 pF to follow vcntl, so it drew that
charge by moving vbn, which is also the main down source's bias. With the capacitor tied to vcntl
instead, rep follows a step at once and the loop only trims the slow drift. vbn then moves by
less than 2 mV and the two steps agree within 0.5%. Because the amplifier senses rep against vcntl,
the loop's dominant pole is unchanged.
