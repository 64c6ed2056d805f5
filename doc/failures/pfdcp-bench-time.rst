pfdcp bench: longer steps stopped, one-cycle drifts read a ripple
=================================================================

Ten seeds a corner took the pfdcp bench 26 to 27 CPU-minutes at tt, ss and ff (``signoff sim
signoff/shudlx.toml pfdcp --corner CORNER`` before this change, on commit 019a0cb, schematic).
Nearly all of it is device evaluation at the 1.9 ps maximum step. A seed run of 23.5 ns took 12,600
time points, every one at the limit, with 2.5 Newton iterations each, and 88% of its time went to
loading the 159 devices (ngspice `rusage`, tt). The matrix work was 6%, so KLU could not save much
here.

The pulses take about 100 ps of each 2.5 ns period, so a longer step between them would have helped
most. ngspice has one maximum step for a whole transient, and with it raised to 8 ps or 20 ps the
seed run at tt stopped at a ref edge (time step too small, trouble with node ref) at 3.50 ns and
1.02 ns.

The runs were shortened instead. Reading each drift over a single cycle would have halved them,
but at the window bottom vcntl carries a ripple with a period of two cycles. Successive one-cycle
drifts there alternate by 1.5 to 3 uV at tt and by 4 to 10 uV at ff, where the pulses move vcntl
by 60 to 120 uV a cycle. Read from one cycle each, the drifts of the runs above moved the offset by
up to 0.19 ps from the four-cycle fit at ff (0.24 ps for the nominal run). A fit over two cycles
cancels the ripple and moved it by 0.03 ps at most.

Every drift is now fitted over two cycles. The first cycle after fb moves is kept, because
skipping it too would lengthen every run by a fifth, and it reads only 1 to 4 uV low. The held
cycle still opens the run, the first edge comes 0.3 ns after the operating point instead of 1 ns,
and the run stops just after its last sample. A seed run is then 11.6 ns instead of 23.5 ns, and a
nominal run 16.6 ns instead of 33.5 ns.

Twenty seeds a corner then took 25 to 28 CPU-minutes at tt, ss and ff (the same command after the
change, on commit 0030a8a, schematic, on a machine loaded with other runs), about what ten seeds
took before. On the ten seeds that both versions run, the offsets moved by 0.15 ps at most at tt,
0.22 ps at ss and 0.11 ps at ff, nearly all of it upwards, from the kept first cycle. The nominal
offsets moved by 0.04, 0.11 and 0.04 ps.
