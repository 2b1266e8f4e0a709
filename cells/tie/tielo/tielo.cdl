* tielo: LO = 0. The diode-connected PMOS holds n1 at VDD; the NMOS it gates ties LO to VSS.
.SUBCKT tielo LO VDD VSS
MP0 n1 n1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN0 LO n1 VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
.ENDS
