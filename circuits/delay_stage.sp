* delay_stage: differential stage with replica-biased symmetric load and switched band load
.subckt delay_stage in_p in_n out_p out_n vbn vbp skew_p skew_n band0 band1 vdd vss

* input pair: about 2 uA a fin at the preset, weak inversion, so a 0.3 V swing switches it fully
Npair_p out_n in_p tail vss nmos_lvt nfin=1 l=60n m=16
Npair_n out_p in_n tail vss nmos_lvt nfin=1 l=60n m=16

* tail: copy of the bias diode, 80 nm for flicker noise and output resistance
* The matched devices are built from one-fin units, because every unit draws its own 10 mV
* threshold offset whatever its fins and only the unit count averages it down. Nbias in line_bias
* is the same 32 fins as two-fin units and carries the same current.
Ntail tail vbn vss vss nmos_lvt nfin=1 l=80n m=32

* symmetric load: two equal halves, each with half the tail current at the low level
* rvt with 80 fins keeps both halves in weak inversion (0.3 V at 16 uA), so the vbp half acts as a
* current source and the diode as a sharp clamp. Edges then slew and settle within about 2.5 stage delays.
Ndiode_p out_p out_p vdd vdd pmos_rvt nfin=1 l=60n m=80
Ndiode_n out_n out_n vdd vdd pmos_rvt nfin=1 l=60n m=80
Nload_p out_p vbp vdd vdd pmos_rvt nfin=1 l=60n m=80
Nload_n out_n vbp vdd vdd pmos_rvt nfin=1 l=60n m=80

* base load: about 15 fF, which sets band 0
* Half of every load is inverted gate and half is capacitor. The gate part is about 20% lower at ss
* and 35% higher at ff, the capacitor follows cscale, and the tail current rises at both ss (hot)
* and ff, so the mix keeps the presets within about 12% of tt at both corners.
Nbase_p vss out_p vss vss nmos_lvt nfin=2 l=110n m=16
Nbase_n vss out_n vss vss nmos_lvt nfin=2 l=110n m=16
Cbase_p out_p vss {7.4f*cscale}
Cbase_n out_n vss {7.4f*cscale}

* band loads grounded through a switch on the band bit (bit 0 about 5.5 fF, bit 1 about 12.7 fF)
* With the bit low the load floats in series with the small switch parasitics.
* The 16-fin switches are about 0.5 kOhm, under 10 ps against their load.
Ncap0_p sw0_p out_p sw0_p vss nmos_lvt nfin=1 l=80n m=16
Ncap0_n sw0_n out_n sw0_n vss nmos_lvt nfin=1 l=80n m=16
Cband0_p out_p sw0_p {2.75f*cscale}
Cband0_n out_n sw0_n {2.75f*cscale}
Nsw0_p sw0_p band0 vss vss nmos_lvt nfin=1 l=20n m=16
Nsw0_n sw0_n band0 vss vss nmos_lvt nfin=1 l=20n m=16
Ncap1_p sw1_p out_p sw1_p vss nmos_lvt nfin=2 l=94n m=16
Ncap1_n sw1_n out_n sw1_n vss nmos_lvt nfin=2 l=94n m=16
Cband1_p out_p sw1_p {6.35f*cscale}
Cband1_n out_n sw1_n {6.35f*cscale}
Nsw1_p sw1_p band1 vss vss nmos_lvt nfin=1 l=20n m=16
Nsw1_n sw1_n band1 vss vss nmos_lvt nfin=1 l=20n m=16

* DC path of every switch node, so that an off load does not rest on its switch's leakage
* At 10 MOhm the off load's corner lies at 1 to 3 MHz, a hundred times below the slowest rate, so
* the load stays in series with the switch parasitics. The node sits at vss in both band states, so
* the resistors carry no DC current.
Rsw0_p sw0_p vss {10meg*rscale}
Rsw0_n sw0_n vss {10meg*rscale}
Rsw1_p sw1_p vss {10meg*rscale}
Rsw1_n sw1_n vss {10meg*rscale}

* duty skew sinks, mirrors of duty_bias's masters at a quarter of their units
* A current pulled from one output lowers both its levels, which moves the stage's rising and
* falling crossings apart. About 0.57 uA a side at zero skew (tt), 4% of a load half, and 0.1 V
* across the degeneration. A 10 mV unit offset over m = 8 moves a sink by 2.6%, 15 nA, so the
* two sinks spread one stage's D_fall - D_rise by about 0.4 ps rms at band 1's fastest rate,
* 0.7 ps at 400 MHz (tt) and 1.0 ps at band 2's slowest rate (ss).
Nskew_p out_p skew_p skew_src_p vss nmos_lvt nfin=1 l=60n m=8
Nskew_n out_n skew_n skew_src_n vss nmos_lvt nfin=1 l=60n m=8
Rskew_p skew_src_p vss {180k*rscale}
Rskew_n skew_src_n vss {180k*rscale}

Ctail tail vss {wire_cap}
Cskew_src_p skew_src_p vss {wire_cap}
Cskew_src_n skew_src_n vss {wire_cap}
Cout_p out_p vss {wire_cap}
Cout_n out_n vss {wire_cap}
Csw0_p sw0_p vss {wire_cap}
Csw0_n sw0_n vss {wire_cap}
Csw1_p sw1_p vss {wire_cap}
Csw1_n sw1_n vss {wire_cap}
.ends delay_stage
