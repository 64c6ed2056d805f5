* duty_bias: vduty to the line's duty skew, one current steered between two sink masters
.subckt duty_bias vduty skew_p skew_n vdd vss

* zero-skew level at vdd / 2, the same ratio as duty_pump's zero
* The divider's own noise would reach every stage's sinks through the pair, so the cap holds
* vzero below about 1.6 MHz, where the duty loop corrects it. It settles in about 0.5 us.
Rzero_a vdd vzero {200k*rscale}
Rzero_b vzero vss {200k*rscale}
Czero vzero vss {1p*cscale}

* tail, 4.6 uA at tt (3.9 uA at ss, 6.1 uA at ff) from a 1:4 mirror
* Each master then moves by 2.2 uA either way and each stage sink by a quarter of that, which
* moves D_fall - D_rise of the line by at least 160 ps either way at 0.12 V from the zero level.
Rtail vdd tail_bias {410k*rscale}
Ntail_diode tail_bias tail_bias vss vss nmos_lvt nfin=1 l=60n m=4
Ntail tail tail_bias vss vss nmos_lvt nfin=1 l=60n m=16

* steering pair
* slvt in weak inversion, so that its sources leave the tail 0.2 V at 0.665 V and it steers
* nearly the whole tail at 0.12 V either side of the zero level.
Npair_p steer_p vduty tail vss nmos_slvt nfin=1 l=60n m=32
Npair_n steer_n vzero tail vss nmos_slvt nfin=1 l=60n m=32

* diode loads and their mirrors into the masters
Nload_p steer_p steer_p vdd vdd pmos_lvt nfin=1 l=60n m=16
Nmirror_p skew_p steer_p vdd vdd pmos_lvt nfin=1 l=60n m=16
Nload_n steer_n steer_n vdd vdd pmos_lvt nfin=1 l=60n m=16
Nmirror_n skew_n steer_n vdd vdd pmos_lvt nfin=1 l=60n m=16

* masters, four times each stage's sink at a quarter of its degeneration
* The masters run at four times the sink current, so the shot noise of this block reaches the
* sinks at half the share it would have at 1:1.
Nmaster_p skew_p skew_p src_p vss nmos_lvt nfin=1 l=60n m=32
Nmaster_n skew_n skew_n src_n vss nmos_lvt nfin=1 l=60n m=32
Rmaster_p src_p vss {45k*rscale}
Rmaster_n src_n vss {45k*rscale}

* Every stage's output edges couple into skew_p and skew_n through the sinks' drain capacitance,
* about 1 mV peak to peak at these caps. With the masters they make a time constant of about 5 ns,
* far faster than the duty loop.
Cskew_p skew_p vss {80f*cscale}
Cskew_n skew_n vss {80f*cscale}

Cvzero vzero vss {wire_cap}
Ctail_bias tail_bias vss {wire_cap}
Ctail tail vss {wire_cap}
Csteer_p steer_p vss {wire_cap}
Csteer_n steer_n vss {wire_cap}
Csrc_p src_p vss {wire_cap}
Csrc_n src_n vss {wire_cap}
.ends duty_bias
