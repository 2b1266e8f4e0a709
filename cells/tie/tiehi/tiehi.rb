# tiehi: diode-connected NMOS holds n1 low; the PMOS it gates pulls HI to VDD.
Omtic.cell('tiehi', 3) do |c|
  xs = c.mos_row(Omtic::FIRST_COL, [[:sd, 'VSS', 'VDD'], [:g, 0.36, 0.64], [:sd, 'n1', 'HI']])
  c.gate_tap(c.site_x(0), xs[1], c.gate_y)
  c.m1_path([xs[2], Omtic::T['nmos']['y0'] + Omtic::R['Cnt_c']], [xs[2], c.gate_y], [c.site_x(0), c.gate_y])
  c.pin_near('HI', xs[2], Omtic.track_y(6))
  c.frame
end
