* inv_1: Y = !A. 1 finger(s) of Wn 0.64 / Wp 0.96 um (Wp/Wn 1.5, as the kit's inverters);
* drive grows by fingers only, so every inv_N has the same input-to-drive ratio per finger.
.SUBCKT inv_1 Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
.ENDS
