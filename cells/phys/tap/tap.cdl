* tap: NWell tie to VDD and substrate tie to VSS; ties are wires, no devices.
.SUBCKT tap VDD VSS
.ENDS
