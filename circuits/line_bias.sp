* line_bias: vcntl to tail current, and a replica half-stage whose low level is vbp
.subckt line_bias vcntl vbn vbp vdd vss

* control current plus a floor, so that the line keeps a tail current at vcntl = 0
* rvt is nearly off at the window bottom and, with 2.5 kOhm of degeneration, rises about 2.5 times
* from the preset to the window top. The floor is about half the preset current, so the window
* bottom sets D(bottom) / D(preset) near 1.7.
Nctl sum vcntl deg vss nmos_rvt nfin=2 l=40n m=16
Rdeg deg vss {2.5k*rscale}

* floor reference
* The floor must not follow the supply, because the stage delay goes as one over the tail current.
* Rref carries Vsg(Nref) / Rref, about 14 uA at tt, and the loop through Nfol and Ncopy holds it
* there whatever the supply. Cgn filters the noise of the reference and of Ndiode above about 30 MHz.
Rref vdd ga {20k*rscale}
Nref gb ga vdd vdd pmos_lvt nfin=2 l=80n m=16
Nfol gn gb ga vdd pmos_slvt nfin=2 l=80n m=32
Ndiode gn gn vss vss nmos_rvt nfin=2 l=80n m=16
Ncopy gb gn vss vss nmos_rvt nfin=2 l=80n m=16
Cgn gn vss {2p*cscale}

* floor output
* sum sits one Vsg below vdd and rides on the supply. The wider slvt device shares Nfloor's gate and
* holds fc near 0.16 V, so the ride does not reach Nfloor. A longer channel would not do it, since
* ASAP7 devices of 80 nm and 1 um both move about 0.2% for 10 mV more Vds.
Nfloor fc gn vss vss nmos_rvt nfin=2 l=80n m=16
Ncas sum gn fc vss nmos_slvt nfin=2 l=80n m=32

* start-up
* With the reference dead, the weak pull-up drives start high and Nstart pulls gb low, which turns
* Nfol on. Once the reference runs, Nsense holds start near vss.
Npullup start vss vdd vdd pmos_rvt nfin=1 l=200n
Nsense start gn vss vss nmos_rvt nfin=2 l=80n m=16
Nstart gb start vss vss nmos_lvt nfin=1 l=20n

* 1:1 mirrors to the tail bias, 80 nm like the stage tails
* Both halves are cascoded from gb, which sits two Vsg below vdd and follows it, so Nsum and Nmirror
* keep equal drain voltages (about 0.2 V at tt) and their ratio does not move with the supply.
Nsum ms sum vdd vdd pmos_lvt nfin=2 l=80n m=16
Nsum_cas sum gb ms vdd pmos_slvt nfin=2 l=80n m=16
Nmirror mc sum vdd vdd pmos_lvt nfin=2 l=80n m=16
Nmirror_cas vbn gb mc vdd pmos_slvt nfin=2 l=80n m=16
Nbias vbn vbn vss vss nmos_lvt nfin=2 l=80n m=16
Cbn vbn vss {500f*cscale}

* replica half-stage with its input fully on, devices as in the stage
* Both load halves are diode connected, so vbp sits at the low level where each half carries half
* the tail current. The swing is then vdd - vbp, 0.28 V to 0.34 V over the window at tt, and no
* amplifier is needed.
Nrep_tail rtail vbn vss vss nmos_lvt nfin=2 l=80n m=16
Nrep_in vbp vdd rtail vss nmos_lvt nfin=1 l=60n m=16
Nrep_diode vbp vbp vdd vdd pmos_rvt nfin=5 l=60n m=16
Nrep_load vbp vbp vdd vdd pmos_rvt nfin=5 l=60n m=16
Cbp vbp vdd {500f*cscale}

Cdeg deg vss {wire_cap}
Csum sum vss {wire_cap}
Crtail rtail vss {wire_cap}
Cga ga vss {wire_cap}
Cgn_wire gn vss {wire_cap}
Cgb gb vss {wire_cap}
Cfc fc vss {wire_cap}
Cms ms vss {wire_cap}
Cmc mc vss {wire_cap}
Cstart start vss {wire_cap}
.ends line_bias
