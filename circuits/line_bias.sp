* line_bias: vcntl to tail current, and a replica half-stage whose low level is vbp
.subckt line_bias vcntl vbn vbp vdd vss

* control current plus a floor, so that the line keeps a tail current at vcntl = 0
* rvt is nearly off at the window bottom and, with 2.5 kOhm of degeneration, rises about 2.5 times
* from the preset to the window top. The floor is about half the preset current, so the window
* bottom sets D(bottom) / D(preset) near 1.7.
Nctl sum vcntl deg vss nmos_rvt nfin=2 l=40n m=16
Rdeg deg vss {2.5k*rscale}
Rfloor sum vss {33k*rscale}

* 1:1 mirrors to the tail bias, 80 nm like the stage tails
Nsum sum sum vdd vdd pmos_lvt nfin=2 l=80n m=16
Nmirror vbn sum vdd vdd pmos_lvt nfin=2 l=80n m=16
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
.ends line_bias
