# clkbuf_2: A -> inverter (1 x 0.36/0.78) -> n1 -> inverter (2 x 0.52/1.12) -> X
Omtic.cell('clkbuf_2', 6) do |c|
  c.buffer({ fingers: 1, wn: 0.36, wp: 0.78 }, { fingers: 2, wn: 0.52, wp: 1.12 })
  c.frame
end
