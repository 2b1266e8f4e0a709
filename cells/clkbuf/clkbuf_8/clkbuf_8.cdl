* clkbuf_8: X = A through two inverters; n1 is the inner node. Wp/Wn ~2.2 for balanced edges; stage-2 fanout 4.
.SUBCKT clkbuf_8 X A VDD VSS
MN0 n1 A VSS VSS sg13_lv_nmos w=1.04u l=0.13u ng=2 m=1
MP0 n1 A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
MN1 X n1 VSS VSS sg13_lv_nmos w=4.16u l=0.13u ng=8 m=1
MP1 X n1 VDD VDD sg13_lv_pmos w=8.96u l=0.13u ng=8 m=1
.ENDS
