* charge_pump: current steering, replica-biased down source, window limiter
.subckt charge_pump up up_b down down_b ibias band0 band1 vcntl vdd vss

* Icp knob: Icp is about 96 / icp_ref_m times the ibias current. 24 gives about 19 uA at tt
* and 16 about 28 uA. Rref follows the knob so the degeneration drop stays matched.
.param icp_ref_m=24

* reference diode, ibias sinks its current
Nref ibias ibias refs vdd pmos_slvt nfin=2 l=60n m={icp_ref_m}
Rref vdd refs {192k/icp_ref_m*rscale}

* up source
* m=96 keeps the mirror in weak inversion (Vsg near 0.2 V) and averages the offset.
* 2k drops about 40 mV, enough degeneration for both mismatch and output resistance.
Nupcut upa upcut vdd vdd pmos_rvt nfin=2 l=20n m=16
Rup upa ups {2k*rscale}
Nupsrc upo ibias ups vdd pmos_slvt nfin=2 l=60n m=96
Nupon vcntl up_b upo vdd pmos_slvt nfin=2 l=20n m=8
Nupoff dump up upo vdd pmos_slvt nfin=2 l=20n m=8

* down source, mirror image of the up source
Ndnon vcntl down dno vss nmos_slvt nfin=2 l=20n m=8
Ndnoff dump down_b dno vss nmos_slvt nfin=2 l=20n m=8
Ndnsrc dno vbnf dns vss nmos_slvt nfin=2 l=60n m=96
Rdn dns dna {2k*rscale}
Ndncut dna dnen vss vss nmos_rvt nfin=2 l=20n m=16

* bias decoupling
* The down source takes vbn through a 20 ns low-pass, so switching kicks through its gate
* capacitance land on 1 pF rather than on the replica loop.
Rvbnf vbn vbnf {20k*rscale}
Cvbnf vbnf vss {1p*cscale}
* 200 fF lets the PTAT current settle ibias within a few ns of power-up
Cibias ibias vdd {200f*cscale}

* replica at quarter scale, switches held on
* The amplifier below sets vbn so that rep sits at vcntl. The down source then sinks what
* the up source gives at that same vcntl, whatever headroom is left at the window ends.
Nrupcut rupa vss vdd vdd pmos_rvt nfin=2 l=20n m=4
Rrup rupa rups {8k*rscale}
Nrupsrc rupo ibias rups vdd pmos_slvt nfin=2 l=60n m=24
Nrupon rep vss rupo vdd pmos_slvt nfin=2 l=20n m=2
Nrdnon rep vdd rdno vss nmos_slvt nfin=2 l=20n m=2
Nrdnsrc rdno vbn rdns vss nmos_slvt nfin=2 l=60n m=24
Rrdn rdns rdna {8k*rscale}
Nrdncut rdna vdd vss vss nmos_rvt nfin=2 l=20n m=4

* replica amplifier
* A PMOS gain stage feeds the vbn diode, which keeps vbn a valid bias at any vcntl. An OTA
* output would clamp at the pair's common source. The resistor tail still conducts at the
* bottom of the window. The gain stage is short and small to keep the ra_o pole well above
* the loop's crossover.
Nra_a ra_d vcntl ra_s vss nmos_slvt nfin=2 l=20n m=16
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
* Unity-gain follower of vcntl that must sink or source one Icp. The NMOS and PMOS pairs
* with resistor tails share the work across the window.
Ndan_a dan_d vcntl dan_s vss nmos_slvt nfin=2 l=20n m=16
Ndan_b dump dump dan_s vss nmos_slvt nfin=2 l=20n m=16
Rdan_t dan_s vss {8k*rscale}
Ndan_ld dan_d dan_d vdd vdd pmos_slvt nfin=2 l=20n m=16
Ndan_lo dump dan_d vdd vdd pmos_slvt nfin=2 l=20n m=16
Ndap_a dap_d vcntl dap_s vdd pmos_slvt nfin=2 l=20n m=16
Ndap_b dump dump dap_s vdd pmos_slvt nfin=2 l=20n m=16
Rdap_t vdd dap_s {8k*rscale}
Ndap_ld dap_d dap_d vss vss nmos_slvt nfin=2 l=20n m=16
Ndap_lo dump dap_d vss vss nmos_slvt nfin=2 l=20n m=16

* limiter references, about 0.125 V in from each rail
Rlim_top vdd vhi {55k*rscale}
Rlim_mid vhi vlo {190k*rscale}
Rlim_bot vlo vss {55k*rscale}

* upper comparator, upcut opens the up rail switch above vhi
* The gain stage copies the load device at half the tail current, so it trips where the
* pair balances and the threshold carries no systematic offset.
Nhi_a hi_d vhi hi_s vss nmos_slvt nfin=2 l=20n m=16
Nhi_b hi_o vcntl hi_s vss nmos_slvt nfin=2 l=20n m=16
Nhi_t hi_s vbn vss vss nmos_slvt nfin=2 l=60n m=16
Nhi_ld hi_d hi_d vdd vdd pmos_slvt nfin=2 l=60n m=8
Nhi_lo hi_o hi_d vdd vdd pmos_slvt nfin=2 l=60n m=8
Nhi_cs hi_x hi_o vdd vdd pmos_slvt nfin=2 l=60n m=8
Nhi_cl hi_x vbn vss vss nmos_slvt nfin=2 l=60n m=8
Nhi_ip hi_y hi_x vdd vdd pmos_lvt nfin=1 l=20n
Nhi_in hi_y hi_x vss vss nmos_lvt nfin=1 l=20n
Nhi_op upcut hi_y vdd vdd pmos_lvt nfin=2 l=20n
Nhi_on upcut hi_y vss vss nmos_lvt nfin=2 l=20n

* lower comparator, dnen opens the down rail switch below vlo
Nlo_a lo_d vlo lo_s vdd pmos_slvt nfin=2 l=20n m=16
Nlo_b lo_o vcntl lo_s vdd pmos_slvt nfin=2 l=20n m=16
Nlo_t lo_s ibias vdd vdd pmos_slvt nfin=2 l=60n m=16
Nlo_ld lo_d lo_d vss vss nmos_slvt nfin=2 l=60n m=8
Nlo_lo lo_o lo_d vss vss nmos_slvt nfin=2 l=60n m=8
Nlo_cs lo_x lo_o vss vss nmos_slvt nfin=2 l=60n m=8
Nlo_cl lo_x ibias vdd vdd pmos_slvt nfin=2 l=60n m=8
Nlo_ip lo_y lo_x vdd vdd pmos_lvt nfin=1 l=20n
Nlo_in lo_y lo_x vss vss nmos_lvt nfin=1 l=20n
Nlo_op dnen lo_y vdd vdd pmos_lvt nfin=2 l=20n
Nlo_on dnen lo_y vss vss nmos_lvt nfin=2 l=20n

* band inputs, unused so far, each loads one gate
Nband0 vss band0 vss vss nmos_lvt nfin=1 l=20n
Nband1 vss band1 vss vss nmos_lvt nfin=1 l=20n

* wire load
Crefs refs vss {wire_cap}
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
