* level_shifter: line phase to CMOS, combiner tap pair and timing tap
.subckt level_shifter in_p in_n tap tap_b timing vdd vss

* Two mirror-load amplifiers with swapped inputs give a near rail-to-rail output for each
* polarity, so tap and tap_b come from mirror-image paths and switch together.
* input pairs, matched, one shared tail biased from vdd
Nin_a_p mirror_a in_p tail vss nmos_lvt nfin=1 l=20n m=16
Nin_a_n out_a in_n tail vss nmos_lvt nfin=1 l=20n m=16
Nin_b_n mirror_b in_n tail vss nmos_lvt nfin=1 l=20n m=16
Nin_b_p out_b in_p tail vss nmos_lvt nfin=1 l=20n m=16
Ntail tail vdd vss vss nmos_lvt nfin=2 l=20n

* mirror loads, matched with the pairs
Nload_a_diode mirror_a mirror_a vdd vdd pmos_lvt nfin=1 l=20n m=16
Nload_a out_a mirror_a vdd vdd pmos_lvt nfin=1 l=20n m=16
Nload_b_diode mirror_b mirror_b vdd vdd pmos_lvt nfin=1 l=20n m=16
Nload_b out_b mirror_b vdd vdd pmos_lvt nfin=1 l=20n m=16

* output inverters, all four identical
* The amplifier output is symmetric in time about 0.45 V, so the inverters trip high
* (seven lvt PMOS fins, one rvt NMOS fin) to keep the rise and fall delays of tap equal.
Ntap_p tap out_b vdd vdd pmos_lvt nfin=7 l=20n
Ntap_n tap out_b vss vss nmos_rvt nfin=1 l=20n
Ntiming_p timing out_b vdd vdd pmos_lvt nfin=7 l=20n
Ntiming_n timing out_b vss vss nmos_rvt nfin=1 l=20n
Ntap_b_p tap_b out_a vdd vdd pmos_lvt nfin=7 l=20n
Ntap_b_n tap_b out_a vss vss nmos_rvt nfin=1 l=20n

* dummy so that out_a and out_b carry the same load
Ndummy_p dummy out_a vdd vdd pmos_lvt nfin=7 l=20n
Ndummy_n dummy out_a vss vss nmos_rvt nfin=1 l=20n

Ctail tail vss {wire_cap}
Cmirror_a mirror_a vss {wire_cap}
Cmirror_b mirror_b vss {wire_cap}
Cout_a out_a vss {wire_cap}
Cout_b out_b vss {wire_cap}
Cdummy dummy vss {wire_cap}
.ends level_shifter
