Model bench line chain stops at a reference edge
================================================

The model bench measures the tuning table on a short chain of real line stages. In the first run at
tt, the band 1 chain stopped at 31.0 ns, exactly on a rising reference edge, with "Timestep too
small, trouble with node vband0#branch", while bands 0, 2 and 3 ran to the end. The band bits and
vcntl were driven straight from ideal sources onto the gates of the band switches and the line bias.
With a 1 kOhm source resistance on each of them, as the loop bench drives the band code, the same
deck ran to its end. ngspice still cut its step far below the printed precision of wrdata at that
edge, so the chain's data file held 24 samples at one time. The reader now keeps the last sample of
each repeated time and still fails on time that runs backwards.
