* buf_2: X = A through two inverters; n1 is the inner node. stage 1 is small (input load ~ inv_1 x 2/3); stage 2 has two inv_1 fingers.
.SUBCKT buf_2 X A VDD VSS
MN0 n1 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP0 n1 A VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN1 X n1 VSS VSS sg13_lv_nmos w=1.28u l=0.13u ng=2 m=1
MP1 X n1 VDD VDD sg13_lv_pmos w=1.92u l=0.13u ng=2 m=1
.ENDS
