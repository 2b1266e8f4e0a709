# dom_or2_1: footed domino OR2 with keeper, Y = A | B while CLK is high, 0 while CLK is low.
# Layout in macros/domino.rb.
Omtic.cell('dom_or2_1', 10) do |c|
  Omtic.domino(c, %w[A B], or2: true)
  c.frame
end
