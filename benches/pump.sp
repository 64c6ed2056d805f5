* pump bench: charge pump currents over the control window, limiter and charge per pulse

vdd vdd 0 {vdd}
vhigh on 0 {vdd}
vcscale cs 0 {cscale}

* dc: vcntl held by vc, one pump with up asserted and one with down asserted
vc vc 0 {vdd/2}
vmu vc cu 0
vmd vc cd 0
xbias_up ibias_up vdd 0 ptat_bias
xpump_up on 0 0 on ibias_up 0 0 cu vdd 0 charge_pump
xbias_dn ibias_dn vdd 0 ptat_bias
xpump_dn 0 on on 0 ibias_dn 0 0 cd vdd 0 charge_pump

* transient: 0.5 ns up, 0.5 ns down, then a 30 ps overlap of both into the loop filter
vddt vddt 0 {vdd}
vpreset preset 0 pwl(0 {vdd} 2n {vdd} 2.02n 0)
vup up 0 pwl(0 0 4n 0 4.02n {vdd} 4.52n {vdd} 4.54n 0 12n 0 12.02n {vdd} 12.05n {vdd} 12.07n 0)
vup_b up_b 0 pwl(0 {vdd} 4n {vdd} 4.02n 0 4.52n 0 4.54n {vdd} 12n {vdd} 12.02n 0 12.05n 0 12.07n {vdd})
vdown down 0 pwl(0 0 8n 0 8.02n {vdd} 8.52n {vdd} 8.54n 0 12n 0 12.02n {vdd} 12.05n {vdd} 12.07n 0)
vdown_b down_b 0 pwl(0 {vdd} 8n {vdd} 8.02n 0 8.52n 0 8.54n {vdd} 12n {vdd} 12.02n 0 12.05n 0 12.07n {vdd})
xbias_tr ibias_tr vddt 0 ptat_bias
xpump_tr up up_b down down_b ibias_tr 0 0 vcntl vddt 0 charge_pump
xfilter vcntl preset vddt 0 loop_filter

.control
set num_threads=1
option method=trap itl1=500 itl2=500

* window ends from the corner supply
op
let vsupply = v(vdd)
let vmid = vsupply/2
let vwin_top = vsupply - 0.15
let vabove = vsupply - 0.1
let vsweep_top = vsupply - 0.05
set vsupply = "$&vsupply"
set vmid = "$&vmid"
set vwin_top = "$&vwin_top"
set vabove = "$&vabove"
set vsweep_top = "$&vsweep_top"
set cap_pf = "$&v(cs)"
* the transient set is unpowered during the sweep, which otherwise failed to converge
alter vddt 0
dc vc 0.05 $vsweep_top 0.005

let iup = -i(vmu)*1e6
let idn = i(vmd)*1e6
meas dc iup_lo_ua find iup at=0.15
meas dc idn_lo_ua find idn at=0.15
meas dc iup_mid_ua find iup at=$vmid
meas dc idn_mid_ua find idn at=$vmid
meas dc iup_hi_ua find iup at=$vwin_top
meas dc idn_hi_ua find idn at=$vwin_top
let mismatch = 200*abs(iup - idn)/(iup + idn)
meas dc mismatch_worst max mismatch from=0.15 to=$vwin_top
let pump_mismatch_pct = mismatch_worst
print pump_mismatch_pct

* limiter: the cut side just outside the window, and where each side falls to half
meas dc idn_below_ua find idn at=0.1
meas dc iup_above_ua find iup at=$vabove
let icp_ua = (iup_mid_ua + idn_mid_ua)/2
let half = icp_ua/2
set half = "$&half"
let idn_below_pct = 100*abs(idn_below_ua)/icp_ua
let iup_above_pct = 100*abs(iup_above_ua)/icp_ua
print icp_ua idn_below_pct iup_above_pct
meas dc limit_low_v when idn=$half rise=1
meas dc limit_high_v when iup=$half fall=1
let limit_high_below_vdd = $vsupply - limit_high_v
print limit_high_below_vdd

* charge per pulse on the loop filter
alter vddt $vsupply
tran 2p 16n
meas tran v_before_up find v(vcntl) at=3.9n
meas tran v_before_dn find v(vcntl) at=7.9n
meas tran v_before_ov find v(vcntl) at=11.9n
meas tran v_end find v(vcntl) at=15.9n
meas tran supply_ua avg i(vddt) from=14n to=16n
let step_up_mv = 1000*(v_before_dn - v_before_up)
let step_dn_mv = 1000*(v_before_ov - v_before_dn)
let charge_up_fc = step_up_mv*$cap_pf
let charge_dn_fc = -step_dn_mv*$cap_pf
let step_mismatch_pct = 200*abs(step_up_mv + step_dn_mv)/(step_up_mv - step_dn_mv)
let overlap_step_mv = 1000*(v_end - v_before_ov)
let block_supply_ua = -1e6*supply_ua
print step_up_mv step_dn_mv charge_up_fc charge_dn_fc step_mismatch_pct overlap_step_mv block_supply_ua
let sim_end = time[length(time)-1]
print sim_end
.endc
.end
