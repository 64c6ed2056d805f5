Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and read only the
specification and the plan. Each fault below came with a concrete failing case. The table keeps the
case, its severity, the fix that was built (or the reason for none) and the test or run that covers it
now. Where that test is not built yet, the row says so and its part stands in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Over clears near D = 1.2T and the detector, released just after the phase 0 edge, sees phase 9
       first and pumps down, so D climbs back past 1.5T and the loop cycles. With the override off the
       detector pairs phase 0 with its own delayed edge after power-up.
     - Technique, lock rows
     - The detector is held in reset during preset and while a flag holds, and the arm register
       releases it only on a falling edge of phase 0 (decode, phase detector).
     - decode bench, arming cases at 1.35T (up first) and 0.8T (down first); loop bench from 1.7T.
       The model's detector runs edge by edge with its arming (model tests, model bench lock rows).
   * - R2
     - The sampled loop at a = 0.6 reaches 0.157 Fref, and the override step can jump the under-release
       window.
     - bandwidth_high, technique
     - a from 0.1 to 0.456, centre 0.25; the override step must stay between 0.03T and 0.12T.
     - Model bench a_min, a_max and the bandwidth rows. The override still forces the pump for T/2 a
       cycle, and the model's worst steps (0.002T to 0.14T at tt) miss the 0.03T to 0.12T window.
       The review of the corners found that the window stood in for lock time and flag reversals,
       which the model now judges instead (M5).
   * - R3
     - After four missing pulses both flags hold, the detector stays in reset and only the pump
       mismatch moves vcntl.
     - Relock stretch row, technique
     - Over set clears under, and under set clears over (exclusive flags).
     - decode bench (no decision with both flags); model relock run (row relock_missing_pulses);
       logic bench scenario missing_pulses.
   * - R4
     - Nothing bounds vcntl: a long down pulse takes it to ground, stage 0 stalls and phase 0 stops.
     - Wrong lock report, hang
     - Window limiter in the pump; the logic runs on ref_clk; reset asserts preset without a clock.
     - line bench delay at vcntl = 0 and vdd; pump deck at the window ends in every band; pfdcp
       bench at the window ends; logic bench scenarios stalled_line and missing_pulses.
   * - R5
     - A band accepted at 0.95T with a ratio of 1.45 cannot reach the under release at 9T/7.
     - Escape from zero delay
     - D(window bottom) / D(preset) of at least 1.57 in each band at each corner.
     - line bench, row band_ratio_bottom.
   * - R6
     - The search judges at the preset, so band 0 reads long at ss and 500 MHz, and band 3 short at ff
       and 320 MHz.
     - range_locks, lock_corners
     - Band 0 at the preset at most 2.14 ns, band 3 at least 2.95 ns, D(preset) / D(window top) at
       least 1.24, restart of the search after loss of lock.
     - line bench, rows band0_preset, band3_preset, band_ratio_top; model bench range_locks over 320
       to 500 MHz in 5 MHz steps.
   * - R7
     - The search classes overlapped above 1.8T, so D = 2T read both short and long.
     - range_locks, lock_corners
     - Exclusive classes: short is q1 to q5 low, long is any of q1 to q4 high.
     - logic bench scenario pattern_two_periods, and the planted fault logic_short_class_q5.
   * - R8
     - 10 mV per device gives 40% period deviation and 26 to 45 ps of static error.
     - period_deviation, static_phase_error_mismatch
     - Multiplier m of 16 or more on matched devices of the line, shifters and pump; resistor
       degeneration in the pump; overlap at most 30 ps.
     - pfdcp bench (detector and pump, 20 seeds a corner, window bottom, middle and top). The
       expansion check (outside CI) finds the m-averaged and the expanded draws in agreement for the
       pump and the delay stage. The mismatch bench (outside CI, one seed a corner so far) showed
       the line stages spreading by 5% to 7% rms against 2%. With the stage's matched devices
       built from one-fin units the spread is 4.1% at tt and the worst period 17.9% with one seed
       (schematic, working tree of 21 December 2026), so period_deviation is still pending.
   * - R9
     - Phase 0 carries the sampler and detector load, about 8 ps of static error at ss.
     - static_phase_error, period_deviation
     - Two identical taps on every level shifter, phase 0's timing tap through a clock buffer and the
       same dummy buffer on every other timing tap, a dummy latch on phase 0, a dummy stage after
       stage 9.
     - loop bench static error at tt; the mismatch bench's nominal runs give a period pattern of
       4.1%, 5.2% and 3.4% at tt, ss and ff.
   * - R10
     - A static error e appears as a sawtooth of 8/9 e in the output.
     - deterministic_jitter
     - Nominal static error budget of 2 ps.
     - loop bench static error; ripple bench, whose grid is tied to the reference, so the sawtooth
       is in its figure.
   * - R11
     - The ripple budget summed to 23 ps at ss.
     - deterministic_jitter
     - Per-corner sensitivity budget.
     - Ripple bench at every corner. The first runs gave 38, 32 and 27 ps, because the line bias's
       floor resistor followed the supply (3 ps/mV). With a floor that does not, 4.5, 7.3 and 1.9 ps.
   * - R12
     - 40 transistor cycles are too few at low gain, and the phase step had no run.
     - lock_corners, static_phase_error, model_agreement
     - Static error fitted to the settling tail, run length from the model, phase step in the same run.
     - loop bench in the specification's two runs, because one transistor run of 44 cycles took
       over 30 minutes a corner: a settling run of 44 cycles from the window bottom (transistor core,
       behavioural line on the model's tuning curve), fitted only on a tail whose drift is below
       0.05 ps a cycle, and ten transistor cycles started in lock with a 0.05T phase step, whose
       response beside the model's gives step_error_pct at tt, ss and ff.

Second review
-------------

A second reading of the plan and the specification found four more cases. Nothing was simulated
for them at the time. Each held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - In lock q1 to q4 sample low and q5 to q8 high on every cycle, so a watchdog that waits for a
       toggle of the sampled phases restarts a healthy loop after 8 cycles. A line that stops after
       lock leaves the latches holding the lock pattern, so q alone cannot tell the two apart.
     - Lost output clock, false lock report
     - The watchdog must watch a flip-flop that toggles on every phase 0 edge, brought to ref_clk
       through a synchronizer, and never q.
     - logic bench scenarios long_healthy_lock (10000 cycles, no restart) and stalled_line. The
       watchdog uses Gray counters on phase 0 and phase 9 (L2, L6).
   * - W2
     - With preset delays of 1.50, 2.20, 3.25 and 4.75 ns and ratios at their minimum, band 2 is long
       at 400 MHz and band 1 short. The search keeps band 2, whose shortest delay is 2.62 ns, so the
       loop never locks, although band 1 could.
     - range_locks, lock_corners
     - Each band's D(preset) / D(window top) must be at least its preset ratio to the next faster
       band, and unlocked_rates counts only the band that the search chooses.
     - line bench row band_step (band_ratio_margin_min of at least 1); model bench range_locks,
       which counts only the band that the search chooses.
   * - W3
     - q3 rises and q6 falls at the same delay, 1.5T. With the sampling clock late by the clock
       buffer, there is a narrow band of D where q1, q2, q3 and q6 all read low, so under sets while
       over holds, and the two pump currents nearly cancel.
     - Stalled self-correction
     - under sets only when q1 to q6 all read low (still D < 0.75T), and that condition clears over.
       At 1.5T q4 and q5 are high, so the gap is gone.
     - decode bench: a sweep of D from 1.44T to 1.56T in steps of 0.01T through the real clock
       buffer, with no decision holding both flags, at tt, ss and ff.
   * - W4
     - The period from phase 9 to the next phase 1 changes by the static phase error e. A mismatch
       bench run at D = T leaves e out, so 7% of deviation plus 9 ps of static error passes both rows
       and still gives 10.2%.
     - period_deviation
     - Tune each mismatch seed to D = T plus and minus the worst static phase error, and include the
       phase 9 to phase 1 period in the worst deviation.
     - Mismatch bench: each seed is tuned to T + 10 ps and T - 10 ps, and all 54 periods of three
       cycles are judged, phase 9 to the next phase 1 among them.

Review of the first closed loop
-------------------------------

The first landing was read as a designer would read it, and the line and loop benches were rerun at
tt, 320 and 500 MHz. The cases below changed the plan. Figures are from the schematic, in the run
named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Nine single-pole stages stop passing edges above about 1.8T at the rate they carry, and the
       line bench judged every band at 400 MHz, so bands 2 and 3 failed at a window bottom the
       search never uses. Band 3's preset sat at 4.30 ns for the loop start.
     - range_slow, band_overlap, band_ratio_bottom
     - Bands re-laddered to presets of 1.88, 2.37, 3.04 and 3.51 ns at tt, with loads half gate and
       half capacitor so that ss and ff stay within 12% of tt. Each band is judged at the rates
       where the search uses it, and range_slow from band 3 at 320 MHz.
     - line bench rows at tt, ss and ff; the stall case prints each band's delay at its window
       bottom at its fastest choosing rate, where no band stalls (1.62T at tt).
   * - L2
     - A toggle of phase 0 keeps running when only the later stages stall, and a stalled line still
       passes one edge in five at its end.
     - Wrong lock report
     - Gray counters on phase 0 and phase 9; fewer than 12 counts in 16 cycles of either is a line
       fault.
     - logic bench scenario stalled_line (fault within 36 cycles, never locked).
   * - L3
     - Level shifter edge error of 5.5 ps rms at m = 16 puts the worst 9x period at the limit.
     - period_deviation
     - Output inverters and the amplifier slope join the matched set.
     - Not met. The error comes from the pairs and mirror loads; a matched tail and matched
       inverters moved nothing, and m = 64 gives 3.6 ps. Pending (shifter_matching).
   * - L4
     - The loop bench started in band 3, which the search would not choose at 400 MHz, and at ss from
       1.33T, where no flag acts.
     - Technique shown at two corners only
     - The loop bench starts in the search's band from a control voltage at the window bottom,
       preset released at the start, and prints settle_flag_cycles.
     - loop bench (settling run), row loop_flags_act at tt, ss and ff.
   * - L5
     - The README's test command stopped at once on a fresh machine (no pytest), and ``make loop``
       ended in make's Error 1 before the plot.
     - Usability
     - ``make test`` installs its Python packages; ``make loop`` draws the plot before it passes on
       signoff's status.
     - ``.ci/run`` on a fresh clone with an empty HOME.
   * - L6
     - Near 488 MHz the phase 9 edge sits on the falling ref_clk edge for the whole search, so a
       synchronized toggle reads at random and restarts a healthy line.
     - search_failed at a legal rate
     - 3-bit Gray counters, synchronized in two flops; a Gray count loses at most one count.
     - logic bench scenario phase9_on_sampling_edge (488 MHz, phase 9 within 3 ps of the sampling
       edge, seeded jitter, no restart).
   * - L7
     - The slower of two straddling bands is used up to D_k-1(preset) / 0.9, where its window bottom
       lies past 2T, and the lock rows start at 2T, beyond the stall. A model whose line always
       passes edges reports lock times from a path the transistors never take.
     - lock_two_periods, lock_longest, relock
     - The line bench checks the stall at each band's fastest choosing rate; the model holds the
       phases past the last running one in a stall; the watchdog counts only while no flag holds;
       the loop bench starts from the window bottom.
     - line bench row stall_reads_over; model lock rows; logic bench; loop bench.
   * - L8
     - A write of override_disable while over holds arms the detector at 1.7T, which then pumps the
       wrong way into the limiter, and nothing restarts it after a first lock.
     - Hang after a mode change
     - Every write that changes the override bit is a restart; 256 cycles after a loss of lock
       without the lock pattern restart too.
     - logic bench scenarios override_written_with_flag_and_locked and loss_without_recovery.
   * - L9
     - The pump ignored the band code, so a fell to about 0.07 in band 0 at 500 MHz.
     - bandwidth_low, lock rows
     - Icp scales with the band (a reference diode per band, weights 20, 24, 30 and 38), and the loop
       capacitor is 3.7 pF for the re-laddered line's delay gain and the loop's width (N7).
     - model bench a_min, a_max and the bandwidth rows at tt, ss and ff; pump deck row
       pump_band_ratio (Icp / ibias against 192 / weight in every band).
   * - L10
     - The down source's gate filter (20 kOhm, 1 pF) trailed the replica by 60 mV for some 30 cycles
       after the override, so the printed static error was a transient.
     - static_phase_error
     - The filter is 2 ns, and the replica amplifier compares with a copy of vcntl that follows the
       dump node over about 5 ns. The static error is fitted only on a tail whose drift is below
       0.05 ps a cycle, and that slope is printed.
     - pump deck down_settle_ns; model bench pump_lag_pct; loop bench settle_slope_ps_per_cycle.

Review of the corners
---------------------

The landing of the logic, the model and the corner benches was read again as a designer would read
it, and one of its cases (M1) added a second loop, so the revised plan had a fresh reading of its
own. The cases below are the ones built here. M2 (matching bought with current) and M4 (presets and
floor that track the line) are not built yet and stand
in signoff/pending, and so does the gap that M7's measured stall leaves against the model.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The combiner toggles on both edges, so every reference cycle holds two periods that span the
       end of the line. Phase 9 rising to the next phase 1 rising is held by the loop, but phase 9
       falling to the next phase 1 falling is T - D_fall + d1', and D_fall - D_rise is the duty
       error of nine stages summed (about 48 ps rms at the first stage's spread, 17% of the 278 ps
       period).
     - period_deviation
     - A duty loop: duty_detector on the falling edges of phase 0 and phase 9 through matched
       inverting buffers, duty_pump into its own capacitor (vduty), and duty_bias steering a small
       current between two sinks on every stage's outputs, so D_fall is held at T as well.
     - knob bench row duty_knob_stage and the planted fault duty_bias_swapped; line bench
       duty_range_ps; pfdcp bench row duty_offset; model rows duty_settle and duty_relock; loop
       bench hold run (hold_duty_error_ps); mismatch bench with both wraps.
   * - M3
     - The mismatch bench ran outside CI at about 110 CPU-minutes a corner, so period_deviation had
       no CI figure.
     - period_deviation unjudged
     - Ten seeds a corner in CI, each run once near lock, with the wraps placed at
       (T + 10 ps, T + 7 ps) and (T - 10 ps, T - 7 ps) from the seed's measured edges. The full
       per-seed search stays a make target.
     - mismatch bench in signoff/shudlx.toml; the comparison with the full search in the mismatch
       check note.
   * - M5
     - R2's window for the override step (0.03T to 0.12T) is missed at every corner, yet the model
       locks from the longest delay within about 22 cycles everywhere. The window stood in for two
       failures. A step that overshoots the under release sets over, which clears under, so the
       flags reverse only for a step past about 0.54T. The small steps lie on the floor's flat
       stretch, which vcntl crosses at its normal rate.
     - Lock time, hang
     - The model counts, in every lock run of every rate and in the relock run, the runs in which
       under sets after over held with no cycle of the lock pattern between, and prints the override
       step range and the runs in which over follows under beside the lock rows, which measure the
       escape.
     - model row flag_reversals (at most 0 runs) and the lock rows; model tests of the count.
   * - M6
     - Figures in doc/ named their runs by folders of a design machine, which no reader can find or
       repeat.
     - Traceability
     - Every run is named by its command and commit, and a deck written for one note and not kept
       is named as such.
     - docs.
   * - M7
     - After a 130 mV step of vcntl the down current is still 11% to 15% off its settled value for 1
       to 4 cycles, and the model left it out. The model's stall ratio (2.2T to 2.3T) is derived from
       the stage's settling, and the line bench gave only bounds, because no band stalls inside its
       window at its own rates at tt and ss.
     - Lock time, model fidelity
     - The model carries the down current's measured step response, each move of vcntl weighted by
       the pump deck's share per volt at its age, and prints its own lag beside the deck's (within
       0.01 points at 1, 2, 4 and 8 cycles at tt, ss and ff). The line bench runs every band at its
       slowest rate's window-bottom delay over 2.6, where the stall falls inside the window, and
       prints the last delay that passes every edge (1.66T to 2.08T over the corners, against the
       model's 2.20T to 2.28T, which stays open).
     - model bench pump_lag_pct and pump_lag_model_pct; line bench stall_ratio_band0 to 3.
   * - M8
     - q3 rises at 1.5T on phase 3's falling edge and q6 falls at 1.5T on phase 6's rising edge, so
       with D_fall below D_rise the samplers read 00011000 just past 1.5T, over does not set and
       under neither sets nor clears. A loop whose window bottom lies there hangs with under held
       until a restart.
     - Hang after missing pulses
     - Over also sets on q4 and not q6 (a NAND in the decode), and the model computes every sampled
       bit from D_rise, D_fall and the sampling delay. The arm register gained two inverters, so
       arm rises more than 1.5 t_cb after the falling edge of phase 0.
     - decode bench rows decode_gap (sweep from 1.3T to 2T with D_fall - D_rise of 0 and plus and
       minus 60 ps, entered with under held) and decode_arming_margin; model lock rows.
   * - M9
     - A missing reference pulse leaves a phase 9 falling edge with no phase 0 falling edge to pair,
       and an unlimited duty detector would drive vduty for some 3.5T, past the knob's range.
     - Falling wrap after relock
     - Each duty detector pulse ends about 250 ps after it starts (a local RC and gate), while the
       flip-flop stays set until its partner edge or arm clears it, so no pulse of the other sign
       follows.
     - model row duty_relock (since N4, the worst change of D_fall - D_rise from the relock to the
       end of the run) and the largest move of D_fall printed by the model bench; logic bench
       scenario duty_hold_missing_pulses.
   * - M10
     - The skew moves the rising crossings too, so the two integrators form one coupled loop, and at
       a = 0.1 and 320 MHz a_d = a/5 takes the bandwidth from 5.37 to 4.85 MHz.
     - bandwidth_low
     - The model computes the bandwidth rows from the coupled transfer of both loops, the lower -3 dB
       point of the two phase 9 edges for bw_min_mhz and the higher for bw_ratio_max, and prints
       a_d beside a.
     - model rows bandwidth_low and bandwidth_high, model tests of the coupled transfer.
   * - M11
     - With one control, duty_release, a four-cycle loss of lock would either reset a 60 ps
       correction to zero or leave the correction in place when the loop is turned off.
     - Falling wrap after an upset
     - duty_pump has duty_zero (set by reset and by duty_disable) and duty_release (low holds). The
       logic raises duty_release once locked is set (after a hold, once the lock pattern has held
       32 cycles again) and drops it on a flag, a loss of lock or a restart. A write of
       duty_disable is not a restart.
     - logic bench scenarios duty_release_after_lock, duty_hold_loss_of_lock,
       duty_hold_missing_pulses, duty_hold_line_fault, duty_hold_flag_in_lock and
       duty_disable_while_locked.

Review of the duty loop landing
-------------------------------

The landing of the duty loop, the decode gap and the mismatch bench in CI was read again, and
copies of three benches were run on cases that the benches do not hold: ten other mismatch seeds
at every corner, the decode with D_rise swept across the gap at large skews, and the whole
transistor top level through four missing reference pulses. The decode made no wrong decision.
The other cases are below. N1 and N5 set the matching budget that the line's redesign aims at,
and that redesign is not built yet, so period_deviation stays in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - With D_rise = T + e every stage runs T/9 + e/9, so a period inside the line carries e/9
       while the rising wrap carries -8e/9, 8.9 ps (3.2% of the 278 ps period) at e = 10 ps before
       any mismatch. The wrap also carries stage 1's error, two amplifier edges, four output
       inverters and two combiner paths. On ten seeds outside CI's the worst period was a wrap at
       every corner (-10.8%, -12.4% and -11.1%).
     - period_deviation
     - Each wrap gets its own budget of 4.2 ps rms at the worst corner (architecture, sections
       Budgets and Mismatch), for example stage spread 1.1% of T/9, 1.2 ps per amplifier edge,
       0.5 ps per output inverter and 0.7 ps per combiner path. The matching that meets it is not
       built yet.
     - mismatch bench figures rise_wrap_rms_ps, fall_wrap_rms_ps and inside_period_rms_ps, printed
       beside their budgets, and the rms edge error of each block with the shifter split into
       amplifier_edge_rms_ps and inverter_edge_rms_ps.
   * - N2
     - At ss one of the other seeds found no operating point in the placed run (singular matrix
       at the band capacitors of stages 4, 5 and 8), with both of the bench's fallbacks, so
       period_deviation would have had no figure at that corner.
     - period_deviation unjudged
     - Every switch node of the band loads has a DC path, 10 MOhm to vss, which carries no current in
       either band state (M4's DC path). Operating point failures still came at random knob
       values, because the device model's Newton iteration runs away from its zero start, so a deck
       that finds no operating point with either solver starts last from the nominal circuit's
       operating point (``.nodeset``).
     - ``make mismatch`` at ss, thirty seeds, every one simulated (note "Mismatch bench: placed
       form and full search", section Full search at ss).
   * - N3
     - Some seeds' placed runs landed 45 to 51 ps from T, where the mismatch note gave 27
       and 41 ps, and one gave a placement self-check of 2%.
     - period_deviation accuracy
     - A seed whose probe at the nominal lock point lands more than 20 ps from T on either edge
       is probed again at its corrected point and placed from that second probe.
     - mismatch bench log (each seed's landing), figures landing_rise_ps and landing_fall_ps,
       and the spread in the note "Mismatch bench: placed form and full search".
   * - N4
     - On transistors at tt, four missing reference pulses with duty_release held high: the main
       loop relocked in 18 cycles as the model says, but the duty loop integrated the main loop's
       relock error and D_fall - D_rise stayed near 12 ps for 20 cycles. The model judged
       duty_relock 100 cycles later, which hid the transient. The 9x output carried runts down to
       10.7 ps during reacquisition.
     - Falling wrap after relock
     - The model's duty_relock row takes the worst change of D_fall - D_rise from before the gap,
       over every cycle from the relock to the end of the run, with the logic's duty_release
       emulated. The README states that clk9 is valid only while locked is set.
     - model row duty_relock; ``make relock``, the whole transistor top level through four missing
       pulses at tt with duty_release and duty_zero driven as the logic drives them (note "Relock
       after missing reference pulses"). Both miss 7 ps: the duty detector's one limited pulse in
       the first missing cycle moves vduty before the logic can hold the pump, and the model's
       knob slope near lock is too low. The row stands in signoff/pending.
   * - N5
     - A pair's threshold offset turns into time through the slope of the line's crossing (about
       0.74 mV/ps), 19.1 ps / sqrt(m) per edge whatever its current, so current buys nothing for
       the stage's and the shifters' input pairs or the symmetric loads.
     - Matching budget
     - Pair and load terms are bought with units or a steeper crossing, tails and mirrors with
       current or degeneration. The line bench gives the slope that sets every pair's share.
     - line bench figures crossing_slope_band0_mv_per_ps to crossing_slope_band3_mv_per_ps and
       crossing_slope_min_mv_per_ps; mismatch bench per-block rms.
   * - N6
     - A may reach 0.456, about 50 MHz at 500 MHz, and with line_bias's pole carried as a lag the
       bandwidth and the error transfer of 50 MHz ripple rise past their budgets. Tails and loads
       grown for matching slow the pole further.
     - bandwidth_high, ripple
     - line_bias's poles must stay at 250 MHz or more after the line's redesign. The ripple bench
       runs at 345 MHz, where the model bench finds the highest a of the three corners (0.319 at
       ff, band 2).
     - model bench bandwidth rows with the lag; ripple bench rows deterministic_jitter and
       deterministic_jitter_stretch at 345 MHz.


Review of the loop transfer
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N7
     - At ff, 110 C and 320 MHz (band 3) the transistor loop passed f_ref / 10 at |H| 0.93.
     - bandwidth_high
     - Loop capacitor 3.7 pF; the model takes the pump's small-signal gain and lag at lock.
     - transfer bench; model bandwidth rows.
