# die_loadsw: the switch of one dummy-load unit of the die's clock-load bank (not a library cell).
# A transmission gate joins the unit's net B to the clock A while SEL = 1 (SELB = 0); while SEL = 0
# an NMOS on SELB holds B at VSS, so the unit's inverter inputs never float.
#   NMOS row: VSS | SELB | B | SEL | A      PMOS row: B | SELB | A
# SELB reaches both of its gates on a poly bar on track 4 (y 1.89), SEL its NMOS gate on track 2
# (y 1.05), each from a contact beside the row; the split middle gate keeps the two apart.
Omtic.cell('die_loadsw', 5) do |c|
  vss = Omtic::T['rails']['vss']
  r = Omtic::R
  wn = 0.5
  wp = 0.75
  xs = c.mos_row(Omtic::FIRST_COL, [[:sd, vss, nil], [:g, wn, nil], [:sd, 'B', 'B'],
                                     [:g, wn, wp, { split: true }], [:sd, 'A', 'A']])
  g = r['Gat_a'] / 2
  y_sel = c.track_y(2)
  y_selb = c.track_y(4)
  n_top = Omtic::T['nmos']['y0'] + wn + r['Gat_c']
  p_bot = Omtic::T['pmos']['y1'] - wp - r['Gat_c']
  # SELB: contact left of the row, a pad-high bar to the NMOS-only gate, a thin bar on to the PMOS gate
  c.poly(xs[1] - g, n_top, xs[1] + g, y_selb + g)
  c.gate_tap(c.site_x(0), xs[1], y_selb)
  c.poly_h(xs[1], xs[3] + g, y_selb)
  c.poly(xs[3] - g, y_selb - g, xs[3] + g, p_bot)
  # SEL: the middle NMOS gate up to a thin bar on track 2 and a contact right of the row
  xsel = c.site_x(3)
  c.poly(xs[3] - g, n_top, xs[3] + g, y_sel + g)
  c.poly_h(xs[3] - g, xsel, y_sel)
  c.gate_contact(xsel, y_sel)
  c.pin('SELB', c.site_x(0), y_selb)
  c.pin('SEL', xsel, y_sel)
  c.pin_near('B', xs[2], c.gate_y)
  c.pin_near('A', xs[4], c.gate_y)
  c.frame
end
