# clkbuf_8: A -> inverter (2 x 0.52/1.12) -> n1 -> inverter (8 x 0.52/1.12) -> X
Omtic.cell('clkbuf_8', 13) do |c|
  s1 = c.inverter(Omtic::FIRST_COL, fingers: 2, wn: 0.52, wp: 1.12, contact_x: c.site_x(0))
  x2 = s1[:last] + Omtic::STRIP_GAP
  xc = x2 - Omtic::SD_TO_GATE
  s2 = c.inverter(x2, fingers: 8, wn: 0.52, wp: 1.12, contact_x: xc)
  c.m1_h(s1[:outs].first, xc, c.gate_y)
  c.pin('A', c.site_x(0), c.gate_y)
  c.pin_near('X', s2[:outs].first, c.gate_y)
  c.frame
end
