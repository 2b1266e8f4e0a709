* tspc_dffr_1: tspc_dffp_1 (Larsson-Svensson Fig. 2, M1-M9) with asynchronous active-low RESET_B:
* MR1 pulls qn high (Q = 0), MR2 opens the stage-3 pull-down while RESET_B is low. Release RESET_B
* while CLK is low (stage 3 is transparent while CLK is high and would pass the last sampled D).
* Nodes: a (stage 1), b (stage 2), qn (stage 3 = the paper's output, !D).
* Sizing: minimum-width-class stacks (n 0.42, p 0.64 um) keep the clock load at 4 small gates;
* the output inverter (same size) isolates stage 3 from the load.
.SUBCKT tspc_dffr_1 Q CLK D RESET_B VDD VSS
* stage 1: clocked-PMOS inverter, transparent while CLK low
MM3 x1 D VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MM2 a CLK x1 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MM1 a D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
* stage 2: precharged while CLK low, evaluates b = !a on CLK high
MM6 b CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MM5 b a y1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MM4 y1 CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
* stage 3: clocked-NMOS inverter, transparent while CLK high
MM7 qn b VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MM8 qn CLK y2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MM9 y2 b y3 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
* reset
MR2 y3 RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MR1 qn RESET_B VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
* output inverter
MN0 Q qn VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP0 Q qn VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
.ENDS
