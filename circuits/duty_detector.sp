* duty_detector: flip-flop PFD with delayed reset, pulse limit and arming on the falling edge of ref
.subckt duty_detector ref fb arm up up_b down down_b vdd vss

* up flip-flop, set by the rising edge of ref
* The flip-flop and reset devices are those of phase_detector, so the dead zone and the overlap
* are the same.
Nu_pre_pc u_pre_x ref vdd vdd pmos_lvt nfin=2 l=20n
Nu_pre_pr u_pre rst u_pre_x vdd pmos_lvt nfin=2 l=20n
Nu_pre_nr u_pre rst vss vss nmos_lvt nfin=3 l=20n
Nu_qb_pp u_qb u_pre vdd vdd pmos_lvt nfin=3 l=20n
Nu_qb_nc u_qb ref u_qb_x vss nmos_lvt nfin=3 l=20n
Nu_qb_np u_qb_x u_pre vss vss nmos_lvt nfin=3 l=20n
* full keeper, because a set flip-flop may wait several periods for its partner edge
Nu_set_p u_set u_qb vdd vdd pmos_lvt nfin=3 l=20n
Nu_set_n u_set u_qb vss vss nmos_lvt nfin=3 l=20n
Nu_kp u_qb u_set vdd vdd pmos_lvt nfin=1 l=40n
Nu_kn u_qb u_set vss vss nmos_lvt nfin=1 l=40n

* up pulse limit
* u_lim_b falls about 250 ps after the flip-flop sets and ends the output pulse, while the
* flip-flop itself stays set until the partner edge or arm resets it. A limited pulse therefore
* leaves no second pulse of the other sign. RC is 300 ps at tt, 0.7 RC to the first inverter's
* threshold plus the three inverters.
Ru_rc u_set u_rc {100k*rscale}
Cu_rc u_rc vss {3f*cscale}
Nu_la_p u_la u_rc vdd vdd pmos_lvt nfin=1 l=20n
Nu_la_n u_la u_rc vss vss nmos_lvt nfin=1 l=20n
Nu_lb_p u_lb u_la vdd vdd pmos_lvt nfin=1 l=20n
Nu_lb_n u_lb u_la vss vss nmos_lvt nfin=1 l=20n
Nu_lc_p u_lim_b u_lb vdd vdd pmos_lvt nfin=2 l=20n
Nu_lc_n u_lim_b u_lb vss vss nmos_lvt nfin=2 l=20n

* up gate, active low, 3 fins so the shortest pulses keep their width
Nu_g_ps u_gb u_set vdd vdd pmos_lvt nfin=3 l=20n
Nu_g_pl u_gb u_lim_b vdd vdd pmos_lvt nfin=3 l=20n
Nu_g_ns u_gb u_set u_g_x vss nmos_lvt nfin=3 l=20n
Nu_g_nl u_g_x u_lim_b vss vss nmos_lvt nfin=3 l=20n

* up through a pass gate and an inverter, up_b through two inverters
* the 2-fin pass gate matches the inverter delay as in phase_detector
Nu_pass_n u_gb vdd u_pass vss nmos_lvt nfin=2 l=20n
Nu_pass_p u_gb vss u_pass vdd pmos_lvt nfin=2 l=20n
Nu_o_p up u_pass vdd vdd pmos_lvt nfin=4 l=20n
Nu_o_n up u_pass vss vss nmos_lvt nfin=4 l=20n
Nu_inv_p u_inv u_gb vdd vdd pmos_lvt nfin=3 l=20n
Nu_inv_n u_inv u_gb vss vss nmos_lvt nfin=3 l=20n
Nu_ob_p up_b u_inv vdd vdd pmos_lvt nfin=4 l=20n
Nu_ob_n up_b u_inv vss vss nmos_lvt nfin=4 l=20n

* down flip-flop, set by the rising edge of fb
Nd_pre_pc d_pre_x fb vdd vdd pmos_lvt nfin=2 l=20n
Nd_pre_pr d_pre rst d_pre_x vdd pmos_lvt nfin=2 l=20n
Nd_pre_nr d_pre rst vss vss nmos_lvt nfin=3 l=20n
Nd_qb_pp d_qb d_pre vdd vdd pmos_lvt nfin=3 l=20n
Nd_qb_nc d_qb fb d_qb_x vss nmos_lvt nfin=3 l=20n
Nd_qb_np d_qb_x d_pre vss vss nmos_lvt nfin=3 l=20n
Nd_set_p d_set d_qb vdd vdd pmos_lvt nfin=3 l=20n
Nd_set_n d_set d_qb vss vss nmos_lvt nfin=3 l=20n
Nd_kp d_qb d_set vdd vdd pmos_lvt nfin=1 l=40n
Nd_kn d_qb d_set vss vss nmos_lvt nfin=1 l=40n

* down pulse limit
Rd_rc d_set d_rc {100k*rscale}
Cd_rc d_rc vss {3f*cscale}
Nd_la_p d_la d_rc vdd vdd pmos_lvt nfin=1 l=20n
Nd_la_n d_la d_rc vss vss nmos_lvt nfin=1 l=20n
Nd_lb_p d_lb d_la vdd vdd pmos_lvt nfin=1 l=20n
Nd_lb_n d_lb d_la vss vss nmos_lvt nfin=1 l=20n
Nd_lc_p d_lim_b d_lb vdd vdd pmos_lvt nfin=2 l=20n
Nd_lc_n d_lim_b d_lb vss vss nmos_lvt nfin=2 l=20n

* down gate
Nd_g_ps d_gb d_set vdd vdd pmos_lvt nfin=3 l=20n
Nd_g_pl d_gb d_lim_b vdd vdd pmos_lvt nfin=3 l=20n
Nd_g_ns d_gb d_set d_g_x vss nmos_lvt nfin=3 l=20n
Nd_g_nl d_g_x d_lim_b vss vss nmos_lvt nfin=3 l=20n

* down outputs
Nd_pass_n d_gb vdd d_pass vss nmos_lvt nfin=2 l=20n
Nd_pass_p d_gb vss d_pass vdd pmos_lvt nfin=2 l=20n
Nd_o_p down d_pass vdd vdd pmos_lvt nfin=4 l=20n
Nd_o_n down d_pass vss vss nmos_lvt nfin=4 l=20n
Nd_inv_p d_inv d_gb vdd vdd pmos_lvt nfin=3 l=20n
Nd_inv_n d_inv d_gb vss vss nmos_lvt nfin=3 l=20n
Nd_ob_p down_b d_inv vdd vdd pmos_lvt nfin=4 l=20n
Nd_ob_n down_b d_inv vss vss nmos_lvt nfin=4 l=20n

* reset while both flip-flops are set, or while arm or the armed register is low
Nrst_pu rst_y u_qb vdd vdd pmos_lvt nfin=3 l=20n
Nrst_pd rst d_qb rst_y vdd pmos_lvt nfin=3 l=20n
Nrst_pa rst arm vdd vdd pmos_lvt nfin=2 l=20n
Nrst_pq rst armq vdd vdd pmos_lvt nfin=2 l=20n
Nrst_nu rst u_qb rst_x vss nmos_lvt nfin=2 l=20n
Nrst_nd rst d_qb rst_x vss nmos_lvt nfin=2 l=20n
Nrst_na rst_x arm rst_z vss nmos_lvt nfin=3 l=20n
Nrst_nq rst_z armq vss vss nmos_lvt nfin=3 l=20n

* armed register, takes arm on the falling edge of ref (a rising edge of phase 0)
* arm rises just after a rising edge of ref, so the register releases the detector half a period
* later, between the edges that it compares. The clock inverter on ref has its dummy on fb.
Nck_p ref_b ref vdd vdd pmos_lvt nfin=1 l=20n
Nck_n ref_b ref vss vss nmos_lvt nfin=1 l=20n
Ndum_p fb_dum fb vdd vdd pmos_lvt nfin=1 l=20n
Ndum_n fb_dum fb vss vss nmos_lvt nfin=1 l=20n
* master, transparent while ref is high
Nma_tn arm ref ma vss nmos_lvt nfin=1 l=20n
Nma_tp arm ref_b ma vdd pmos_lvt nfin=1 l=20n
Nmb_p mb ma vdd vdd pmos_lvt nfin=1 l=20n
Nmb_n mb ma vss vss nmos_lvt nfin=1 l=20n
Nmk_pd mkp mb vdd vdd pmos_lvt nfin=1 l=20n
Nmk_pc ma ref mkp vdd pmos_lvt nfin=1 l=20n
Nmk_nc ma ref_b mkn vss nmos_lvt nfin=1 l=20n
Nmk_nd mkn mb vss vss nmos_lvt nfin=1 l=20n
* slave, transparent while ref is low
Nsa_tn mb ref_b sa vss nmos_lvt nfin=1 l=20n
Nsa_tp mb ref sa vdd pmos_lvt nfin=1 l=20n
Nsq_p armq sa vdd vdd pmos_lvt nfin=2 l=20n
Nsq_n armq sa vss vss nmos_lvt nfin=2 l=20n
Nsk_pd skp armq vdd vdd pmos_lvt nfin=1 l=20n
Nsk_pc sa ref_b skp vdd pmos_lvt nfin=1 l=20n
Nsk_nc sa ref skn vss nmos_lvt nfin=1 l=20n
Nsk_nd skn armq vss vss nmos_lvt nfin=1 l=20n

Cu_pre_x u_pre_x vss {wire_cap}
Cu_pre u_pre vss {wire_cap}
Cu_qb u_qb vss {wire_cap}
Cu_qb_x u_qb_x vss {wire_cap}
Cu_set u_set vss {wire_cap}
Cu_rc_wire u_rc vss {wire_cap}
Cu_la u_la vss {wire_cap}
Cu_lb u_lb vss {wire_cap}
Cu_lim_b u_lim_b vss {wire_cap}
Cu_gb u_gb vss {wire_cap}
Cu_g_x u_g_x vss {wire_cap}
Cu_pass u_pass vss {wire_cap}
Cu_inv u_inv vss {wire_cap}
Cd_pre_x d_pre_x vss {wire_cap}
Cd_pre d_pre vss {wire_cap}
Cd_qb d_qb vss {wire_cap}
Cd_qb_x d_qb_x vss {wire_cap}
Cd_set d_set vss {wire_cap}
Cd_rc_wire d_rc vss {wire_cap}
Cd_la d_la vss {wire_cap}
Cd_lb d_lb vss {wire_cap}
Cd_lim_b d_lim_b vss {wire_cap}
Cd_gb d_gb vss {wire_cap}
Cd_g_x d_g_x vss {wire_cap}
Cd_pass d_pass vss {wire_cap}
Cd_inv d_inv vss {wire_cap}
Crst rst vss {wire_cap}
Crst_x rst_x vss {wire_cap}
Crst_y rst_y vss {wire_cap}
Crst_z rst_z vss {wire_cap}
Cref_b ref_b vss {wire_cap}
Cfb_dum fb_dum vss {wire_cap}
Cma ma vss {wire_cap}
Cmb mb vss {wire_cap}
Cmkp mkp vss {wire_cap}
Cmkn mkn vss {wire_cap}
Csa sa vss {wire_cap}
Carmq armq vss {wire_cap}
Cskp skp vss {wire_cap}
Cskn skn vss {wire_cap}
.ends duty_detector
