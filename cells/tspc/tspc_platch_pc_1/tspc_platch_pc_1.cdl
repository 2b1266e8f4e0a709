* tspc_platch_pc_1: predischarged TSPC p-latch = stages 2 and 3 of tspc_dffn_1; Q is the stage-3 output.
* CLK high: b predischarged low, stage 3 off, Q holds. CLK low: b = !D (D may only fall while CLK
* is low), Q = !b, Q = D. Sizes as tspc_dffn_1.
.SUBCKT tspc_platch_pc_1 Q CLK D VDD VSS
MM6 b CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MM5 b D y1 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MM4 y1 CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MM7 Q b VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MM8 Q CLK y2 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MM9 y2 b VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
.ENDS
