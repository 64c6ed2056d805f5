* reference_buffer: CMOS reference to the complementary drive of stage 0, and the logic clock
.subckt reference_buffer ckref ref_p ref_n ref_clk vdd vss

* input inverter, so that the source resistance of ckref sees one gate and sets no skew
Nin_p ck_b ckref vdd vdd pmos_lvt nfin=3 l=20n
Nin_n ck_b ckref vss vss nmos_lvt nfin=2 l=20n

* true path: always-on pass gate standing in for an inverter delay
Npass_n pass ck_b vdd vss nmos_lvt nfin=3 l=20n
Npass_p pass ck_b vss vdd pmos_lvt nfin=5 l=20n

* complement path: inverter, lengthened to match the pass gate
Ninv_p inv ck_b vdd vdd pmos_lvt nfin=2 l=50n
Ninv_n inv ck_b vss vss nmos_lvt nfin=1 l=50n

* cross-coupled inverters pull the two middle nodes to a common crossing
* Without them the pass gate and the inverter drift apart by about 6 ps between ss and ff.
Nalign_pass_p pass inv vdd vdd pmos_lvt nfin=3 l=20n
Nalign_pass_n pass inv vss vss nmos_lvt nfin=2 l=20n
Nalign_inv_p inv pass vdd vdd pmos_lvt nfin=3 l=20n
Nalign_inv_n inv pass vss vss nmos_lvt nfin=2 l=20n

* output inverters, identical, each driving one input of stage 0
Nref_p_p ref_p pass vdd vdd pmos_lvt nfin=4 l=20n
Nref_p_n ref_p pass vss vss nmos_lvt nfin=3 l=20n
Nref_n_p ref_n inv vdd vdd pmos_lvt nfin=4 l=20n
Nref_n_n ref_n inv vss vss nmos_lvt nfin=3 l=20n

* logic clock
Nclk_p ref_clk ck_b vdd vdd pmos_lvt nfin=3 l=20n
Nclk_n ref_clk ck_b vss vss nmos_lvt nfin=2 l=20n

Cck_b ck_b vss {wire_cap}
Cpass pass vss {wire_cap}
Cinv inv vss {wire_cap}
.ends reference_buffer
