# bias layout
import os

import flow
from flow import Band

OUTPUT = os.environ.get("LAYOUT_GDS", "build/gds/bias.gds")

PORTS = "VDD VSS IBC IBF".split()
SUPPLIES = "VDD VSS".split()
ORDER = ["NG", "PG", "NR"]

# MOS: cell, source, gate, drain, body. Resistor: cell, end, end, body.
# A leading "^" lays a resistor on its side.
RESISTORS = [
    ("^Ra", "res_l100", "NR", "NRM", "VSS"),
]
RESISTORS_LOWER = [
    ("^Rb", "res_l100", "NRM", "VSS", "VSS"),
]

# Start-up pull-up, ten long PMOS in series
PULLUP_LOW = [
    ("Ms1", "pmos_w0p42_l20", "VDD", "VSS", "S1", "VDD"),
    ("Ms2", "pmos_w0p42_l20", "S1", "VSS", "S2", "VDD"),
    ("Ms3", "pmos_w0p42_l20", "S2", "VSS", "S3", "VDD"),
    ("Ms4", "pmos_w0p42_l20", "S3", "VSS", "S4", "VDD"),
]
PULLUP_MIDDLE = [
    ("Ms5", "pmos_w0p42_l20", "S4", "VSS", "S5", "VDD"),
    ("Ms6", "pmos_w0p42_l20", "S5", "VSS", "S6", "VDD"),
    ("Ms7", "pmos_w0p42_l20", "S6", "VSS", "S7", "VDD"),
    ("Ms8", "pmos_w0p42_l20", "S7", "VSS", "S8", "VDD"),
]
PULLUP_HIGH = [
    ("Ms9", "pmos_w0p42_l20", "S8", "VSS", "S9", "VDD"),
    ("Ms10", "pmos_w0p42_l20", "S9", "VSS", "SU", "VDD"),
    ("Csu", "mim_8", "SU", "VDD", 1, 1),
    ("Msd", "nmos_w4_l1", "VSS", "NG", "SU", "VSS"),
    ("Msi", "nmos_w0p42_l4", "VSS", "SU", "PG", "VSS"),
]

# Mirror, with the unit NMOS in the middle of the eight
NMOS = [
    ("Mn2a", "nmos_w8_l4", "NR", "NG", "PG", "VSS"),
    ("Mn2b", "nmos_w8_l4", "NR", "NG", "PG", "VSS"),
    ("Mn2c", "nmos_w8_l4", "NR", "NG", "PG", "VSS"),
    ("Mn2d", "nmos_w8_l4", "NR", "NG", "PG", "VSS"),
    ("Mn1", "nmos_w8_l4", "VSS", "NG", "NG", "VSS"),
    ("Mn2e", "nmos_w8_l4", "NR", "NG", "PG", "VSS"),
    ("Mn2f", "nmos_w8_l4", "NR", "NG", "PG", "VSS"),
    ("Mn2g", "nmos_w8_l4", "NR", "NG", "PG", "VSS"),
    ("Mn2h", "nmos_w8_l4", "NR", "NG", "PG", "VSS"),
]
OUTPUTS = [
    ("Mp1", "pmos_w8_l4", "VDD", "PG", "NG", "VDD"),
    ("Mp2", "pmos_w8_l4", "VDD", "PG", "PG", "VDD"),
    ("Mc", "nmos_w8_l4", "VSS", "NG", "IBC", "VSS"),
    ("Mf", "nmos_w1p6_l4", "VSS", "NG", "IBF", "VSS"),
]

bands = [
    Band("resistor a", RESISTORS),
    Band("resistor b", RESISTORS_LOWER),
    Band("pull-up 1", PULLUP_LOW),
    Band("pull-up 2", PULLUP_MIDDLE),
    Band("pull-up 3", PULLUP_HIGH),
    Band("nmos", NMOS),
    Band("outputs", OUTPUTS),
]

flow.build("bias", bands, PORTS, ORDER, SUPPLIES)
flow.write(OUTPUT)
