* pump bench: charge pump currents by band over the control window, limiter, charge per pulse, bias settling

vdd vdd 0 {vdd}
vhigh on 0 {vdd}
vcscale cs 0 {cscale}

* dc: vcntl held by vc, one pump with up asserted and one with down asserted
* In the transient vc rises by 130 mV, as after the override, and the down current is read
* against the up current.
vc vc 0 dc 0.2 pwl(0 0.2 5n 0.2 6n 0.33)
vmu vc cu 0
vmd vc cd 0
vband0 b0 0 0
vband1 b1 0 0
xbias_up ibias_up vdd 0 ptat_bias
* the bias current into the up pump, for the band mirror ratio Icp / ibias
vmib ibias_up_pump ibias_up 0
xpump_up on 0 0 on ibias_up_pump b0 b1 cu vdd 0 charge_pump
xbias_dn ibias_dn vdd 0 ptat_bias
xpump_dn 0 on on 0 ibias_dn b0 b1 cd vdd 0 charge_pump

* transient in band 3: 0.5 ns up, 0.5 ns down, then a 30 ps overlap of both into the loop filter
vddt vddt 0 {vdd}
vpreset preset 0 pwl(0 {vdd} 2n {vdd} 2.02n 0)
vup up 0 pwl(0 0 4n 0 4.02n {vdd} 4.52n {vdd} 4.54n 0 12n 0 12.02n {vdd} 12.05n {vdd} 12.07n 0)
vup_b up_b 0 pwl(0 {vdd} 4n {vdd} 4.02n 0 4.52n 0 4.54n {vdd} 12n {vdd} 12.02n 0 12.05n 0 12.07n {vdd})
vdown down 0 pwl(0 0 8n 0 8.02n {vdd} 8.52n {vdd} 8.54n 0 12n 0 12.02n {vdd} 12.05n {vdd} 12.07n 0)
vdown_b down_b 0 pwl(0 {vdd} 8n {vdd} 8.02n 0 8.52n 0 8.54n {vdd} 12n {vdd} 12.02n 0 12.05n 0 12.07n {vdd})
xbias_tr ibias_tr vddt 0 ptat_bias
xpump_tr up up_b down down_b ibias_tr vddt vddt vcntl vddt 0 charge_pump
xfilter vcntl preset vddt 0 loop_filter

.control
set num_threads=1
* Every op and the first point of each sweep start from nothing, and dynamic gmin stepping took
* about 4000 iterations for each. Source stepping alone finds the same point in less than half,
* and the figures agree to 0.001% of Icp at tt, ss and ff.
option method=trap itl1=500 itl2=500 gminsteps=0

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
* the loop filter holds 3.7 pF scaled by cscale
let cap_pf = 3.7*v(cs)
set cap_pf = "$&cap_pf"
* the transient set is unpowered during the sweeps, which otherwise failed to converge
alter vddt 0

* dc sweep of each band
foreach band 0 1 2 3
  let bit0 = $band - 2*floor($band/2)
  let bit1 = floor($band/2)
  let vbit0 = bit0*$vsupply
  let vbit1 = bit1*$vsupply
  alter vband0 $&vbit0
  alter vband1 $&vbit1
  dc vc 0.05 $vsweep_top 0.01

  let iup = -i(vmu)*1e6
  let idn = i(vmd)*1e6
  meas dc iup_mid find iup at=$vmid
  meas dc idn_mid find idn at=$vmid
  let mismatch = 200*abs(iup - idn)/(iup + idn)
  meas dc mismatch_worst max mismatch from=0.15 to=$vwin_top
  let icp = (iup_mid + idn_mid)/2
  set icp_$band = "$&icp"
  let ib = i(vmib)*1e6
  meas dc ib_mid find ib at=$vmid
  let ratio = iup_mid/ib_mid
  set ratio_$band = "$&ratio"
  set mismatch_$band = "$&mismatch_worst"

  * limiter: the cut side just outside the window, and where each side falls to half
  meas dc idn_below find idn at=0.1
  meas dc iup_above find iup at=$vabove
  let half = icp/2
  set half = "$&half"
  meas dc limit_low when idn=$half rise=1
  meas dc limit_high when iup=$half fall=1
  let below = 100*abs(idn_below)/icp
  let above = 100*abs(iup_above)/icp
  set below_$band = "$&below"
  set above_$band = "$&above"
  set limit_low_$band = "$&limit_low"
  set limit_high_$band = "$&limit_high"
end

* figures by band, and the worst
let icp_band0_ua = $icp_0
let icp_band1_ua = $icp_1
let icp_band2_ua = $icp_2
let icp_band3_ua = $icp_3
let mismatch_band0_pct = $mismatch_0
let mismatch_band1_pct = $mismatch_1
let mismatch_band2_pct = $mismatch_2
let mismatch_band3_pct = $mismatch_3
print icp_band0_ua icp_band1_ua icp_band2_ua icp_band3_ua
let mirror_band0 = $ratio_0
let mirror_band1 = $ratio_1
let mirror_band2 = $ratio_2
let mirror_band3 = $ratio_3
print mirror_band0 mirror_band1 mirror_band2 mirror_band3
* Icp is 192 / weight times ibias by design, with the band weights 20, 24, 30 and 38 of the
* architecture typed in here, so a weight written wrong in the pump shows as a mirror error
let mirror_error0 = 100*abs(mirror_band0*20/192 - 1)
let mirror_error1 = 100*abs(mirror_band1*24/192 - 1)
let mirror_error2 = 100*abs(mirror_band2*30/192 - 1)
let mirror_error3 = 100*abs(mirror_band3*38/192 - 1)
let mirror_error_pct = max(max(mirror_error0, mirror_error1), max(mirror_error2, mirror_error3))
print mirror_error_pct
print mismatch_band0_pct mismatch_band1_pct mismatch_band2_pct mismatch_band3_pct
let pump_mismatch_pct = max(max(mismatch_band0_pct, mismatch_band1_pct), max(mismatch_band2_pct, mismatch_band3_pct))
print pump_mismatch_pct
let icp_ua = icp_band3_ua
let idn_below_pct = max(max($below_0, $below_1), max($below_2, $below_3))
let iup_above_pct = max(max($above_0, $above_1), max($above_2, $above_3))
print icp_ua idn_below_pct iup_above_pct
let limit_low_band0_v = $limit_low_0
let limit_low_band3_v = $limit_low_3
let limit_high_below_vdd_band0 = $vsupply - $limit_high_0
let limit_high_below_vdd_band3 = $vsupply - $limit_high_3
let limit_low_v = max(max($limit_low_0, $limit_low_1), max($limit_low_2, $limit_low_3))
let limit_high_below_vdd = $vsupply - min(min($limit_high_0, $limit_high_1), min($limit_high_2, $limit_high_3))
print limit_low_v limit_high_below_vdd
print limit_low_band0_v limit_low_band3_v limit_high_below_vdd_band0 limit_high_below_vdd_band3

* charge per pulse on the loop filter, band 3
alter vddt $vsupply
alter vband0 $vsupply
alter vband1 $vsupply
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

* vcntl step, band 3
* The up source follows the step at once, the down source only as fast as its gate bias.
* down_settle_ns runs from the start of the step until the two last agree within 2%. The
* transient set stays powered. Unpowered, it slowed this run past the bench's time-out.
tran 10p 50n 0 100p
let iup_step = -i(vmu)
let idn_step = i(vmd)
let step_gap = 200*abs(iup_step - idn_step)/(iup_step + idn_step)
meas tran gap_end find step_gap at=49n
meas tran gap_10ns find step_gap at=16n
meas tran gap_last when step_gap=2 cross=last
let down_settle_ns = 1e9*(gap_last - 5n)
* a gap that never closes counts as the whole run
if gap_end > 2
  let down_settle_ns = 45
end
let down_gap_10ns_pct = gap_10ns
print down_settle_ns down_gap_10ns_pct
let step_end = time[length(time)-1]
print step_end
.endc
.end
