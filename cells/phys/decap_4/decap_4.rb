# decap_4: one long NMOS gate cap (gate VDD, S/D VSS) under one long PMOS gate cap (gate VSS,
# S/D VDD). The gates are split; each has its contact beyond its active (Cnt.e) and its Metal1
# runs to the opposite rail, the two runs side by side over the gates.
Omtic.cell('decap_4', 4) do |c|
  t = Omtic::T
  r = Omtic::R
  wn = 0.60
  wp = 0.90
  l = 1.0
  rail = [:sd, 'VSS', 'VDD']
  xs = c.mos_row(Omtic::FIRST_COL, [rail, [:g, wn, wp, { split: true, l: l }], rail])
  pad = r['Cnt_a'] / 2 + r['Cnt_d']
  ntop = t['nmos']['y0'] + wn
  pbot = t['pmos']['y1'] - wp
  yn = c.snap_up(ntop + r['Cnt_e'] + r['Cnt_a'] / 2)
  yp = c.snap(pbot - r['Cnt_e'] - r['Cnt_a'] / 2)
  m1_off = r['Cnt_a'] + r['M1_b'] + r['M1_c1'] # contact Metal1 clear of the rail column (M1.b)
  xn = xs[0] + m1_off
  xp = xs[2] - m1_off
  c.poly(xs[1] - l / 2, ntop, xs[1] + l / 2, yn + pad)
  c.poly(xs[1] - l / 2, yp - pad, xs[1] + l / 2, pbot)
  c.gate_contact(xn, yn)
  c.gate_contact(xp, yp)
  c.m1_v(xn, yn - r['Cnt_a'] / 2, c.h)
  c.m1_v(xp, 0, yp + r['Cnt_a'] / 2)
  c.frame
end
