`timescale 1ns/10ps
`celldefine
(* lef_class = "CORE TIELOW" *) module tielo (LO);
  output LO;
  buf (LO, 1'b0);

  specify
  endspecify
endmodule
`endcelldefine
