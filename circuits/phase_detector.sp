* phase_detector: flip-flop PFD with delayed reset, arming and override gates
.subckt phase_detector ref fb arm over under up up_b down down_b vdd vss

* up flip-flop, set by the rising edge of ref
* pre-charge node, cleared by rst. The series rst device keeps the pull-up from fighting
* rst while ref is low.
Nu_pre_pc u_pre_x ref vdd vdd pmos_lvt nfin=2 l=20n
Nu_pre_pr u_pre rst u_pre_x vdd pmos_lvt nfin=2 l=20n
Nu_pre_nr u_pre rst vss vss nmos_lvt nfin=3 l=20n
* output stage of the flip-flop, 3 fins to keep the reset loop short
Nu_qb_pp u_qb u_pre vdd vdd pmos_lvt nfin=3 l=20n
Nu_qb_nc u_qb ref u_qb_x vss nmos_lvt nfin=3 l=20n
Nu_qb_np u_qb_x u_pre vss vss nmos_lvt nfin=3 l=20n
* weak half keeper, so an idle output is not left floating
Nu_qb_pk u_qb u_int vdd vdd pmos_lvt nfin=1 l=40n

* up override, over and ref
Nu_ovr_pf u_ovr over vdd vdd pmos_lvt nfin=1 l=20n
Nu_ovr_pr u_ovr ref vdd vdd pmos_lvt nfin=1 l=20n
Nu_ovr_nf u_ovr over u_ovr_x vss nmos_lvt nfin=1 l=20n
Nu_ovr_nr u_ovr_x ref vss vss nmos_lvt nfin=1 l=20n
* 3 fins from here on, so the shortest pulses keep their width
Nu_int_pq u_int u_qb vdd vdd pmos_lvt nfin=3 l=20n
Nu_int_po u_int u_ovr vdd vdd pmos_lvt nfin=3 l=20n
Nu_int_nq u_int u_qb u_int_x vss nmos_lvt nfin=3 l=20n
Nu_int_no u_int_x u_ovr vss vss nmos_lvt nfin=3 l=20n

* up through two inverters, up_b through a pass gate and an inverter
* the 2-fin pass gate matches the inverter delay within 1 ps at every corner
Nu_inv_p u_inv u_int vdd vdd pmos_lvt nfin=3 l=20n
Nu_inv_n u_inv u_int vss vss nmos_lvt nfin=3 l=20n
Nu_o_p up u_inv vdd vdd pmos_lvt nfin=4 l=20n
Nu_o_n up u_inv vss vss nmos_lvt nfin=4 l=20n
Nu_pass_n u_int vdd u_pass vss nmos_lvt nfin=2 l=20n
Nu_pass_p u_int vss u_pass vdd pmos_lvt nfin=2 l=20n
Nu_ob_p up_b u_pass vdd vdd pmos_lvt nfin=4 l=20n
Nu_ob_n up_b u_pass vss vss nmos_lvt nfin=4 l=20n

* down flip-flop, set by the rising edge of fb
* pre-charge node, cleared by rst. The series rst device keeps the pull-up from fighting
* rst while fb is low.
Nd_pre_pc d_pre_x fb vdd vdd pmos_lvt nfin=2 l=20n
Nd_pre_pr d_pre rst d_pre_x vdd pmos_lvt nfin=2 l=20n
Nd_pre_nr d_pre rst vss vss nmos_lvt nfin=3 l=20n
* output stage of the flip-flop, 3 fins to keep the reset loop short
Nd_qb_pp d_qb d_pre vdd vdd pmos_lvt nfin=3 l=20n
Nd_qb_nc d_qb fb d_qb_x vss nmos_lvt nfin=3 l=20n
Nd_qb_np d_qb_x d_pre vss vss nmos_lvt nfin=3 l=20n
* weak half keeper, so an idle output is not left floating
Nd_qb_pk d_qb d_int vdd vdd pmos_lvt nfin=1 l=40n

* down override, under and ref
Nd_ovr_pf d_ovr under vdd vdd pmos_lvt nfin=1 l=20n
Nd_ovr_pr d_ovr ref vdd vdd pmos_lvt nfin=1 l=20n
Nd_ovr_nf d_ovr under d_ovr_x vss nmos_lvt nfin=1 l=20n
Nd_ovr_nr d_ovr_x ref vss vss nmos_lvt nfin=1 l=20n
* 3 fins from here on, so the shortest pulses keep their width
Nd_int_pq d_int d_qb vdd vdd pmos_lvt nfin=3 l=20n
Nd_int_po d_int d_ovr vdd vdd pmos_lvt nfin=3 l=20n
Nd_int_nq d_int d_qb d_int_x vss nmos_lvt nfin=3 l=20n
Nd_int_no d_int_x d_ovr vss vss nmos_lvt nfin=3 l=20n

* down through two inverters, down_b through a pass gate and an inverter
* the 2-fin pass gate matches the inverter delay within 1 ps at every corner
Nd_inv_p d_inv d_int vdd vdd pmos_lvt nfin=3 l=20n
Nd_inv_n d_inv d_int vss vss nmos_lvt nfin=3 l=20n
Nd_o_p down d_inv vdd vdd pmos_lvt nfin=4 l=20n
Nd_o_n down d_inv vss vss nmos_lvt nfin=4 l=20n
Nd_pass_n d_int vdd d_pass vss nmos_lvt nfin=2 l=20n
Nd_pass_p d_int vss d_pass vdd pmos_lvt nfin=2 l=20n
Nd_ob_p down_b d_pass vdd vdd pmos_lvt nfin=4 l=20n
Nd_ob_n down_b d_pass vss vss nmos_lvt nfin=4 l=20n

* reset while both flip-flops are set, or while arm is low
* The gate and the flip-flop stages are the only reset delay. The 3-fin series pull-up sets the
* overlap at 19 ps (tt) and 25 ps (ss), where 2 fins gave 31 ps at ss.
Nrst_pu rst_y u_qb vdd vdd pmos_lvt nfin=3 l=20n
Nrst_pd rst d_qb rst_y vdd pmos_lvt nfin=3 l=20n
Nrst_pa rst arm vdd vdd pmos_lvt nfin=2 l=20n
Nrst_nu rst u_qb rst_x vss nmos_lvt nfin=2 l=20n
Nrst_nd rst d_qb rst_x vss nmos_lvt nfin=2 l=20n
Nrst_na rst_x arm vss vss nmos_lvt nfin=2 l=20n

* fb dummy load, the two override gate inputs on ref less the sample latch input on fb
* An idle inverter is used because a device with drain and source on one rail leaves a singular node.
Ndum_p dum fb vdd vdd pmos_lvt nfin=1 l=20n
Ndum_n dum fb vss vss nmos_lvt nfin=1 l=20n

Cu_pre_x u_pre_x vss {wire_cap}
Cu_pre u_pre vss {wire_cap}
Cu_qb u_qb vss {wire_cap}
Cu_qb_x u_qb_x vss {wire_cap}
Cu_ovr u_ovr vss {wire_cap}
Cu_ovr_x u_ovr_x vss {wire_cap}
Cu_int u_int vss {wire_cap}
Cu_int_x u_int_x vss {wire_cap}
Cu_inv u_inv vss {wire_cap}
Cu_pass u_pass vss {wire_cap}
Cd_pre_x d_pre_x vss {wire_cap}
Cd_pre d_pre vss {wire_cap}
Cd_qb d_qb vss {wire_cap}
Cd_qb_x d_qb_x vss {wire_cap}
Cd_ovr d_ovr vss {wire_cap}
Cd_ovr_x d_ovr_x vss {wire_cap}
Cd_int d_int vss {wire_cap}
Cd_int_x d_int_x vss {wire_cap}
Cd_inv d_inv vss {wire_cap}
Cd_pass d_pass vss {wire_cap}
Crst rst vss {wire_cap}
Crst_x rst_x vss {wire_cap}
Crst_y rst_y vss {wire_cap}
Cdum dum vss {wire_cap}
.ends phase_detector
