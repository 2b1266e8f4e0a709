# buf_2: A -> inverter (1 x 0.42/0.64) -> n1 -> inverter (2 x 0.64/0.96) -> X
Omtic.cell('buf_2', 6) do |c|
  c.buffer({ fingers: 1, wn: 0.42, wp: 0.64 }, { fingers: 2, wn: 0.64, wp: 0.96 })
  c.frame
end
