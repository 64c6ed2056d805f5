* loop_filter: loop capacitor and the preset switch to a vdd/2 divider
.subckt loop_filter vcntl preset vdd vss

* loop capacitor, cloop is the knob
.param cloop=1p
Cloop vcntl vss {cloop*cscale}

* preset complement
Npinv_p preset_b preset vdd vdd pmos_lvt nfin=2 l=20n
Npinv_n preset_b preset vss vss nmos_lvt nfin=2 l=20n

* preset switch, rvt for low leakage and m=16 for about 2k on
Npass_n vcntl preset mid vss nmos_rvt nfin=2 l=20n m=16
Npass_p vcntl preset_b mid vdd pmos_rvt nfin=2 l=20n m=16

* preset divider
* A 10k divider settles the loop capacitor in about 20 ns but draws 70 uA, so both of its
* ends are switched off outside preset. The 300k pair keeps mid at vdd/2 meanwhile, which
* holds the off switch near zero bias and its leakage into vcntl below a nanoamp.
Ndiv_top top preset_b vdd vdd pmos_rvt nfin=2 l=20n m=32
Rdiv_top top mid {5k*rscale}
Rdiv_bot mid bot {5k*rscale}
Ndiv_bot bot preset vss vss nmos_rvt nfin=2 l=20n m=32
Rhold_top vdd mid {150k*rscale}
Rhold_bot mid vss {150k*rscale}

* wire load
Cpreset_b preset_b vss {wire_cap}
Cmid mid vss {wire_cap}
Ctop top vss {wire_cap}
Cbot bot vss {wire_cap}
.ends loop_filter
