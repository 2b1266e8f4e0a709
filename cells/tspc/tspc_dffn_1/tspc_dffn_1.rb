# tspc_dffn_1: TSPC negative-edge D flip-flop, the dual of tspc_dffp_1; layout in macros/tspc.rb.
Omtic.cell('tspc_dffn_1', 10) do |c|
  Omtic.tspc_dff(c, edge: :neg)
  c.frame
end
