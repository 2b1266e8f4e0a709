* tspc_platch_1: non-precharged TSPC p-latch, the dual of tspc_nlatch_1: two clocked-PMOS inverting
* stages. CLK low: n1 = !D, Q = D. CLK high: Q holds (each output can only fall, one way each).
* Sizes as tspc_dffn_1 (n 0.42, p 0.64 um); Q is a dynamic node while CLK is high.
.SUBCKT tspc_platch_1 Q CLK D VDD VSS
MN1 n1 D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP2 n1 CLK x VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MP1 x D VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN3 Q n1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP4 Q CLK y VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MP3 y n1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
.ENDS
