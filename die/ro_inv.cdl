* ro_inv: the ring-oscillator structure ro_inv_31 (cells/ring) with EN and DIV on pads; its fast
* buffered tap OSC stays inside (no pad can follow it).
.SUBCKT ro_inv EN DIV VDD VSS
XR osc DIV EN VDD VSS ro_inv_31
.ENDS
