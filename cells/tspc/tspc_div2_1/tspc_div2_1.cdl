* tspc_div2_1: divide-by-two: tspc_dffp_1 (Larsson-Svensson Fig. 2, M1-M9) with D = qn
* fed back inside the cell, and an output inverter: Q toggles on every CLK rise.
* Nodes: a (stage 1), b (stage 2), qn (stage 3 = the paper's output, fed back to D).
* Sizing: minimum-width-class stacks (n 0.42, p 0.64 um) keep the clock load at 4 small gates;
* the output inverter (same size) isolates stage 3 from the load.
.SUBCKT tspc_div2_1 Q CLK VDD VSS
* stage 1: clocked-PMOS inverter, transparent while CLK low
MM3 x1 qn VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MM2 a CLK x1 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MM1 a qn VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
* stage 2: precharged while CLK low, evaluates b = !a on CLK high
MM6 b CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MM5 b a y1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MM4 y1 CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
* stage 3: clocked-NMOS inverter, transparent while CLK high
MM7 qn b VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MM8 qn CLK y2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MM9 y2 b VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
* output inverter
MN0 Q qn VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP0 Q qn VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
.ENDS
