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

@RESULTS@

## Using it

You need the sky130A PDK under `$PDK_ROOT`, ngspice 45 with XSPICE code models and Icarus Verilog's `ivlng`
co-simulation library, Icarus Verilog, Python 3 with numpy and pytest, and `signoff`, the project's sign-off tool.
Only a run of `signoff run` that ends in the line `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN`
has failures that are all on the pending list, `signoff/pending`, and is not signed off.

| command | what it does |
|---|---|
| `make` | Builds the test counter for co-simulation and runs the whole circuit at typical (the system bench), printing its figures |
| `make test` | Runs everything that CI runs: unit tests of the measurement scripts, the lock comparison and `signoff run` on each configuration in `signoff/` |
| `make plots` | Redraws the plots in `doc/img/` from the typical system run |

`.ci/run` installs the Python packages, then calls `make test` and prints the pending list.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit per block, and the top level `olaboost` |
| `benches/` | Plain ngspice decks: whole-circuit benches and block benches |
| `rtl/`, `tb/` | The test-mode counter in SystemVerilog and its co-simulation wrapper |
| `tools/` | Measurement scripts (duty cycle, device stress) and the plot script |
| `tests/` | Unit tests of the measurement scripts, with their own inputs in `tests/cases/` |
| `signoff/` | Sign-off configurations, copies of the locked limits and the pending list |
| `doc/` | Datasheet, architecture, design review and design notes |
