* tspc_platch_1: non-precharged TSPC p-latch, the dual of tspc_nlatch_1: clocked-PMOS inverter,
* qn = !D while CLK low, held while CLK high; output inverter Q = !qn. Sizes as tspc_dffn_1.
.SUBCKT tspc_platch_1 Q CLK D VDD VSS
MN1 qn D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP1 qn D y VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MP2 y CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN0 Q qn VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP0 Q qn VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
.ENDS
