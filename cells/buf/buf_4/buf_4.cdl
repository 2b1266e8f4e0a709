* buf_4: X = A through two inverters; n1 is the inner node. stage 1 is an inv_1 (fanout 4 onto stage 2).
.SUBCKT buf_4 X A VDD VSS
MN0 n1 A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP0 n1 A VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MN1 X n1 VSS VSS sg13_lv_nmos w=2.56u l=0.13u ng=4 m=1
MP1 X n1 VDD VDD sg13_lv_pmos w=3.84u l=0.13u ng=4 m=1
.ENDS
