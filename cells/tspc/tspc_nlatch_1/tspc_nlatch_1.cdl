* tspc_nlatch_1: non-precharged TSPC n-latch. Stage: clocked-NMOS inverter (C2MOS-like, TSPC
* n-block), qn = !D while CLK high, qn floats (held) while CLK low; output inverter Q = !qn.
* The clock device sits at the rail, D beside qn. Sizes as tspc_dffp_1 (n 0.42, p 0.64 um).
.SUBCKT tspc_nlatch_1 Q CLK D VDD VSS
MP1 qn D VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN1 qn D y VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN2 y CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN0 Q qn VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP0 Q qn VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
.ENDS
