# Olaboost

Olaboost is a microwatt high-voltage interface for an optical-link receiver in SKY130. It pumps the 1.8 V core
supply to a regulated 5.0 V rail (VPP) and drives the gate of a high-voltage switch that sets the photodiode's
reverse bias. The switch gate is driven through a capacitively coupled level shifter whose latch sits between VPP
and a floor rail about 1.8 V below it, so no static current flows through the level shifter. A test mode counts
pumping half cycles over a 128-cycle window, so the rail's load can be read as a digital code without an analog
pad.

```
 CLK 1 MHz ──┬──────────────────────────────────────────────────┐ refresh edges
             v                                                  v
 EN ──> clkgen ──PH1/PH2──> pump (4 cross-coupled stages) ──> VPP (100 pF) ──> hvcore ──> OUT (200 fF switch gate)
          ^  └──PENS──> tmctl (test counter, logic)             │      ^        ^ IN (1.8 V)
          │                                                     v      │
          └──────────── PEN ──── vppdet (divider /5 + comparator) <── VREF 1.000 V
                                    ^ IBC      bias (nanoamp reference) ── IBF (bleed) ─┘
```

## Results

Every figure below comes from the schematic (no layout is drawn yet), in the sign-off run that `.ci/run` made on
a clean clone on 2026-12-24. Each cell is the worst value at that corner over the row's conditions. The run took
1292 s on this machine (8 cores) and ended in `SIGNOFF OPEN`: every miss is on the pending list.

| row | limit | tt | ss_cold | ff_hot | bench | status |
|---|---|---|---|---|---|---|
| VPP highest, 0 and 1 uA | at most 5.25 V | 5.032 | 5.028 | 5.031 | regulation | met |
| VPP lowest, 0 and 1 uA | at least 4.75 V | 4.949 | 4.950 | 4.938 | regulation | met |
| VPP highest, 20 mismatch samples | at most 5.25 V | 5.147 | | | regulation | met |
| VPP lowest, 20 mismatch samples | at least 4.75 V | 4.790 | | | regulation | met |
| Supply power, 1 uA | at most 30 uW | 16.3 | | | regulation | met |
| Efficiency, 1 uA (stretch) | at least 35 % | 30.6 | | | regulation | missed |
| Enable to VPP at 4.75 V | at most 200 us | 76.1 | 112.7 | 54.6 | system | met |
| VPP at 4.75 V to output matching input | at most 2 us | 0 | 0 | 0 | system | met |
| Input edges followed within 2 us | at least 8 of 8 | 8 | 8 | 8 | system | met |
| Bias start-up, 1 us and 1 ms ramps | at most 10 us | 2.26 | 3.98 | 1.14 | bias | met |
| Level-shifter delay, rising input | at most 20 ns | 2.22 | 3.80 | 1.57 | lsdelay | met on the schematic, layout pending |
| Level-shifter delay, falling input | at most 20 ns | 2.12 | 3.31 | 1.55 | lsdelay | met on the schematic, layout pending |
| Level-shifter energy per cycle (stretch) | at most 2 pJ | 3.12 | 3.02 | 3.47 | lsdelay | missed |
| Output held at DC at 85 C, from its rail | at most 50 mV | 0.005 | 0.002 | 0.013 | hold | met |
| Held current beyond the floor bleed, 85 C | at most 10 nA | 0.92 | 0.45 | 2.40 | hold | met |
| Largest voltage on any device | at most 5.5 V | 5.130 | 5.094 | 5.138 | stress | met |
| Largest voltage on a 1.8 V device | at most 1.98 V | 1.800 | 1.620 | 1.980 | stress | met, 0.2 mV to spare |
| Test code, 1 uA less 0.5 uA | at least 4 counts | 11 | 11 | 16 | testcode | met |

The project adds its own rows for the review's cases at every corner.

| row | limit | tt | ss_cold | ff_hot | bench | status |
|---|---|---|---|---|---|---|
| Comparator delay, 7 mV overdrive | at most 200 ns | 144 | 145 | 36 | detector_block | met |
| Hysteresis at the tap | 5 to 10 mV | 7.6 | 5.9 | 9.4 | detector_block | met |
| Divider current at 5 V | 3 to 500 nA | 66 | 6.2 | 298 | detector_block | met |
| Pump charge per clock into 4.75 V | at least 3.5 pC | 6.18 | 4.99 | 6.61 | pump_block | met |
| Pump drain forward bias, VPP 3 to 5 V | at most 400 mV | 972 | 927 | 893 | pump_block | missed, pending |
| Gap between plate edges | at least 0 ns | 53.6 | 99.4 | 12.6 | clkgen_block | met |
| Phases cut short by PEN | 0 | 0 | 0 | 0 | clkgen_block | met |
| Floor gap recovery after a flip | at most 1 us | 0 | 0 | 0 | floor_block | met |
| Charge from VPP per refresh | at most 0.3 pC | 0.084 | 0.104 | 0.084 | floor_block | met |
| Input edges through the refresh pulse | at least 100 of 100 | 100 | 100 | 100 | lsdelay | met |

The real-number model, the test counter's benches and flow, the drawn high-voltage core and the planted faults are
not built yet and stand on the pending list. The datasheet is in `doc/datasheet.md`, the review's findings in
`doc/design_review.rst` and the failures met during design in `doc/design-notes.md`.

## Using it

You need the sky130A PDK under `$PDK_ROOT`, ngspice 45 with XSPICE code models and Icarus Verilog's `ivlng`
co-simulation library, Icarus Verilog, Python 3 with numpy and pytest, and `signoff`, the project's sign-off tool.
Only a run of `signoff run` that ends in the line `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN`
has failures that are all on the pending list, `signoff/pending`, and is not signed off.

| command | what it does |
|---|---|
| `make` | Builds the test counter for co-simulation and runs the whole circuit at typical (the system bench), printing its figures |
| `make test` | Runs everything that CI runs: unit tests of the measurement scripts and `signoff run`, which also compares the locked limits, on each configuration in `signoff/` |
| `make plots` | Redraws the plots in `doc/img/` from the typical system run |
| `make layout` | Draws hvcore and bias into `build/gds/` from the kit's device generators and the klayout.db scripts in `layout/` |
| `make layout-png` | Redraws `doc/img/hvcore_layout.png` from the drawn hvcore |
| `make crossings` | Runs the block benches at the crossings of the ranges (`crossings/crossings.toml`), outside CI |

`.ci/run` installs the packages that the build uses, then calls `make test` and prints the pending list. It
fails on any `SIGNOFF FAIL` or `SIGNOFF ERROR`. `make plots` needs matplotlib, which CI does not install.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | One SPICE subcircuit per block and the top level `olaboost`, written by hand except the pump's reservoir array, which `tools/gen_pump_caps.py` types out |
| `layout/` | Device generation for Magic and the klayout.db scripts that draw hvcore and bias |
| `crossings/` | The configuration of the crossings run, which CI does not run |
| `benches/` | Plain ngspice decks: whole-circuit benches and block benches |
| `rtl/`, `tb/` | The test-mode counter in SystemVerilog and its co-simulation wrapper |
| `tools/` | Measurement scripts (duty cycle, device stress), the plot script and the reservoir array generator |
| `tests/` | Unit tests of the measurement scripts, with their own inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | Sign-off configurations, copies of the locked limits and the pending list |
| `doc/` | Datasheet, architecture, design review and design notes |
