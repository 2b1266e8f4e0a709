* die_loadsw: switch of one dummy-load unit. SEL = 1: transmission gate A <-> B on, clamp off;
* SEL = 0: gate off, the clamp NMOS (gate SELB) holds B at VSS. SELB = !SEL comes from outside.
.SUBCKT die_loadsw B A SEL SELB VDD VSS
MN0 A SEL B VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP0 A SELB B VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MN1 B SELB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ENDS
