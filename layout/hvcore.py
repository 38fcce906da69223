# hvcore layout
import os

import flow
from flow import Band, Space, Well

OUTPUT = os.environ.get("LAYOUT_GDS", "build/gds/hvcore.gds")
COUPLING = "mim_8"

PORTS = "VDD VSS VPP VDDDRV VPPDRV CLK EN IN IBF OUT".split()
SUPPLIES = "VDD VDDDRV VPP VPPDRV IBF VSS".split()

# Lowest tracks first: the latch halves, then the plate and input nets
ORDER = ["A@L", "B@R", "B@L", "A@R", "SA", "SB", "PA", "PB", "GA", "GB", "INTX", "INT"]
MIRRORED = [("Rpd1", "Rpd2"), ("Mpd1", "Mpd2"), ("Ca", "Cb"), ("Mla1", "Mla2"), ("Mla3", "Mla4"),
            ("Mg2", "Mgd2"), ("Mg1", "Mgd1"), ("Mup", "Mupd"), ("Mua", "Mub"), ("Mta", "Mtb"), ("Cua", "Cub")]

# MOS: cell, source, gate, drain, body. Resistor: cell, end, end, body.
# Capacitor: unit cell, top plate, bottom plate, units across, units up.
# A leading "~" mirrors the item about its own vertical axis.

# Floor capacitor, 50 x 50 um as nine units, because the generator draws at most 30 um a side.
# Its bottom plate is VFLOOR (IBF), its top plate VSS.
FLOOR = [
    ("Cf", "mim_16p665", "VSS", "IBF", 3, 3),
    ("Md1", "pmos_w2_l0p7", "VPP", "MID", "MID", "VPP"),
    ("Md2", "pmos_w2_l0p7", "MID", "IBF", "IBF", "MID"),
    ("Mnd2", "pmos_w2_l0p5", "ND1", "DL4", "ND", "VDDDRV"),
    ("Mnd4", "nmos_w0p84_l0p5", "VSS", "DL4", "ND", "VSS"),
    ("Mdn", "nmos_w1_l0p5", "VSS", "ND", "OUT", "VSS"),
]

# Output pull-down delay
DELAY = [
    ("Mdl1", "pmos_w0p42_l1", "VDDDRV", "INTD", "DL1", "VDDDRV"),
    ("Mdl2", "nmos_w0p42_l2", "VSS", "INTD", "DL1", "VSS"),
    ("Cdl1", "mim_6", "DL1", "VSS", 1, 1),
    ("Mdl3", "pmos_w0p42_l1", "VDDDRV", "DL1", "DL2", "VDDDRV"),
    ("Mdl4", "nmos_w0p42_l2", "VSS", "DL1", "DL2", "VSS"),
    ("Cdl2", "mim_6", "DL2", "VSS", 1, 1),
    ("Mdl5", "pmos_w0p42_l1", "VDDDRV", "DL2", "DL3", "VDDDRV"),
    ("Mdl6", "nmos_w0p42_l2", "VSS", "DL2", "DL3", "VSS"),
    ("Cdl3", "mim_6", "DL3", "VSS", 1, 1),
    ("Mdl7", "pmos_w0p42_l1", "VDDDRV", "DL3", "DL4", "VDDDRV"),
    ("Mdl8", "nmos_w0p42_l2", "VSS", "DL3", "DL4", "VSS"),
    ("Cdl4", "mim_6", "DL4", "VSS", 1, 1),
]

# Clock buffer, refresh delay and refresh NAND
CLOCK = [
    ("Mck1", "pmos_w1_l0p5", "VDD", "CLK", "CLKN", "VDD"),
    ("Mck2", "nmos_w0p42_l0p5", "VSS", "CLK", "CLKN", "VSS"),
    ("Mck3", "pmos_w1_l0p5", "VDD", "CLKN", "CLKB", "VDD"),
    ("Mck4", "nmos_w0p42_l0p5", "VSS", "CLKN", "CLKB", "VSS"),
    ("Mdc1", "pmos_w0p42_l1", "VDD", "CLKN", "DC1", "VDD"),
    ("Mdc2", "nmos_w0p42_l2", "VSS", "CLKN", "DC1", "VSS"),
    ("Cdc1", "mim_3", "DC1", "VSS", 1, 1),
    ("Mdc3", "pmos_w0p42_l1", "VDD", "DC1", "CLKDN", "VDD"),
    ("Mdc4", "nmos_w0p42_l2", "VSS", "DC1", "CLKDN", "VSS"),
    ("Cdc2", "mim_3", "CLKDN", "VSS", 1, 1),
    ("Mrf1", "pmos_w1_l0p5", "VDD", "CLKB", "RN", "VDD"),
    ("Mrf2", "pmos_w1_l0p5", "VDD", "CLKDN", "RN", "VDD"),
    ("Mrf3", "nmos_w0p84_l0p5", "RF1", "CLKB", "RN", "VSS"),
    ("Mrf4", "nmos_w0p84_l0p5", "VSS", "CLKDN", "RF1", "VSS"),
]

# Input delay and the enable NAND, between the two refresh NANDs
INPUT = [
    ("Msa1", "pmos_w1_l0p5", "VDD", "RN", "YA", "VDD"),
    ("Msa2", "pmos_w1_l0p5", "VDD", "INTDN", "YA", "VDD"),
    ("Msa3", "nmos_w0p84_l0p5", "SA1", "RN", "YA", "VSS"),
    ("Msa4", "nmos_w0p84_l0p5", "VSS", "INTDN", "SA1", "VSS"),
    ("Men1", "pmos_w2_l0p5", "VDD", "IN", "INTN", "VDD"),
    ("Men2", "pmos_w2_l0p5", "VDD", "EN", "INTN", "VDD"),
    ("Men3", "nmos_w1p68_l0p5", "EN1", "IN", "INTN", "VSS"),
    ("Men4", "nmos_w1p68_l0p5", "VSS", "EN", "EN1", "VSS"),
    ("Cdi1", "mim_4", "DI1", "VSS", 1, 1),
    ("Mdi3", "pmos_w0p42_l1", "VDD", "DI1", "INTD", "VDD"),
    ("Mdi4", "nmos_w0p42_l2", "VSS", "DI1", "INTD", "VSS"),
    ("Cdi2", "mim_4", "INTD", "VSS", 1, 1),
    ("Mdi5", "pmos_w1_l0p5", "VDD", "INTD", "INTDN", "VDD"),
    ("Mdi6", "nmos_w0p42_l0p5", "VSS", "INTD", "INTDN", "VSS"),
    ("~Msb4", "nmos_w0p84_l0p5", "VSS", "INTD", "SB1", "VSS"),
    ("~Msb3", "nmos_w0p84_l0p5", "SB1", "RN", "YB", "VSS"),
    ("~Msb2", "pmos_w1_l0p5", "VDD", "INTD", "YB", "VDD"),
    ("~Msb1", "pmos_w1_l0p5", "VDD", "RN", "YB", "VDD"),
]

# Plate drivers and pull-down gate drivers either side of the input inverters, so that INTX and INT
# stay short and GA and GB fall within a few ns of the plate edge. Each pull-up plate NAND is split: its
# pulse half sits beside its pull-down gate's driver at the outer end, its input half beside the input
# inverters, so INT and INTN stay short. The INTN half of the GB NOR sits
# beside the INT inverter: placed with the rest of the NOR, it drew INTN's riser to the right and its
# track across the input band, which slowed every edge by 1 to 2 ns at ss_cold.
# The GAN NAND's two NMOS sit side by side, which leaves a gap for GA's drop from Mpd1. Two spaces of 0.4 um
# keep the drops of GA, GB and the pull-up plates clear of the pins below them.
DRIVERS = [
    ("Mqb1", "pmos_w2_l0p5", "VDD", "GA", "QB", "VDD"),
    ("Mqb2", "nmos_w2_l0p5", "QB1", "GA", "QB", "VSS"),
    ("Mdi2", "nmos_w0p42_l2", "VSS", "INT", "DI1", "VSS"),
    ("Mdi1", "pmos_w0p42_l1", "VDD", "INT", "DI1", "VDD"),
    ("Msa12", "nmos_w1_l0p5", "VSS", "INT", "GA", "VSS"),
    ("Msa10", "nmos_w0p42_l0p5", "VSS", "GAN", "GA", "VSS"),
    ("Msa11", "pmos_w1_l0p5", "VDD", "INT", "SA3", "VDD"),
    ("Msa9", "pmos_w1_l0p5", "SA3", "GAN", "GA", "VDD"),
    ("Msa8", "nmos_w0p84_l0p5", "VSS", "YA", "SA2", "VSS"),
    ("Msa7", "nmos_w0p84_l0p5", "SA2", "INTX", "GAN", "VSS"),
    ("Msa6", "pmos_w1_l0p5", "VDD", "YA", "GAN", "VDD"),
    ("Msa5", "pmos_w1_l0p5", "VDD", "INTX", "GAN", "VDD"),
    ("Mpa2", "nmos_w2_l0p5", "VSS", "INTX", "PA", "VSS"),
    ("Mpa1", "pmos_w4_l0p5", "VDD", "INTX", "PA", "VDD"),
    ("Mqa3", "pmos_w2_l0p5", "VDD", "INT", "QA", "VDD"),
    Space(0.4),
    ("Mqa4", "nmos_w2_l0p5", "VSS", "INT", "QA1", "VSS"),
    ("Min4", "nmos_w1_l0p5", "VSS", "INT", "INTX", "VSS"),
    ("Min3", "pmos_w2_l0p5", "VDD", "INT", "INTX", "VDD"),
    ("~Min1", "pmos_w4_l0p5", "VDD", "INTN", "INT", "VDD"),
    ("~Min2", "nmos_w2_l0p5", "VSS", "INTN", "INT", "VSS"),
    ("~Msb12", "nmos_w1_l0p5", "VSS", "INTN", "GB", "VSS"),
    Space(0.4),
    ("~Msb11", "pmos_w1_l0p5", "VDD", "INTN", "SB3", "VDD"),
    ("~Mqb3", "pmos_w2_l0p5", "VDD", "INTN", "QB", "VDD"),
    ("~Mqb4", "nmos_w2_l0p5", "VSS", "INTN", "QB1", "VSS"),
    ("~Mpb1", "pmos_w4_l0p5", "VDD", "INT", "PB", "VDD"),
    ("~Mpb2", "nmos_w2_l0p5", "VSS", "INT", "PB", "VSS"),
    ("~Msb5", "pmos_w1_l0p5", "VDD", "INT", "GBN", "VDD"),
    ("~Msb7", "nmos_w0p84_l0p5", "SB2", "INT", "GBN", "VSS"),
    ("~Msb6", "pmos_w1_l0p5", "VDD", "YB", "GBN", "VDD"),
    ("~Msb8", "nmos_w0p84_l0p5", "VSS", "YB", "SB2", "VSS"),
    ("~Msb9", "pmos_w1_l0p5", "SB3", "GBN", "GB", "VDD"),
    ("~Msb10", "nmos_w0p42_l0p5", "VSS", "GBN", "GB", "VSS"),
    ("Mnd1", "pmos_w2_l0p5", "VDDDRV", "INT", "ND1", "VDDDRV"),
    ("Mnd3", "nmos_w0p84_l0p5", "VSS", "INT", "ND", "VSS"),
    ("~Mqa2", "nmos_w2_l0p5", "QA1", "GB", "QA", "VSS"),
    ("~Mqa1", "pmos_w2_l0p5", "VDD", "GB", "QA", "VDD"),
]

# Latch, pull-downs, resistors and coupling capacitors, mirrored about the middle of the VFLOOR well.
# The output pull-up and its gate inverter sit on the left, on node A, with the inverter's NMOS in a
# VFLOOR well of its own. Their mirror image on the right loads node B alike. The pulsed pull-ups with
# their gate capacitors and ties sit outermost, just beyond node A's and B's far ends, so that the latch
# nodes' tracks grow by one device each.
CORE = [
    ("Mta", "pmos_w0p42_l10", "VPP", "VDD", "UA", "VPP"),
    ("Cua", "mim_12", "UA", "QA", 1, 1),
    ("Mua", "pmos_w14_l0p5", "VPP", "UA", "A", "VPP"),
    ("Mup", "pmos_w1_l0p5", "VPPDRV", "G", "OUT", "VPPDRV"),
    ("Mg1", "pmos_w0p42_l0p5", "VPPDRV", "A", "G", "VPPDRV"),
    Well([("Mg2", "nmos_w0p42_l2", "IBF", "A", "G", "IBF")], "VPPDRV"),
    ("Rpd1", "res_l9", "VSS", "SA", "VSS"),
    ("Mpd1", "nmos_w1_l0p5", "SA", "GA", "A", "VSS"),
    ("Ca", COUPLING, "A", "PA", 1, 1),
    ("Mla1", "pmos_w0p42_l3", "VPP", "B", "A", "VPP"),
    Well([("Mla3", "nmos_w0p42_l0p5", "IBF", "B", "A", "IBF"),
          ("~Mla4", "nmos_w0p42_l0p5", "IBF", "A", "B", "IBF")], "VPP"),
    ("~Mla2", "pmos_w0p42_l3", "VPP", "A", "B", "VPP"),
    ("~Cb", COUPLING, "B", "PB", 1, 1),
    ("~Mpd2", "nmos_w1_l0p5", "SB", "GB", "B", "VSS"),
    ("~Rpd2", "res_l9", "VSS", "SB", "VSS"),
    Well([("~Mgd2", "nmos_w0p42_l2", "IBF", "B", "GD", "IBF")], "VPPDRV"),
    ("~Mgd1", "pmos_w0p42_l0p5", "VPPDRV", "B", "GD", "VPPDRV"),
    ("~Mupd", "pmos_w1_l0p5", "VPPDRV", "GD", "VPPDRV", "VPPDRV"),
    ("~Mub", "pmos_w14_l0p5", "VPP", "UB", "B", "VPP"),
    ("~Cub", "mim_12", "UB", "QB", 1, 1),
    ("~Mtb", "pmos_w0p42_l10", "VPP", "VDD", "UB", "VPP"),
]

bands = [
    Band("floor", FLOOR),
    Band("delay", DELAY),
    Band("clock", CLOCK),
    Band("input", INPUT, axis_after="Mdi4"),
    Band("drivers", DRIVERS, axis_after="Min3"),
    # A and B cross over the axis, A on met2 and B on met3, the one place where the halves differ
    Band("core", CORE, split={"A": flow.MET2, "B": flow.MET3}, centre="Mla3"),
]

# Take each plate and each pull-down gate straight down to its driver's track
core = bands[-1]
for item in core.items:
    if getattr(item, "name", None) in ("Ca", "Cb", "Cua", "Cub", "Mpd1", "Mpd2"):
        item.drop = (item.nets[1], len(bands) - 2)

flow.build("hvcore", bands, PORTS, ORDER, SUPPLIES)


# Check the latch, pull-down and capacitor pairs and their tracks against the axis
def find(name):
    for item in core.items:
        for inner in getattr(item, "items", [item]):
            if inner.name == name:
                return inner


axis = core.axis()
worst = 0.0
for left, right in MIRRORED:
    a, b = find(left).outline, find(right).outline
    worst = max(worst, abs(a.left + b.right - 2 * axis), abs(a.bottom - b.bottom), abs(a.top - b.top))
for left, right in (("Ca", "Cb"), ("Mpd1", "Mpd2")):
    worst = max(worst, abs(find(left).drop_point.x + find(right).drop_point.x - 2 * axis))
for left, right in (("A@L", "B@R"), ("B@L", "A@R"), ("SA", "SB"), ("G", "GD")):
    (y_a, lo_a, hi_a), (y_b, lo_b, hi_b) = core.track[left], core.track[right]
    worst = max(worst, abs(y_a - y_b), abs(hi_a + lo_b - 2 * axis), abs(lo_a + hi_b - 2 * axis))

# Node A's run to the output stage against node B's run to its matched load
extension = (2 * axis - core.track["B@R"][2]) - core.track["A@L"][1]
print(f"hvcore: mirror error of the latch, pull-downs, capacitors and output loads {worst:.3f} um, "
      f"node A runs {extension:.1f} um further than node B")
if worst > 0.01:
    raise SystemExit("hvcore: the latch half-cells are not mirror images")

flow.write(OUTPUT)
