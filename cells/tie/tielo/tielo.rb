# tielo: diode-connected PMOS holds n1 high; the NMOS it gates pulls LO to VSS.
Omtic.cell('tielo', 3) do |c|
  xs = c.mos_row(Omtic::FIRST_COL, [[:sd, 'VSS', 'VDD'], [:g, 0.36, 0.64], [:sd, 'LO', 'n1']])
  c.gate_tap(c.site_x(0), xs[1], c.gate_y)
  c.m1_path([xs[2], Omtic::T['pmos']['y1'] - Omtic::R['Cnt_c']], [xs[2], c.gate_y], [c.site_x(0), c.gate_y])
  c.pin_near('LO', xs[2], Omtic.track_y(1))
  c.frame
end
