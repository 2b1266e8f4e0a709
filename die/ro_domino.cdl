* ro_domino: the domino ring-oscillator structure ro_domino_31 (cells/ring), EN and DIV on pads,
* OSC inside.
.SUBCKT ro_domino EN DIV VDD VSS
XR osc DIV EN VDD VSS ro_domino_31
.ENDS
