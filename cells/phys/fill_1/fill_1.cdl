* fill_1: rails and wells only.
.SUBCKT fill_1 VDD VSS
.ENDS
