`timescale 1ns/10ps
`celldefine
(* lef_class = "CORE WELLTAP" *) module tap ();

  specify
  endspecify
endmodule
`endcelldefine
