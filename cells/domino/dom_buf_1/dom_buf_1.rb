# dom_buf_1: footed domino buffer with keeper, Y = A while CLK is high, 0 while CLK is low.
# Layout in macros/domino.rb.
Omtic.cell('dom_buf_1', 8) do |c|
  Omtic.domino(c, %w[A])
  c.frame
end
