* tspc_nlatch_1: non-precharged TSPC n-latch (Yuan-Svensson): two clocked-NMOS inverting stages.
* CLK high: n1 = !D, Q = !n1 = D. CLK low: n1 can only rise (which turns Q's pull-up off) and Q can
* only rise while n1 is low, so Q holds. The clocked NMOS sits beside each output.
* Sizes as tspc_dffp_1 (n 0.42, p 0.64 um); Q is a dynamic node while CLK is low.
.SUBCKT tspc_nlatch_1 Q CLK D VDD VSS
MP1 n1 D VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN2 n1 CLK x VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN1 x D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP3 Q n1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN4 Q CLK y VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN3 y n1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
.ENDS
