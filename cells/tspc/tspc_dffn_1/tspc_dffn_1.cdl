* tspc_dffn_1: TSPC negative-edge D flip-flop, the dual of tspc_dffp_1 (every NMOS a PMOS, VSS a
* VDD), and an output inverter. Nodes: a (stage 1), b (stage 2, predischarged), qn (stage 3, !D).
* Sizing as tspc_dffp_1: n 0.42, p 0.64 um throughout (the stacks are now PMOS: slower, larger
* setup, the price of the dual).
.SUBCKT tspc_dffn_1 Q CLK D VDD VSS
* stage 1: clocked-NMOS inverter, transparent while CLK high
MM3 x1 D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MM2 a CLK x1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MM1 a D VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
* stage 2: predischarged while CLK high, evaluates b = !a on CLK low
MM6 b CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MM5 b a y1 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MM4 y1 CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
* stage 3: clocked-PMOS inverter, transparent while CLK low
MM7 qn b VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MM8 qn CLK y2 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MM9 y2 b VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
* output inverter
MN0 Q qn VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP0 Q qn VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
.ENDS
