# tspc_nlatch_pc_1: precharged TSPC n-latch, stages 2 and 3 of tspc_dffp_1:
# the precharged stage takes D on CLK high, the clocked-NMOS stage drives Q (no output
# inverter: two inverting stages keep Q = D); Q holds while CLK is low. Layout in macros/tspc.rb.
Omtic.cell('tspc_nlatch_pc_1', 7) do |c|
  Omtic.tspc_dff(c, edge: :pos, stages: 2)
  c.frame
end
