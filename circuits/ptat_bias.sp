* ptat_bias: weak-inversion beta multiplier, ibias sinks about 5 uA
.subckt ptat_bias ibias vdd vss

* core
* The unit diode and the 8x device differ in Vgs by n Vt ln 8 (about 57 mV at 25 C), which
* sits across rptat. m=16 per unit puts every core device near 0.3 uA, in weak inversion.
Nunit nb nb vss vss nmos_slvt nfin=2 l=60n m=16
Nwide pg nb src vss nmos_slvt nfin=2 l=60n m=128
Rptat src vss {15k*rscale}

* pmos mirror, equal halves
Npdiode pg pg vdd vdd pmos_slvt nfin=2 l=60n m=16
Npmirror nb pg vdd vdd pmos_slvt nfin=2 l=60n m=16

* output
* ibias sinks a copy of the unit current, so the load must be a PMOS diode to vdd.
Nout ibias nb vss vss nmos_slvt nfin=2 l=60n m=16

* start-up
* With the core dead, the weak pull-up drives start high and Nstart pulls pg low to kick the
* mirror. Once the core runs, sense carries 4x the core current, holds start near vss and
* turns Nstart off.
Npullup start vss vdd vdd pmos_rvt nfin=1 l=200n
Nsense start nb vss vss nmos_slvt nfin=2 l=60n m=64
Nstart pg start vss vss nmos_lvt nfin=1 l=20n

* wire load
Cnb nb vss {wire_cap}
Cpg pg vss {wire_cap}
Csrc src vss {wire_cap}
Cstart start vss {wire_cap}
.ends ptat_bias
