`timescale 1ns/10ps
`celldefine
(* lef_class = "CORE SPACER" *) module decap_4 ();

  specify
  endspecify
endmodule
`endcelldefine
