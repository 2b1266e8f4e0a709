# inv_1: static inverter, 1 finger(s) of Wn 0.64 / Wp 0.96
Omtic.cell('inv_1', 3) do |c|
  inv = c.inverter(Omtic::FIRST_COL, fingers: 1, wn: 0.64, wp: 0.96, contact_x: c.site_x(0))
  c.pin('A', c.site_x(0), c.gate_y)
  c.pin_near('Y', inv[:outs].first, c.gate_y)
  c.frame
end
