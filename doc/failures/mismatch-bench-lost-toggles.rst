Placed mismatch runs that lost output toggles
=============================================

The first placed form of the mismatch bench ran every seed once at the nominal lock point with vduty
at its zero-skew level. At tt (``signoff sim benches/mismatch.toml mismatch --corner tt``, first
attempt, schematic, working tree of 21 December 2026 on commit ada2b0c) the seeds' line delays there
lay between T - 76 ps and T + 193 ps, and their D_fall - D_rise between -113 ps and +116 ps. Three
of ten seeds lost output toggles, because a wrap period that far from T brings one phase edge within
a few ps of its neighbour and the combiner swallows the pair. A lost toggle leaves no combiner edge
to place, so those seeds could not be judged, and placing the others over 8% of line delay would
lean on the scaling far more than its check covers.

Mismatch in the line bias moves every stage alike, so a seed's tuning curve is close to the
nominal one scaled by the ratio of their delays. Each seed now starts with a short probe at the
nominal lock point (2.1 reference cycles, 4 ps step), which gives its first rising and falling
line delays. Its own vcntl comes from the nominal tuning curve scaled by that ratio, and its vduty
from the nominal duty knob, which takes out the seed's duty error against the nominal one. In the
next run at tt the seeds landed within 27 ps of T on rising edges and 41 ps on falling edges, and
none lost a toggle. The probe costs about 40% of a placed run.
