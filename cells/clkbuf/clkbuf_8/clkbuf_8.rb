# clkbuf_8: A -> inverter (2 x 0.52/1.12) -> n1 -> inverter (8 x 0.52/1.12) -> X
Omtic.cell('clkbuf_8', 13) do |c|
  c.buffer({ fingers: 2, wn: 0.52, wp: 1.12 }, { fingers: 8, wn: 0.52, wp: 1.12 })
  c.frame
end
