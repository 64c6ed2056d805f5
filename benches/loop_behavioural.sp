* shudlx behavioural loop, typical corner, 400 MHz
* Every block is behavioural: a line of ten first-order lags whose time constant follows the fitted
* tuning curve, XSPICE gates for the latches, decode and detector, and a B-source pump.

.param vdd=0.7 tref=2.5n
* band 3 tuning curve at tt, D = d_preset * exp(-(vcntl - v_preset) / v_slope)
.param d_preset=4.25n v_preset=0.35 v_slope=0.326
.param cfilt=1p icp=26u
.param cstage=10f

.csparam tstop=100n
.csparam tref={tref}

Vdd vdd 0 {vdd}
Vref ckref 0 pulse(0 {vdd} 1n 30p 30p {tref/2-30p} {tref})
Vpreset preset 0 pwl(0 {vdd} 3n {vdd} 3.03n 0)

* line: each stage is four sharpened lags of tau = D / (36 ln 2), short against the half period
* so that no edge is swallowed at the longest delay
.func tau(v) {d_preset*exp(-(v - v_preset)/v_slope)/(36*0.6931)}
.func sharp(x) {vdd/2*(1 + tanh(60*(x - vdd/2)))}
Bdrive0 s0 0 v = sharp(v(ckref))
.subckt lag in out vcntl
Bi1 0 m1 i = cstage*(v(in) - v(m1))/tau(v(vcntl))
C1 m1 0 {cstage}
Bs1 s1 0 v = sharp(v(m1))
Bi2 0 m2 i = cstage*(v(s1) - v(m2))/tau(v(vcntl))
C2 m2 0 {cstage}
Bs2 s2 0 v = sharp(v(m2))
Bi3 0 m3 i = cstage*(v(s2) - v(m3))/tau(v(vcntl))
C3 m3 0 {cstage}
Bs3 s3 0 v = sharp(v(m3))
Bi4 0 out i = cstage*(v(s3) - v(out))/tau(v(vcntl))
C4 out 0 {cstage}
.ends lag
.subckt shaper in out
Bo out 0 v = sharp(v(in))
.ends shaper
X0 s0 n0 vcntl lag
Xp0 n0 p0 shaper
X1 p0 n1 vcntl lag
Xp1 n1 p1 shaper
X2 p1 n2 vcntl lag
Xp2 n2 p2 shaper
X3 p2 n3 vcntl lag
Xp3 n3 p3 shaper
X4 p3 n4 vcntl lag
Xp4 n4 p4 shaper
X5 p4 n5 vcntl lag
Xp5 n5 p5 shaper
X6 p5 n6 vcntl lag
Xp6 n6 p6 shaper
X7 p6 n7 vcntl lag
Xp7 n7 p7 shaper
X8 p7 n8 vcntl lag
Xp8 n8 p8 shaper
X9 p8 n9 vcntl lag
Xp9 n9 p9 shaper

* phases and controls into the digital domain
Aadc [p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 preset vdd] [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 dpreset one] adc
.model adc adc_bridge(in_low=0.34 in_high=0.36 rise_delay=1p fall_delay=1p)
.model dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=5p fall_delay=5p)
.model inv d_inverter(rise_delay=5p fall_delay=5p)
.model and2 d_and(rise_delay=5p fall_delay=5p)
.model or2 d_or(rise_delay=5p fall_delay=5p)
.model nor2 d_nor(rise_delay=5p fall_delay=5p)

* sample latches on phase 0 rising
Aq1 d1 d0 NULL NULL q1 NULL dff
Aq2 d2 d0 NULL NULL q2 NULL dff
Aq3 d3 d0 NULL NULL q3 NULL dff
Aq4 d4 d0 NULL NULL q4 NULL dff
Aq5 d5 d0 NULL NULL q5 NULL dff
Aq6 d6 d0 NULL NULL q6 NULL dff
Aq7 d7 d0 NULL NULL q7 NULL dff
Aq8 d8 d0 NULL NULL q8 NULL dff

* decode
Along [q1 q2 q3] any123 or2
Aany6 [q1 q2 q3 q4 q5 q6] any16 or2
Aunderset any16 underset inv
Anot123 any123 none123 inv
Anot7 q7 nq7 inv
Aoclr1 [q7 none123] oclr1 and2
Aoverclr [oclr1 underset] overclr or2
Auclr1 [q6 nq7 none123] uclr1 and2
Aunderclr [uclr1 any123] underclr or2
Anoclr overclr noverclr inv
Anuclr underclr nunderclr inv
Aohold [over noverclr] ohold and2
Auhold [under nunderclr] uhold and2
Aonext [any123 ohold] onext0 or2
Aunext [underset uhold] unext0 or2
Aoen [onext0 one] onext and2
Auen [unext0 one] unext and2
Aflagany [onext unext] flagany or2
Aarmnext flagany armnext inv
Aclkb d0 clkb inv
Aover onext clkb NULL dpreset over NULL dff
Aunder unext clkb NULL dpreset under NULL dff
Aarm armnext clkb NULL dpreset arm NULL dff

* detector: two flip-flops with a delayed reset, held in reset until armed
.model andrst d_and(rise_delay=30p fall_delay=5p)
Anarm arm narm inv
Aboth [pu pd] both andrst
Arst [both narm] rst or2
Apu one d0 NULL rst pu NULL dff
Apd one d9 NULL rst pd NULL dff
Aoup [over d0] oup and2
Aodn [under d0] odn and2
Aup [pu oup] dup or2
Adn [pd odn] ddn or2
Anup dup nup inv
Andn ddn ndn inv
Adac [dup ddn nup ndn over under arm] [up down up_b down_b aover aunder aarm] dac
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

* pump with its window limiter, and the loop filter with the preset
.func win_up(v) {0.5*(1 - tanh((v - (vdd - 0.15))/0.01))}
.func win_dn(v) {0.5*(1 + tanh((v - 0.15)/0.01))}
Bpump 0 vcntl i = icp*(v(up)/vdd*win_up(v(vcntl)) - v(down)/vdd*win_dn(v(vcntl)))
Bpreset 0 vcntl i = 1m*v(preset)/vdd*(vdd/2 - v(vcntl))
Cfilt vcntl 0 {cfilt}
.ic v(vcntl)=0.35

.tran 2p 100n
.control
set num_threads=1
run
let sim_end = time[length(time)-1]
print sim_end
wrdata loop_behavioural.dat v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(vcntl) v(aover) v(aunder) v(up) v(down)
.endc
.end
