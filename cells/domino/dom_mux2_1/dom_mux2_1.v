`timescale 1ns/10ps
`celldefine
module dom_mux2_1 (Y, A0, A1, S, CLK);
  output Y;
  input A0, A1, S, CLK;
  // precharge (CLK low): Y low; evaluate (CLK high): Y = S ? A1 : A0 (inputs stable while CLK is high)
  assign Y = CLK & (S ? A1 : A0);

  specify
    (posedge CLK => (Y : CLK)) = (0.0, 0.0);
    (negedge CLK => (Y : CLK)) = (0.0, 0.0);
    (A0 => Y) = (0.0, 0.0);
    (A1 => Y) = (0.0, 0.0);
    (S => Y) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine
