* xor3: static complementary XOR3 and XNOR3, one three-high stack per minterm
.subckt xor3 a a_b b b_b c c_b y y_b vdd vss

* Each stack is ordered from the output down as the input that switches it in the combiner
* sequence, then the next and the one after it in the order a, b, c. A rotation of a, b, c
* maps the stacks onto each other, so every input sees the same load and depth.
* The minterms 000 and 111 have no stacks. The phases of a group never reach them in
* normal operation, and their stacks would put a at the top and c at the bottom of every
* stack they add, which skewed the 9x periods by 2% with ideal phases. The weak
* cross-coupled PMOS pair holds y and y_b at defined levels in those two states.

* y: pulled down on even parity, up on odd
Ny_n1_1 y a y_n1_1 vss nmos_lvt nfin=2 l=20n
Ny_n1_2 y_n1_1 b_b y_n1_2 vss nmos_lvt nfin=2 l=20n
Ny_n1_3 y_n1_2 c vss vss nmos_lvt nfin=2 l=20n
Ny_n2_1 y b y_n2_1 vss nmos_lvt nfin=2 l=20n
Ny_n2_2 y_n2_1 c_b y_n2_2 vss nmos_lvt nfin=2 l=20n
Ny_n2_3 y_n2_2 a vss vss nmos_lvt nfin=2 l=20n
Ny_n3_1 y c y_n3_1 vss nmos_lvt nfin=2 l=20n
Ny_n3_2 y_n3_1 a_b y_n3_2 vss nmos_lvt nfin=2 l=20n
Ny_n3_3 y_n3_2 b vss vss nmos_lvt nfin=2 l=20n
Ny_p1_1 y a y_p1_1 vdd pmos_lvt nfin=2 l=20n
Ny_p1_2 y_p1_1 b_b y_p1_2 vdd pmos_lvt nfin=2 l=20n
Ny_p1_3 y_p1_2 c vdd vdd pmos_lvt nfin=2 l=20n
Ny_p2_1 y b y_p2_1 vdd pmos_lvt nfin=2 l=20n
Ny_p2_2 y_p2_1 c_b y_p2_2 vdd pmos_lvt nfin=2 l=20n
Ny_p2_3 y_p2_2 a vdd vdd pmos_lvt nfin=2 l=20n
Ny_p3_1 y c y_p3_1 vdd pmos_lvt nfin=2 l=20n
Ny_p3_2 y_p3_1 a_b y_p3_2 vdd pmos_lvt nfin=2 l=20n
Ny_p3_3 y_p3_2 b vdd vdd pmos_lvt nfin=2 l=20n

* y_b: the same gate with every input complemented
Ny_b_n1_1 y_b a_b y_b_n1_1 vss nmos_lvt nfin=2 l=20n
Ny_b_n1_2 y_b_n1_1 b y_b_n1_2 vss nmos_lvt nfin=2 l=20n
Ny_b_n1_3 y_b_n1_2 c_b vss vss nmos_lvt nfin=2 l=20n
Ny_b_n2_1 y_b b_b y_b_n2_1 vss nmos_lvt nfin=2 l=20n
Ny_b_n2_2 y_b_n2_1 c y_b_n2_2 vss nmos_lvt nfin=2 l=20n
Ny_b_n2_3 y_b_n2_2 a_b vss vss nmos_lvt nfin=2 l=20n
Ny_b_n3_1 y_b c_b y_b_n3_1 vss nmos_lvt nfin=2 l=20n
Ny_b_n3_2 y_b_n3_1 a y_b_n3_2 vss nmos_lvt nfin=2 l=20n
Ny_b_n3_3 y_b_n3_2 b_b vss vss nmos_lvt nfin=2 l=20n
Ny_b_p1_1 y_b a_b y_b_p1_1 vdd pmos_lvt nfin=2 l=20n
Ny_b_p1_2 y_b_p1_1 b y_b_p1_2 vdd pmos_lvt nfin=2 l=20n
Ny_b_p1_3 y_b_p1_2 c_b vdd vdd pmos_lvt nfin=2 l=20n
Ny_b_p2_1 y_b b_b y_b_p2_1 vdd pmos_lvt nfin=2 l=20n
Ny_b_p2_2 y_b_p2_1 c y_b_p2_2 vdd pmos_lvt nfin=2 l=20n
Ny_b_p2_3 y_b_p2_2 a_b vdd vdd pmos_lvt nfin=2 l=20n
Ny_b_p3_1 y_b c_b y_b_p3_1 vdd pmos_lvt nfin=2 l=20n
Ny_b_p3_2 y_b_p3_1 a y_b_p3_2 vdd pmos_lvt nfin=2 l=20n
Ny_b_p3_3 y_b_p3_2 b_b vdd vdd pmos_lvt nfin=2 l=20n

* keeper for the unused states, long and single-fin so that it hardly slows an edge
Nkeep_y y y_b vdd vdd pmos_lvt nfin=1 l=40n
Nkeep_y_b y_b y vdd vdd pmos_lvt nfin=1 l=40n

Cy_n1_1 y_n1_1 vss {wire_cap}
Cy_n1_2 y_n1_2 vss {wire_cap}
Cy_n2_1 y_n2_1 vss {wire_cap}
Cy_n2_2 y_n2_2 vss {wire_cap}
Cy_n3_1 y_n3_1 vss {wire_cap}
Cy_n3_2 y_n3_2 vss {wire_cap}
Cy_p1_1 y_p1_1 vss {wire_cap}
Cy_p1_2 y_p1_2 vss {wire_cap}
Cy_p2_1 y_p2_1 vss {wire_cap}
Cy_p2_2 y_p2_2 vss {wire_cap}
Cy_p3_1 y_p3_1 vss {wire_cap}
Cy_p3_2 y_p3_2 vss {wire_cap}
Cy_b_n1_1 y_b_n1_1 vss {wire_cap}
Cy_b_n1_2 y_b_n1_2 vss {wire_cap}
Cy_b_n2_1 y_b_n2_1 vss {wire_cap}
Cy_b_n2_2 y_b_n2_2 vss {wire_cap}
Cy_b_n3_1 y_b_n3_1 vss {wire_cap}
Cy_b_n3_2 y_b_n3_2 vss {wire_cap}
Cy_b_p1_1 y_b_p1_1 vss {wire_cap}
Cy_b_p1_2 y_b_p1_2 vss {wire_cap}
Cy_b_p2_1 y_b_p2_1 vss {wire_cap}
Cy_b_p2_2 y_b_p2_2 vss {wire_cap}
Cy_b_p3_1 y_b_p3_1 vss {wire_cap}
Cy_b_p3_2 y_b_p3_2 vss {wire_cap}
.ends xor3
