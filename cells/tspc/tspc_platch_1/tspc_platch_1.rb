# tspc_platch_1: non-precharged TSPC p-latch (two clocked-PMOS inverting stages):
# Q = D while CLK is low, held while CLK is high. Layout in macros/tspc.rb.
Omtic.cell('tspc_platch_1', 6) do |c|
  Omtic.tspc_latch(c, edge: :neg)
  c.frame
end
