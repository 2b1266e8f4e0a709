# Footed domino gates on t336: a clocked PMOS precharges dyn while CLK is low; the NMOS series
# network (inputs, first one beside dyn) and the clocked foot pull it down while CLK is high; a
# weak PMOS keeper gated by the output holds dyn high; a static inverter drives Y = !dyn.
#
# Strip 1: VSS [CLK] x1 [in_n] ... [in_1] dyn (NMOS), VDD [CLK] dyn (PMOS precharge, gate shared
# with the foot). Strip 2: dyn [Y] VDD (keeper) and VDD/VSS [dyn] Y (inverter).
# Band tracks: CLK pad on T1, dyn on T2, the keeper's Y on T3.
module Omtic
  # The keeper is made weak by its length (kl), not its width: a narrower active would step
  # beside its gate (Gat.d).
  # or2: A and B in parallel, each over its own foot (a shared foot would need its drain wired
  # across the n dyn column): dyn [A] x1 [CLK] VSS [CLK] x2 [B] dyn, the precharge PMOS under the
  # first foot's gate.
  def self.domino(c, inputs, or2: false, wn: 0.42, wp: 0.64, kl: 0.65, wi: [0.42, 0.64])
    r = R
    vss = T['rails']['vss']
    vdd = T['rails']['vdd']
    if or2
      s1 = [[:sd, 'dyn', nil], [:g, wn, nil], [:sd, nil, 'dyn'], [:g, wn, wp], [:sd, vss, vdd],
            [:g, wn, nil], [:sd, nil, nil], [:g, wn, nil], [:sd, 'dyn', nil]]
      dyn_n = [0, 8]
      dyn_p = 2
    else
      s1 = [[:sd, vss, vdd], [:g, wn, wp], [:sd, nil, 'dyn']]
      inputs.reverse.each_with_index do |_, i|
        s1 << [:g, wn, nil]
        s1 << [:sd, i == inputs.size - 1 ? 'dyn' : nil, nil]
      end
      dyn_n = [s1.size - 1]
      dyn_p = 2
    end
    s2 = [[:g, nil, nil], [:sd, nil, 'dyn'], [:g, nil, wi[1], { l: kl }], [:sd, vss, vdd], [:g, *wi], [:sd, 'Y', 'Y']]
    xs = c.mos_row(FIRST_COL, s1 + s2)
    kp = s1.size + 1          # keeper's p dyn column
    kk = kp + 1               # keeper gate
    ki = kp + 3               # inverter gate
    ntop = T['nmos']['y0'] + wn
    pbot = T['pmos']['y1'] - wp
    g = r['Gat_a'] / 2
    e = c.pad_size / 2
    cnt = r['Cnt_a']
    t1, t2, t3 = [2, 3, 4].map { |j| c.track_y(j) }
    n_in = T['nmos']['y0'] + r['Cnt_c']
    p_in = T['pmos']['y1'] - r['Cnt_c']
    ya = c.snap_up(ntop + r['Cnt_e'] + cnt / 2)
    hx = r['V1_a'] / 2 + r['V1_c']
    hy = r['V1_a'] / 2 + r['V1_c1']
    # one Metal1 box over pad and pin landing, lengthened away from the dyn wire on T2 to M1.d
    pin_box = lambda do |name, xp, yp, xpad, ypad|
      x1, x2 = [xp - hx, xpad - cnt / 2].min, [xp + hx, xpad + cnt / 2].max
      y1 = [yp - hy, ypad - cnt / 2 - r['M1_c1']].min
      y2 = [yp + hy, ypad + cnt / 2 + r['M1_c1']].max
      need = c.snap_up(r['M1_d'] / (x2 - x1))
      yp > t2 ? y2 = [y2, y1 + need].max : y1 = [y1, y2 - need].min
      c.m1(x1, y1, x2, y2)
      c.pin(name, xp, yp)
    end
    if or2
      # CLK: pad M1.b right of the p dyn column on T3, a poly bar to the second foot
      xc = c.snap_up(xs[2] + cnt + r['M1_b'])
      c.gate_contact(xc, t3, :v)
      c.poly(xs[3] - g, t3 - g, xs[5] + g, t3 + g)
      c.poly(xs[5] - g, ntop + r['Gat_c'], xs[5] + g, t3)
      pin_box.call('CLK', site_x(2), t3, xc, t3)
    else
      # CLK: pad on gate 1 on T1, pin on the first site
      c.gate_contact(xs[1], t1)
      pin_box.call('CLK', site_x(0), t1, xs[1], t1)
    end
    # dyn: p column 2, n column kd and p column kp meet on T2; pad of the inverter gate Gat.b
    # right of the keeper gate, its Metal1 M1.b left of the Y column
    xi = c.snap_up(xs[kk] + kl / 2 + r['Gat_b'] + e)
    c.gate_contact(xi, t2, :v)
    c.m1_path([xs[dyn_p], p_in], [xs[dyn_p], t2])
    c.m1_path([xs[[dyn_p, *dyn_n].min], t2], [xi, t2])
    dyn_n.each { |k| c.m1_path([xs[k], n_in], [xs[k], t2]) }
    c.m1_path([xs[kp], p_in], [xs[kp], t2])
    # keeper gate: pad M1.b right of the p dyn column, above the dyn pad by Gat.b; Y to it on T3
    xk = c.snap_up(xs[kp] + cnt + r['M1_b'])
    yk = c.snap_up([t3, t2 + e + r['Gat_b'] + e].max)
    c.gate_contact(xk, yk, :v)
    c.poly(xs[kk] - kl / 2, yk, xs[kk] + kl / 2, pbot - r['Gat_c'])
    c.m1_path([xs[ki + 1], yk], [xk, yk])
    c.pin_near('Y', xs[ki + 1], t2, :right)
    # inputs, foot side first: where each gate's pad sits (kind) and the site of its pin.
    #   t3_after2: on T3, M1.b right of the p dyn column 2; ya_on: on the gate, as near its NMOS as
    #   Cnt.e allows; t3_on: on the gate on T3; ya_before: near the NMOS, Gat.b right of the gate
    #   two slots back (its Metal1 then keeps M1.b from the n dyn column beside it)
    #   (or2: A M1.b right of the n dyn column 0, B Gat.b right of the second foot)
    plan = { 1 => [[:t3_after2, 2]], 2 => [[:t3_after2, 2], [:ya_before, 2]],
             3 => [[:ya_on, 2], [:t3_on, 2], [:ya_before, 3]] }.fetch(inputs.size)
    plan = [[:ya_after0, 1], [:ya_before, 3]] if or2
    gates = or2 ? [1, 7] : inputs.each_index.map { |i| 3 + 2 * i }
    (or2 ? inputs : inputs.reverse).each_with_index do |name, i|
      k = gates[i]
      kind, site = plan[i]
      xp, yp = { t3_after2: [c.snap_up(xs[2] + cnt + r['M1_b']), t3], ya_on: [xs[k], ya], t3_on: [xs[k], t3],
                 ya_before: [c.snap_up(xs[k - 2] + g + r['Gat_b'] + e), ya],
                 ya_after0: [c.snap_up(xs[0] + cnt + r['M1_b']), ya] }.fetch(kind)
      c.gate_contact(xp, yp, :v)
      c.poly(xs[k] - g, ntop + r['Gat_c'], xs[k] + g, yp)
      pin_box.call(name, site_x(site), yp == t3 ? t3 : t1, xp, yp)
    end
    xs
  end
end
