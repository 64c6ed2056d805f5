Loop bandwidth above a tenth of the reference at ff and 110 C
=============================================================

The model's bandwidth rows took a = Icp Kd / C from the block benches in a sampled first-order loop,
and met their limits at tt, ss and ff. Nothing measured the closed-loop transfer on transistors.
Once it was measured, the whole transistor top level at ff, 0.735 V and 110 C in band 3 at 320 MHz
passed the reference's phase modulation at f_ref / 10 with |H| = 0.932 at -68 degrees, where
1/sqrt(2) puts the -3 dB point at f_ref / 10, and the corner itself (-10 C) in band 2 at 345 MHz
gave 0.696 at -82 degrees (`signoff sim signoff/shudlx.toml transfer --corner ff` on commit 76bcfe9,
schematic). A single stretched reference period gave the same picture at 110 C (an earlier form of
the bench, with 15 ps on one period in place of the modulation, run on the circuits of commit
cb0fc22 and not kept): the line delay answered with 0.32, 0.36, 0.21 and 0.07 of the stretch in the
four cycles after it, which puts |H| at 0.88.

Causes
------

Three things put the transistor loop's gain above the model's figure, and the model left out two of
them.

- The pump is biased by the PTAT source, so at ff its current in band 3 is 48.9 uA at 110 C against
  28.8 uA at -10 C, while the line's delay gain at the same delay hardly moves (18.6 and 20.2 ns/V
  at 320 MHz in band 3, model bench tables at both temperatures). The project's corners hold ff at
  -10 C only, so the hottest loop was never judged. There the search finds every band short and
  keeps band 3, whose lock point sits at 0.28 V, low in the window, where the delay gain is highest.
- The detector's pulses at lock are about as wide as its reset overlap (16 ps at ff, 19 ps at tt).
  While a pulse grows to its full swing, a few ps more width moves more charge than Icp times the
  change. With phase 9 moved 2 ps either way of phase 0 at tt, the vcntl drift changes by 1.5 to 1.8
  times Icp / C per ps, at 5 ps by 1.3 to 1.6 times, and from 20 ps on within 6% of Icp / C (pfdcp
  deck, schematic, on the circuits of commit 1524ee7). In a long run at ff and 345 MHz the loop
  crawled from 1.7 ps to 0.2 ps of error over 15 cycles, so the smallest errors move less charge
  again.
- The line follows vcntl through line_bias's poles. The model took the lag from a step at vdd / 2 in
  band 1 (0.56 ns at ff), but at the hot lock point of 0.28 V the bias current is lower and the lag
  is 1.07 ns, a third of the period at 320 MHz. The bandwidth rows left the lag out.

What was built
--------------

The transfer bench runs the whole transistor top level with 10 ps of phase on the reference at f_ref
/ 10, and fits the line delay and the reference period with a sine over one modulation period after
six cycles. Its row, bandwidth_transistors, holds |H| at or under 1/sqrt(2) at ff in band 3 at 320
MHz and 110 C. Each case costs about 8 CPU-minutes, and with the case in band 2 at 345 MHz as well
`.ci/run` on commit 6bc6943 took 247.6 CPU-minutes, so CI runs the hot case alone and `make
transfer` runs the other cases. The stretched period was tried first, but its baseline sits anywhere
in the detector's crawl band, and at ff and 345 MHz the answer drifted by 0.05 of the stretch a
cycle for ten cycles after it, so a sine with an offset and a drift term took its place.

The model bench now measures the pump's small-signal gain with the pfdcp bench's detector and pump
deck at 0.27 V and at vdd / 2 (phase 9 moved 5 ps either way), and the line's lag after a 10 mV step
from 0.27 V as well as from vdd / 2. The bandwidth rows and the random jitter estimate take a times
the pump's share and the lag at each rate's lock point, in the sampled transfer of both loops with
the lag's flight average in it (loop.lag_shares). The noise estimate also keeps the band that a
failed search keeps, as the logic does, so the model bench runs at the hot corner crossings. At 345
MHz at ff with the 3.7 pF of the first attempt below, the model's small-signal gain of 0.31 and lag
of 0.20 T (its run at 3.6 pF, scaled) put |H| at 0.53 against the transistors' 0.48, where a alone
(0.22, no lag) gives 0.37, so the model now errs on the wide side. With the 2.5 pF capacitor
(`.ci/run` on commit 6bc6943, schematic) the model's highest bandwidth was 0.120 f_ref at ff, 0.095
at tt and 0.089 at ss, its lowest 15.8 MHz at ss, and the random jitter estimate at tt rose from 4.70 to 4.95
ps once it took the small-signal gain and the lag at the lock point.

Attempts at the mend
--------------------

1. Loop capacitor 3.6 and 3.7 pF in place of 2.5 pF. With 3.7 pF (commit 1524ee7, schematic, the
   transfer bench at ff and the model bench at tt, ss and at ff and 110 C run with `signoff sim` on
   its circuits and model) the transfer bench gave 0.476 at 345 MHz and 0.666 at 320 MHz and 110 C,
   and the model's highest bandwidth was 0.098 f_ref at ff and 110 C, 0.054 at ss, 0.057 at tt, with
   a_min 0.102 at ss and the lowest bandwidth 9.5 MHz. But every gain fell, not only the
   small-signal one. From the window bottom the settling run locked at cycles 25, 36 and 29 at tt,
   ss and ff against 17, 17 and 16, and at 44 cycles its tail still drifted by 1.43 ps a cycle at ss
   and 0.35 at ff, against 0.05. Runs as long as the model's own settling (54, 70 and 56 cycles)
   settled, but the ripple bench at ss no longer settled in its seven cycles (the mean edge error
   moved by 1.34 ps between its two ripple periods), and `.ci/run` on commit 1524ee7 took 290.7
   CPU-minutes against 240. This attempt was withdrawn at first, and is the one now built (below).
2. 4.0 pF (the model bench on the same tree with the capacitor changed). The model's highest
   bandwidth at ff and 110 C fell to 0.089 f_ref, but the smallest a at ss fell to 0.094, under the
   loop_gain_low row's 0.1.
3. The detector's output inverters at 8 fins in place of 4, to form the short pulses sooner (pfdcp
   deck at tt, schematic, a copy of the netlist of commit 1524ee7 outside the project). The overlap
   fell from 18.8 to 16.6 ps, and the drift per ps of offset rose to 1.8 to 1.9 times Icp / C within
   5 ps of zero and was still 1.2 to 1.3 times at 20 ps, so the excess grew.

Fix
---

The loop capacitor is 3.7 pF. The capacitor buys the small-signal bandwidth only with the
large-signal gain, so the benches that follow the loop from a start error are as long as the slower
loop needs, and none of the rows that they judge is eased. The settling run is as long as the
model's own settling from the window bottom at the corner. The ripple bench judges its two ripple
periods from cycle 10 in place of cycle 7: at ss its start error of about 6 ps dies out by some 0.85
a cycle, and from cycle 10 the mean edge error moved by 0.67 ps between the two periods, against at
most 1 ps.

On the circuits of commit 4542e69 (schematic, `signoff sim` at one corner each):

- Transfer bench, |H| at f_ref / 10 at ff: 0.476 at -97 degrees in band 2 at 345 MHz, 0.666 at -89
  degrees in band 3 at 320 MHz and 110 C, and 0.614 at -92 degrees in the same case at 0.665 V
  (`TRANSFER_ALL=1 signoff sim signoff/shudlx.toml transfer --corner ff`, and `--at vdd=0.665`).
  The cases of `make transfer` at tt (400 MHz, band 1) and ss (335 MHz, band 2) were not run with
  3.7 pF.
- Model bench at the hot crossings: the highest bandwidth is 0.098 f_ref at ff, 0.735 V and 110 C
  and 0.089 at ff, 0.665 V and 110 C, the lowest 18.1 and 18.0 MHz, a_min 0.146 and 0.161, and the
  random jitter estimate 4.46 and 4.53 ps (`signoff sim signoff/shudlx.toml model --corner ff --at
  temp=110`, and `--at vdd=0.665`). The band search fails at 30 and 15 of the 37 rates there, and
  those crossings stand open under corner_crossings in signoff/pending.
- Loop bench at ss: a settling run of 70 cycles locked at cycle 36 after 18 cycles with a flag,
  with a static phase error of 1.87 ps and a tail drift of -0.032 ps a cycle.
- Ripple bench at ss: 7.75 ps peak to peak on the rising edges, against 15 ps and the stretch of
  8 ps.

The longer runs cost CPU time in CI: `.ci/run` on a fresh clone of commit 4542e69 took 268.7
CPU-minutes, against 240. The note on the loop bench's CI time (section "CI past 240 CPU-minutes with
the 3.7 pF capacitor") lists what pays for them. The loop and transfer benches keep their 3 ps step:
the settling run's static error at ss moved by 0.27 ps at 4.5 ps and by 1.0 ps at 6 ps, and the
transfer bench at ff and 110 C gave |H| 0.642 at 4 ps against 0.666 at 3 ps, because the pump's
small-signal gain moves with the step. At ss the ripple bench gave the same jitter within 0.1 ps at
3, 4 and 6 ps (7.75, 7.82 and 7.71 ps), but at ff the lock-point deck of the whole top level stopped
at 4, 5 and 6 ps (time step too small, trouble with node band0; at 6 ps also with band0 driven
through 1 Ohm, loaded with 10 fF or with ITL4 at 60), and at tt at 5 and 6 ps.
