* dom_buf_1: footed domino buffer. dyn precharged by MP0 while CLK low; MN1 (A) over the foot MN0
* (CLK) discharges it while CLK high if A is high; keeper MPK (Y) holds dyn high, made weak
* by its length (0.64/0.65 um against the 0.42/0.13 NMOS pair); inverter Y = !dyn.
.SUBCKT dom_buf_1 Y A CLK VDD VSS
MP0 dyn CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN0 x1 CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN1 dyn A x1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MPK dyn Y VDD VDD sg13_lv_pmos w=0.64u l=0.65u ng=1 m=1
MN9 Y dyn VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP9 Y dyn VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
.ENDS
