# clkbuf_4: A -> inverter (1 x 0.52/1.12) -> n1 -> inverter (4 x 0.52/1.12) -> X
Omtic.cell('clkbuf_4', 8) do |c|
  c.buffer({ fingers: 1, wn: 0.52, wp: 1.12 }, { fingers: 4, wn: 0.52, wp: 1.12 })
  c.frame
end
