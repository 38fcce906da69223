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

The circuit now carries the repairs of the review of the built specification: the detector's hysteresis is a
ratio of res_xhigh_po resistors on the VREF side (7.19 to 7.75 mV at the tap over every corner and four draws of
mismatch samples, detector_block), a supply lockout parks the pump until VDD has passed about 1.55 V, the
level-shifter latch is balanced (slower edge at most 1.08 times the faster, every edge at most 8.71 ns at every
corner and crossing, extracted), and the regulation, power-split and test-code benches start settled.

The last `.ci/run` on a clean clone of this work did not finish inside the session that made it. In that run
hvcore ended in `SIGNOFF PASS` (DRC and LVS clean, worst level-shifter delay 8.56 ns, the layout fault caught),
the 68 unit tests passed, and every regulation run finished: VPP stayed within 4.947 to 5.027 V at the three
corners, 4.885 to 5.063 V over 20 mismatch samples at tt, with 14.95 uW and 33.3% efficiency at tt and 1 uA. Its
system runs did not finish within their 20 minutes while seed runs and a helper's runs shared the machine, so KLU
was taken out of the system, test-code, stress and PNP decks before the last commit; no run of `.ci/run` has been
made on that commit. Open items are on the pending list (`signoff/pending`): the supply band between the lockout's
engage point and the detector's supply floor at ss_cold (design review H1, 5.34 V at 1.50 V), the detector offset
in other draws of samples, the seeds record, and the two later modes. The previous table of figures is replaced
by the datasheet's, which is regenerated from a finished sign-off run with `make datasheet`.

The drawn core (20,035 um2) and the bias cell (8,694 um2) are DRC clean in the kit's KLayout deck and in Magic's
rules and match their schematics in LVS. The four planted faults are the flying capacitors at a third, the
hysteresis switch on the wrong phase, a latch well tied to VSS and a test window one cycle short. The crossings
are in `doc/crossings.md`, the test code against load in `doc/testcode_sweep.md`, the review's findings in
`doc/design_review.rst` and the failures met during design in `doc/design-notes.md`.

### CI cost

The previous build's `.ci/run` took 195 core-minutes (1661 s on 8 cores). The measured split of the new benches
was not taken, because the run above did not finish. `tools/bench_cost.py build/signoff/olaboost
build/signoff/hvcore` prints the core-minutes of each bench from a finished sign-off run, from the time between
each run's deck and the end of its log.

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
