* sample_latch: rising-edge static C2MOS flip-flop
.subckt sample_latch d clk q vdd vss

* local clock
* one inverter of skew, taken up by the master sizing below
Nckb_p ckb clk vdd vdd pmos_lvt nfin=2 l=20n
Nckb_n ckb clk vss vss nmos_lvt nfin=2 l=20n

* input inverter
* It keeps clock kickback off the timing tap, and its delay offsets the phase 0 clock buffer so
* that a phase is sampled within a few ps of the phase 0 tap edge.
Nin_p x d vdd vdd pmos_lvt nfin=2 l=20n
Nin_n x d vss vss nmos_lvt nfin=2 l=20n

* master, transparent while clk is low
* The pull-down is cut off one inverter later than the pull-up, so a strong pull-up and a weak
* pull-down make rising and falling data equally late to capture.
Nm_pd mp x vdd vdd pmos_lvt nfin=3 l=20n
Nm_pc m clk mp vdd pmos_lvt nfin=3 l=20n
Nm_nc m ckb mn vss nmos_lvt nfin=1 l=20n
Nm_nd mn x vss vss nmos_lvt nfin=2 l=20n

* master keeper, on while clk is high
* regenerates a partly charged master node within the first half cycle
Nmb_p mb m vdd vdd pmos_lvt nfin=1 l=20n
Nmb_n mb m vss vss nmos_lvt nfin=1 l=20n
Nk_pd kp mb vdd vdd pmos_lvt nfin=1 l=20n
Nk_pc m ckb kp vdd pmos_lvt nfin=1 l=20n
Nk_nc m clk kn vss nmos_lvt nfin=1 l=20n
Nk_nd kn mb vss vss nmos_lvt nfin=1 l=20n

* slave, transparent while clk is high
Ns_pd sp m vdd vdd pmos_lvt nfin=2 l=20n
Ns_pc s ckb sp vdd pmos_lvt nfin=2 l=20n
Ns_nc s clk sn vss nmos_lvt nfin=2 l=20n
Ns_nd sn m vss vss nmos_lvt nfin=2 l=20n

* slave keeper, on while clk is low
* minimum size, so the slave overrides it
Nj_pd jp q vdd vdd pmos_lvt nfin=1 l=20n
Nj_pc s clk jp vdd pmos_lvt nfin=1 l=20n
Nj_nc s ckb jn vss nmos_lvt nfin=1 l=20n
Nj_nd jn q vss vss nmos_lvt nfin=1 l=20n

* output, one decode gate and the logic input
Nq_p q s vdd vdd pmos_lvt nfin=2 l=20n
Nq_n q s vss vss nmos_lvt nfin=2 l=20n

Cckb ckb vss {wire_cap}
Cx x vss {wire_cap}
Cmp mp vss {wire_cap}
Cmn mn vss {wire_cap}
Cm m vss {wire_cap}
Cmb mb vss {wire_cap}
Ckp kp vss {wire_cap}
Ckn kn vss {wire_cap}
Csp sp vss {wire_cap}
Csn sn vss {wire_cap}
Cs s vss {wire_cap}
Cjp jp vss {wire_cap}
Cjn jn vss {wire_cap}
.ends sample_latch
