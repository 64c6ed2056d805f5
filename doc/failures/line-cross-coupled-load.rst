Cross-coupled load against the slow-end stall
=============================================

To keep the slow end of band 3 running, a cross-coupled rvt pair was added beside each load half,
once at 3 fins and once at 6 fins per unit (16 units, 60 nm), the second strong enough for
hysteresis. In the line bench steps at tt (band 3, 400 MHz) both versions still stalled at the
window bottom and at vcntl = 0, and the delay at the preset rose from 4.31 ns to 4.57 ns. The pair
only helps once the input swing exceeds its own threshold, and at the slow end the swing arriving
from the previous stage is already too small. It was taken out again, which also keeps the stage at
17 devices.
