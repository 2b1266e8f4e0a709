`timescale 1ns/10ps
`celldefine
(* lef_class = "CORE TIEHIGH" *) module tiehi (HI);
  output HI;
  buf (HI, 1'b1);

  specify
  endspecify
endmodule
`endcelldefine
