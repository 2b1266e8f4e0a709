# tspc_div2_1: divide-by-two, tspc_dffp_1 with its stage-3 output qn fed back to D inside the cell
# (the Larsson-Svensson prescaler stage); layout in macros/tspc.rb.
Omtic.cell('tspc_div2_1', 10) do |c|
  Omtic.tspc_dff(c, edge: :pos, feedback: true)
  c.frame
end
