# tspc_dffr_1: tspc_dffp_1 with asynchronous active-low RESET_B (Q = 0 while RESET_B is low);
# layout in macros/tspc.rb.
Omtic.cell('tspc_dffr_1', 12) do |c|
  Omtic.tspc_dff(c, edge: :pos, reset: true)
  c.frame
end
