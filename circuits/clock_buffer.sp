* clock_buffer: two inverters, one 30 fF spine or nine latch clocks
.subckt clock_buffer in out vdd vss
* first stage kept small so that every timing tap sees the same light load
Nmid_p mid in vdd vdd pmos_lvt nfin=3 l=20n
Nmid_n mid in vss vss nmos_lvt nfin=2 l=20n
* fanout of about 4 into the spine driver
Nout_p out mid vdd vdd pmos_lvt nfin=12 l=20n
Nout_n out mid vss vss nmos_lvt nfin=8 l=20n
Cmid mid vss {wire_cap}
Cout out vss {wire_cap}
.ends clock_buffer
