# shudlx

shudlx is a DLL-based x9 clock multiplier for the PHY of a wide stacked-memory interface, designed on
ASAP7 at 0.7 V. A 320 to 500 MHz reference (400 MHz nominal) runs through a nine-stage differential
delay line, which the loop holds at exactly one reference period. Two levels of three-input XOR combine
the nine phases into a differential clock at nine times the reference (2.88 to 4.5 GHz, 3.6 GHz
nominal).

The loop is a self-correcting DLL. The nine line phases are sampled on the rising edge of phase 0 and
decoded into `over` (delay above 1.5 periods) and `under` (below 0.75 periods). While a flag holds it
takes the charge pump from the phase detector, so the loop can never rest in harmonic or zero-delay
lock. Both flags release at 9/7 of a period, and the detector is armed only on the next falling edge
of phase 0.

## Block diagram

```
ckref -> reference_buffer -+-> ref_clk (logic clock)
                           +-> stage 0 -> stage 1 ... stage 9 -> dummy stage       delay_stage x11, band<1:0>
                                  |         |            |
                            level_shifter x10: combiner tap, its complement, timing tap
   phase 0 timing -> clock_buffer -> sampling clock;  phase 0 tap_b -> clock_buffer -> clk_b
   phase 1..9 timing -> sample_latch -> q<9:1> -> decode -> over, under, arm
   phase 0, phase 9 -> phase_detector (override gates) -> charge_pump <- ptat_bias
   charge_pump -> loop_filter (C, preset) -> vcntl -> line_bias -> vbn, vbp
   combiner taps 1..9 -> xor3 x3 (1/4/7, 2/5/8, 3/6/9) -> xor3 -> clock_buffer x2 -> clk9_p, clk9_n
```

## Results

Every figure below is from the schematic (no layout is drawn), simulated in ngspice with the ASAP7
BSIM-CMG models, 0.15 fF on every local net, and the run named beside it. tt is 0.7 V and 25 C, ss
0.665 V and 110 C, ff 0.735 V and -10 C. The specification's rows that are not met, and the parts not
built yet, are listed in signoff/pending.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Closed loop locks from 1.7T, self-correcting mode | yes, cycle 13 (5 cycles of over) | locks | loop bench, tt |
| Static phase error of phase 9 | 4.4 ps | 10 ps | loop bench, tt, fitted to the settling tail |
| Power at 3.6 GHz, buffers and 30 fF spines included | 1.38 mW | 12 mW | loop bench, tt |
| Detector and pump offset, worst of 10 seeds and the window | 5.0 ps (nominal 0.9 to 2.8 ps) | 10 ps | pfdcp bench, ss (nominal: tt, ss, ff) |
| Override step per cycle | 0.10T to 0.12T | 0.03T to 0.12T | loop bench, tt |
| Shortest line delay (band 0, window top) | 0.79 to 0.85 ns | 2.0 ns or less | line bench, tt, ss, ff |
| Longest line delay (band 3, window bottom) | stalls at tt and ff, 4.33 ns at ss | 3.125 ns or more | line bench |
| Band 0 and band 3 at the preset | 1.80 and 4.30 ns | 2.14 ns or less, 2.95 ns or more | line bench, tt |
| D(preset) / D(window top), worst band | 1.76 | 1.24 or more | line bench, ss |
| Wrong flag decisions, arming errors | 0 of 71, 0 of 5 | 0 | decode bench, tt, ss, ff |
| Detector up/down overlap | 19 ps (25 ps at ss) | 30 ps | decode bench |
| Pump up/down mismatch over the window | 0.11% (0.58% at ss) | 5% | pump deck, tt |
| Level shifter duty error | 0.02% of T (0.10% at ss) | 0.5% | cells bench, tt |
| Reference buffer skew | 1.5 ps | 3 ps | cells bench, tt |

The lock transient of the loop bench at tt, drawn by scripts/plot_lock.py from the bench's lock.csv:

![lock transient](doc/lock_transient.png)

## Running it

The main job runs the transistor loop at tt, prints its figures and redraws the lock plot:

```
make loop
```

The tests, which CI runs (`.ci/run` installs what they need and calls this):

```
make test
```

It runs the pytest suite, then `signoff run signoff/shudlx.toml` over every bench at the tt, ss and ff
corners, and prints signoff/pending, the list of what is not met or not built yet.

## Tools

The project needs ngspice 45 with the ASAP7 BSIM-CMG OSDI model, the ASAP7 kit under `$PDK_ROOT`,
Python 3 with numpy, matplotlib and pytest, and `signoff`, the sign-off command installed on the
design machines. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. SIGNOFF OPEN
means that everything that failed is on signoff/pending.

## Layout of the tree

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a leaf block, and the assemblies delay_line, combiner and shudlx |
| benches/ | command benches (line, decode, loop) and the behavioural loop deck |
| shudlx/ | the benches' simulation and measurement code |
| scripts/ | the lock plot generator and the bring-up runs |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| doc/ | the design review, design notes and plots |
| tests/ | pytest tests of the measurement code |
