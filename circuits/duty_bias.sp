* duty_bias: vduty to the line's duty skew, one current steered between two sink masters
.subckt duty_bias vduty skew_p skew_n vdd vss

* zero-skew level at vdd / 2, the same ratio as duty_pump's zero
Rzero_a vdd vzero {200k*rscale}
Rzero_b vzero vss {200k*rscale}

* tail, about 1.5 uA at tt, so the full steer moves each sink by 0.75 uA either way
Rtail vdd tail_bias {300k*rscale}
Ntail_diode tail_bias tail_bias vss vss nmos_lvt nfin=1 l=60n m=4
Ntail tail tail_bias vss vss nmos_lvt nfin=1 l=60n m=4

* steering pair
* slvt, so that at vdd / 2 and 0.665 V its sources still leave the tail about 0.1 V.
* Weak inversion steers the whole tail within about 0.15 V either side of the zero level.
Npair_p steer_p vduty tail vss nmos_slvt nfin=1 l=60n m=8
Npair_n steer_n vzero tail vss nmos_slvt nfin=1 l=60n m=8

* diode loads and their mirrors into the masters
Nload_p steer_p steer_p vdd vdd pmos_lvt nfin=1 l=60n m=4
Nmirror_p skew_p steer_p vdd vdd pmos_lvt nfin=1 l=60n m=4
Nload_n steer_n steer_n vdd vdd pmos_lvt nfin=1 l=60n m=4
Nmirror_n skew_n steer_n vdd vdd pmos_lvt nfin=1 l=60n m=4

* masters, the same unit and degeneration as each stage's sink
Nmaster_p skew_p skew_p src_p vss nmos_lvt nfin=1 l=60n m=4
Nmaster_n skew_n skew_n src_n vss nmos_lvt nfin=1 l=60n m=4
Rmaster_p src_p vss {130k*rscale}
Rmaster_n src_n vss {130k*rscale}

* Every stage's output edges couple into skew_p and skew_n through the sinks' drain capacitance.
* The caps hold the gates against that, and the 3 ns pole they make sits far above the duty loop.
Cskew_p skew_p vss {20f*cscale}
Cskew_n skew_n vss {20f*cscale}

Cvzero vzero vss {wire_cap}
Ctail_bias tail_bias vss {wire_cap}
Ctail tail vss {wire_cap}
Csteer_p steer_p vss {wire_cap}
Csteer_n steer_n vss {wire_cap}
Csrc_p src_p vss {wire_cap}
Csrc_n src_n vss {wire_cap}
.ends duty_bias
