# tspc_nlatch_pc_1: precharged TSPC n-latch, stages 2 and 3 of tspc_dffp_1 and its output inverter:
# the precharged stage takes D on CLK high, the clocked-NMOS stage passes it; Q holds while CLK
# is low. Layout in macros/tspc.rb.
Omtic.cell('tspc_nlatch_pc_1', 8) do |c|
  Omtic.tspc_dff(c, edge: :pos, stages: 2)
  c.frame
end
