Band search with the band forced by the register
================================================

In the first run of the logic bench, the scenario that writes override_disable while over holds
forced band 3 by the control register at 500 MHz, where band 3 sits at 2.15T at the preset in the
model's nominal blocks, so that over would act after the release. The search still ran during the
preset. It stepped from band 1 to band 0 and read the pattern of band 3 (long) in both, because the
line was driven with the forced band, so it set search_failed. The search that followed the write,
with the band handed back, found a band and locked.
A search cannot class a band that the line is not running in. The sequencer now skips the search
while band_override_enable is set and releases the preset after its 16 cycles, so search_failed
only reports a search that ran.
