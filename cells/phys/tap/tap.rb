# tap: substrate tie (P+ in pSD) on VSS and NWell tie (N+) on VDD. No pSD over the N+ tie:
# it sits pSD.d from the neighbours' pSD overhang; the P+ tie's pSD island is pSD.c1 around it.
Omtic.cell('tap', 2) do |c|
  c.frame(psd: false)
  t = Omtic::T
  r = Omtic::R
  x1 = t['psd']['overhang'] + r['pSD_d']
  x2 = c.w - x1
  xm = c.w / 2
  tie_h = 0.46
  # the flipped rows' taps face these across the rails, at any x offset: the P+ tie's pSD island
  # keeps half of pSD.b from the edge, the N+ tie half of Act.b
  e = c.snap_up(r['pSD_b'] / 2)
  sub = [e + r['pSD_c1'], e + r['pSD_c1'] + tie_h]
  nw = [c.h - r['Act_b'] / 2 - tie_h, c.h - r['Act_b'] / 2]
  c.rect('Activ', x1, sub[0], x2, sub[1])
  c.rect('pSD', x1 - r['pSD_c1'], e, x2 + r['pSD_c1'], sub[1] + r['pSD_c1'])
  c.cont_column(xm, sub[0] + r['Cnt_c'], sub[1] - r['Cnt_c'])
  c.m1_v(xm, 0, sub[1] - r['Cnt_c'] + r['M1_c1'])
  c.rect('Activ', x1, nw[0], x2, nw[1])
  c.cont_column(xm, nw[0] + r['Cnt_c'], nw[1] - r['Cnt_c'])
  c.m1_v(xm, nw[0] + r['Cnt_c'] - r['M1_c1'], c.h)
end
