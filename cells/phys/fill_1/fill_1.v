`timescale 1ns/10ps
`celldefine
(* lef_class = "CORE SPACER" *) module fill_1 ();

  specify
  endspecify
endmodule
`endcelldefine
