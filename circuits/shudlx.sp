* shudlx: x9 DLL clock multiplier, transistor top level
.subckt shudlx ckref band0 band1 override_enable preset clk9_p clk9_n ref_clk over under
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 vcntl vdd vss

* reference and line
Xref ckref ref_p ref_n ref_clk vdd vss reference_buffer
Xline ref_p ref_n vbn vbp band0 band1
+ o0_p o0_n o1_p o1_n o2_p o2_n o3_p o3_n o4_p o4_n o5_p o5_n o6_p o6_n o7_p o7_n o8_p o8_n o9_p o9_n
+ vdd vss delay_line
Xbias vcntl vbn vbp vdd vss line_bias

* level shifters: combiner tap, its complement and the timing tap of each phase
Xshift0 o0_p o0_n tap0 tap0_b phase0 vdd vss level_shifter
Xshift1 o1_p o1_n tap1 tap1_b phase1 vdd vss level_shifter
Xshift2 o2_p o2_n tap2 tap2_b phase2 vdd vss level_shifter
Xshift3 o3_p o3_n tap3 tap3_b phase3 vdd vss level_shifter
Xshift4 o4_p o4_n tap4 tap4_b phase4 vdd vss level_shifter
Xshift5 o5_p o5_n tap5 tap5_b phase5 vdd vss level_shifter
Xshift6 o6_p o6_n tap6 tap6_b phase6 vdd vss level_shifter
Xshift7 o7_p o7_n tap7 tap7_b phase7 vdd vss level_shifter
Xshift8 o8_p o8_n tap8 tap8_b phase8 vdd vss level_shifter
Xshift9 o9_p o9_n tap9 tap9_b phase9 vdd vss level_shifter

* sampling clock from phase 0, and its complement for the flag registers
Xclk phase0 clk vdd vss clock_buffer
Xclk_b tap0_b clk_b vdd vss clock_buffer
* phase 0 tap and latch loads, so that phase 0 and phase 9 see the same taps
* (an xor3 input held in a state that the combiner uses)
Xtap0 tap0 tap0_b vdd vss vss vdd tap0_load tap0_load_b vdd vss xor3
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

* x9 combiner and output buffers
Xcombiner tap1 tap1_b tap2 tap2_b tap3 tap3_b tap4 tap4_b tap5 tap5_b tap6 tap6_b tap7 tap7_b tap8 tap8_b tap9 tap9_b clk9_p clk9_n vdd vss combiner

* wire load of the top-level nets
Cw_ref_p ref_p vss {wire_cap}
Cw_ref_n ref_n vss {wire_cap}
Cw_vbn vbn vss {wire_cap}
Cw_vbp vbp vss {wire_cap}
Cw_clk clk vss {wire_cap}
Cw_clk_b clk_b vss {wire_cap}
Cw_arm arm vss {wire_cap}
Cw_up up vss {wire_cap}
Cw_up_b up_b vss {wire_cap}
Cw_down down vss {wire_cap}
Cw_down_b down_b vss {wire_cap}
Cw_ibias ibias vss {wire_cap}
Cw_tap0_load tap0_load vss {wire_cap}
Cw_tap0_load_b tap0_load_b vss {wire_cap}
Cw_q0_load q0_load vss {wire_cap}
Cw_o0_p o0_p vss {wire_cap}
Cw_o1_p o1_p vss {wire_cap}
Cw_o2_p o2_p vss {wire_cap}
Cw_o3_p o3_p vss {wire_cap}
Cw_o4_p o4_p vss {wire_cap}
Cw_o5_p o5_p vss {wire_cap}
Cw_o6_p o6_p vss {wire_cap}
Cw_o7_p o7_p vss {wire_cap}
Cw_o8_p o8_p vss {wire_cap}
Cw_o9_p o9_p vss {wire_cap}
Cw_o0_n o0_n vss {wire_cap}
Cw_o1_n o1_n vss {wire_cap}
Cw_o2_n o2_n vss {wire_cap}
Cw_o3_n o3_n vss {wire_cap}
Cw_o4_n o4_n vss {wire_cap}
Cw_o5_n o5_n vss {wire_cap}
Cw_o6_n o6_n vss {wire_cap}
Cw_o7_n o7_n vss {wire_cap}
Cw_o8_n o8_n vss {wire_cap}
Cw_o9_n o9_n vss {wire_cap}
Cw_tap0 tap0 vss {wire_cap}
Cw_tap1 tap1 vss {wire_cap}
Cw_tap2 tap2 vss {wire_cap}
Cw_tap3 tap3 vss {wire_cap}
Cw_tap4 tap4 vss {wire_cap}
Cw_tap5 tap5 vss {wire_cap}
Cw_tap6 tap6 vss {wire_cap}
Cw_tap7 tap7 vss {wire_cap}
Cw_tap8 tap8 vss {wire_cap}
Cw_tap9 tap9 vss {wire_cap}
Cw_tap0_b tap0_b vss {wire_cap}
Cw_tap1_b tap1_b vss {wire_cap}
Cw_tap2_b tap2_b vss {wire_cap}
Cw_tap3_b tap3_b vss {wire_cap}
Cw_tap4_b tap4_b vss {wire_cap}
Cw_tap5_b tap5_b vss {wire_cap}
Cw_tap6_b tap6_b vss {wire_cap}
Cw_tap7_b tap7_b vss {wire_cap}
Cw_tap8_b tap8_b vss {wire_cap}
Cw_tap9_b tap9_b vss {wire_cap}
Cw_phase0 phase0 vss {wire_cap}
Cw_phase1 phase1 vss {wire_cap}
Cw_phase2 phase2 vss {wire_cap}
Cw_phase3 phase3 vss {wire_cap}
Cw_phase4 phase4 vss {wire_cap}
Cw_phase5 phase5 vss {wire_cap}
Cw_phase6 phase6 vss {wire_cap}
Cw_phase7 phase7 vss {wire_cap}
Cw_phase8 phase8 vss {wire_cap}
Cw_phase9 phase9 vss {wire_cap}
Cw_dummy1 dummy1 vss {wire_cap}
Cw_dummy2 dummy2 vss {wire_cap}
Cw_dummy3 dummy3 vss {wire_cap}
Cw_dummy4 dummy4 vss {wire_cap}
Cw_dummy5 dummy5 vss {wire_cap}
Cw_dummy6 dummy6 vss {wire_cap}
Cw_dummy7 dummy7 vss {wire_cap}
Cw_dummy8 dummy8 vss {wire_cap}
Cw_dummy9 dummy9 vss {wire_cap}
.ends shudlx
