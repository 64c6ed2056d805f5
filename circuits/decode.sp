* decode: over and under flags and the detector arming register
.subckt decode q1 q2 q3 q4 q5 q6 q7 q8 clk clk_b override_enable preset over under arm vdd vss
* q8 only completes the lock pattern, which the control logic decodes
* Gates are 1 fin unless noted, since the flags have half a period to settle before clk_b rises.

* any of q1 to q3 high (n low), which sets over
Nn_p1 n_p1 q1 vdd vdd pmos_lvt nfin=1 l=20n
Nn_p2 n_p2 q2 n_p1 vdd pmos_lvt nfin=1 l=20n
Nn_p3 n q3 n_p2 vdd pmos_lvt nfin=1 l=20n
Nn_n1 n q1 vss vss nmos_lvt nfin=1 l=20n
Nn_n2 n q2 vss vss nmos_lvt nfin=1 l=20n
Nn_n3 n q3 vss vss nmos_lvt nfin=1 l=20n

* q4 to q6 all low
Nm_p4 m_p4 q4 vdd vdd pmos_lvt nfin=1 l=20n
Nm_p5 m_p5 q5 m_p4 vdd pmos_lvt nfin=1 l=20n
Nm_p6 m q6 m_p5 vdd pmos_lvt nfin=1 l=20n
Nm_n4 m q4 vss vss nmos_lvt nfin=1 l=20n
Nm_n5 m q5 vss vss nmos_lvt nfin=1 l=20n
Nm_n6 m q6 vss vss nmos_lvt nfin=1 l=20n

* under set, active low
Nus_pn us_b n vdd vdd pmos_lvt nfin=1 l=20n
Nus_pm us_b m vdd vdd pmos_lvt nfin=1 l=20n
Nus_nn us_b n us_x vss nmos_lvt nfin=1 l=20n
Nus_nm us_x m vss vss nmos_lvt nfin=1 l=20n

* inverted inputs
Nq6b_p q6_b q6 vdd vdd pmos_lvt nfin=1 l=20n
Nq6b_n q6_b q6 vss vss nmos_lvt nfin=1 l=20n
Nq7b_p q7_b q7 vdd vdd pmos_lvt nfin=1 l=20n
Nq7b_n q7_b q7 vss vss nmos_lvt nfin=1 l=20n
Nenb_p en_b override_enable vdd vdd pmos_lvt nfin=1 l=20n
Nenb_n en_b override_enable vss vss nmos_lvt nfin=1 l=20n
Nprb_p preset_b preset vdd vdd pmos_lvt nfin=1 l=20n
Nprb_n preset_b preset vss vss nmos_lvt nfin=1 l=20n

* q4 high and q6 low (gap_b low), which also sets over
* q3 follows phase 3's falling edge and q6 phase 6's rising edge, so where the falling delay is
* the shorter both read low just above 1.5T. q6 also ends the under release window, so over
* now starts on the same edge and no delay is left where neither flag acts.
Ngap_p4 gap_b q4 vdd vdd pmos_lvt nfin=1 l=20n
Ngap_p6 gap_b q6_b vdd vdd pmos_lvt nfin=1 l=20n
Ngap_n4 gap_b q4 gap_x vss nmos_lvt nfin=1 l=20n
Ngap_n6 gap_x q6_b vss vss nmos_lvt nfin=1 l=20n

* over set (n low or gap_b low)
Nos_pn over_set n vdd vdd pmos_lvt nfin=1 l=20n
Nos_pg over_set gap_b vdd vdd pmos_lvt nfin=1 l=20n
Nos_nn over_set n os_x vss nmos_lvt nfin=1 l=20n
Nos_ng os_x gap_b vss vss nmos_lvt nfin=1 l=20n

* over hold, active low (over held, q7 low and no under set)
Nk_po k over vdd vdd pmos_lvt nfin=1 l=20n
Nk_p7 k q7_b vdd vdd pmos_lvt nfin=1 l=20n
Nk_pu k us_b vdd vdd pmos_lvt nfin=1 l=20n
Nk_no k over k_x1 vss nmos_lvt nfin=1 l=20n
Nk_n7 k_x1 q7_b k_x2 vss nmos_lvt nfin=1 l=20n
Nk_nu k_x2 us_b vss vss nmos_lvt nfin=1 l=20n

* next over = enable and (set or hold)
* n and gap_b enter apart, not through over_set, to keep q1 to q3 one gate from over_d. The
* pull-down stack of three has 2 fins to fall about as fast as a stack of two at 1 fin.
Nod_pe od_x en_b vdd vdd pmos_lvt nfin=1 l=20n
Nod_pn over_d n od_x vdd pmos_lvt nfin=1 l=20n
Nod_pg over_d gap_b od_x vdd pmos_lvt nfin=1 l=20n
Nod_pk over_d k od_x vdd pmos_lvt nfin=1 l=20n
Nod_nn over_d n od_y vss nmos_lvt nfin=2 l=20n
Nod_ng od_y gap_b od_z vss nmos_lvt nfin=2 l=20n
Nod_nk od_z k vss vss nmos_lvt nfin=2 l=20n
Nod_ne over_d en_b vss vss nmos_lvt nfin=1 l=20n

* under set or hold, active low (q4 to q6 low, or under held unless q6 is high and q7 low)
Nv_pm v_x m vdd vdd pmos_lvt nfin=1 l=20n
Nv_pu v under v_x vdd pmos_lvt nfin=1 l=20n
Nv_p6 v_y q6_b v_x vdd pmos_lvt nfin=1 l=20n
Nv_p7 v q7 v_y vdd pmos_lvt nfin=1 l=20n
Nv_nm v m vss vss nmos_lvt nfin=1 l=20n
Nv_nu v under v_z vss nmos_lvt nfin=1 l=20n
Nv_n6 v_z q6_b vss vss nmos_lvt nfin=1 l=20n
Nv_n7 v_z q7 vss vss nmos_lvt nfin=1 l=20n

* next under = enable and no over set and (set or hold)
Nud_pe ud_x en_b vdd vdd pmos_lvt nfin=1 l=20n
Nud_po ud_y over_set ud_x vdd pmos_lvt nfin=1 l=20n
Nud_pv under_d v ud_y vdd pmos_lvt nfin=1 l=20n
Nud_ne under_d en_b vss vss nmos_lvt nfin=1 l=20n
Nud_no under_d over_set vss vss nmos_lvt nfin=1 l=20n
Nud_nv under_d v vss vss nmos_lvt nfin=1 l=20n

* next arm = no flag and no preset
Nad_pp ad_x preset vdd vdd pmos_lvt nfin=1 l=20n
Nad_po ad_y over_d ad_x vdd pmos_lvt nfin=1 l=20n
Nad_pu arm_d under_d ad_y vdd pmos_lvt nfin=1 l=20n
Nad_np arm_d preset vss vss nmos_lvt nfin=1 l=20n
Nad_no arm_d over_d vss vss nmos_lvt nfin=1 l=20n
Nad_nu arm_d under_d vss vss nmos_lvt nfin=1 l=20n

* Registers load on the rising edge of clk_b, with clk as its complement. preset clears them
* at once, and the master is cleared too so that a release during clk_b high cannot set a flag.
* Transfer gates and keepers are 1 fin, the series pull-ups of the output NOR gates 2 fins.
* over register
Nover_ti_n over_d clk over_a vss nmos_lvt nfin=1 l=20n
Nover_ti_p over_d clk_b over_a vdd pmos_lvt nfin=1 l=20n
Nover_mb_pa over_b over_a vdd vdd pmos_lvt nfin=1 l=20n
Nover_mb_pp over_b preset_b vdd vdd pmos_lvt nfin=1 l=20n
Nover_mb_na over_b over_a over_mn vss nmos_lvt nfin=1 l=20n
Nover_mb_np over_mn preset_b vss vss nmos_lvt nfin=1 l=20n
Nover_mk_pd over_mkp over_b vdd vdd pmos_lvt nfin=1 l=20n
Nover_mk_pc over_a clk over_mkp vdd pmos_lvt nfin=1 l=20n
Nover_mk_nc over_a clk_b over_mkn vss nmos_lvt nfin=1 l=20n
Nover_mk_nd over_mkn over_b vss vss nmos_lvt nfin=1 l=20n
Nover_ts_n over_b clk_b over_c vss nmos_lvt nfin=1 l=20n
Nover_ts_p over_b clk over_c vdd pmos_lvt nfin=1 l=20n
Nover_q_pc over_qp over_c vdd vdd pmos_lvt nfin=2 l=20n
Nover_q_pp over preset over_qp vdd pmos_lvt nfin=2 l=20n
Nover_q_nc over over_c vss vss nmos_lvt nfin=1 l=20n
Nover_q_np over preset vss vss nmos_lvt nfin=1 l=20n
Nover_sk_pd over_skp over vdd vdd pmos_lvt nfin=1 l=20n
Nover_sk_pc over_c clk_b over_skp vdd pmos_lvt nfin=1 l=20n
Nover_sk_nc over_c clk over_skn vss nmos_lvt nfin=1 l=20n
Nover_sk_nd over_skn over vss vss nmos_lvt nfin=1 l=20n

* under register
Nunder_ti_n under_d clk under_a vss nmos_lvt nfin=1 l=20n
Nunder_ti_p under_d clk_b under_a vdd pmos_lvt nfin=1 l=20n
Nunder_mb_pa under_b under_a vdd vdd pmos_lvt nfin=1 l=20n
Nunder_mb_pp under_b preset_b vdd vdd pmos_lvt nfin=1 l=20n
Nunder_mb_na under_b under_a under_mn vss nmos_lvt nfin=1 l=20n
Nunder_mb_np under_mn preset_b vss vss nmos_lvt nfin=1 l=20n
Nunder_mk_pd under_mkp under_b vdd vdd pmos_lvt nfin=1 l=20n
Nunder_mk_pc under_a clk under_mkp vdd pmos_lvt nfin=1 l=20n
Nunder_mk_nc under_a clk_b under_mkn vss nmos_lvt nfin=1 l=20n
Nunder_mk_nd under_mkn under_b vss vss nmos_lvt nfin=1 l=20n
Nunder_ts_n under_b clk_b under_c vss nmos_lvt nfin=1 l=20n
Nunder_ts_p under_b clk under_c vdd pmos_lvt nfin=1 l=20n
Nunder_q_pc under_qp under_c vdd vdd pmos_lvt nfin=2 l=20n
Nunder_q_pp under preset under_qp vdd pmos_lvt nfin=2 l=20n
Nunder_q_nc under under_c vss vss nmos_lvt nfin=1 l=20n
Nunder_q_np under preset vss vss nmos_lvt nfin=1 l=20n
Nunder_sk_pd under_skp under vdd vdd pmos_lvt nfin=1 l=20n
Nunder_sk_pc under_c clk_b under_skp vdd pmos_lvt nfin=1 l=20n
Nunder_sk_nc under_c clk under_skn vss nmos_lvt nfin=1 l=20n
Nunder_sk_nd under_skn under vss vss nmos_lvt nfin=1 l=20n

* arm register
Narm_ti_n arm_d clk arm_a vss nmos_lvt nfin=1 l=20n
Narm_ti_p arm_d clk_b arm_a vdd pmos_lvt nfin=1 l=20n
Narm_mb_pa arm_b arm_a vdd vdd pmos_lvt nfin=1 l=20n
Narm_mb_pp arm_b preset_b vdd vdd pmos_lvt nfin=1 l=20n
Narm_mb_na arm_b arm_a arm_mn vss nmos_lvt nfin=1 l=20n
Narm_mb_np arm_mn preset_b vss vss nmos_lvt nfin=1 l=20n
Narm_mk_pd arm_mkp arm_b vdd vdd pmos_lvt nfin=1 l=20n
Narm_mk_pc arm_a clk arm_mkp vdd pmos_lvt nfin=1 l=20n
Narm_mk_nc arm_a clk_b arm_mkn vss nmos_lvt nfin=1 l=20n
Narm_mk_nd arm_mkn arm_b vss vss nmos_lvt nfin=1 l=20n
Narm_ts_n arm_b clk_b arm_c vss nmos_lvt nfin=1 l=20n
Narm_ts_p arm_b clk arm_c vdd pmos_lvt nfin=1 l=20n
Narm_q_pc arm_qp arm_c vdd vdd pmos_lvt nfin=2 l=20n
Narm_q_pp arm_q preset arm_qp vdd pmos_lvt nfin=2 l=20n
Narm_q_nc arm_q arm_c vss vss nmos_lvt nfin=1 l=20n
Narm_q_np arm_q preset vss vss nmos_lvt nfin=1 l=20n
Narm_sk_pd arm_skp arm_q vdd vdd pmos_lvt nfin=1 l=20n
Narm_sk_pc arm_c clk_b arm_skp vdd pmos_lvt nfin=1 l=20n
Narm_sk_nc arm_c clk arm_skn vss nmos_lvt nfin=1 l=20n
Narm_sk_nd arm_skn arm_q vss vss nmos_lvt nfin=1 l=20n

* arm output delay
* A late sampling clock reads D_rise up to 1.5 t_cb above 1.5T as in the window, and arm must
* then rise after that phase 9 edge. Two inverters hold arm back, 1 fin and then 2 fins for the
* detectors' reset gates.
Narm_dl_p arm_dl arm_q vdd vdd pmos_lvt nfin=1 l=20n
Narm_dl_n arm_dl arm_q vss vss nmos_lvt nfin=1 l=20n
Narm_o_p arm arm_dl vdd vdd pmos_lvt nfin=2 l=20n
Narm_o_n arm arm_dl vss vss nmos_lvt nfin=2 l=20n

* local nets
Cn_p1 n_p1 vss {wire_cap}
Cn_p2 n_p2 vss {wire_cap}
Cn n vss {wire_cap}
Cm_p4 m_p4 vss {wire_cap}
Cm_p5 m_p5 vss {wire_cap}
Cm m vss {wire_cap}
Cus_b us_b vss {wire_cap}
Cus_x us_x vss {wire_cap}
Cq6_b q6_b vss {wire_cap}
Cq7_b q7_b vss {wire_cap}
Cen_b en_b vss {wire_cap}
Cpreset_b preset_b vss {wire_cap}
Cgap_b gap_b vss {wire_cap}
Cgap_x gap_x vss {wire_cap}
Cover_set over_set vss {wire_cap}
Cos_x os_x vss {wire_cap}
Ck k vss {wire_cap}
Ck_x1 k_x1 vss {wire_cap}
Ck_x2 k_x2 vss {wire_cap}
Cod_x od_x vss {wire_cap}
Cod_y od_y vss {wire_cap}
Cod_z od_z vss {wire_cap}
Cv_x v_x vss {wire_cap}
Cv_y v_y vss {wire_cap}
Cv_z v_z vss {wire_cap}
Cv v vss {wire_cap}
Cud_x ud_x vss {wire_cap}
Cud_y ud_y vss {wire_cap}
Cad_x ad_x vss {wire_cap}
Cad_y ad_y vss {wire_cap}
Cover_d over_d vss {wire_cap}
Cover_a over_a vss {wire_cap}
Cover_b over_b vss {wire_cap}
Cover_mn over_mn vss {wire_cap}
Cover_mkp over_mkp vss {wire_cap}
Cover_mkn over_mkn vss {wire_cap}
Cover_c over_c vss {wire_cap}
Cover_qp over_qp vss {wire_cap}
Cover_skp over_skp vss {wire_cap}
Cover_skn over_skn vss {wire_cap}
Cunder_d under_d vss {wire_cap}
Cunder_a under_a vss {wire_cap}
Cunder_b under_b vss {wire_cap}
Cunder_mn under_mn vss {wire_cap}
Cunder_mkp under_mkp vss {wire_cap}
Cunder_mkn under_mkn vss {wire_cap}
Cunder_c under_c vss {wire_cap}
Cunder_qp under_qp vss {wire_cap}
Cunder_skp under_skp vss {wire_cap}
Cunder_skn under_skn vss {wire_cap}
Carm_d arm_d vss {wire_cap}
Carm_a arm_a vss {wire_cap}
Carm_b arm_b vss {wire_cap}
Carm_mn arm_mn vss {wire_cap}
Carm_mkp arm_mkp vss {wire_cap}
Carm_mkn arm_mkn vss {wire_cap}
Carm_c arm_c vss {wire_cap}
Carm_q arm_q vss {wire_cap}
Carm_dl arm_dl vss {wire_cap}
Carm_qp arm_qp vss {wire_cap}
Carm_skp arm_skp vss {wire_cap}
Carm_skn arm_skn vss {wire_cap}
.ends decode
