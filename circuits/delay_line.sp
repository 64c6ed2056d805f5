* delay_line: stage 0 (phase 0) to stage 9, and a dummy stage 10 as the load of stage 9
.subckt delay_line in_p in_n vbn vbp skew_p skew_n band0 band1
+ o0_p o0_n o1_p o1_n o2_p o2_n o3_p o3_n o4_p o4_n
+ o5_p o5_n o6_p o6_n o7_p o7_n o8_p o8_n o9_p o9_n vdd vss
Xstage0 in_p in_n o0_p o0_n vbn vbp skew_p skew_n band0 band1 vdd vss delay_stage
Xstage1 o0_p o0_n o1_p o1_n vbn vbp skew_p skew_n band0 band1 vdd vss delay_stage
Xstage2 o1_p o1_n o2_p o2_n vbn vbp skew_p skew_n band0 band1 vdd vss delay_stage
Xstage3 o2_p o2_n o3_p o3_n vbn vbp skew_p skew_n band0 band1 vdd vss delay_stage
Xstage4 o3_p o3_n o4_p o4_n vbn vbp skew_p skew_n band0 band1 vdd vss delay_stage
Xstage5 o4_p o4_n o5_p o5_n vbn vbp skew_p skew_n band0 band1 vdd vss delay_stage
Xstage6 o5_p o5_n o6_p o6_n vbn vbp skew_p skew_n band0 band1 vdd vss delay_stage
Xstage7 o6_p o6_n o7_p o7_n vbn vbp skew_p skew_n band0 band1 vdd vss delay_stage
Xstage8 o7_p o7_n o8_p o8_n vbn vbp skew_p skew_n band0 band1 vdd vss delay_stage
Xstage9 o8_p o8_n o9_p o9_n vbn vbp skew_p skew_n band0 band1 vdd vss delay_stage

* dummy stage, so that stage 9 drives the same load as the others
Xdummy o9_p o9_n dummy_p dummy_n vbn vbp skew_p skew_n band0 band1 vdd vss delay_stage

* copy of a next-stage input pair as the dummy's own load
Nnext_p vdd dummy_p next_tail vss nmos_lvt nfin=1 l=60n m=16
Nnext_n vdd dummy_n next_tail vss nmos_lvt nfin=1 l=60n m=16
Nnext_tail next_tail vbn vss vss nmos_lvt nfin=2 l=80n m=16
Cdummy_p dummy_p vss {wire_cap}
Cdummy_n dummy_n vss {wire_cap}
Cnext_tail next_tail vss {wire_cap}
.ends delay_line
