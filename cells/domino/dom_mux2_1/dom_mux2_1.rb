# dom_mux2_1: footed domino 2:1 multiplexer with keeper, Y = S ? A1 : A0 while CLK is high, 0 while
# CLK is low. Layout in macros/domino.rb.
Omtic.cell('dom_mux2_1', 15) do |c|
  Omtic.domino_mux2(c)
  c.frame
end
