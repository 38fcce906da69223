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

The figures below come from the sign-off run that `.ci/run` made on a clean clone on 2026-12-24. hvcore and bias
are simulated from their extracted layouts (marked x), the other blocks from their schematics (marked s). Each
cell is the worst value at that corner over the row's conditions. hvcore ends in `SIGNOFF PASS` and olaboost
in `SIGNOFF OPEN`, with every miss on the pending list. The run took 1517 s on this machine (8 cores) and 184
minutes of CPU, so a 2-core machine needs about 95 minutes.

| row | limit | tt | ss_cold | ff_hot | bench | status |
|---|---|---|---|---|---|---|
| VPP highest, 0 and 1 uA | at most 5.25 V | 5.021 | 5.020 | 5.024 | regulation (s, x) | met |
| VPP lowest, 0 and 1 uA | at least 4.75 V | 4.951 | 4.961 | 4.937 | regulation (s, x) | met |
| VPP highest, 20 mismatch samples | at most 5.25 V | 5.042 | | | regulation | met |
| VPP lowest, 20 mismatch samples | at least 4.75 V | 4.903 | | | regulation | met |
| Supply power, 1 uA | at most 30 uW | 15.6 | | | regulation | met |
| Efficiency, 1 uA (stretch) | at least 35 % | 32.0 | | | regulation | missed |
| Enable to VPP at 4.75 V | at most 200 us | 68.7 | 90.3 | 54.1 | system | met |
| VPP at 4.75 V to output matching input | at most 2 us | 0 | 0 | 0 | system | met |
| Input edges followed within 2 us | at least 8 of 8 | 8 | 8 | 8 | system | met |
| Bias start-up, 1 us and 1 ms ramps | at most 10 us | 1.83 | 3.55 | 1.39 | bias (x) | met |
| Level-shifter delay, rising input | at most 20 ns | 4.50 | 7.80 | 3.23 | lsdelay (x) | met |
| Level-shifter delay, falling input | at most 20 ns | 4.28 | 7.10 | 3.07 | lsdelay (x) | met |
| Level-shifter delay, drawn core alone | at most 20 ns | 4.76 | 8.06 | 3.37 | lsdelay, hvcore configuration (x) | met |
| Level-shifter energy per cycle (stretch) | at most 2 pJ | 6.83 | 6.30 | 7.78 | lsdelay (x) | missed |
| Output held at DC at 85 C, from its rail | at most 50 mV | 0.004 | 0.002 | 0.012 | hold (x) | met |
| Held current beyond the floor bleed, 85 C | at most 10 nA | 0.92 | 0.54 | 2.39 | hold (x) | met |
| Largest voltage on any device | at most 5.5 V | 5.186 | 5.143 | 5.255 | stress | met |
| Largest voltage on a 1.8 V device | at most 1.98 V | 1.211 | 1.301 | 1.480 | stress | met |
| Test code, 1 uA less 0.5 uA | at least 4 counts | 11 | 13 | 11 | testcode | met |

The project adds its own rows for the review's cases.

| row | limit | tt | ss_cold | ff_hot | bench | status |
|---|---|---|---|---|---|---|
| Pump drain forward bias, VDD to 5.25 V | at most 400 mV | 308 | 293 | 328 | pump_block | met |
| Pump charge per clock into 4.75 V | at least 3.5 pC | 5.48 | 4.70 | 5.99 | pump_block | met |
| Charge to substrate through the drain PNP | at most 1 % | 0.007 | 0.008 | 0.006 | pump_pnp | met |
| Start-up with the drain PNP in place | at most 200 us | 64.6 | 83.2 | 52.1 | system_pnp | met |
| Substrate current with EN low | at most 10 nA | 0.29 | 0.06 | 7.1 | system_pnp | met |
| Largest voltage on a 1.8 V device | at most 1.88 V | 1.211 | 1.301 | 1.480 | stress | met |
| VPP highest and lowest, mean and 3 sigma of 20 samples | 4.80 to 5.20 V | 4.893 to 5.063 | | | regulation | met |
| Detector current from VDD, 1 uA | at most 0.6 uA | 0.588 | | | power_split | met |
| Zero-load drain from VPP | at least 100 nA | | 253 | | power_split | met |
| Comparator delay, 7 mV overdrive | at most 200 ns | 105 | 161 | 85 | detector_block | met |
| Comparator delay over 20 mismatch samples | at most 200 ns | 134 | 215 | 103 | detector_block | missed at ss_cold |
| Hysteresis at the tap | 5 to 10 mV | 7.4 | 5.8 | 9.3 | detector_block | met |
| Hysteresis over 20 mismatch samples | 5 to 10 mV | 6.74 to 8.36 | 5.26 to 6.76 | 8.61 to 10.38 | detector_block | missed at ff_hot |
| Divider current at 5 V | 3 to 500 nA | 61 | 4.2 | 384 | detector_block | met |
| Gap between plate edges | at least 0 ns | 29.1 | 88.7 | 8.4 | clkgen_block | met |
| Phases cut short by PEN | 0 | 0 | 0 | 0 | clkgen_block | met |
| Floor gap recovery after a flip | at most 1 us | 0 | 0 | 0 | floor_block (x) | met |
| Charge from VPP per refresh | at most 0.3 pC | 0.203 | 0.240 | 0.192 | floor_block (x) | met |
| Input edges through the refresh pulse | at least 100 of 100 | 100 | 100 | 100 | lsdelay (x) | met |
| Level-shifter delay and edges, 20 mismatch samples | at most 20 ns, 100 of 100 | 4.58, 100 | | | lsdelay (x) | met |

The drawn core is DRC clean in the kit's KLayout deck and in Magic's rules and matches its schematic in LVS, as is
the bias cell (17,027 and 8,694 um2). The three planted faults (flying capacitors at a third, the hysteresis switch
on the wrong phase, a latch well tied to VSS) are caught. The real-number model, the test counter's benches, its
flow and the logic fault (each window one cycle short, under which tmbench fails 9 of its 21 checks) came after that
run. The crossings are in
`doc/crossings.md`, the datasheet in `doc/datasheet.md`, the review's findings in `doc/design_review.rst` and the
failures met during design in `doc/design-notes.md`.

## Using it

You need the sky130A PDK under `$PDK_ROOT`, ngspice 45 with XSPICE code models and Icarus Verilog's `ivlng`
co-simulation library, Icarus Verilog, Python 3 with numpy and pytest, and `signoff`, the project's sign-off tool. The
test counter's flow also needs Yosys, OpenROAD, KLayout and OpenROAD-flow-scripts in `$FLOW_HOME`.
Only a run of `signoff run` that ends in the line `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN`
has failures that are all on the pending list, `signoff/pending`, and is not signed off.

| command | what it does |
|---|---|
| `make` | Builds the test counter for co-simulation and runs the whole circuit at typical (the system bench), printing its figures |
| `make test` | Runs everything that CI runs: unit tests of the measurement scripts and `signoff run`, which also compares the locked limits, on each configuration in `signoff/` |
| `make tmbench` | Runs the test counter's self-checking bench in Icarus and prints the number of failed checks |
| `make tmreset` | Runs the test counter's reset test in Icarus and prints the number of unknown SO samples |
| `make plots` | Redraws the plots in `doc/img/` from the typical system run |
| `make layout` | Draws hvcore and bias into `build/gds/` from the kit's device generators and the klayout.db scripts in `layout/` |
| `make layout-png` | Redraws `doc/img/hvcore_layout.png` from the drawn hvcore |
| `make flow` | Runs the test counter through the stock OpenROAD flow (ORFS in `$FLOW_HOME`) into `build/flow/` and prints its violations and worst setup and hold slack over the slow and fast corners |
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
| `flow/` | The test counter's ORFS configuration and constraints, the flow script and the timing script of its corners |
| `rtl/`, `tb/` | The test-mode counter in SystemVerilog, the real-number model in `rtl/model/`, the co-simulation wrapper and the Icarus benches (tmbench, tmreset, the model's start-up and test code) |
| `tools/` | Measurement scripts (duty cycle, device stress), the model bench, the Icarus bench runner, the test-code sweep, the plot script and the reservoir array generator |
| `tests/` | Unit tests of the measurement scripts, with their own inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | Sign-off configurations, copies of the locked limits and the pending list |
| `doc/` | Datasheet, architecture, design review and design notes |
