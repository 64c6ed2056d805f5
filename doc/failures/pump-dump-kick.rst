Faster down bias let dump moves kick the replica
================================================

The first attempt at a faster vbnf kept 1 pF and cut the resistor to 2 kOhm (2 ns). In the pump
deck's 0.5 ns pulse transient at tt the down step came out at -16.2 mV against +13.6 mV for the up
step (17% apart), where the 20 ns filter had given 2.5%.

During a one-sided pulse the dump follower supplies a full Icp plus the current that charges Ccomp
as vcntl ramps, and dump moved by about 35 mV. rep follows dump through Ccomp, while the replica
amplifier compared rep with vcntl. Each pulse therefore looked like a replica error, and vbn jumped
by up to 130 mV during a down pulse. The slow filter had averaged these kicks away, and the fast one
passed them on to the down source.

Comparing rep with dump itself removed the kick (pulses within 0.6%), but the DC sweep then carried
the follower's offset under a full Icp. It was 8.3% apart in band 0 at tt with the 8k follower
tails, and 8.4% at ss with 3k tails. The amplifier's reference now comes from vcntl through 20k
and from dump through 250 fF, so it follows dump for pulses and sits at vcntl at DC. The pulses
then match within 1.8% at tt and the DC sweep within 0.13%.
