* shudlx: x9 DLL clock multiplier, transistor top level
.subckt shudlx ckref band0 band1 override_enable preset clk9_p clk9_n ref_clk over under
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 vcntl phase0_clock phase9_clock duty_release duty_zero vduty vdd vss

* reference and line
Xref ckref ref_p ref_n ref_clk vdd vss reference_buffer
Xline ref_p ref_n vbn vbp skew_p skew_n band0 band1
+ o0_p o0_n o1_p o1_n o2_p o2_n o3_p o3_n o4_p o4_n o5_p o5_n o6_p o6_n o7_p o7_n o8_p o8_n o9_p o9_n
+ vdd vss delay_line
Xbias vcntl vbn vbp vdd vss line_bias
Xduty_bias vduty skew_p skew_n vdd vss duty_bias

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

* phase 0 tap load, so that phase 0 and phase 9 see the same taps
* (an xor3 input held in a state that the combiner uses)
Xtap0 tap0 tap0_b vdd vss vss vdd tap0_load tap0_load_b vdd vss xor3

* samplers, decode, detectors, pumps and filter
Xcore phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 phase9 tap0_b
+ band0 band1 override_enable preset over under q1 q2 q3 q4 q5 q6 q7 q8 q9 vcntl phase0_clock phase9_clock
+ duty_release duty_zero vduty vdd vss loop_core

* x9 combiner and output buffers
Xcombiner tap1 tap1_b tap2 tap2_b tap3 tap3_b tap4 tap4_b tap5 tap5_b tap6 tap6_b tap7 tap7_b tap8 tap8_b tap9 tap9_b clk9_p clk9_n vdd vss combiner

* wire load of the top-level nets
Cw_ref_p ref_p vss {wire_cap}
Cw_ref_n ref_n vss {wire_cap}
Cw_vbn vbn vss {wire_cap}
Cw_vbp vbp vss {wire_cap}
Cw_skew_p skew_p vss {wire_cap}
Cw_skew_n skew_n vss {wire_cap}
Cw_tap0_load tap0_load vss {wire_cap}
Cw_tap0_load_b tap0_load_b vss {wire_cap}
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
.ends shudlx
