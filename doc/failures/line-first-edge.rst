First edges after a DC start in the line bench
==============================================

The first line bench ran one short transient per point from the DC operating point and averaged
the first two edges. At tt the first edge ran 4% to 8% fast (band 3 at the window top: 2.06 ns
against 2.18 ns in steady state), and at band 3 and the preset the first one or two reference
pulses were lost between stages 3 and 5. A line settled at DC starts every stage from its full
swing, so the first low pulse narrows as it travels until it vanishes. The bench now runs each
band as one transient with vcntl stepping from fast to slow, drops two edges after the start and
one after each step, and follows each edge through all ten timing taps so that a lost edge can
never pair with the wrong one.
