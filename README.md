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

The line has four bands (presets of 1.88, 2.37, 3.04 and 3.51 ns at tt), and the pump's current
follows the band so that the loop gain stays near its centre in every band. A control logic block
clocked by the reference chooses the band from the sampled phases while vcntl is held at the preset,
releases the loop, reports lock and loss of lock, and restarts a loop that does not lock or whose line
stops. A phase-domain model, whose parameters come from block simulations at each corner, carries
what the transistor runs cannot cover in CI time: every rate and band, lock from two periods and from
the longest delay, the override-off lock and relock after missing pulses.

## Block diagram

```
ckref -> reference_buffer -+-> ref_clk (logic clock)
                           +-> stage 0 -> stage 1 ... stage 9 -> dummy stage       delay_stage x11, band<1:0>
                                  |         |            |
                            level_shifter x10: combiner tap, its complement, timing tap
   phase 0 timing -> clock_buffer -> sampling clock;  phase 0 tap_b -> clock_buffer -> clk_b
   phase 1..9 timing -> sample_latch -> q<9:1> -> decode -> over, under, arm
   phase 0, phase 9 -> phase_detector (override gates) -> charge_pump (band<1:0>) <- ptat_bias
   charge_pump -> loop_filter (C, preset) -> vcntl -> line_bias -> vbn, vbp
   phase 0, phase 9 timing -> inverters -> duty_detector -> duty_pump (release, zero) -> vduty
   vduty -> duty_bias -> skew_p, skew_n -> every delay_stage
   combiner taps 1..9 -> xor3 x3 (1/4/7, 2/5/8, 3/6/9) -> xor3 -> clock_buffer x2 -> clk9_p, clk9_n
   q<9:1>, over, under, phase 0 and phase 9 clocks -> control logic (rtl/) -> band<1:0>, preset, override_enable,
                                                                           duty_release, duty_zero
```

## Duty loop

The combiner toggles on both edges of every phase, so each reference cycle holds two 9x periods
that span the end of the line. The main loop holds the rising one, T - D_rise + d1. The falling one,
T - D_fall + d1', depends on D_fall - D_rise, which is the duty error of the nine stages summed, and
under mismatch that alone took the worst period to about 18% of T. A second loop holds D_fall at T.

duty_detector is a sequential detector like the main one, without override gates. It compares the
falling edges of phase 0 and phase 9, taken from their timing taps through two matched inverters,
and it arms with the main detector. Each output pulse ends about 250 ps after it starts, while the
flip-flop stays set until its partner edge, so a missing reference pulse moves vduty by one limited
pulse and leaves no pulse of the other sign. duty_pump steers about 10 uA into its own 1 pF (vduty)
and clamps vduty to vdd/2 +- vdd/4. duty_bias steers a small current between skew_p and skew_n,
which sink a little current from the two outputs of every stage, so the correction is spread over
the nine stages and no single period carries it. A rising vduty lowers D_fall - D_rise, and the main
loop then restores D_rise with vcntl. The two integrators are coupled through the line, so the model
computes the bandwidth rows from the transfer of both loops.

## Loop bandwidth

The loop is a sampled first-order loop whose gain a = Icp Kd / C is set by the band's pump current,
the line's delay gain at the lock point and the 3.7 pF loop capacitor. Three things put the
small-signal gain above that a, and the model's bandwidth rows take all of them. The detector's
pulses at lock are only as wide as its reset overlap, and while a pulse grows to its full swing a
few ps more width moves 1.35 to 1.45 times Icp per ps (model bench, on the pfdcp bench's detector and
pump deck with phase 9 moved 5 ps either way at two control voltages). The line follows vcntl
through line_bias's poles, slower low in the window where the bias current is small, and the model
bench reads that lag at 0.27 V and at vdd/2. The pump is biased by the PTAT source, so at ff and
110 C it runs 1.7 times its current at -10 C, and the line there is so fast that the search keeps
band 3 at 320 MHz with its lock point low in the window. That hot case is where the loop is widest.
The transfer bench runs the whole transistor top level at ff with 10 ps of reference phase
modulation at f_ref/10, in band 3 at 320 MHz at 110 C, and its row holds |H| at f_ref/10 to
1/sqrt(2) or less. The capacitor is as large as the smallest a at ss (0.1 or more) allows, so it
also slows the large-signal loop: the settling run is as long as the model's own settling from the
window bottom at each corner, and the ripple bench judges from cycle 10 (failure note "Loop
bandwidth above a tenth of the reference at ff and 110 C").

The logic drives the pump's two controls. duty_zero holds vduty at its zero-skew level from reset and
while the control bit duty_disable is set. duty_release lets the pump run once locked is set, and it
falls on a flag, a loss of lock or a restart, which holds vduty where it was. A write of duty_disable
is not a restart. The duty detector is armed by the main loop's arm and compares from then on, and
duty_release gates only the pump. This differs from the architecture, which arms the duty detector on
a phase 0 edge after duty_release, and it leaves the pump to act only on the comparisons that follow
the release.

## Valid output

clk9 is a valid clock only while locked is set, and only while the reference runs. When reference
pulses go missing, the line empties and the loop comes back through over, so for the missing cycles
and some 14 cycles after the reference returns the 9x output stalls, carries runts and pulses down
to about 14 ps, and has the wrong count of edges a cycle (tt, schematic, `make relock`, note "Relock
after missing reference pulses"). The logic runs on the reference, so it cannot see the gap itself.
locked stays set through the gap and falls five cycles after the reference returns, once the
sampled pattern has shown the loss, and it sets again only after 32 cycles of the lock pattern. A
consumer must therefore stop using clk9 when its reference stops, and take it again once locked is
set.

## Results

Figures marked schematic are from the transistor netlists (no analog layout is drawn), simulated in ngspice
with the ASAP7 BSIM-CMG models and 0.15 fF on every local net. Figures marked model come from the
phase-domain model with parameters that its bench measured on the schematic at the same corner. Each
names the run that made it. tt is 0.7 V and 25 C, ss 0.665 V and 110 C, ff 0.735 V and -10 C. The
specification's rows that are not met, and the parts not built yet, are listed in signoff/pending.

| Figure | tt | ss | ff | Limit | Source, run |
|---|---|---|---|---|---|
| Settling run from the window bottom at 400 MHz, as long as the model's settling at the corner: lock cycle, cycles with a flag | 25, 15 (band 1) | 36, 18 (band 2) | 29, 17 (band 2) | locks, 1 or more | settling run: transistor loop core, behavioural line |
| Static phase error of phase 9, drift of the fitted tail | 1.73 ps, -0.014 ps a cycle | 1.87 ps, -0.032 ps a cycle | 0.78 ps, -0.016 ps a cycle | 10 ps, 0.05 ps a cycle | settling run |
| Hold run from the lock point of both loops: worst error of the three cycles in lock, nine output edges every cycle, correction of the right sign | 3.2 ps, yes, yes | 5.4 ps, yes, yes | 1.1 ps, yes, yes | 1% of T, yes, yes | schematic, hold run |
| Hold run: worst D_fall - T of the same three cycles, duty loop released | 0.66 ps | 3.99 ps | 0.28 ps |  | schematic, hold run |
| Model against transistors after a 0.05T phase step | 2.6% | 4.1% | 1.6% | 20% | schematic and model, hold run |
| Power at 3.6 GHz, buffers and 30 fF spines included | 1.18 mW | 0.94 mW | 1.68 mW | 12 mW at tt | schematic, hold run |
| Loop gain a over 320 to 500 MHz | 0.127 to 0.174 | 0.102 to 0.167 | 0.144 to 0.215 | 0.1 to 0.456 | model, model bench |
| Duty loop gain a_d over 320 to 500 MHz | 0.008 to 0.012 | 0.007 to 0.010 | 0.011 to 0.016 |  | model, model bench |
| Small-signal loop gain, largest (a times the pump's small-signal share) | 0.25 | 0.23 | 0.31 |  | model, model bench |
| Lowest bandwidth, coupled loops, small-signal gain and lag at the lock point | 13.3 MHz | 9.5 MHz | 13.9 MHz | 5 MHz or more | model, model bench |
| Highest bandwidth over Fref, the same | 0.057 | 0.054 | 0.072 | 0.1 or less | model, model bench |
| Transistor loop's abs(H) at Fref/10 under 10 ps of reference phase modulation, band 3 at 320 MHz and 110 C, and band 2 at 345 MHz |  |  | 0.666, 0.476 | 0.707 | schematic, transfer bench (the 345 MHz case with `make transfer`) |
| Rates from 320 to 500 MHz that do not lock | 0 of 37 | 0 of 37 | 0 of 37 | 0 | model, model bench |
| Lock from two periods, worst rate | 35 cycles | 34 cycles | 29 cycles | 150 | model, model bench |
| Lock from the longest delay, worst rate | 39 cycles | 41 cycles | 34 cycles | 150 | model, model bench |
| Lock with the override off, from the preset | 19 cycles | 23 cycles | 17 cycles | 100 | model, model bench |
| Relock after four missing pulses (stretch) | 26 cycles | 30 cycles | 25 cycles | 150 | model, model bench |
| Duty loop settling after release, from 100 ps of line duty error, worst rate | 107 cycles | 125 cycles | 77 cycles | 200 | model, model bench |
| Change of D_fall - D_rise from before four missing pulses, from the relock to the end, worst rate | 6.93 ps | 7.59 ps (pending) | 6.34 ps | 7 ps | model, model bench |
| The same at 400 MHz on the whole transistor top level, logic in RTL | 14.89 ps (pending) | | | 7 ps | schematic, `make relock` |
| Override step per cycle, worst each way | 0.0009T to 0.10T | 0.0031T to 0.09T | 0.0003T to 0.14T | 0.03T to 0.12T | model, model bench (pending) |
| Shortest line delay (band 0, vcntl at vdd - 0.15 V) | 0.77 ns | 0.92 ns | 0.65 ns | 2.0 ns or less | schematic, line bench |
| Longest line delay (band 3 at 320 MHz, window bottom) | 5.70 ns | 5.42 ns | 5.59 ns | 3.125 ns or more | schematic, line bench |
| Worst band overlap | 230% | 160% | 266% | 8% or more | schematic, line bench |
| Band 0 and band 3 at the preset | 1.83, 3.41 ns | 1.72, 3.19 ns | 1.62, 3.06 ns | 2.14 ns or less, 2.95 ns or more | schematic, line bench |
| D(preset) / D(window top), worst band | 2.36 | 1.85 | 2.48 | 1.24 or more | schematic, line bench |
| D(window bottom) / D(preset), worst band | 1.66 | 1.69 | 1.83 | 1.57 or more | schematic, line bench |
| Phases 1 to 3 switch at each band's window bottom at its fastest rate | yes | yes | yes | yes | schematic, line bench |
| D_fall - D_rise that the duty knob moves to either clamp end, weakest band and end | 163 ps | 200 ps | 164 ps | 100 ps or more | schematic, line bench |
| The same for one stage (band 1 at the preset) | 22.7 ps | 23.5 ps | 18.8 ps | 11.2 ps or more | schematic, knob bench |
| Logic testbench around the model: failed checks, scenarios | 0 of 20 | | | 0, 5 or more | model and RTL, logic bench |
| Logic outputs unknown after reset | 0 | | | 0 | RTL in Icarus, logic bench |
| Routed logic: violations after detailed routing | 0 | | | 0 | routed layout of the logic, flow bench |
| Routed logic: worst setup and hold slack over the slow and fast Liberty corners with a 5% derate | 0.040 ns (slow), 0.015 ns (slow) | | | 0 or more | routed layout of the logic, flow bench |
| Detector and pump offset, worst of 20 seeds and the window | 4.9 ps | 7.0 ps | 4.2 ps | 10 ps | schematic, pfdcp bench |
| Duty detector and duty pump offset, worst of 20 seeds and the knob's range | 4.1 ps | 4.4 ps | 3.8 ps | 7 ps | schematic, pfdcp bench |
| 9x rising edge jitter, peak to peak, with 10 mV peak to peak of 50 MHz on the supply and the duty loop at zero, 345 MHz | 4.40 ps | 7.82 ps | 2.58 ps | 15 ps (stretch 8 ps) | schematic, ripple bench |
| The same on the falling edges, which the row does not judge | 5.32 ps | 10.90 ps | 2.91 ps |  | schematic, ripple bench |
| Random jitter from 100 kHz to 200 MHz at 3.6 GHz, an estimate from .noise and the stage ISF | 4.65 ps | 4.14 ps | 3.63 ps | 5 ps | model, model bench |
| Worst 9x period against the mean under mismatch, ten seeds, both wraps held | 19.0% | 78.2% (one seed loses a toggle) | 13.5% | 8% (pending) | schematic, mismatch bench |
| Rising and falling wrap, rms against nominal under mismatch | 8.50, 8.63 ps | 9.97, 8.60 ps | 8.68, 8.30 ps | 4.2 ps (architecture) | schematic, mismatch bench |
| Slope of the line's crossing at each band's lock point, band 0 to band 3 | 1.14, 1.17, 0.93, 0.76 mV/ps | 0.87, 0.94, 0.79, 0.61 mV/ps | 1.22, 1.27, 1.14, 0.87 mV/ps | | schematic, line bench |
| Pump up/down mismatch over the window, worst band | 0.13% | 0.94% | 0.10% | 5% | schematic, pump deck |
| Pump current, band 0 to band 3 | 46.4 to 25.8 uA | 53.2 to 30.4 uA | 52.1 to 28.8 uA | | schematic, pump deck |
| Pump Icp / ibias against 192 / weight, worst band | 2.76% | 3.56% | 2.36% | 10% | schematic, pump deck |
| Wrong flag decisions, arming errors | 0 of 71, 0 of 5 | 0 of 71, 0 of 5 | 0 of 71, 0 of 5 | 0 | schematic, decode bench |
| Decode gap from 1.3T to 2T with D_fall - D_rise of 0 and +-60 ps, arming delay over 1.5 t_cb | 0 of 24, 1.52 | 0 of 24, 1.61 | 0 of 24, 1.43 | 0, 1 or more | schematic, decode bench |
| Level shifter duty error | -0.003% of T | -0.101% of T | -0.019% of T | 0.5% | schematic, cells bench |
| Reference buffer skew | 1.33 ps | 1.18 ps | 1.23 ps | 3 ps | schematic, refbuf bench |

Every figure in the table comes from `.ci/run` on a fresh clone of commit cbd01f6 (22 December
2026), which ended SIGNOFF OPEN with only the rows of signoff/pending failing, except the rows of
the mismatch bench and the crossing slope, which come from `.ci/run`
on a fresh clone of commit 38ae551, the rows of the settling and hold runs, the model bench, the
transfer bench, the ripple bench, the pump's mirror ratio, the decode bench and the three cell
benches, which come from `.ci/run` on a fresh clone of commit e2a4e50 with the 3.7 pF loop
capacitor (the transfer bench's case at 345 MHz from `TRANSFER_ALL=1 signoff sim
signoff/shudlx.toml transfer --corner ff` on the circuits of commit 4542e69, which are the same),
and the relock on transistors, which comes from `make relock` on
commit 3af105f (note "Relock after missing reference pulses"). The two rows of the
routed logic come from `.ci/run` on a fresh clone of commit 549218f, which ended the same way; the
flow bench is run once, and its slow and fast figures are the Liberty corners of the stock flow
(rtl/README.md, section Timing constraints). The mismatch bench
places each seed from its own measured edges at the judged line delays (note "Mismatch bench: placed
form and full search"). At ss seed 2009 loses a 9x output toggle at its lock point, and seed 2004
reaches 21.4%. The full search at ss ran every one of its thirty seeds (same note). The ripple bench holds the duty loop at zero skew, as the logic does
before its first release (failure note "Supply ripple through the duty pump's zero level"). It runs at 345 MHz, in the
band that its own search chooses there (band 2 at every corner), because over 320 to 500 MHz that is
where the model bench finds the highest loop gain a of the three corners (0.319 at ff, against 0.222
at tt and 0.238 at ss at the same rate, on commit f3549c6 with the 2.5 pF capacitor, which scales
every a alike), so the ripple rows are judged where the loop passes the
most of the 50 MHz ripple (design review, case N6). A second run at 400 MHz would not fit CI's CPU
time.

The static phase error is fitted to the settling run's tail, where the detector, pump and filter are
transistors and the line is behavioural. The hold run's first three edges after its static start
come 15, 5 and 1 ps early at a held vcntl (tt), so its ten cycles give no settled static error; they
show the error staying inside the lock band.

The lock transient of the loop bench's settling run at tt in the CI run on commit e2a4e50, drawn by
scripts/plot_lock.py from the bench's settle.csv, and the tuning curves of the line bench at tt, ss
and ff in the CI run on commit cbd01f6, drawn by scripts/plot_tuning.py:

![lock transient](doc/lock_transient.png)

![tuning curves](doc/tuning_curves.png)

The phase noise of the 3.6 GHz output by source at tt, the corner with the most random jitter, is an
estimate from .noise at the stage's bias points and its ISF, not a simulated noise. It is drawn by
scripts/plot_noise.py from the model bench's phase_noise.csv in the CI run on commit e2a4e50:

![phase noise by source](doc/phase_noise.png)

## Running it

The main job runs the loop bench at tt (after the block measurements of the model at that corner),
prints its figures and redraws the lock plot. The bench follows the specification's two runs, because
one transistor run long enough to settle takes over 30 minutes a corner. The settling run keeps the
samplers, decode, detector, pump and filter on transistors (circuits/loop_core.sp) around a
behavioural line that follows the model's tuning curve and the line bias's lag, and runs from the
window bottom for as many cycles as the model takes to settle from there at the corner (44 at least),
a whole drift window past the cycle from which its drift stays under 0.05 ps a cycle. The hold run is ten cycles of the whole transistor top level, started at the
lock point of both loops that short open-loop runs find on transistors (vcntl for D_rise = T, then
vduty for D_fall = T), with the duty loop released and a 0.05T reference step after three cycles in
lock. Figures of the settling run start with settle_ and those of the hold run with hold_.
static_phase_error_ps is fitted to the settling run's tail, power_mw and step_error_pct come from
the hold run, and locked needs the settling run locked and the hold run in lock, with nine output
edges in each of its cycles and a correction of the step with the right sign.

```
make loop
```

The simulation steps are as long as each bench's figures allow, because CI runs every bench at three
corners. The line bench and the model's tuning chains run at 8 ps, the ripple and decode benches at
4 ps where their decks allow it and at 3 ps where they stop at 4 ps (ff), the loop and transfer
benches at 3 ps, because the pump's small-signal gain and the settling run's static error move at
longer steps, the cell benches at 2 ps, and the pfdcp bench, whose offsets move at longer steps, at
1.9 ps. Each bench's log gives the CPU time of every ngspice run.

The tests, which CI runs (`.ci/run` installs make if needed, checks for the tools and calls this):

```
make test
```

It installs its Python packages, runs the pytest suite, then `signoff run signoff/shudlx.toml` over
every bench at the tt, ss and ff corners and the flow bench once, with the planted faults, and prints signoff/pending, the list
of what is not met or not built yet. `.ci/run` ends with the CPU time of the whole run, because a
later machine may have only two cores. On a fresh clone of commit e2a4e50 it took 71 minutes and
273.9 CPU-minutes on eight cores, against at most 240, so CI's CPU limit is not met and stands in
signoff/pending (ci_cpu_time; note on the loop bench's CI time, section "CI past 240 CPU-minutes
with the 3.7 pF capacitor"). Each bench runs one deck at a time on the
core that signoff gives it, and signoff runs four benches at once (`make test SIGNOFF_CORES=N` sets
another count), because past four simulations at once each takes 45 to 50% more CPU time on this
machine (failure note on the loop bench's CI time, section "Simulations side by side"). `make model`,
`make line`, `make decode` and `make logic` run one bench at tt, `make flow` takes the logic through
the stock OpenROAD flow and times the routed layout (rtl/README.md, section Timing constraints), and `make tuning` runs the line bench at all three corners and redraws the tuning curves.
`make noise` runs the model bench at tt and redraws the phase noise plot. CI runs the transfer bench
in its widest case alone (ff, 110 C, 320 MHz, band 3), and `make transfer` adds the rate where the
model's a peaks at each corner (400 MHz in band 1 at tt, 335 MHz in band 2 at ss, 345 MHz in band 2
at ff).

The mismatch bench runs in CI in its placed form: ten fixed seeds a corner, the devices of every
instance of the line, level shifters and combiner drawn on their own, each seed run once near lock
with vcntl and vduty placed from its own measured edges at (D_rise, D_fall) = (T + 10 ps, T + 7 ps)
and (T - 10 ps, T - 7 ps). A seed whose first probe lands more than 20 ps from T is probed again at
its corrected point. Besides the worst period, the bench prints the rms of the rising wrap, the
falling wrap and the periods inside the line against the wrap budget of 4.2 ps, and each block's
rms edge error with the level shifter split into its amplifier edge and its output inverter. A
deck that finds no operating point runs again with vduty 0.1 mV higher, then with the sparse
solver, then started from the nominal circuit's operating point. Longer runs are make targets
outside CI, and their results are recorded in doc/. `make mismatch` runs the full search, with
vcntl and vduty searched for every seed, at 30 seeds a corner (recorded at ss), and `make
mismatch_check` compares the placed form with the search on three seeds (note "Mismatch bench:
placed form and full search"). `make relock` runs the whole transistor top level at tt through four
missing reference pulses, with the logic's RTL driving the duty pump (note "Relock after missing
reference pulses"). `make expansion` compares the m-averaged mismatch draw with expanded
devices (doc/expansion_check.rst), `make crossings` runs each block's shortest bench at the corner
crossings (doc/corner_crossings.rst), and `make wireload` runs every bench with wire_cap doubled
(doc/wire_load_sweep.rst). The last two write their margin tables with scripts/margins.py.

## Tools

The project needs ngspice 45 with the ASAP7 BSIM-CMG OSDI model, the ASAP7 kit under `$PDK_ROOT`,
Icarus Verilog 13, Python 3 with numpy, matplotlib, pytest and cocotb, OpenROAD-flow-scripts under
`$FLOW_HOME` with OpenROAD, Yosys (read_slang built in) and KLayout, and `signoff`, the sign-off
command installed on the design machines. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.

## Layout of the tree

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a leaf block, and the assemblies delay_line, combiner, loop_core and shudlx |
| rtl/ | the control logic in SystemVerilog (sequencer, band search, watchdog, registers) |
| flow/ | the logic's flow configuration, timing constraints, post-CTS hook and corner timing script |
| model/ | the phase-domain model and the measurements that feed it |
| benches/ | command benches (line, decode, pfdcp, cells, model and loop, ripple, transfer, mismatch, flow, logic with its cocotb scenarios in benches/logic/), the pump deck and the behavioural loop deck |
| shudlx/ | the benches' simulation and measurement code, the loop bench's decks and its behavioural line |
| scripts/ | the lock, tuning and phase noise plot generators, the expansion check, the margin tables and the bring-up runs |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| doc/ | the design review, design notes, failure notes and plots |
| tests/ | pytest tests of the measurement code and the model, test inputs and the planted faults |
