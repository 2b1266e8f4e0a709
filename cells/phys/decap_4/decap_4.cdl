* decap_4: gate-oxide decoupling, L = 1 um (long gates: most capacitance for the width,
* as the kit's decaps). NMOS gate on VDD over VSS diffusion, PMOS gate on VSS over VDD diffusion.
.SUBCKT decap_4 VDD VSS
MN0 VSS VDD VSS VSS sg13_lv_nmos w=0.60u l=1.00u ng=1 m=1
MP0 VDD VSS VDD VDD sg13_lv_pmos w=0.90u l=1.00u ng=1 m=1
.ENDS
