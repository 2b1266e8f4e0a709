# tspc_dffp_1: Yuan-Svensson TSPC positive-edge D flip-flop (Larsson-Svensson Fig. 2) + output inverter.
# Stage 1 (clocked PMOS next to a): a = !D while CLK low. Stage 2 (precharged): b high while CLK
# low, b = !a on CLK high. Stage 3 (clocked NMOS): qn = !b while CLK high. Q = !qn.
# One row of 17 slots. Between the actives: a on T1 (left half), CLK on T2 (Metal1 to the
# clocked gates 1 and 5, a poly bar on to gate 11), D from its pin on track 5 to gate 3, b on T3
# then a poly bar to gate 13, qn on T1 (right half).
Omtic.cell('tspc_dffp_1', 10) do |c|
  r = Omtic::R
  t = Omtic::T
  wn = 0.42
  wp = 0.64
  xs = c.mos_row(Omtic::FIRST_COL, [
    [:sd, nil, 'a'],                     # 0
    [:g, nil, wp],                       # 1  CLK: M2 (p)
    [:sd, 'a', nil],                     # 2  p: x1
    [:g, wn, wp],                        # 3  D: M1 (n), M3 (p)
    [:sd, 'VSS', 'VDD'],                 # 4
    [:g, wn, wp],                        # 5  CLK: M4 (n foot), M6 (p precharge)
    [:sd, nil, 'b'],                     # 6  n: y1
    [:g, wn, nil],                       # 7  a: M5 (n)
    [:sd, 'b', nil],                     # 8
    [:g, nil, nil],                      # 9  strip gap
    [:sd, 'qn', nil],                    # 10
    [:g, wn, nil],                       # 11 CLK: M8 (n)
    [:sd, nil, 'qn'],                    # 12 n: y2
    [:g, wn, wp],                        # 13 b: M9 (n), M7 (p)
    [:sd, 'VSS', 'VDD'],                 # 14
    [:g, wn, wp],                        # 15 qn: output inverter
    [:sd, 'Q', 'Q']                      # 16
  ])
  t1, t2, t3 = c.track_y(2), c.track_y(3), c.track_y(4)
  g = r['Gat_a'] / 2
  e = c.pad_size / 2
  cnt = r['Cnt_a']
  ntop = t['nmos']['y0'] + wn
  pbot = t['pmos']['y1'] - wp
  nin = t['nmos']['y0'] + r['Cnt_c'] # inside the NMOS contacts
  pin_y = t['pmos']['y1'] - r['Cnt_c'] # inside the PMOS contacts
  # pads beside a column that crosses the band: contact Metal1 M1.b from the column (after),
  # or the pad Gat.b from the gate two slots back (before)
  after = ->(i) { c.snap_up(xs[i] + cnt + r['M1_b']) }
  before = ->(i) { c.snap_up(xs[i - 2] + g + r['Gat_b'] + e) }
  # a: p column 0 and n column 2 meet on T1; the pad of gate 7 sits M1.b left of column 8 and
  # as low as Cnt.e allows (clear of the CLK pad at gate 5 by Gat.b)
  xa = xs[8] - cnt - r['M1_b']
  ya = c.snap_up(ntop + r['Cnt_e'] + cnt / 2)
  c.gate_contact(xa, ya, :v)
  c.poly(xa - e, ya - e, xs[7] + g, ya + e)
  c.m1_path([xs[0], pin_y], [xs[0], t1], [xa, t1])
  c.m1_path([xs[2], nin], [xs[2], t1])
  # CLK: pad on the P-only gate 1, pad on gate 5, Metal1 between on T2, pin beyond; a poly bar
  # on T2 takes gate 5 on to the N-only gate 11
  xc = after[0]
  c.poly(xs[1] - g, t2, xs[1] + g, pbot - r['Gat_c'])
  c.gate_contact(xc, t2, :v)
  c.gate_contact(xs[5], t2)
  c.poly_h(xs[5], xs[11] + g, t2)
  c.poly(xs[11] - g, ntop + r['Gat_c'], xs[11] + g, t2)
  c.m1_path([xc, t2], [xs[5], t2])
  c.pin_near('CLK', xs[5], t2)
  # D: pin on track 5 over the PMOS, down to the pad of gate 3, placed high (clear of the CLK pad
  # by Gat.b) but M1.b below the Metal1 of the PMOS contacts of column 4
  xd = c.site_x(1)
  yd = pbot + r['Cnt_c'] - r['M1_c1'] - r['M1_b'] - cnt / 2
  c.gate_contact(xs[3], yd)
  c.m1_path([xd, c.track_y(5)], [xd, yd], [xs[3], yd])
  c.pin('D', xd, c.track_y(5))
  # b: p column 6 and n column 8 meet on T3; pad in the strip gap, poly bar to gate 13
  c.m1_path([xs[6], pin_y], [xs[6], t3], [xs[9], t3])
  c.m1_path([xs[8], nin], [xs[8], t3])
  c.gate_contact(xs[9], t3)
  c.poly_h(xs[9], xs[13] + g, t3)
  # qn: n column 10 and p column 12 meet on T1, to the pad of the inverter gate 15
  xq = before[15]
  c.gate_contact(xq, t1, :v)
  c.m1_path([xs[10], nin], [xs[10], t1], [xq, t1])
  c.m1_path([xs[12], pin_y], [xs[12], t1])
  c.pin_near('Q', xs[16], t2)
  c.frame
end
