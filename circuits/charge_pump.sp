* charge_pump: current steering, replica-biased down source, window limiter, Icp by band
.subckt charge_pump up up_b down down_b ibias band0 band1 vcntl vdd vss

* band weights
* Each band has its own reference diode, and Icp is about 192 / weight times the ibias current.
* The line's delay gain grows with the band's preset delay, so the weights follow the presets
* (1.88, 2.37, 3.04 and 3.51 ns at tt). With the 3.7 pF loop capacitor the loop gain then spans
* 0.13 to 0.17 over 320 to 500 MHz at tt.
.param weight_band0=20 weight_band1=24 weight_band2=30 weight_band3=38

* band decode, selb<k> is low in band k
Nb0inv_p band0_b band0 vdd vdd pmos_lvt nfin=1 l=20n
Nb0inv_n band0_b band0 vss vss nmos_lvt nfin=1 l=20n
Nb1inv_p band1_b band1 vdd vdd pmos_lvt nfin=1 l=20n
Nb1inv_n band1_b band1 vss vss nmos_lvt nfin=1 l=20n
Nsel0_pa selb0 band0_b vdd vdd pmos_lvt nfin=1 l=20n
Nsel0_pb selb0 band1_b vdd vdd pmos_lvt nfin=1 l=20n
Nsel0_na selb0 band0_b sel0_x vss nmos_lvt nfin=1 l=20n
Nsel0_nb sel0_x band1_b vss vss nmos_lvt nfin=1 l=20n
Nsel1_pa selb1 band0 vdd vdd pmos_lvt nfin=1 l=20n
Nsel1_pb selb1 band1_b vdd vdd pmos_lvt nfin=1 l=20n
Nsel1_na selb1 band0 sel1_x vss nmos_lvt nfin=1 l=20n
Nsel1_nb sel1_x band1_b vss vss nmos_lvt nfin=1 l=20n
Nsel2_pa selb2 band0_b vdd vdd pmos_lvt nfin=1 l=20n
Nsel2_pb selb2 band1 vdd vdd pmos_lvt nfin=1 l=20n
Nsel2_na selb2 band0_b sel2_x vss nmos_lvt nfin=1 l=20n
Nsel2_nb sel2_x band1 vss vss nmos_lvt nfin=1 l=20n
Nsel3_pa selb3 band0 vdd vdd pmos_lvt nfin=1 l=20n
Nsel3_pb selb3 band1 vdd vdd pmos_lvt nfin=1 l=20n
Nsel3_na selb3 band0 sel3_x vss nmos_lvt nfin=1 l=20n
Nsel3_nb sel3_x band1 vss vss nmos_lvt nfin=1 l=20n

* reference diodes, ibias sinks their current
* Only the selected diode conducts. Each resistor follows its weight so the degeneration drop
* matches the mirrors' at every band.
Nrefsw0 refa0 selb0 vdd vdd pmos_rvt nfin=2 l=20n m=8
Rref0 refa0 refs0 {192k/weight_band0*rscale}
Nref0 ibias ibias refs0 vdd pmos_slvt nfin=2 l=60n m={weight_band0}
Nrefsw1 refa1 selb1 vdd vdd pmos_rvt nfin=2 l=20n m=8
Rref1 refa1 refs1 {192k/weight_band1*rscale}
Nref1 ibias ibias refs1 vdd pmos_slvt nfin=2 l=60n m={weight_band1}
Nrefsw2 refa2 selb2 vdd vdd pmos_rvt nfin=2 l=20n m=8
Rref2 refa2 refs2 {192k/weight_band2*rscale}
Nref2 ibias ibias refs2 vdd pmos_slvt nfin=2 l=60n m={weight_band2}
Nrefsw3 refa3 selb3 vdd vdd pmos_rvt nfin=2 l=20n m=8
Rref3 refa3 refs3 {192k/weight_band3*rscale}
Nref3 ibias ibias refs3 vdd pmos_slvt nfin=2 l=60n m={weight_band3}

* up source
* m=192 keeps the mirror in weak inversion (Vsg near 0.2 V) up to the 53 uA of band 0 at ss.
* 1k drops 20 to 45 mV, enough degeneration for both mismatch and output resistance.
Nupcut upa upcut vdd vdd pmos_rvt nfin=2 l=20n m=32
Rup upa ups {1k*rscale}
Nupsrc upo ibias ups vdd pmos_slvt nfin=2 l=60n m=192
* Steering switches at m=8: at m=16 their charge injection set the detector and pump offset at
* 10.5 ps at ff (pfdcp bench), against 10 ps.
Nupon vcntl up_b upo vdd pmos_slvt nfin=2 l=20n m=8
Nupoff dump up upo vdd pmos_slvt nfin=2 l=20n m=8

* down source, mirror image of the up source
Ndnon vcntl down dno vss nmos_slvt nfin=2 l=20n m=8
Ndnoff dump down_b dno vss nmos_slvt nfin=2 l=20n m=8
Ndnsrc dno vbnf dns vss nmos_slvt nfin=2 l=60n m=192
Rdn dns dna {1k*rscale}
Ndncut dna dnen vss vss nmos_rvt nfin=2 l=20n m=32

* bias decoupling
* The down source takes vbn through a 2 ns low-pass, which keeps switching kicks through its
* gate off the replica loop. 20 ns with 1 pF put a slow mode next to the loop's own time
* constant, and the down current lagged an override step for tens of cycles. A larger capacitor
* behind a smaller resistor loads vbn and makes the replica loop ring.
Rvbnf vbn vbnf {20k*rscale}
Cvbnf vbnf vss {100f*cscale}
* 200 fF lets the PTAT current settle ibias within a few ns of power-up
Cibias ibias vdd {200f*cscale}

* replica at quarter scale, switches held on
* The amplifier below sets vbn so that rep sits at dump, the follower's copy of vcntl. The
* down source then sinks what the up source gives at that same voltage, whatever headroom is
* left at the window ends.
Nrupcut rupa vss vdd vdd pmos_rvt nfin=2 l=20n m=8
Rrup rupa rups {4k*rscale}
Nrupsrc rupo ibias rups vdd pmos_slvt nfin=2 l=60n m=48
Nrupon rep vss rupo vdd pmos_slvt nfin=2 l=20n m=2
Nrdnon rep vdd rdno vss nmos_slvt nfin=2 l=20n m=2
Nrdnsrc rdno vbn rdns vss nmos_slvt nfin=2 l=60n m=48
Rrdn rdns rdna {4k*rscale}
Nrdncut rdna vdd vss vss nmos_rvt nfin=2 l=20n m=8

* replica amplifier
* A PMOS gain stage feeds the vbn diode, which keeps vbn a valid bias at any vcntl. An OTA
* output would clamp at the pair's common source. The resistor tail still conducts at the
* bottom of the window. The gain stage is short and small to keep the ra_o pole well above
* the loop's crossover.
* The pair compares rep with ra_ref, which is vcntl at DC and follows dump within 5 ns. rep
* rides on dump through Ccomp, so a pulse that moves dump does not read as a replica error and
* kick vbn, while the follower's offset under load stays out of the match.
Nra_a ra_d ra_ref ra_s vss nmos_slvt nfin=2 l=20n m=16
Rra_ref vcntl ra_ref {20k*rscale}
Cra_ref ra_ref dump {250f*cscale}
Nra_b ra_o rep ra_s vss nmos_slvt nfin=2 l=20n m=16
Rra_t ra_s vss {30k*rscale}
Nra_ld ra_d ra_d vdd vdd pmos_slvt nfin=2 l=60n m=16
Nra_lo ra_o ra_d vdd vdd pmos_slvt nfin=2 l=60n m=16
Nra_cs vbn ra_o vdd vdd pmos_slvt nfin=2 l=20n m=4
Nvbn vbn vbn vbns vss nmos_slvt nfin=2 l=60n m=8
Rvbn vbns vss {24k*rscale}

* replica loop compensation
* rep is the dominant pole. Its capacitor goes to dump, the buffered copy of vcntl, so rep
* follows a vcntl ramp at once and the loop only trims. To ground, the quarter-scale replica
* slewed at a fifth of the override ramp and starved the down source for 100 ns after it.
* To vcntl itself, the capacitor closes a positive loop through the loop filter.
Ccomp rep dump {2.5p*cscale}

* replica start-up
* At power-up the replica up source alone would charge rep and Ccomp to vcntl in about
* 150 ns, with vbn and both comparators dead and the up source cut. While vbn is below
* about 0.1 V the skewed inverter turns on a switch from dump to rep. In operation vbn sits
* near 0.19 V and the switch is off, and rep is at vcntl anyway.
Nkick_p kick vbn vdd vdd pmos_rvt nfin=1 l=200n
Nkick_n kick vbn vss vss nmos_slvt nfin=2 l=20n m=4
Nkick rep kick dump vss nmos_lvt nfin=2 l=20n m=4

* dump amplifier
* Unity-gain follower of vcntl that must sink or source one Icp, 46 uA in band 0, and the
* Ccomp current while vcntl ramps. The NMOS and PMOS pairs with resistor tails share the work
* across the window. 3k tails hold dump within about 20 mV of vcntl under a full Icp.
Ndan_a dan_d vcntl dan_s vss nmos_slvt nfin=2 l=20n m=16
Ndan_b dump dump dan_s vss nmos_slvt nfin=2 l=20n m=16
Rdan_t dan_s vss {3k*rscale}
Ndan_ld dan_d dan_d vdd vdd pmos_slvt nfin=2 l=20n m=16
Ndan_lo dump dan_d vdd vdd pmos_slvt nfin=2 l=20n m=16
Ndap_a dap_d vcntl dap_s vdd pmos_slvt nfin=2 l=20n m=16
Ndap_b dump dump dap_s vdd pmos_slvt nfin=2 l=20n m=16
Rdap_t vdd dap_s {3k*rscale}
Ndap_ld dap_d dap_d vss vss nmos_slvt nfin=2 l=20n m=16
Ndap_lo dump dap_d vss vss nmos_slvt nfin=2 l=20n m=16

* limiter references, about 0.125 V in from each rail
Rlim_top vdd vhi {55k*rscale}
Rlim_mid vhi vlo {190k*rscale}
Rlim_bot vlo vss {55k*rscale}

* upper comparator, upcut opens the up rail switch above vhi
* The gain stage copies the load device at half the tail current, so it trips where the
* pair balances and the threshold carries no systematic offset.
* Pair, loads and gain stage at 2x keep the threshold spread to 3 mV (1 sigma) at ff, where vhi
* lies only 15 mV above the window top. The tail and Nhi_cl load vbn, and 4x there would slow
* the replica loop.
Nhi_a hi_d vhi hi_s vss nmos_slvt nfin=2 l=20n m=32
Nhi_b hi_o vcntl hi_s vss nmos_slvt nfin=2 l=20n m=32
Nhi_t hi_s vbn vss vss nmos_slvt nfin=2 l=60n m=32
Nhi_ld hi_d hi_d vdd vdd pmos_slvt nfin=2 l=60n m=16
Nhi_lo hi_o hi_d vdd vdd pmos_slvt nfin=2 l=60n m=16
Nhi_cs hi_x hi_o vdd vdd pmos_slvt nfin=2 l=60n m=16
Nhi_cl hi_x vbn vss vss nmos_slvt nfin=2 l=60n m=16
Nhi_ip hi_y hi_x vdd vdd pmos_lvt nfin=1 l=20n
Nhi_in hi_y hi_x vss vss nmos_lvt nfin=1 l=20n
Nhi_op upcut hi_y vdd vdd pmos_lvt nfin=2 l=20n
Nhi_on upcut hi_y vss vss nmos_lvt nfin=2 l=20n

* lower comparator, dnen opens the down rail switch below vlo
* 4x throughout, because the NMOS loads add as much offset as the pair. The threshold spreads by
* 3.3 mV (1 sigma) at ff, where vlo lies only 15 mV below the window bottom.
Nlo_a lo_d vlo lo_s vdd pmos_slvt nfin=2 l=20n m=64
Nlo_b lo_o vcntl lo_s vdd pmos_slvt nfin=2 l=20n m=64
Nlo_t lo_s ibias vdd vdd pmos_slvt nfin=2 l=60n m=64
Nlo_ld lo_d lo_d vss vss nmos_slvt nfin=2 l=60n m=32
Nlo_lo lo_o lo_d vss vss nmos_slvt nfin=2 l=60n m=32
Nlo_cs lo_x lo_o vss vss nmos_slvt nfin=2 l=60n m=32
Nlo_cl lo_x ibias vdd vdd pmos_slvt nfin=2 l=60n m=32
Nlo_ip lo_y lo_x vdd vdd pmos_lvt nfin=1 l=20n
Nlo_in lo_y lo_x vss vss nmos_lvt nfin=1 l=20n
Nlo_op dnen lo_y vdd vdd pmos_lvt nfin=2 l=20n
Nlo_on dnen lo_y vss vss nmos_lvt nfin=2 l=20n

* wire load
Cband0_b band0_b vss {wire_cap}
Cband1_b band1_b vss {wire_cap}
Cselb0 selb0 vss {wire_cap}
Cselb1 selb1 vss {wire_cap}
Cselb2 selb2 vss {wire_cap}
Cselb3 selb3 vss {wire_cap}
Csel0_x sel0_x vss {wire_cap}
Csel1_x sel1_x vss {wire_cap}
Csel2_x sel2_x vss {wire_cap}
Csel3_x sel3_x vss {wire_cap}
Crefa0 refa0 vss {wire_cap}
Crefa1 refa1 vss {wire_cap}
Crefa2 refa2 vss {wire_cap}
Crefa3 refa3 vss {wire_cap}
Crefs0 refs0 vss {wire_cap}
Crefs1 refs1 vss {wire_cap}
Crefs2 refs2 vss {wire_cap}
Crefs3 refs3 vss {wire_cap}
Cupa upa vss {wire_cap}
Cups ups vss {wire_cap}
Cupo upo vss {wire_cap}
Cdno dno vss {wire_cap}
Cdns dns vss {wire_cap}
Cdna dna vss {wire_cap}
Cdump dump vss {wire_cap}
Cvbn vbn vss {wire_cap}
Cvbnf_wire vbnf vss {wire_cap}
Crupa rupa vss {wire_cap}
Crups rups vss {wire_cap}
Crupo rupo vss {wire_cap}
Crep rep vss {wire_cap}
Ckick kick vss {wire_cap}
Crdno rdno vss {wire_cap}
Crdns rdns vss {wire_cap}
Crdna rdna vss {wire_cap}
Cra_d ra_d vss {wire_cap}
Cra_ref_wire ra_ref vss {wire_cap}
Cra_s ra_s vss {wire_cap}
Cra_o ra_o vss {wire_cap}
Cvbns vbns vss {wire_cap}
Cdan_d dan_d vss {wire_cap}
Cdan_s dan_s vss {wire_cap}
Cdap_d dap_d vss {wire_cap}
Cdap_s dap_s vss {wire_cap}
Cvhi vhi vss {wire_cap}
Cvlo vlo vss {wire_cap}
Chi_d hi_d vss {wire_cap}
Chi_o hi_o vss {wire_cap}
Chi_s hi_s vss {wire_cap}
Chi_x hi_x vss {wire_cap}
Chi_y hi_y vss {wire_cap}
Cupcut upcut vss {wire_cap}
Clo_d lo_d vss {wire_cap}
Clo_o lo_o vss {wire_cap}
Clo_s lo_s vss {wire_cap}
Clo_x lo_x vss {wire_cap}
Clo_y lo_y vss {wire_cap}
Cdnen dnen vss {wire_cap}
.ends charge_pump
