# Olaboost

Olaboost is a microwatt high-voltage interface for an optical-link receiver in SKY130. It pumps the 1.8 V core
supply to a regulated 5.0 V rail (VPP) and drives the gate of a high-voltage switch that sets the photodiode's
reverse bias. The switch gate is driven through a capacitively coupled level shifter whose latch sits between VPP
and a floor rail about 1.8 V below it, so no static current flows through the level shifter. A test mode counts
pumping half cycles over a 128-cycle window, so the rail's load can be read as a digital code without an analog
pad. A supply lockout holds the pump parked until VDD is inside its range.

```
 CLK 1 MHz ──┬──────────────────────────────────────────────────────┐ refresh edges
             v                                                      v
 EN ──> lockout ──> clkgen ──PH1/PH2──> pump (4 stages) ──> VPP (100 pF) ──> hvcore ──> OUT (200 fF switch gate)
         ^ VDD, VREF  ^  └──PENS──> tmctl (test counter)      │      ^        ^ IN (1.8 V)
                      │                                       v      │
                      └────── PEN ──── vppdet (divider /5 + comparator) <── VREF 1.000 V
                                          ^ IBC   bias (nanoamp reference) ── IBF (bleed) ─┘
```

## Results

The sign-off run that `.ci/run` made on a clean clone on 2026-12-24 met every row of the specification and every
own row, except two stretch rows: the efficiency (32.0% at tt against 35%) and the level shifter's energy per
input cycle (5.8 to 7.8 pJ against 2 pJ). hvcore ends in `SIGNOFF PASS` and olaboost in `SIGNOFF PASS`, and the
pending list is empty. The datasheet (`doc/datasheet.md`) holds every row with its limit and its figure at each
corner, the power split, the mismatch spreads, the model's agreement and what was not run. That run took 1691 s
on this machine (8 cores) and 201 minutes of CPU, so a 2-core machine needs about 101 minutes.

| quantity | ss_cold | tt | ff_hot |
|---|---|---|---|
| VPP in regulation, 0 and 1 uA (4.75 to 5.25 V) | 4.963 to 5.018 V | 4.953 to 5.015 V | 4.940 to 5.021 V |
| Enable to VPP at 4.75 V, 1 uA (at most 200 us) | 90.3 us | 68.6 us | 54.1 us |
| Supply power, 1 uA (at most 30 uW) | | 15.6 uW | |
| Level-shifter delay, worse edge, extracted (at most 20 ns) | 7.8 ns | 4.5 ns | 3.2 ns |
| Test code, 1 uA less 0.5 uA (at least 4 counts) | 14 | 11 | 9 |
| Model start-up against the transistors (at most 15%) | 3.7% | 0.6% | 7.0% |

The drawn core (17,027 um2) and the bias cell (8,694 um2) are DRC clean in the kit's KLayout deck and in Magic's
rules and match their schematics in LVS. The four planted faults (flying capacitors at a third, the hysteresis
switch on the wrong phase, a latch well tied to VSS, and a test window one cycle short, under which tmbench fails
9 of its 21 checks) are caught. tmctl routes with no violation through the stock OpenROAD flow, with 293.5 ns of
setup slack and 0.128 ns of hold slack over its slow and fast corners. The crossings are in
`doc/crossings.md`, the test code against load in `doc/testcode_sweep.md`, the review's findings in
`doc/design_review.rst` and the failures met during design in `doc/design-notes.md`.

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
| `make plots` | Runs the system bench at each corner, the regulation bench and the lsdelay bench into `build/plots/` and redraws the datasheet's plots in `doc/img/` |
| `make testcode-sweep` | Runs the model's test code against load from 0 to 1 uA at each corner, with the transistors at 0.5 and 1 uA, into `doc/testcode_sweep.md` and `doc/img/testcode.png`; about 30 minutes of CPU, run with -j6 |
| `make datasheet RUN=DIR LABEL=TEXT` | Writes the datasheet's table of every row from the sign-off run in DIR (default `build/signoff/olaboost`) |
| `make layout` | Draws hvcore and bias into `build/gds/` from the kit's device generators and the klayout.db scripts in `layout/` |
| `make layout-png` | Redraws `doc/img/hvcore_layout.png` from the drawn hvcore |
| `make flow` | Runs the test counter through the stock OpenROAD flow (ORFS in `$FLOW_HOME`) into `build/flow/` and prints its violations and worst setup and hold slack over the slow and fast corners |
| `make crossings` | Runs the block benches at the crossings of the ranges (`crossings/crossings.toml`), outside CI |
| `make seeds` | Runs the benches with mismatch rows again with seeds 2 and 3, outside CI, and writes sign-off's tables into `doc/mismatch_seeds.md`; about 3 core-hours |

`.ci/run` installs the packages that the build uses, then calls `make test` and prints the pending list. It
fails on any `SIGNOFF FAIL` or `SIGNOFF ERROR`. `make plots` and `make testcode-sweep` need matplotlib, which CI does not install.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | One SPICE subcircuit per block and the top level `olaboost`, written by hand except the pump's reservoir array, which `tools/gen_pump_caps.py` types out |
| `layout/` | Device generation for Magic and the klayout.db scripts that draw hvcore and bias |
| `crossings/` | The configuration of the crossings run, which CI does not run |
| `benches/` | Plain ngspice decks: whole-circuit benches and block benches |
| `flow/` | The test counter's ORFS configuration and constraints, the flow script and the timing script of its corners |
| `rtl/`, `tb/` | The test-mode counter in SystemVerilog, the real-number model in `rtl/model/`, the co-simulation wrapper and the Icarus benches (tmbench, tmreset, the model's start-up and test code) |
| `tools/` | Measurement scripts (duty cycle, device stress), the model bench, the Icarus bench runner, the test-code sweep, the datasheet's table and plot scripts and the reservoir array generator |
| `tests/` | Unit tests of the measurement scripts, with their own inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | Sign-off configurations, copies of the locked limits and the pending list |
| `doc/` | Datasheet, architecture, design review and design notes |
