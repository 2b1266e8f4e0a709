# clkbuf_4: A -> inverter (1 x 0.52/1.12) -> n1 -> inverter (4 x 0.52/1.12) -> X
Omtic.cell('clkbuf_4', 8) do |c|
  s1 = c.inverter(Omtic::FIRST_COL, fingers: 1, wn: 0.52, wp: 1.12, contact_x: c.site_x(0))
  x2 = s1[:last] + Omtic::STRIP_GAP
  xc = x2 - Omtic::SD_TO_GATE
  s2 = c.inverter(x2, fingers: 4, wn: 0.52, wp: 1.12, contact_x: xc)
  c.m1_h(s1[:outs].first, xc, c.gate_y)
  c.pin('A', c.site_x(0), c.gate_y)
  c.pin_near('X', s2[:outs].first, c.gate_y)
  c.frame
end
