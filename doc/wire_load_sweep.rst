Wire-load sweep
===============

No layout is drawn for shudlx, because the kit has no analog devices drawn for it, so the layout
step is a sweep of the wiring. Every local net of every block carries a capacitor of wire_cap to
ground, 0.15 fF in every bench and in CI. ``make wireload`` runs each bench at tt, ss and ff with
wire_cap doubled to 0.3 fF, and scripts/margins.py holds every row against the same row of the last
full signoff run at the same corner, with its margin to the nearer limit. A row that misses at 0.3 fF
is a finding for the design.

Runs
----

The swept runs are in build/wireload (one folder a run, named bench-corner), schematic, made on
21 December 2026 from the working tree that became commits 99a99ee and 9ccb3de. The baseline is the
run of `.ci/run` on a fresh clone of commit 9ccb3de, whose model bench stopped at ff, so the model
at ff is held against ``signoff sim signoff/shudlx.toml model --corner ff`` on the commit after it,
and the loop at ff against the same command's loop run on the working tree of commit 99a99ee.
The decode and pfdcp runs used the circuits of that commit, but the decode runs started before its
bench gained the node shunt. The line runs at tt and ss started before the line bench gained the
same shunt, which moves no line figure by more than 0.1% (the CI run against the line bench's runs
without it on the same stage, at tt, ss and ff).

Not every bench ran:

- The pump deck was refused by signoff with wire_cap, as with rscale and cscale, because the
  deck's own text never names it (signoff/pending, pump_passive_crossing). The pfdcp bench carries
  the same pump and ran.
- The mismatch bench runs outside CI at about 110 CPU-minutes a corner and has no baseline at
  0.15 fF beyond one seed at tt, so it was not swept.
- The ripple bench first ran beside too many other runs and stopped at its 60-minute time-out at
  tt and ss. Its runs in the table were started again at the end of the CI run, on commit 9ccb3de.
- The loop at ss and the model at tt and ss have no baseline that margins.py can read. The CI run
  gives lock_typical and power at tt only, and it wrote no model rows, because the model bench
  stopped at ff. Their swept rows all met their limits as printed by ``signoff sim``: at 0.3 fF the
  loop at ss locks with a static phase error of 2.60 ps (1.94 ps at 0.15 fF in CI), and the model
  gives a random jitter estimate of 4.63 ps at tt and 4.05 ps at ss (4.69 ps and 4.13 ps in CI).

Results
-------

Every row that was compared holds with the wire loads doubled, but the ripple's stretch row does
not. At ss the peak-to-peak jitter under supply ripple rises from 7.38 ps to 8.94 ps, which still
meets the 15 ps limit and misses the 8 ps stretch. The other margins that move most are the pfdcp
offset at ss, 6.95 ps to 8.59 ps against 10 ps, and the static phase error at ff, 0.74 ps to
1.13 ps. The line's delays move by 2% at most, because a stage's own capacitance is far larger than its
wire loads. The table is written by scripts/margins.py from the runs named:

=========  ============================  =================  ==============================  ========  =========  =======  ===============
Case       Row                           Where              Limit                           Baseline  Sweep      Margin   Status
=========  ============================  =================  ==============================  ========  =========  =======  ===============
cells-ff   shifter_duty                  ff wire_cap=3e-16  at least -0.5 %, at most 0.5 %  -0.02839  -0.04252   0.4575   met
cells-ff   reference_skew                ff wire_cap=3e-16  at most 3 ps                    1.275     1.321      1.679    met
cells-ss   shifter_duty                  ss wire_cap=3e-16  at least -0.5 %, at most 0.5 %  -0.117    -0.1365    0.3635   met
cells-ss   reference_skew                ss wire_cap=3e-16  at most 3 ps                    1.276     1.319      1.681    met
cells-tt   shifter_duty                  tt wire_cap=3e-16  at least -0.5 %, at most 0.5 %  -0.01452  -0.03086   0.4691   met
cells-tt   reference_skew                tt wire_cap=3e-16  at most 3 ps                    1.407     1.457      1.543    met
decode-ff  decode_decisions              ff wire_cap=3e-16  at most 0                       0         0          0        met
decode-ff  decode_arming                 ff wire_cap=3e-16  at most 0                       0         0          0        met
decode-ss  decode_decisions              ss wire_cap=3e-16  at most 0                       0         0          0        met
decode-ss  decode_arming                 ss wire_cap=3e-16  at most 0                       0         0          0        met
decode-tt  decode_decisions              tt wire_cap=3e-16  at most 0                       0         0          0        met
decode-tt  decode_arming                 tt wire_cap=3e-16  at most 0                       0         0          0        met
line-ff    range_fast                    ff wire_cap=3e-16  at most 2 ns                    0.6493    0.6598     1.34     met
line-ff    range_slow                    ff wire_cap=3e-16  at least 3.125 ns               5.708     5.715      2.59     met
line-ff    band_overlap                  ff wire_cap=3e-16  at least 8 %                    270.5     271.1      263.1    met
line-ff    band_ratio_top                ff wire_cap=3e-16  at least 1.24                   2.482     2.481      1.241    met
line-ff    band_ratio_bottom             ff wire_cap=3e-16  at least 1.57                   1.872     1.869      0.299    met
line-ff    band0_preset                  ff wire_cap=3e-16  at most 2.14 ns                 1.611     1.636      0.504    met
line-ff    band3_preset                  ff wire_cap=3e-16  at least 2.95 ns                3.047     3.055      0.105    met
line-ff    band_step                     ff wire_cap=3e-16  at least 1                      1.954     1.957      0.957    met
line-ff    stall_reads_over              ff wire_cap=3e-16  at least 1                      1         1          0        met
line-ff    line_stalled_points           ff wire_cap=3e-16  at most 0                       0         0          0        met
line-ff    line_runs_at_vdd              ff wire_cap=3e-16  at least 1                      1         1          0        met
line-ff    line_runs_at_zero             ff wire_cap=3e-16  at least 1                      1         1          0        met
line-ss    range_fast                    ss wire_cap=3e-16  at most 2 ns                    0.9111    0.9295     1.071    met
line-ss    range_slow                    ss wire_cap=3e-16  at least 3.125 ns               5.467     5.477      2.352    met
line-ss    band_overlap                  ss wire_cap=3e-16  at least 8 %                    159       160.1      152.1    met
line-ss    band_ratio_top                ss wire_cap=3e-16  at least 1.24                   1.848     1.849      0.609    met
line-ss    band_ratio_bottom             ss wire_cap=3e-16  at least 1.57                   1.707     1.704      0.134    met
line-ss    band0_preset                  ss wire_cap=3e-16  at most 2.14 ns                 1.711     1.746      0.394    met
line-ss    band3_preset                  ss wire_cap=3e-16  at least 2.95 ns                3.179     3.189      0.239    met
line-ss    band_step                     ss wire_cap=3e-16  at least 1                      1.483     1.487      0.487    met
line-ss    stall_reads_over              ss wire_cap=3e-16  at least 1                      1         1          0        met
line-ss    line_stalled_points           ss wire_cap=3e-16  at most 0                       0         0          0        met
line-ss    line_runs_at_vdd              ss wire_cap=3e-16  at least 1                      1         1          0        met
line-ss    line_runs_at_zero             ss wire_cap=3e-16  at least 1                      1         1          0        met
line-tt    range_fast                    tt wire_cap=3e-16  at most 2 ns                    0.7688    0.7831     1.217    met
line-tt    range_slow                    tt wire_cap=3e-16  at least 3.125 ns               5.811     5.817      2.692    met
line-tt    band_overlap                  tt wire_cap=3e-16  at least 8 %                    232.5     233.3      225.3    met
line-tt    band_ratio_top                tt wire_cap=3e-16  at least 1.24                   2.359     2.359      1.119    met
line-tt    band_ratio_bottom             tt wire_cap=3e-16  at least 1.57                   1.7       1.697      0.127    met
line-tt    band0_preset                  tt wire_cap=3e-16  at most 2.14 ns                 1.816     1.85       0.29     met
line-tt    band3_preset                  tt wire_cap=3e-16  at least 2.95 ns                3.405     3.414      0.464    met
line-tt    band_step                     tt wire_cap=3e-16  at least 1                      1.863     1.867      0.867    met
line-tt    stall_reads_over              tt wire_cap=3e-16  at least 1                      1         1          0        met
line-tt    line_stalled_points           tt wire_cap=3e-16  at most 0                       0         0          0        met
line-tt    line_runs_at_vdd              tt wire_cap=3e-16  at least 1                      1         1          0        met
line-tt    line_runs_at_zero             tt wire_cap=3e-16  at least 1                      1         1          0        met
loop-ff    lock_typical                  ff wire_cap=3e-16  at least 1                      1         1          0        met
loop-ff    lock_corners                  ff wire_cap=3e-16  at least 1                      1         1          0        met
loop-ff    static_phase_error            ff wire_cap=3e-16  at most 10 ps                   0.7398    1.135      8.865    met
loop-ff    power                         ff wire_cap=3e-16  at most 12 mW                   1.59      1.606      10.39    met
loop-ff    model_agreement               ff wire_cap=3e-16  at most 20 %                    4.08      3.947      16.05    met
loop-ff    loop_flags_act                ff wire_cap=3e-16  at least 1                      12        13         12       met
loop-ff    loop_settled                  ff wire_cap=3e-16  at least -0.05, at most 0.05    0.003373  0.0006534  0.04935  met
loop-tt    lock_typical                  tt wire_cap=3e-16  at least 1                      1         1          0        met
loop-tt    lock_corners                  tt wire_cap=3e-16  at least 1                      1         1          0        met
loop-tt    static_phase_error            tt wire_cap=3e-16  at most 10 ps                   1.803     1.722      8.278    met
loop-tt    power                         tt wire_cap=3e-16  at most 12 mW                   1.11      1.125      10.87    met
loop-tt    model_agreement               tt wire_cap=3e-16  at most 20 %                    5.472     5.581      14.42    met
loop-tt    loop_flags_act                tt wire_cap=3e-16  at least 1                      11        11         10       met
loop-tt    loop_settled                  tt wire_cap=3e-16  at least -0.05, at most 0.05    0.0154    0.007195   0.04281  met
model-ff   random_jitter                 ff wire_cap=3e-16  at most 5 ps                    3.653     3.608      1.392    met
model-ff   range_locks                   ff wire_cap=3e-16  at most 0                       0         0          0        met
model-ff   bandwidth_low                 ff wire_cap=3e-16  at least 5 MHz                  14.63     14.7       9.7      met
model-ff   bandwidth_high                ff wire_cap=3e-16  at most 0.1                     0.06373   0.06356    0.03644  met
model-ff   lock_two_periods              ff wire_cap=3e-16  at most 150 cycles              20        20         130      met
model-ff   lock_longest                  ff wire_cap=3e-16  at most 150 cycles              21        21         129      met
model-ff   lock_override_off             ff wire_cap=3e-16  at most 100 cycles              10        10         90       met
model-ff   relock_missing_pulses         ff wire_cap=3e-16  at most 150 cycles              21        21         129      stretch, met
model-ff   loop_gain_low                 ff wire_cap=3e-16  at least 0.1                    0.2216    0.2233     0.1233   met
model-ff   loop_gain_high                ff wire_cap=3e-16  at most 0.456                   0.3264    0.3257     0.1303   met
pfdcp-ff   static_phase_error_mismatch   ff wire_cap=3e-16  at most 10 ps                   4.12      4.324      5.676    met
pfdcp-ss   static_phase_error_mismatch   ss wire_cap=3e-16  at most 10 ps                   6.95      8.587      1.413    met
pfdcp-tt   static_phase_error_mismatch   tt wire_cap=3e-16  at most 10 ps                   4.754     5.742      4.258    met
ripple-ff  deterministic_jitter          ff wire_cap=3e-16  at most 15 ps                   1.897     2.994      12.01    met
ripple-ff  deterministic_jitter_stretch  ff wire_cap=3e-16  at most 8 ps                    1.897     2.994      5.006    stretch, met
ripple-ss  deterministic_jitter          ss wire_cap=3e-16  at most 15 ps                   7.38      8.944      6.056    met
ripple-ss  deterministic_jitter_stretch  ss wire_cap=3e-16  at most 8 ps                    7.38      8.944      -0.9442  stretch, missed
ripple-tt  deterministic_jitter          tt wire_cap=3e-16  at most 15 ps                   4.504     5.547      9.453    met
ripple-tt  deterministic_jitter_stretch  tt wire_cap=3e-16  at most 8 ps                    4.504     5.547      2.453    stretch, met
=========  ============================  =================  ==============================  ========  =========  =======  ===============
