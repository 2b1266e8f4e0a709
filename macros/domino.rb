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
  def self.domino(c, inputs, wn: 0.42, wp: 0.64, kl: 0.65, wi: [0.42, 0.64])
    r = R
    raise "#{c.name}: #{inputs.size} inputs; the generator draws one or two" unless [1, 2].include?(inputs.size)
    vss = T['rails']['vss']
    vdd = T['rails']['vdd']
    s1 = [[:sd, vss, vdd], [:g, wn, wp], [:sd, nil, 'dyn']]
    inputs.reverse.each_with_index do |_, i|
      s1 << [:g, wn, nil]
      s1 << [:sd, i == inputs.size - 1 ? 'dyn' : nil, nil]
    end
    s2 = [[:g, nil, nil], [:sd, nil, 'dyn'], [:g, nil, wi[1], { l: kl }], [:sd, vss, vdd], [:g, *wi], [:sd, 'Y', 'Y']]
    xs = c.mos_row(FIRST_COL, s1 + s2)
    kd = s1.size - 1          # n dyn column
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
    # CLK: pad on gate 1 on T1, pin on the first site
    c.gate_contact(xs[1], t1)
    pin_box.call('CLK', site_x(0), t1, xs[1], t1)
    # dyn: p column 2, n column kd and p column kp meet on T2; pad of the inverter gate Gat.b
    # right of the keeper gate, its Metal1 M1.b left of the Y column
    xi = c.snap_up(xs[kk] + kl / 2 + r['Gat_b'] + e)
    c.gate_contact(xi, t2, :v)
    c.m1_path([xs[2], p_in], [xs[2], t2], [xi, t2])
    c.m1_path([xs[kd], n_in], [xs[kd], t2])
    c.m1_path([xs[kp], p_in], [xs[kp], t2])
    # keeper gate: pad M1.b right of the p dyn column, above the dyn pad by Gat.b; Y to it on T3
    xk = c.snap_up(xs[kp] + cnt + r['M1_b'])
    yk = c.snap_up([t3, t2 + e + r['Gat_b'] + e].max)
    c.gate_contact(xk, yk, :v)
    c.poly(xs[kk] - kl / 2, yk, xs[kk] + kl / 2, pbot - r['Gat_c'])
    c.m1_path([xs[ki + 1], yk], [xk, yk])
    c.pin_near('Y', xs[ki + 1], t2, :right)
    # inputs: the gate beside the foot gets its pad on T3 (M1.b right of column 2), the one beside
    # dyn (two inputs) near its NMOS, Gat.b right of the other input gate
    gates = (0...inputs.size).map { |i| 3 + 2 * i } # foot side first
    names = inputs.reverse
    gates.zip(names).each_with_index do |(k, name), i|
      if i.zero?
        xp = c.snap_up(xs[2] + cnt + r['M1_b'])
        c.gate_contact(xp, t3, :v)
        c.poly(xs[k] - g, ntop + r['Gat_c'], xs[k] + g, t3)
        pin_box.call(name, site_x(2), t3, xp, t3)
      else
        xp = c.snap_up(xs[k - 2] + g + r["Gat_b"] + e)
        c.gate_contact(xp, ya, :v)
        c.poly(xs[k] - g, ntop + r['Gat_c'], xs[k] + g, ya)
        pin_box.call(name, site_x(2), t1, xp, ya)
      end
    end
    xs
  end
end
