`timescale 1ns/10ps
`celldefine
module dom_and3_1 (Y, A, B, C, CLK);
  output Y;
  input A, B, C, CLK;
  // precharge (CLK low): Y low; evaluate (CLK high): Y = A & B & C (inputs stable while CLK is high)
  assign Y = CLK & A & B & C;

  specify
    (posedge CLK => (Y : CLK)) = (0.0, 0.0);
    (negedge CLK => (Y : CLK)) = (0.0, 0.0);
    (A => Y) = (0.0, 0.0);
    (B => Y) = (0.0, 0.0);
    (C => Y) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine
