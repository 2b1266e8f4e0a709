# inv_4: static inverter, 4 finger(s) of Wn 0.64 / Wp 0.96
Omtic.cell('inv_4', 6) do |c|
  inv = c.inverter(Omtic::FIRST_COL, fingers: 4, wn: 0.64, wp: 0.96, contact_x: c.site_x(0))
  c.pin('A', c.site_x(0), c.gate_y)
  c.pin_near('Y', inv[:outs].first, c.gate_y)
  c.frame
end
