`timescale 1ns/10ps
`celldefine
(* lef_class = "CORE SPACER" *) module fill_2 ();

  specify
  endspecify
endmodule
`endcelldefine
