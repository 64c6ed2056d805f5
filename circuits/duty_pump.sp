* duty_pump: small current-steering pump, its capacitor, hold, zero and clamp of vduty
.subckt duty_pump up up_b down down_b duty_release duty_zero vduty vdd vss

* duty capacitor, cduty is the knob
* a_d = I K / C, with I about 10 uA and K the change of D_fall - D_rise per volt of vduty, which is
* what D_fall moves once the main loop has restored D_rise. The line at tt (band 1 at 493 MHz)
* gives K near 2.9 ns/V at zero skew and 1.4 ns/V averaged over 0.12 V either side. With 1 pF the
* model gives a_d of 0.007 to 0.016 over rates and corners, and the duty loop settles in 78 to 126
* cycles against 200. A larger C also keeps the hold drift small.
.param cduty=1p
Cduty vduty vss {cduty*cscale}

* reference, about 10 uA at tt
* One resistor into the NMOS diode sets the current, and an NMOS copy feeds the PMOS diode. The
* up to down ratio then rests on four devices, since the NMOS diode's own draw cancels.
* The always-on switches copy the rail switches of the sources, so that each diode sees the same
* degeneration as its source.
Rref vdd nbias {47k*rscale}
Nnd nbias nbias nds vss nmos_slvt nfin=2 l=60n m=16
Rnd nds nsw {5k*rscale}
Nnsw nsw vdd vss vss nmos_rvt nfin=2 l=20n m=4
Npm pbias nbias pms vss nmos_slvt nfin=2 l=60n m=16
Rpm pms pmsw {5k*rscale}
Npmsw pmsw vdd vss vss nmos_rvt nfin=2 l=20n m=4
Npd pbias pbias pds vdd pmos_slvt nfin=2 l=60n m=16
Rpd psw pds {5k*rscale}
Npsw psw vss vdd vdd pmos_rvt nfin=2 l=20n m=4

* up source
* m=16 keeps the mirror in weak inversion at 0.3 uA a fin, and 5k drops 50 mV, which cuts the
* unit's offset by about 2.5 and still leaves headroom at the top of the clamp window at ss.
* 5.2k trims the up current by 2%. The NMOS copy into the PMOS diode sits at a higher drain
* voltage than the NMOS diode, and without the trim up ran 1.9% (tt) to 3.7% (ss) above down at
* vdd/2.
Nupcut upa upcut vdd vdd pmos_rvt nfin=2 l=20n m=4
Rup upa ups {5.2k*rscale}
Nupsrc upo pbias ups vdd pmos_slvt nfin=2 l=60n m=16
* Steering switches at m=2, a quarter of the main pump's for a fifth of its current, to keep their
* injected charge small against 10 uA.
Nupon vduty up_b upo vdd pmos_slvt nfin=2 l=20n m=2
Nupoff dump up upo vdd pmos_slvt nfin=2 l=20n m=2

* down source, mirror image of the up source
Ndnon vduty down dno vss nmos_slvt nfin=2 l=20n m=2
Ndnoff dump down_b dno vss nmos_slvt nfin=2 l=20n m=2
Ndnsrc dno nbias dns vss nmos_slvt nfin=2 l=60n m=16
Rdn dns dna {5k*rscale}
Ndncut dna dnen vss vss nmos_rvt nfin=2 l=20n m=4

* dump follower
* Holds the off side of each source at vduty, so a source sees the same voltage on both sides of
* its switch and moves no charge into vduty when it steers. Outside a pulse the up current flows
* into dump and the down current out of it, so the follower only carries their difference.
* The NMOS pair works at the top of the window and the PMOS pair at the bottom.
Ndan_a dan_d vduty dan_s vss nmos_slvt nfin=2 l=20n m=8
Ndan_b dump dump dan_s vss nmos_slvt nfin=2 l=20n m=8
Rdan_t dan_s vss {15k*rscale}
Ndan_ld dan_d dan_d vdd vdd pmos_slvt nfin=2 l=20n m=8
Ndan_lo dump dan_d vdd vdd pmos_slvt nfin=2 l=20n m=8
Ndap_a dap_d vduty dap_s vdd pmos_slvt nfin=2 l=20n m=8
Ndap_b dump dump dap_s vdd pmos_slvt nfin=2 l=20n m=8
Rdap_t vdd dap_s {15k*rscale}
Ndap_ld dap_d dap_d vss vss nmos_slvt nfin=2 l=20n m=8
Ndap_lo dump dap_d vss vss nmos_slvt nfin=2 l=20n m=8
* a dominant pole on dump, so the follower settles without ringing after a one-sided pulse
Cdump dump vss {20f*cscale}

* zero level and clamp references, 0.25, 0.5 and 0.75 of vdd
* The middle tap has the ratio of duty_bias's zero divider. The clamp at vdd/2 plus and minus
* vdd/4 (0.175 V at tt, 0.166 V at ss) lies past the 0.12 V that the skew needs by more than
* the comparators' offset under mismatch. At 0.2 vdd three of twenty seeds at ss cut the down
* source at 0.12 V below the zero level. Past 0.12 V duty_bias steers its whole tail, so the
* extra span only winds up a few cycles of full pulses.
Rdiv_a vdd vhi {50k*rscale}
Rdiv_b vhi zmid {50k*rscale}
Rdiv_c zmid vlo {50k*rscale}
Rdiv_d vlo vss {50k*rscale}

* zero divider, switched on at both ends with duty_zero
* The weaker PMOS end switch at m=22 against the NMOS at m=16 puts the level within 1 mV of
* vdd/2 at tt. Outside zero the chain above holds zmid at vdd/2, so the off pass pair leaks
* little into a held vduty.
* 47k to the duty capacitor filters the supply's share of the zero level, as duty_bias's 1 pF
* filters its own zero reference. Without it vduty followed 50 MHz ripple on vdd and duty_bias's
* reference did not, and the difference moved the skew. vduty now settles within 1 mV of the
* level in about 250 ns from 0.12 V away.
Nzinv_p zero_b duty_zero vdd vdd pmos_lvt nfin=1 l=20n
Nzinv_n zero_b duty_zero vss vss nmos_lvt nfin=1 l=20n
Nztop ztop zero_b vdd vdd pmos_rvt nfin=2 l=20n m=22
Rztop ztop zmid {10k*rscale}
Rzbot zmid zbot {10k*rscale}
Nzbot zbot duty_zero vss vss nmos_rvt nfin=2 l=20n m=16
Nzpass_n zpass duty_zero zmid vss nmos_rvt nfin=2 l=20n m=8
Nzpass_p zpass zero_b zmid vdd pmos_rvt nfin=2 l=20n m=8
Rzfilter zpass vduty {47k*rscale}

* enable, release and not zero, so the zero divider never fights the pump
Nen_pr en_b duty_release vdd vdd pmos_lvt nfin=1 l=20n
Nen_pz en_b zero_b vdd vdd pmos_lvt nfin=1 l=20n
Nen_nr en_b duty_release en_x vss nmos_lvt nfin=1 l=20n
Nen_nz en_x zero_b vss vss nmos_lvt nfin=1 l=20n
Nen_p en en_b vdd vdd pmos_lvt nfin=1 l=20n
Nen_n en en_b vss vss nmos_lvt nfin=1 l=20n

* upper comparator, hi_x rises above vhi
* The gain stage copies the load device at half the tail current, so it trips where the pair
* balances. vduty moves by at most a few mV a cycle, so the stages are slow and small.
Nhi_a hi_d vhi hi_s vss nmos_slvt nfin=2 l=60n m=16
Nhi_b hi_o vduty hi_s vss nmos_slvt nfin=2 l=60n m=16
Nhi_t hi_s nbias hi_t vss nmos_slvt nfin=2 l=60n m=8
Rhi_t hi_t vss {10k*rscale}
Nhi_ld hi_d hi_d vdd vdd pmos_slvt nfin=2 l=60n m=8
Nhi_lo hi_o hi_d vdd vdd pmos_slvt nfin=2 l=60n m=8
Nhi_cs hi_x hi_o vdd vdd pmos_slvt nfin=2 l=60n m=8
Nhi_cl hi_x nbias hi_c vss nmos_slvt nfin=2 l=60n m=4
Rhi_c hi_c vss {20k*rscale}
Nhi_ip hi_y hi_x vdd vdd pmos_lvt nfin=1 l=20n
Nhi_in hi_y hi_x vss vss nmos_lvt nfin=1 l=20n

* upcut cuts the up source above vhi or while disabled
Nuc_py upcut hi_y vdd vdd pmos_lvt nfin=1 l=20n
Nuc_pe upcut en vdd vdd pmos_lvt nfin=1 l=20n
Nuc_ny upcut hi_y uc_x vss nmos_lvt nfin=1 l=20n
Nuc_ne uc_x en vss vss nmos_lvt nfin=1 l=20n

* lower comparator, lo_x falls below vlo
Nlo_a lo_d vlo lo_s vdd pmos_slvt nfin=2 l=60n m=16
Nlo_b lo_o vduty lo_s vdd pmos_slvt nfin=2 l=60n m=16
Nlo_t lo_s pbias lo_t vdd pmos_slvt nfin=2 l=60n m=8
Rlo_t vdd lo_t {10k*rscale}
Nlo_ld lo_d lo_d vss vss nmos_slvt nfin=2 l=60n m=8
Nlo_lo lo_o lo_d vss vss nmos_slvt nfin=2 l=60n m=8
Nlo_cs lo_x lo_o vss vss nmos_slvt nfin=2 l=60n m=8
Nlo_cl lo_x pbias lo_c vdd pmos_slvt nfin=2 l=60n m=4
Rlo_c vdd lo_c {20k*rscale}
Nlo_ip lo_y lo_x vdd vdd pmos_lvt nfin=1 l=20n
Nlo_in lo_y lo_x vss vss nmos_lvt nfin=1 l=20n

* dnen enables the down source above vlo while enabled
Ndn_py dn_x lo_y vdd vdd pmos_lvt nfin=1 l=20n
Ndn_pe dnen en_b dn_x vdd pmos_lvt nfin=1 l=20n
Ndn_ny dnen lo_y vss vss nmos_lvt nfin=1 l=20n
Ndn_ne dnen en_b vss vss nmos_lvt nfin=1 l=20n

* wire load
Cnbias nbias vss {wire_cap}
Cnds nds vss {wire_cap}
Cnsw nsw vss {wire_cap}
Cpbias pbias vss {wire_cap}
Cpms pms vss {wire_cap}
Cpmsw pmsw vss {wire_cap}
Cpds pds vss {wire_cap}
Cpsw psw vss {wire_cap}
Cupa upa vss {wire_cap}
Cups ups vss {wire_cap}
Cupo upo vss {wire_cap}
Cdno dno vss {wire_cap}
Cdns dns vss {wire_cap}
Cdna dna vss {wire_cap}
Cdump_wire dump vss {wire_cap}
Cdan_d dan_d vss {wire_cap}
Cdan_s dan_s vss {wire_cap}
Cdap_d dap_d vss {wire_cap}
Cdap_s dap_s vss {wire_cap}
Cvhi vhi vss {wire_cap}
Czmid zmid vss {wire_cap}
Czpass zpass vss {wire_cap}
Cztop ztop vss {wire_cap}
Czbot zbot vss {wire_cap}
Cvlo vlo vss {wire_cap}
Czero_b zero_b vss {wire_cap}
Cen_b en_b vss {wire_cap}
Cen_x en_x vss {wire_cap}
Cen en vss {wire_cap}
Chi_d hi_d vss {wire_cap}
Chi_o hi_o vss {wire_cap}
Chi_s hi_s vss {wire_cap}
Chi_t hi_t vss {wire_cap}
Chi_x hi_x vss {wire_cap}
Chi_c hi_c vss {wire_cap}
Chi_y hi_y vss {wire_cap}
Cupcut upcut vss {wire_cap}
Cuc_x uc_x vss {wire_cap}
Clo_d lo_d vss {wire_cap}
Clo_o lo_o vss {wire_cap}
Clo_s lo_s vss {wire_cap}
Clo_t lo_t vss {wire_cap}
Clo_x lo_x vss {wire_cap}
Clo_c lo_c vss {wire_cap}
Clo_y lo_y vss {wire_cap}
Cdn_x dn_x vss {wire_cap}
Cdnen dnen vss {wire_cap}
.ends duty_pump
