* loop_filter: loop capacitor and the preset switch to a vdd/2 divider
.subckt loop_filter vcntl preset vdd vss

* loop capacitor, cloop is the knob
* 3.7 pF holds the small-signal bandwidth under f_ref / 10 at ff and 110 C, where the PTAT pump
* runs 1.7 times its cold current, the short pulses at lock move about 1.4 times Icp per ps and
* the line lags vcntl by a third of a period, and it keeps a at 0.1 or more at ss. Lowering Icp
* instead would raise the time offset of every fixed charge error in the pump.
.param cloop=3.7p
Cloop vcntl vss {cloop*cscale}

* preset complement
Npinv_p preset_b preset vdd vdd pmos_lvt nfin=2 l=20n
Npinv_n preset_b preset vss vss nmos_lvt nfin=2 l=20n

* preset switch, rvt for low leakage and m=32 for about 1k on
Npass_n vcntl preset mid vss nmos_rvt nfin=2 l=20n m=32
Npass_p vcntl preset_b mid vdd pmos_rvt nfin=2 l=20n m=32

* preset divider
* A 4k divider settles the loop capacitor within 1 mV in about 43 ns, before the search reads its
* first band 24 cycles after reset, but draws 175 uA, so both of its ends are switched off outside
* preset. The 300k pair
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
