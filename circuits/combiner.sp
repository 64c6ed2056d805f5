* combiner: two levels of xor3 from phases 1 to 9, and the output buffers
.subckt combiner t1 t1_b t2 t2_b t3 t3_b t4 t4_b t5 t5_b t6 t6_b t7 t7_b t8 t8_b t9 t9_b
+ clk9_p clk9_n vdd vss

* three 3x clocks
* Inputs go to a, b and c in the order they switch, which the stack order inside xor3 assumes.
X147 t1 t1_b t4 t4_b t7 t7_b x147 x147_b vdd vss xor3
X258 t2 t2_b t5 t5_b t8 t8_b x258 x258_b vdd vss xor3
X369 t3 t3_b t6 t6_b t9 t9_b x369 x369_b vdd vss xor3

* 9x clock
Xout x147 x147_b x258 x258_b x369 x369_b y y_b vdd vss xor3

Xbuf_p y clk9_p vdd vss clock_buffer
Xbuf_n y_b clk9_n vdd vss clock_buffer

Cx147 x147 vss {wire_cap}
Cx147_b x147_b vss {wire_cap}
Cx258 x258 vss {wire_cap}
Cx258_b x258_b vss {wire_cap}
Cx369 x369 vss {wire_cap}
Cx369_b x369_b vss {wire_cap}
Cy y vss {wire_cap}
Cy_b y_b vss {wire_cap}
.ends combiner
