Corner crossings
================

The three corners of the specification tie each process corner to one temperature, one supply and
one end of the passive spread: ss runs hot at 0.665 V with resistors and capacitors high, and ff runs
cold at 0.735 V with them low. The crossings below move one of these away from its corner, so that a
block that leans on the pairing shows it. Each block's shortest bench runs at every crossing, and its
figures are held against the same bench at the corner that the crossing starts from.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd
     - Temperature
     - rscale
     - cscale
     - Held against
   * - cold
     - ss
     - 0.665 V
     - -10 C
     - 1.2
     - 1.1
     - ss
   * - hot
     - ff
     - 0.665 V
     - 110 C
     - 0.8
     - 0.9
     - ff
   * - passive_ss
     - ss
     - 0.665 V
     - 110 C
     - 0.8
     - 0.9
     - ss
   * - passive_ff
     - ff
     - 0.735 V
     - -10 C
     - 1.2
     - 1.1
     - ff

The benches are pump (the pump deck), decode, cells, line, pfdcp and model. ``make crossings`` runs every
bench at ss, at ff and at the four crossings, each with its own ``signoff sim`` call (for example
``signoff sim signoff/shudlx.toml pump --corner ff --at temp=110 --at vdd=0.665``), and
scripts/margins.py then writes build/crossings/margins.rst. That table gives for every row its limit,
the figure at the corner, the figure at the crossing and the margin left to the nearer limit, and
marks a missed row. A run that could not be read is marked too, and the script exits non-zero.
The wire-load step (``make wireload``) uses the same script on every bench at tt, ss and ff with
wire_cap doubled to 0.3 fF, against the last full signoff run.

Pump and decode
---------------

The runs below are the pump runs of ``make crossings`` (one run a bench and case, for example
pump-hot), made on commit 23c1f0f with the crossing rules that came in with commit 26d010d,
schematic. The pump_match row holds at both crossings that ran.

.. list-table::
   :header-rows: 1

   * - Run
     - Row
     - Limit
     - At the corner
     - At the crossing
     - Margin
   * - pump-cold (against pump-ss)
     - pump_match
     - at most 5 %
     - 0.94 %
     - 0.068 %
     - 4.93 %
   * - pump-hot (against pump-ff)
     - pump_match
     - at most 5 %
     - 0.097 %
     - 1.13 %
     - 3.87 %
   * - pump-passive_ss, pump-passive_ff
     - pump_match
     - at most 5 %
     - 0.94 %, 0.097 %
     - not run
     - none

The match itself has margin to spare, but Icp moves far more than between the corners. Band 0 gives
53 uA at ss and 52 uA at ff, and 32 uA at the cold crossing and 82 uA at the hot one, because the
PTAT bias follows temperature whatever the process. The loop gain follows Icp, so the model bench's
loop_gain_low and loop_gain_high rows are the ones to run at the cold and hot crossings next.

signoff refused both passive crossings of the pump deck before any simulation, because the deck's
own text never names {rscale}. Those two runs wait for a deck that does.

The decode bench now runs at the cold crossing too, and the runs below complete the table.

Decode, cells and pfdcp
-----------------------

The runs below are those of ``make crossings`` (one run a bench and case, for example
decode-cold), made on commit 8413624 with the decode bench's node shunt, which landed in commit
99a99ee, schematic. Every row that was measured holds at every crossing. The decode bench gives
exactly its corner figures at the passive crossings, because none of its cells or loads follow
rscale or cscale.

.. list-table::
   :header-rows: 1

   * - Run (against)
     - Row
     - Limit
     - At the corner
     - At the crossing
     - Margin
   * - decode-cold (decode-ss), decode-hot (decode-ff)
     - decode_decisions, decode_arming
     - at most 0
     - 0 of 71, 0 of 5
     - 0 of 71, 0 of 5
     - 0
   * - decode-passive_ss (decode-ss), decode-passive_ff (decode-ff)
     - decode_decisions, decode_arming
     - at most 0
     - 0 of 71, 0 of 5
     - 0 of 71, 0 of 5
     - 0
   * - cells-hot (cells-ff)
     - shifter_duty
     - -0.5 % to 0.5 %
     - -0.029 %
     - -0.163 %
     - 0.337 %
   * - cells-hot (cells-ff)
     - reference_skew
     - at most 3 ps
     - 1.28 ps
     - 1.01 ps
     - 1.99 ps
   * - cells-passive_ss (cells-ss)
     - shifter_duty
     - -0.5 % to 0.5 %
     - -0.118 %
     - -0.060 %
     - 0.440 %
   * - cells-passive_ss (cells-ss)
     - reference_skew
     - at most 3 ps
     - 1.28 ps
     - 1.49 ps
     - 1.51 ps
   * - cells-passive_ff (cells-ff)
     - shifter_duty
     - -0.5 % to 0.5 %
     - -0.029 %
     - -0.046 %
     - 0.454 %
   * - cells-passive_ff (cells-ff)
     - reference_skew
     - at most 3 ps
     - 1.28 ps
     - 1.10 ps
     - 1.90 ps
   * - pfdcp-cold (pfdcp-ss)
     - static_phase_error_mismatch
     - at most 10 ps
     - 6.95 ps
     - 6.25 ps
     - 3.75 ps
   * - pfdcp-hot (pfdcp-ff)
     - static_phase_error_mismatch
     - at most 10 ps
     - 4.12 ps
     - 5.08 ps
     - 4.92 ps
   * - pfdcp-passive_ss (pfdcp-ss)
     - static_phase_error_mismatch
     - at most 10 ps
     - 6.95 ps
     - 6.96 ps
     - 3.04 ps
   * - pfdcp-passive_ff (pfdcp-ff)
     - static_phase_error_mismatch
     - at most 10 ps
     - 4.12 ps
     - 6.20 ps
     - 3.80 ps

The decode decks found no operating point at the cold crossing until the bench placed 1 GOhm from
every node to ground (note: decode bench finds no operating point at ss and -10 C). With the shunt
the bench makes no wrong decision and no arming error at ss, ff and all four crossings. At tt the
decisions are the same as without it, and the detector overlap moves from 19.00 to 19.05 ps.

The detector and pump keep at least 3 ps of their 10 ps at every crossing. The resistor end matters
more than temperature here. At ff with resistors and capacitors high the worst seed goes from 4.12
to 6.20 ps. The pfdcp run at ss stopped twice before its first seed with "Unknown model type
bsimcmg_va", because the bench's threads rewrote .spiceinit in one folder while another ngspice read
it. The file is now written aside and renamed into place.

The cells bench first stopped at the cold crossing in its combiner deck, which found no operating
point for the same reason as the decode bench. With the same shunt (commit 99a99ee) it meets both
rows there (cells-cold of ``make crossings`` against cells-ss): the shifter duty error is 0.21% of T
(limit 0.5%, -0.12% at ss) and the reference buffer skew 2.46 ps (limit 3 ps, 1.28 ps at ss), the
smallest margin of any crossing.

Line
----

The line bench runs on the stage of one-fin units (commit 99a99ee). The runs at ss, ff and the hot
crossing started before the bench gained its node shunt (commit 9ccb3de), and the cold one after
it (the line runs of ``make crossings``, schematic).

At the hot crossing (ff process at 0.665 V and 110 C) every row holds but one. Band 3 at the preset
gives 2.30 ns against at least 2.95 ns (3.05 ns at ff), so at 320 MHz a loop started in band 3 begins
short of one period and must rely on under and the detector to climb. The other rows keep their
margins, the smallest being band_ratio_bottom at 1.89 (limit 1.57) and band_step at 1.45.

At the cold crossing (ss process at 0.665 V and -10 C) the bench stopped in band 2 at the preset
(0.333 V): edges launched into the line did not reach its last tap within the run, so the line
stalls at the preset there, and no row was measured. The two findings sit at the two ends of the
preset delay's spread, fast at ff and hot, slow at ss and cold, and their cause has not been
analysed yet.

The passive crossings move the line most. With resistors and capacitors low at ss and 110 C, band 3
at the preset falls to 2.25 ns (limit 2.95 ns). With them high at ff and -10 C, band 0 at the preset
rises to 2.29 ns (limit 2.14 ns), the line stalls at two points at the window bottom, and the rows
that need the slow end (range_slow, band_overlap, band_ratio_bottom, line_runs_at_zero) read 0. The
base and band loads are half capacitor and half gate, so cscale moves every preset directly. Every
finding is listed in signoff/pending under corner_crossings.

The table below is written by scripts/margins.py from the runs named in its first column, each held
against the run at its own corner (line-ss, line-ff, cells-ss):

===============  ===================  ========================  ==============================  ========  ======  ======  ==========
Case             Row                  Where                     Limit                           Baseline  Sweep   Margin  Status
===============  ===================  ========================  ==============================  ========  ======  ======  ==========
line-hot         range_fast           ff temp=110.0 vdd=0.665   at most 2 ns                    0.6493    0.6732  1.327   met
line-hot         range_slow           ff temp=110.0 vdd=0.665   at least 3.125 ns               5.709     4.619   1.494   met
line-hot         band_overlap         ff temp=110.0 vdd=0.665   at least 8 %                    270.5     184.5   176.5   met
line-hot         band_ratio_top       ff temp=110.0 vdd=0.665   at least 1.24                   2.483     1.832   0.592   met
line-hot         band_ratio_bottom    ff temp=110.0 vdd=0.665   at least 1.57                   1.872     1.885   0.315   met
line-hot         band0_preset         ff temp=110.0 vdd=0.665   at most 2.14 ns                 1.611     1.233   0.907   met
line-hot         band3_preset         ff temp=110.0 vdd=0.665   at least 2.95 ns                3.047     2.302   -0.648  **missed**
line-hot         band_step            ff temp=110.0 vdd=0.665   at least 1                      1.954     1.452   0.452   met
line-hot         stall_reads_over     ff temp=110.0 vdd=0.665   at least 1                      1         1       0       met
line-hot         line_stalled_points  ff temp=110.0 vdd=0.665   at most 0                       0         0       0       met
line-hot         line_runs_at_vdd     ff temp=110.0 vdd=0.665   at least 1                      1         1       0       met
line-hot         line_runs_at_zero    ff temp=110.0 vdd=0.665   at least 1                      1         1       0       met
line-passive_ss  range_fast           ss cscale=0.9 rscale=0.8  at most 2 ns                    0.9111    0.6868  1.313   met
line-passive_ss  range_slow           ss cscale=0.9 rscale=0.8  at least 3.125 ns               5.468     3.698   0.573   met
line-passive_ss  band_overlap         ss cscale=0.9 rscale=0.8  at least 8 %                    159.1     129.6   121.6   met
line-passive_ss  band_ratio_top       ss cscale=0.9 rscale=0.8  at least 1.24                   1.848     1.785   0.545   met
line-passive_ss  band_ratio_bottom    ss cscale=0.9 rscale=0.8  at least 1.57                   1.707     1.602   0.032   met
line-passive_ss  band0_preset         ss cscale=0.9 rscale=0.8  at most 2.14 ns                 1.711     1.229   0.911   met
line-passive_ss  band3_preset         ss cscale=0.9 rscale=0.8  at least 2.95 ns                3.179     2.254   -0.696  **missed**
line-passive_ss  band_step            ss cscale=0.9 rscale=0.8  at least 1                      1.483     1.425   0.425   met
line-passive_ss  stall_reads_over     ss cscale=0.9 rscale=0.8  at least 1                      1         1       0       met
line-passive_ss  line_stalled_points  ss cscale=0.9 rscale=0.8  at most 0                       0         0       0       met
line-passive_ss  line_runs_at_vdd     ss cscale=0.9 rscale=0.8  at least 1                      1         1       0       met
line-passive_ss  line_runs_at_zero    ss cscale=0.9 rscale=0.8  at least 1                      1         1       0       met
line-passive_ff  range_fast           ff cscale=1.1 rscale=1.2  at most 2 ns                    0.6493    0.9065  1.094   met
line-passive_ff  range_slow           ff cscale=1.1 rscale=1.2  at least 3.125 ns               5.709     0       -3.125  **missed**
line-passive_ff  band_overlap         ff cscale=1.1 rscale=1.2  at least 8 %                    270.5     -100    -108    **missed**
line-passive_ff  band_ratio_top       ff cscale=1.1 rscale=1.2  at least 1.24                   2.483     2.521   1.281   met
line-passive_ff  band_ratio_bottom    ff cscale=1.1 rscale=1.2  at least 1.57                   1.872     0       -1.57   **missed**
line-passive_ff  band0_preset         ff cscale=1.1 rscale=1.2  at most 2.14 ns                 1.611     2.287   -0.147  **missed**
line-passive_ff  band3_preset         ff cscale=1.1 rscale=1.2  at least 2.95 ns                3.047     4.301   1.351   met
line-passive_ff  band_step            ff cscale=1.1 rscale=1.2  at least 1                      1.954     1.975   0.975   met
line-passive_ff  stall_reads_over     ff cscale=1.1 rscale=1.2  at least 1                      1         0       -1      **missed**
line-passive_ff  line_stalled_points  ff cscale=1.1 rscale=1.2  at most 0                       0         2       -2      **missed**
line-passive_ff  line_runs_at_vdd     ff cscale=1.1 rscale=1.2  at least 1                      1         1       0       met
line-passive_ff  line_runs_at_zero    ff cscale=1.1 rscale=1.2  at least 1                      1         0       -1      **missed**
cells-cold       shifter_duty         ss temp=-10.0             at least -0.5 %, at most 0.5 %  -0.1175   0.2096  0.2904  met
cells-cold       reference_skew       ss temp=-10.0             at most 3 ps                    1.275     2.463   0.537   met
===============  ===================  ========================  ==============================  ========  ======  ======  ==========

Model
-----

The model bench measures its blocks at the crossing and runs the loop model over every rate from
320 to 500 MHz in the band that the search chooses. The runs below are ``signoff sim
signoff/shudlx.toml model --corner ss --at temp=-10`` and the like for each crossing (the model runs
of ``make crossings``), on commit bbb8079, schematic.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Rates not locked or search failed
     - Lock from two periods, longest, preset (cycles)
     - Relock (cycles)
     - Flag reversals
   * - hot
     - 15, all with the search failed; every rate still locks from every start
     - 16, 18, 7
     - 22
     - 0
   * - passive_ss
     - 15; 320 and 325 MHz do not lock from the preset with the override on, 400 and 465 MHz not
       from two periods or the longest delay
     - not locked, not locked, 11
     - not locked at 320 to 340, 400 and 465 MHz
     - 0
   * - cold
     - not measured: a skew deck of the line reads no falling edge at tap 3 within half a period of
       tap 1
     -
     -
     -
   * - passive_ff
     - not measured: the duty detector deck stops at 3.5 ns with a time step too small on the
       reference input
     -
     -
     -

At the hot crossing the loop gains stay inside their rows (0.238 to 0.382) and both bandwidth rows
hold. The search fails there because band 3 at the preset is short of 0.9T at the slow rates, as
the line bench found, and the loop reaches lock through under and the detector instead. With
resistors and capacitors low at ss the same short preset leaves rates unlocked, so these rows wait
for the preset and floor that track the line (M4). A first try at the other part of M4, a DC path
for the band loads' nodes, is in the failure note on band load shorts.
