# tspc_nlatch_1: non-precharged TSPC n-latch (two clocked-NMOS inverting stages):
# Q = D while CLK is high, held while CLK is low. Layout in macros/tspc.rb.
Omtic.cell('tspc_nlatch_1', 6) do |c|
  Omtic.tspc_latch(c, edge: :pos)
  c.frame
end
