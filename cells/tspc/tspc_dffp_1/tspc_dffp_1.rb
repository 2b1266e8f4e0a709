# tspc_dffp_1: TSPC positive-edge D flip-flop (Yuan-Svensson, Larsson-Svensson Fig. 2) and an
# output inverter; layout in macros/tspc.rb.
Omtic.cell('tspc_dffp_1', 10) do |c|
  Omtic.tspc_dff(c, edge: :pos)
  c.frame
end
