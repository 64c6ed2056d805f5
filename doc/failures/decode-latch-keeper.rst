Sample latch keeper fed from the slave
======================================

The first static sample latch closed the master loop through the slave, with the master keeper
driven from the slave output. In the aperture deck (nine latches on the phase 0 clock buffer,
data edges stepped by 2 ps) at tt, a falling data edge 12 ps ahead of the clock was not captured,
and the capture pattern over the offsets was not monotonic.
The slave output still holds the previous sample when the clock rises, so the keeper pulled the
master back towards the old value while it was still settling.
The master now has its own inverter, which drives the keeper, so the loop always reinforces the
present master state.
