# buf_4: A -> inverter (1 x 0.64/0.96) -> n1 -> inverter (4 x 0.64/0.96) -> X
Omtic.cell('buf_4', 8) do |c|
  c.buffer({ fingers: 1, wn: 0.64, wp: 0.96 }, { fingers: 4, wn: 0.64, wp: 0.96 })
  c.frame
end
