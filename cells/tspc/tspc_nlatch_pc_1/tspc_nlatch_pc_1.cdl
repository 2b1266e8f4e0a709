* tspc_nlatch_pc_1: precharged TSPC n-latch = stages 2 and 3 of tspc_dffp_1; Q is the stage-3 output.
* CLK low: b precharged high, stage 3 off, Q holds. CLK high: b = !D (D may only rise while CLK is
* high: a fall after b discharged is not restored), Q = !b, Q = D. Sizes as tspc_dffp_1.
.SUBCKT tspc_nlatch_pc_1 Q CLK D VDD VSS
MM6 b CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MM5 b D y1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MM4 y1 CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MM7 Q b VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MM8 Q CLK y2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MM9 y2 b VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
.ENDS
