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

The circuit carries the repairs of the review of the built specification and of the reviews that followed
(`doc/design_review.rst`, E1 to E5, H1 to H5, J1 to J5, K6 and M1 to M6):

- The detector's hysteresis is a ratio of res_xhigh_po resistors on the VREF side, about 7.5 mV at the tap at every
  corner.
- The detector fails safe. Its first-stage output sits on the tap's side, so a stage without supply headroom reads
  as "stop", and VPP stays at 5.00 V with the supply held at 1.50 V at ss_cold, where the former detector let it
  run to 5.34 V (supply_low).
- A supply lockout parks the pump until VDD has passed about 1.55 V.
- The level-shifter latch is balanced, with the slower edge at most 1.08 times the faster and every edge at most
  7.69 ns at every corner and crossing (extracted).
- Each rising clock edge writes the latch to IN's level from either wrong state: every refresh pulse also kicks a
  PMOS pull-up on the node that must be high. A latch knocked over between two clock edges is right again by the
  next edge at every corner, at 15 crossings and over mismatch, and the core comes up right with VPP rising from
  0 V (refresh_write and powerup_core, extracted).
- The benches in regulation start settled, and the xhigh poly dividers are written with as few model instances as
  their matching allows.

`.ci/run` on a clean clone of this build: hvcore and olaboost both end in `SIGNOFF PASS` (77 of 77 rows on olaboost and 2 of 2 on hvcore, 5 of 5 planted
faults caught, 69 unit tests), in 1,848 s on 8 cores with 12,600 s of user CPU. Open items are on the pending list
(`signoff/pending`): the detector's offset, whose 3-sigma rows hold by only 0.27 mV on CI's draw of samples, the
record of other draws (`make seeds` has not been run on this build), the CPU that CI takes, the model's start-up
at one crossing (ff, -20 C, 1.98 V with high R and C), the refresh write's own VDD budget, and the two later modes.
The datasheet's table of every row is generated from that run with `make datasheet`.

The drawn core (26,801 um2) and the bias cell (8,694 um2) are DRC clean in the kit's KLayout deck and in Magic's
rules and match their schematics in LVS. The five planted faults are the flying capacitors at a third, the
hysteresis switch on the wrong phase, a latch well tied to VSS, the pull-up plates of the level shifter on the
wrong input phase and a test window one cycle short. The crossings
are in `doc/crossings.md`, the test code against load in `doc/testcode_sweep.md`, the review's findings in
`doc/design_review.rst` and the failures met during design in `doc/design-notes.md`.

### CI cost

CI must fit a 2-core machine inside 120 minutes, about 200 core-minutes, and it does not yet: the run above took
12,600 s of user CPU on 8 cores (210 core-minutes), and the build before the refresh write took 12,968 s run the
same way on the same machine (pending list). The table gives the core-minutes of each bench in the run above, as
printed by `tools/bench_cost.py build/signoff/olaboost build/signoff/hvcore` from the time between each run's deck
and the end of its log, with nothing else running on the machine.

| bench | runs | core-minutes |
|---|---|---|
| regulation | 46 | 50.8 |
| testcode | 3 | 30.8 |
| system | 6 | 20.8 |
| detector_block | 63 | 18.6 |
| supply_low | 18 | 15.8 |
| stress | 3 | 15.7 |
| model | 3 | 12.8 |
| refresh_sweep | 26 | 12.1 |
| faults | 5 | 5.9 |
| system_pnp | 3 | 5.5 |
| lsdelay | 32 | 5.1 |
| pump_block | 3 | 3.8 |
| power_split | 2 | 3.4 |
| flow | 1 | 2.0 |
| pump_pnp | 3 | 1.6 |
| refresh_write | 52 | 1.6 |
| clkgen_block | 3 | 1.3 |
| powerup_core | 6 | 1.2 |
| floor_block | 3 | 1.1 |
| lockout_block | 63 | 0.8 |
| hold | 6 | 0.6 |
| bias | 6 | 0.1 |
| tmbench | 1 | 0.0 |
| tmreset | 1 | 0.0 |
| all simulations | 358 | 211.3 |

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
| `make crossings` | Runs the block benches at the crossings of the ranges (`crossings/crossings.toml`), then the refresh write, the power-up and the skewed processes at 15 crossings (`crossings/refresh.toml`), outside CI |
| `make seeds` | Runs the benches with mismatch rows again with seeds 2 and 3, outside CI, and writes sign-off's tables into `doc/mismatch_seeds.md`; about 3.5 core-hours at the per-run costs of the CI run |

`.ci/run` installs the packages that the build uses, then calls `make test` and prints the pending list. It
fails on any `SIGNOFF FAIL` or `SIGNOFF ERROR`. `make plots` and `make testcode-sweep` need matplotlib, which CI does not install.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | One SPICE subcircuit per block and the top level `olaboost`, written by hand except the pump's reservoir array, which `tools/gen_pump_caps.py` types out |
| `layout/` | Device generation for Magic and the klayout.db scripts that draw hvcore and bias |
| `crossings/` | The configurations of the crossings runs, which CI does not run |
| `benches/` | Plain ngspice decks: whole-circuit benches and block benches |
| `flow/` | The test counter's ORFS configuration and constraints, the flow script and the timing script of its corners |
| `rtl/`, `tb/` | The test-mode counter in SystemVerilog, the real-number model in `rtl/model/`, the co-simulation wrapper and the Icarus benches (tmbench, tmreset, the model's start-up and test code) |
| `tools/` | Measurement scripts (duty cycle, device stress), the model bench, the Icarus bench runner, the test-code sweep, the datasheet's table and plot scripts and the reservoir array generator |
| `tests/` | Unit tests of the measurement scripts, with their own inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | Sign-off configurations, copies of the locked limits and the pending list |
| `doc/` | Datasheet, architecture, design review and design notes |
