* clkbuf_1: X = A through two inverters; n1 is the inner node. Wp/Wn ~2.2 in both stages for equal rise and fall delay (clock trees).
.SUBCKT clkbuf_1 X A VDD VSS
MN0 n1 A VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
MP0 n1 A VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
MN1 X n1 VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
MP1 X n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
