* loop_core: samplers, self-correcting decode, and the detectors, pumps and filters of both loops
* clk and dummy9 also clock the control logic's Gray counters on phase 0 and phase 9.
.subckt loop_core phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 phase9 tap0_b
+ band0 band1 override_enable preset over under q1 q2 q3 q4 q5 q6 q7 q8 q9 vcntl clk dummy9
+ duty_release duty_zero vduty vdd vss

* sampling clock from phase 0, and its complement for the flag registers
Xclk phase0 clk vdd vss clock_buffer
Xclk_b tap0_b clk_b vdd vss clock_buffer
* phase 0 latch load, so that phase 0 and phase 9 see the same taps
Xlatch0 phase0 clk q0_load vdd vss sample_latch

* samplers, each timing tap with the same dummy buffer as phase 0's clock buffer
Xlatch1 phase1 clk q1 vdd vss sample_latch
Xdummy1 phase1 dummy1 vdd vss clock_buffer
Xlatch2 phase2 clk q2 vdd vss sample_latch
Xdummy2 phase2 dummy2 vdd vss clock_buffer
Xlatch3 phase3 clk q3 vdd vss sample_latch
Xdummy3 phase3 dummy3 vdd vss clock_buffer
Xlatch4 phase4 clk q4 vdd vss sample_latch
Xdummy4 phase4 dummy4 vdd vss clock_buffer
Xlatch5 phase5 clk q5 vdd vss sample_latch
Xdummy5 phase5 dummy5 vdd vss clock_buffer
Xlatch6 phase6 clk q6 vdd vss sample_latch
Xdummy6 phase6 dummy6 vdd vss clock_buffer
Xlatch7 phase7 clk q7 vdd vss sample_latch
Xdummy7 phase7 dummy7 vdd vss clock_buffer
Xlatch8 phase8 clk q8 vdd vss sample_latch
Xdummy8 phase8 dummy8 vdd vss clock_buffer
Xlatch9 phase9 clk q9 vdd vss sample_latch
Xdummy9 phase9 dummy9 vdd vss clock_buffer

* self-correcting decode, detector, pump and filter
Xdecode q1 q2 q3 q4 q5 q6 q7 q8 clk clk_b override_enable preset over under arm vdd vss decode
Xdetector phase0 phase9 arm over under up up_b down down_b vdd vss phase_detector
Xpump up up_b down down_b ibias band0 band1 vcntl vdd vss charge_pump
Xptat ibias vdd vss ptat_bias
Xfilter vcntl preset vdd vss loop_filter

* duty loop on the falling edges of phase 0 and phase 9
* One inverter on each timing tap, the size of the clock buffer's first stage, so the two taps
* keep equal and light loads.
Nduty_ref_p duty_ref phase0 vdd vdd pmos_lvt nfin=3 l=20n
Nduty_ref_n duty_ref phase0 vss vss nmos_lvt nfin=2 l=20n
Nduty_fb_p duty_fb phase9 vdd vdd pmos_lvt nfin=3 l=20n
Nduty_fb_n duty_fb phase9 vss vss nmos_lvt nfin=2 l=20n
Xduty_detector duty_ref duty_fb arm duty_up duty_up_b duty_down duty_down_b vdd vss duty_detector
Xduty_pump duty_up duty_up_b duty_down duty_down_b duty_release duty_zero vduty vdd vss duty_pump

* wire load of the core's nets
Cw_clk clk vss {wire_cap}
Cw_clk_b clk_b vss {wire_cap}
Cw_arm arm vss {wire_cap}
Cw_up up vss {wire_cap}
Cw_up_b up_b vss {wire_cap}
Cw_down down vss {wire_cap}
Cw_down_b down_b vss {wire_cap}
Cw_ibias ibias vss {wire_cap}
Cw_q0_load q0_load vss {wire_cap}
Cw_dummy1 dummy1 vss {wire_cap}
Cw_dummy2 dummy2 vss {wire_cap}
Cw_dummy3 dummy3 vss {wire_cap}
Cw_dummy4 dummy4 vss {wire_cap}
Cw_dummy5 dummy5 vss {wire_cap}
Cw_dummy6 dummy6 vss {wire_cap}
Cw_dummy7 dummy7 vss {wire_cap}
Cw_dummy8 dummy8 vss {wire_cap}
Cw_dummy9 dummy9 vss {wire_cap}
Cw_duty_ref duty_ref vss {wire_cap}
Cw_duty_fb duty_fb vss {wire_cap}
Cw_duty_up duty_up vss {wire_cap}
Cw_duty_up_b duty_up_b vss {wire_cap}
Cw_duty_down duty_down vss {wire_cap}
Cw_duty_down_b duty_down_b vss {wire_cap}
.ends loop_core
