* tiehi: HI = 1. The diode-connected NMOS holds n1 at VSS; the PMOS it gates ties HI to VDD,
* so no gate connects straight to a rail.
.SUBCKT tiehi HI VDD VSS
MN0 n1 n1 VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
MP0 HI n1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
.ENDS
