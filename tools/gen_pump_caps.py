#!/usr/bin/env python3
"""Write the pump's reservoir MIM array into cells/pump.spice between its markers."""
import pathlib
import sys

COUNT = 49
SIDE = 30
BEGIN = "* reservoir array begin (tools/gen_pump_caps.py)"
END = "* reservoir array end"

path = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "cells/pump.spice")
text = path.read_text()
head, rest = text.split(BEGIN, 1)
_, tail = rest.split(END, 1)

# type out one line for each 2.03 pF plate
lines = [f"XCres{index} VPP VSS sky130_fd_pr__cap_mim_m3_1 w={SIDE} l={SIDE}" for index in range(COUNT)]
path.write_text(head + BEGIN + "\n" + "\n".join(lines) + "\n" + END + tail)
print(f"wrote {COUNT} reservoir plates of {SIDE} x {SIDE} um into {path}")
