# omtic shuttle die (issue 10): `omtic die` builds build/<template>/die/die.gds from this file and
# writes die/REPORT.md. Lengths in um, positions in die coordinates (origin: lower-left die corner).
die:
  top: omtic_die
  # Assumption: one 1.5 x 1.5 mm tile of the IHP SG13G2 MPW shuttle; the pad frame follows the
  # ORFS ihp-sg13g2 platform (IO_SEALRING_OFFSET 70, IO_BONDPAD_SIZE 70, IO cells 180 deep).
  size: [1500, 1500]
  seal: 70
  bondpad: 70
  route_width: 4        # die routes: Metal5 horizontal, TopMetal1 vertical

# One dummy-load unit = this many inputs of this cell on the clock: measured by `omtic slope`
# (views/omtic_t336_slope_tspc_div2_1.md, section 3 "Clock buffers and the dummy-load bank": clkbuf_1 then fails
# near fanout 8 at typ 1.2 V). The build stops if that view states another unit (re-measured):
# then change it here and in die/die_unit.cdl.
load_unit: {inputs: 7, cell: inv_1}

# The switchable bank: unit 0 always on the clock, then groups of units each behind die_loadsw
# switches driven by one select pad: fanout = 1 + 3 SEL0 + 4 SEL1 + 8 SEL2 = 1, 4, 8, 16 for the
# thermometer codes 000, 100, 110, 111.
bank:
  buffer: clkbuf_1
  groups: [3, 4, 8]
  units_per_row: 4

# Structures: kind, parameters, lower-left corner of the rows. Each has its own supply pad (VDD);
# VSS of all is the pad ring's vss (common ground), tapped on the side named by gnd.
structures:
  presc_pad:  {kind: prescaler, clock: pad, stages: 8, at: [400, 420], gnd: south}
  presc_bank: {kind: prescaler, clock: bank, stages: 8, at: [640, 420], gnd: south}
  shiftreg:   {kind: shiftreg, bits: 64, per_row: 16, at: [850, 640], gnd: east}
  ro_inv:     {kind: ring, cell: ro_inv_31, at: [420, 1000], gnd: north, ports: top}
  ro_domino:  {kind: ring, cell: ro_domino_31, at: [560, 1000], gnd: north, ports: top}
  libarray:   {kind: libarray, per_row: 6, at: [780, 1000], gnd: north, ports: top}
  block:      {kind: block, gds: build/t336/block/work/results/ihp-sg13g2/omtic_block/base/6_final.gds,
               at: [420, 640], gnd: west}

# Pads, counter-clockwise along each side; net: structure.port, or the ring supply the pad feeds.
# In: sg13g2_IOPadIn (p2c to the core), Out: sg13g2_IOPadOut4mA (c2p), Analog: sg13g2_IOPadAnalog
# (the pad itself on the core side: a structure's own supply), Vdd/Vss/IOVdd/IOVss: the ring's.
pads:
  south:
    - [CLK_P, In, presc_pad.CLK]
    - [OUT_P, Output8mA, presc_pad.OUT]
    - [VDD_P, Analog, presc_pad.VDD]
    - [VSS, Vss, ring]
    - [CLK_B, In, presc_bank.CLK]
    - [SEL0_B, In, presc_bank.SEL0]
    - [SEL1_B, In, presc_bank.SEL1]
    - [SEL2_B, In, presc_bank.SEL2]
    - [OUT_B, Out, presc_bank.OUT]
    - [VDD_B, Analog, presc_bank.VDD]
  east:
    - [CLK_S, In, shiftreg.CLK]
    - [D_S, In, shiftreg.D]
    - [SEL0_S, In, shiftreg.SEL0]
    - [SEL1_S, In, shiftreg.SEL1]
    - [SEL2_S, In, shiftreg.SEL2]
    - [Q_S, Out, shiftreg.Q]
    - [VDD_S, Analog, shiftreg.VDD]
    - [IOVDD, IOVdd, ring]
  north:
    - [VDD_LIB, Analog, libarray.VDD]
    - [EN_RD, In, ro_domino.EN]
    - [DIV_RD, Out, ro_domino.DIV]
    - [VDD_RD, Analog, ro_domino.VDD]
    - [IOVSS, IOVss, ring]
    - [EN_RI, In, ro_inv.EN]
    - [DIV_RI, Out, ro_inv.DIV]
    - [VDD_RI, Analog, ro_inv.VDD]
  west:
    - [VDD, Vdd, ring]
    - [CLK_K, In, block.CLK]
    - [RESET_K, In, block.RESET_B]
    - [VDD_K, Analog, block.VDD]
    - [Q7_K, Out, block.Q7]
    - [ZERO_K, Out, block.ZERO]
    - [DIV2_K, Out, block.DIV2]
