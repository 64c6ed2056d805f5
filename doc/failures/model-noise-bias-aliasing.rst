Line bias noise counted twice and above the line's bandwidth
=============================================================

The first random jitter estimate at tt (the noise decks alone, with the nominal tt blocks, working
tree of 2026-12-21, schematic) gave 5.34 ps, with 4.62 ps of it from the line bias. The bias noise
is referred to vcntl twice, once from vbn and once from vbp, and the two were added as independent.
Most of what vbp carries comes from vbn through the replica, so that part was counted twice. The
line's lag (0.96 ns, the vbn and vbp decoupling) was also applied to the per-cycle sequence after
it had been sampled, so the referred noise from 200 MHz to 2 GHz, which is flat because the
referral divides out the bias poles, aliased into the band at full strength.

The estimate now adds only what vbp carries beyond vbn (the replica's own noise, still taken as
moving the delay as much as vcntl does), and it applies the lag to the continuous spectrum before
the cycle samples it. The model bench at tt then gives 3.52 ps from the bias and 4.41 ps in all.
