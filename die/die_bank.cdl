* die_bank: the switchable clock load on CK. Unit 0 is always on CK. Units 1-15 each hang on CK
* behind a die_loadsw (transmission gate, clamp to VSS while off): units 1-3 switched by SEL0,
* 4-7 by SEL1, 8-15 by SEL2, each select with its own inv_1 for SELB.
* Fanout (units on CK) = 1 + 3 SEL0 + 4 SEL1 + 8 SEL2: 1, 4, 8, 16 for SEL2..0 = 000, 001, 011, 111.
.SUBCKT die_bank CK SEL0 SEL1 SEL2 VDD VSS
XI0 selb0 SEL0 VDD VSS inv_1
XI1 selb1 SEL1 VDD VSS inv_1
XI2 selb2 SEL2 VDD VSS inv_1
XU0 CK VDD VSS die_unit
XS1 u1 CK SEL0 selb0 VDD VSS die_loadsw
XS2 u2 CK SEL0 selb0 VDD VSS die_loadsw
XS3 u3 CK SEL0 selb0 VDD VSS die_loadsw
XS4 u4 CK SEL1 selb1 VDD VSS die_loadsw
XS5 u5 CK SEL1 selb1 VDD VSS die_loadsw
XS6 u6 CK SEL1 selb1 VDD VSS die_loadsw
XS7 u7 CK SEL1 selb1 VDD VSS die_loadsw
XS8 u8 CK SEL2 selb2 VDD VSS die_loadsw
XS9 u9 CK SEL2 selb2 VDD VSS die_loadsw
XS10 u10 CK SEL2 selb2 VDD VSS die_loadsw
XS11 u11 CK SEL2 selb2 VDD VSS die_loadsw
XS12 u12 CK SEL2 selb2 VDD VSS die_loadsw
XS13 u13 CK SEL2 selb2 VDD VSS die_loadsw
XS14 u14 CK SEL2 selb2 VDD VSS die_loadsw
XS15 u15 CK SEL2 selb2 VDD VSS die_loadsw
XU1 u1 VDD VSS die_unit
XU2 u2 VDD VSS die_unit
XU3 u3 VDD VSS die_unit
XU4 u4 VDD VSS die_unit
XU5 u5 VDD VSS die_unit
XU6 u6 VDD VSS die_unit
XU7 u7 VDD VSS die_unit
XU8 u8 VDD VSS die_unit
XU9 u9 VDD VSS die_unit
XU10 u10 VDD VSS die_unit
XU11 u11 VDD VSS die_unit
XU12 u12 VDD VSS die_unit
XU13 u13 VDD VSS die_unit
XU14 u14 VDD VSS die_unit
XU15 u15 VDD VSS die_unit
.ENDS
