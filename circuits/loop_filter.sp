* loop_filter: loop capacitor and the preset switch to a vdd/2 divider
.subckt loop_filter vcntl preset vdd vss

* loop capacitor, cloop is the knob
* 2.5 pF sets a = Icp Kd / C near 0.25 with the line's measured delay gain (12 to 15 ns/V at the
* lock points) and the pump's band currents. Lowering Icp instead would raise the time offset of
* every fixed charge error in the pump.
.param cloop=2.5p
Cloop vcntl vss {cloop*cscale}

* preset complement
Npinv_p preset_b preset vdd vdd pmos_lvt nfin=2 l=20n
Npinv_n preset_b preset vss vss nmos_lvt nfin=2 l=20n

* preset switch, rvt for low leakage and m=32 for about 1k on
Npass_n vcntl preset mid vss nmos_rvt nfin=2 l=20n m=32
Npass_p vcntl preset_b mid vdd pmos_rvt nfin=2 l=20n m=32

* preset divider
* A 4k divider settles the loop capacitor within 1 mV in about 30 ns, inside the 16 cycles of
* preset, but draws 175 uA, so both of its ends are switched off outside preset. The 300k pair
* keeps mid at vdd/2 meanwhile, which holds the off switch near zero bias and its leakage into
* vcntl below a nanoamp.
Ndiv_top top preset_b vdd vdd pmos_rvt nfin=2 l=20n m=32
Rdiv_top top mid {2k*rscale}
Rdiv_bot mid bot {2k*rscale}
Ndiv_bot bot preset vss vss nmos_rvt nfin=2 l=20n m=32
Rhold_top vdd mid {150k*rscale}
Rhold_bot mid vss {150k*rscale}

* wire load
Cpreset_b preset_b vss {wire_cap}
Cmid mid vss {wire_cap}
Ctop top vss {wire_cap}
Cbot bot vss {wire_cap}
.ends loop_filter
