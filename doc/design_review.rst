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
       The model's edge-by-edge detector is not built yet (pending).
   * - R2
     - The sampled loop at a = 0.6 reaches 0.157 Fref, and the override step can jump the under-release
       window.
     - bandwidth_high, technique
     - a from 0.1 to 0.456, centre 0.25; the override step must stay between 0.03T and 0.12T.
     - Model bench, not built yet (pending). The first cut forces the pump for T/2 a cycle, so the
       step is a/2 periods (pending row for the override window).
   * - R3
     - After four missing pulses both flags hold, the detector stays in reset and only the pump
       mismatch moves vcntl.
     - Relock stretch row, technique
     - Over set clears under, and under set clears over (exclusive flags).
     - decode bench (no decision with both flags); model relock run and logic missing-pulse case not
       built yet (pending).
   * - R4
     - Nothing bounds vcntl: a long down pulse takes it to ground, stage 0 stalls and phase 0 stops.
     - Wrong lock report, hang
     - Window limiter in the pump; the logic runs on ref_clk; reset asserts preset without a clock.
     - line bench delay at vcntl = 0 and vdd; pump deck at the window ends. pfdcp bench and logic
       watchdog case not built yet (pending).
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
     - line bench, rows band0_preset, band3_preset, band_ratio_top. Model range run not built yet.
   * - R7
     - The search classes overlapped above 1.8T, so D = 2T read both short and long.
     - range_locks, lock_corners
     - Exclusive classes: short is q1 to q5 low, long is any of q1 to q4 high.
     - Logic bench case with 00110011, not built yet (pending).
   * - R8
     - 10 mV per device gives 40% period deviation and 26 to 45 ps of static error.
     - period_deviation, static_phase_error_mismatch
     - Multiplier m of 16 or more on matched devices of the line, shifters and pump; resistor
       degeneration in the pump; overlap at most 30 ps.
     - pfdcp bench (detector and pump, 10 seeds a corner, window bottom, middle and top). The
       mismatch bench and the expansion check are not built yet (pending).
   * - R9
     - Phase 0 carries the sampler and detector load, about 8 ps of static error at ss.
     - static_phase_error, period_deviation
     - Two identical taps on every level shifter, phase 0's timing tap through a clock buffer and the
       same dummy buffer on every other timing tap, a dummy latch on phase 0, a dummy stage after
       stage 9.
     - loop bench static error at tt. Mismatch bench pattern not built yet.
   * - R10
     - A static error e appears as a sawtooth of 8/9 e in the output.
     - deterministic_jitter
     - Nominal static error budget of 2 ps.
     - loop bench static error; ripple bench not built yet (pending).
   * - R11
     - The ripple budget summed to 23 ps at ss.
     - deterministic_jitter
     - Per-corner sensitivity budget.
     - Ripple bench, not built yet (pending).
   * - R12
     - 40 transistor cycles are too few at low gain, and the phase step had no run.
     - lock_corners, static_phase_error, model_agreement
     - Static error fitted to the settling tail, run length from the model, phase step in the same run.
     - loop bench fits the tail; the phase step and the model-set run length are not built yet
       (pending).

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
     - Logic and its bench are not built yet (pending, with this rule in the row).
   * - W2
     - With preset delays of 1.50, 2.20, 3.25 and 4.75 ns and ratios at their minimum, band 2 is long
       at 400 MHz and band 1 short. The search keeps band 2, whose shortest delay is 2.62 ns, so the
       loop never locks, although band 1 could.
     - range_locks, lock_corners
     - Each band's D(preset) / D(window top) must be at least its preset ratio to the next faster
       band, and unlocked_rates counts only the band that the search chooses.
     - line bench row band_step (band_ratio_margin_min of at least 1). The search and the model's
       count are not built yet (pending).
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
     - Mismatch bench, not built yet (pending, with this rule in the row).
