Sample latch slave left floating at DC
======================================

With a dynamic slave (no slave keeper), the aperture deck failed its operating point at ff
("Timestep too small", gmin and source stepping failed), while tt and ss ran.
With the clock low at time zero the slave output node is driven by nothing, so the DC matrix is
close to singular.
A minimum-size clocked keeper from q now drives the slave node while the clock is low, and every
node of the latch is driven in either clock state.
