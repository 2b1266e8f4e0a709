# dom_and3_1: footed domino AND3 with keeper, Y = A & B & C while CLK is high, 0 while CLK is low.
# Layout in macros/domino.rb.
Omtic.cell('dom_and3_1', 10) do |c|
  Omtic.domino(c, %w[A B C])
  c.frame
end
