# tspc_platch_pc_1: precharged (predischarged) TSPC p-latch, the dual of tspc_nlatch_pc_1: takes D
# on CLK low, holds Q while CLK is high. Layout in macros/tspc.rb.
Omtic.cell('tspc_platch_pc_1', 7) do |c|
  Omtic.tspc_dff(c, edge: :neg, stages: 2)
  c.frame
end
