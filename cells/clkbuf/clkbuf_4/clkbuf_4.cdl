* clkbuf_4: X = A through two inverters; n1 is the inner node. Wp/Wn ~2.2 for balanced edges; stage-2 fanout 4.
.SUBCKT clkbuf_4 X A VDD VSS
MN0 n1 A VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
MP0 n1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN1 X n1 VSS VSS sg13_lv_nmos w=2.08u l=0.13u ng=4 m=1
MP1 X n1 VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4 m=1
.ENDS
