Decode leaves under held just above 1.5T
========================================

The first decode set over only on q1 to q3. q3 rises at 1.5T on phase 3's falling edge, so it
follows D_fall, while q6 falls at 1.5T on phase 6's rising edge and ends the under release window
at D_rise = 1.5T. Where D_fall is shorter than D_rise, the samplers read 00011000 for D_rise
between the two, so over did not set and a held under neither cleared nor gave way to over. A
loop that enters that stretch with under held stays there until the restart.

The gap runs of the decode bench sweep D_rise through 1.5T, each sample entered with under held,
with phase k's falling edges moved by k s / 9 for D_fall - D_rise = s of 0 and plus and minus
60 ps. Run against the earlier decode at tt, they gave 3 wrong decisions of 24 (schematic,
``python3 benches/decode.py`` started directly with the tt header and a netlist of the cells with
the earlier decode, working tree of 21 December 2026 on commit ada2b0c). Under stayed held at
D_rise = 1.5012T, 1.51T and 1.52T with s = -60 ps, and no sample failed at 0 or +60 ps.

Over now also sets on q4 and not q6. That term ends on phase 6's rising edge, exactly where the
release window ends, so one of the two acts at every delay whatever the skew and the sampling
delay. The under path takes "no over set" where it took "none of q1 to q3". With it, the gap runs
give no wrong decision at tt, ss and ff (``signoff sim signoff/shudlx.toml decode --corner tt``,
and the same at ss and ff, schematic, working tree of 21 December 2026 on commit ada2b0c).

A late sampling clock still reads D_rise up to 1.5 t_cb above 1.5T as inside the window, so the
detector's arming must come after a phase 9 edge that late. The same run of the earlier decode
measured an arming delay of 27.8 ps from the falling edge of phase 0 against 1.5 t_cb =
25.4 ps (ratio 1.09), which left little room. Two inverters now follow the arm register, and
the ratio is 1.53 at tt, 1.62 at ss and 1.43 at ff.
