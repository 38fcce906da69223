# Olaboost datasheet

Olaboost pumps the 1.8 V core supply of a SKY130 chip to a regulated 5.0 V rail (VPP) and drives the gate of a
high-voltage switch from a 1.8 V input. The switch gate follows the input through a capacitively coupled level
shifter whose latch sits between VPP and a floor rail about 1.8 V below it, so the level shifter draws no static
current. Each rising clock edge re-sends the input level and writes the latch to it from either wrong state, so the
output is defined after power-up or an upset. A test mode
counts the pump's half cycles over a 128-cycle window, so the rail's load can be read as a digital code.

The high-voltage core (level shifter, floor rail and driver) and the bias reference are drawn, and their figures
come from their extracted netlists (capacitance only). The clock generator, pump and detector are simulated from
their schematics, with junction areas and estimated wire loads. Every simulation uses ngspice with the sky130A
models.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | core supply |
| VSS | supply | 0 V | ground and substrate |
| CLK | input | VDD | 1 MHz clock; each rising edge re-sends IN to the latch |
| EN | input | VDD | enable; low parks both pump phases low and holds the latch input low |
| IN | input | VDD | switch command |
| VREF | input | 1.000 V | reference for the rail and the supply lockout; VPP regulates to 5 x VREF; draws 50 to 70 nA DC |
| VPP | output | 5.0 V | regulated rail, 100 pF reservoir on chip |
| OUT | output | 0 V or VPP | switch gate, up to 200 fF |
| PENS | output | VDD | pump enable of the running half cycle, for the test counter |

The test counter `tmctl` is logic on VDD with its own pins.

| pin | direction | function |
|---|---|---|
| CLK | input | the same 1 MHz clock |
| RST_N | input | asynchronous reset, active low |
| TEST | input | high to count; low clears the window |
| PENS | input | from Olaboost |
| SE, SI, SO | scan | shift enable, serial in and serial out of the 8-bit code register |

## Operation

With EN high, clkgen passes the clock to the pump as two non-overlapping phases whenever the detector asks for
charge. The detector compares VPP/5 against VREF while the pump runs and against a tap of a res_xhigh_po divider
0.75% below VREF while it is idle, so its hysteresis of about 7.5 mV at the tap is a ratio of like resistors and
lies below VREF at every corner. clkgen samples the decision at both clock edges, so the pump runs in bursts of whole half cycles. The pump has four
cross-coupled stages with 3 pF per branch. Its bottom-plate edges are slowed to about 50 to 90 ns by series poly
resistors. Every switch gate is kicked from the fast predriver phases, so each switch turns on before its plate
moves, and a 12 pF capacitor on each stage input carries the non-overlap gap. No drain junction of the pump is
forward-biased by more than 0.33 V at any rail level from VDD to 5.25 V at the sign-off corners (0.35 V at the
crossings), so the substrate PNP of the PMOS drains
takes less than 0.01% of the pumped charge (pump_pnp).

A supply lockout compares a divider of VDD with VREF and holds clkgen's enable low until VDD has risen past about
1.55 V, and parks the pump again when VDD falls below about 1.49 V. The detector fails safe below its own supply
floor (between 1.50 and 1.55 V at ss_cold): its first stage then reads as "stop", so the rail droops rather than
rising whether or not the lockout has engaged.

After power-up the detector holds PEN low until its bias-ready flag rises, so VPP leaves its parked level about
9.5 us after enable at tt, 15.5 us at ss_cold and 5 us at ff_hot, as the start-up plot shows (system bench, runs of
`make plots`), and reaches 4.75 V 74 us after enable at tt.

The level shifter holds its coupling capacitors' low plates at IN and its complement. An input edge kicks both
latch nodes toward the new state, and a current-limited pull-down pulse on the node that must be low finishes the
flip. The same pulse is sent, shorter, at every rising CLK edge. Each pulse also kicks the gate of a PMOS pull-up
on the node that must be high, so a latch that an upset or a power-up left wrong is written back at the next
rising CLK edge; a latch that is already right draws no current through the pull-up. The output driver breaks
before it makes: its pull-down turns on at least 40 ns after the pull-up has been commanded off.

In test mode, tmctl opens a window at the first rising PENS edge after TEST rises, adds one count for each half
cycle in which the pump ran, and after 128 clock cycles latches half of the total as the 8-bit code. The code is
about 1.28 times the pump's duty cycle in percent.

To read the code, take TEST low after the window has ended and hold SE high for 8 CLK cycles. SO carries the code
MSB first and changes after each rising CLK edge, so sample it before the next one. SI is shifted in at the same
time, and the register holds those 8 bits afterwards. While TEST stays high, a new window opens at the first burst
after each window ends. A window that TEST cuts short latches nothing, and the previous code stays. RST_N clears
the code and the counter.

## Operating conditions

| quantity | range |
|---|---|
| VDD | 1.62 to 1.98 V |
| temperature | -20 to 85 C |
| CLK | 1 MHz, 2 ns edges, through 1 kohm |
| VREF | 1.000 V, from at most 10 kohm, up before VDD passes 1.4 V |
| load on VPP | 0 to 1 uA |
| load on OUT | up to 200 fF |
| input edges | at least 1 us apart |

VREF loads its source with the detector's reference divider. From 100 kohm of source the rising trip falls by 25
to 31 mV at VPP (design review, H4). The lockout's tail is biased from VREF, so with VREF absent it does not hold
the pump parked; the detector then holds PEN low, but VREF must be up before VDD passes 1.4 V.

The input rate is limited by the floor rail, which must recover after each flip. The lsdelay bench runs 100 edges
1 us apart and the floor bench eight edges 4 us apart; faster sequences were not simulated.


## Characteristics

Every figure below comes from the sign-off run that `.ci/run` made on a clean clone of this build. Corners: tt
(1.80 V, 27 C), ss_cold (1.62 V, -20 C) and ff_hot (1.98 V, 85 C). Benches that hold the clock generator, pump or
detector simulate those blocks from their schematics; hvcore and bias are simulated from their extracted layouts
(capacitance only) in every bench. The table of every row, with its limit and figure at each corner, is at the end
of this sheet.

| quantity | condition | ss_cold | tt | ff_hot | unit |
|---|---|---|---|---|---|
| VPP, lowest to highest in regulation | 0 and 1 uA | 4.948 to 5.018 | 4.958 to 5.028 | 4.949 to 5.032 | V |
| Enable to VPP at 4.75 V | 1 uA load | 98.2 | 74.1 | 57.6 | us |
| Supply power | 1 uA load |  | 14.49 |  | uW |
| Efficiency, load power over supply power | 1 uA load |  | 34.4 |  | % |
| Hysteresis at the tap | detector block bench | 7.42 | 7.52 | 7.50 | mV |
| Comparator decision, 7 mV overdrive | tap rising | 126 | 82 | 53 | ns |
| Divider current | VPP 5 V | 4.1 | 61.0 | 384.5 | nA |
| Pump charge per clock | VPP 4.75 V | 4.70 | 5.48 | 5.99 | pC |
| Pump drain forward bias | VPP from VDD to 5.25 V | 293 | 308 | 328 | mV |
| Substrate charge through the drain PNP | VPP 3 to 4.75 V | 0.008 | 0.007 | 0.006 | % |
| Level-shifter delay into the driver | worse edge | 7.35 | 4.35 | 3.18 | ns |
| Level-shifter energy per input cycle | VPP 4.75 to 5.25 V | 8.97 to 9.78 | 9.13 to 9.77 | 10.30 to 10.88 | pJ |
| Charge from VPP per refresh |  | 0.143 | 0.122 | 0.120 | pC |
| Output held at DC, from its rail | 85 C | 0.002 | 0.004 | 0.012 | mV |
| Held current beyond the floor bleed | 85 C | 0.55 | 1.00 | 2.61 | nA |
| Largest voltage on any device | whole circuit | 5.12 | 5.20 | 5.27 | V |
| Largest voltage on a 1.8 V device | whole circuit | 1.23 | 1.50 | 1.71 | V |
| Test code difference | 1 uA less 0.5 uA | 15 | 13 | 11 | counts |
| Model start-up against the transistors | 1 uA load | 11.9 | 7.7 | 1.5 | % |

The level-shifter delay is timed into the driver. On OUT itself, with 200 fF, the edge plot below (lsdelay
bench at tt and VPP 5.0 V) shows the rise starting within 10 ns of IN and the fall only about 120 ns after it,
because the driver's pull-down turns on after a break-before-make delay. No row times OUT's edges.

A latch knocked over between two rising CLK edges is written back by the next one at every corner, with the
latch spanning 1.54 to 2.08 V at the second edge and VPP's current back at 0.10 to 0.17 uA (refresh_write, VPP
4.75 and 5.25 V, IN low and high; 2.04 V or more in all 20 mismatch samples at ss_cold). With VDD and EN up and
VPP rising from 0 V in 40 us, the latch spans 1.73 to 2.32 V in the state that IN selects 2 us after VPP passes
4.75 V (powerup_core). The same rows hold at the crossings of supply and temperature (crossings note).

Two stretch rows are missed. The efficiency is 34.4% against 35% at tt, and the level shifter's energy per input
cycle is 9.0 to 10.9 pJ against 2 pJ, taken on edges clear of the refresh pulse. The drawn core's refresh pulses
draw 0.12 to 0.14 pC from VPP each, two per input cycle, and each pulse also kicks a pull-up's gate from VDD.

## Power split

At tt with a 1 uA load (power split bench, in the same sign-off run): 14.44 uW from VDD in all, of which the pump
takes 10.78 uW, the clock generator 1.13 uW, the detector 1.02 uW (0.566 uA), hvcore 1.03 uW, the lockout
0.24 uW and the bias 0.24 uW. The pump delivers 5.76 uW into VPP (53% of its input); the load takes 4.99 uW of
that, the detector's divider 0.29 uW (58 nA) and hvcore's refresh 0.48 uW (96 nA).

With no load at ss_cold the detector and hvcore draw 157 nA from VPP, against the 100 nA that keeps the zero-load
regulation cycle short.

## Mismatch spreads

Each spread is over 20 mismatch samples with fixed seeds, in the same sign-off run.

| quantity | corner | least to greatest | limit |
|---|---|---|---|
| VPP highest in regulation, 0 and 1 uA | tt | 4.994 to 5.064 V | at most 5.25 V |
| VPP lowest in regulation, 0 and 1 uA | tt | 4.925 to 5.001 V | at least 4.75 V |
| Comparator decision, 7 mV overdrive | tt / ss_cold / ff_hot | 61.2 to 96.5 / 92.7 to 147.6 / 41.7 to 62.8 ns | at most 200 ns |
| Hysteresis at the tap | tt / ss_cold / ff_hot | 7.47 to 7.63 / 7.29 to 7.56 / 7.21 to 7.57 mV | 5 to 10 mV |
| Rising trip less VREF at the tap, mean less and plus 3 sigma | tt / ss_cold / ff_hot | -4.24 to 5.34 / -5.63 to 4.21 / -5.73 to 4.96 mV | -6 to 6 mV (own) |
| Level-shifter delay, rising and falling | tt, VPP 4.75 V | 4.06 to 4.21 and 4.26 to 4.45 ns | at most 20 ns |
| Latch span at the second refresh edge after an upset, IN low and high | ss_cold, VPP 4.75 V | 2.04 to 2.10 V | at least 1 V (own) |
| Input edges through the refresh pulse | tt, VPP 4.75 V | 100 of 100 in every sample | 100 |
| Lockout release and engage | tt / ss_cold / ff_hot | 1.546 to 1.573 V and 1.480 to 1.515 V over all three | at most 1.60 V, at least 1.46 V |

The hysteresis is a resistor ratio and moves little. The offset's 3-sigma rows hold by only 0.27 mV on this draw
(pending list). The detector's decision and hysteresis were run over mismatch only at the three sign-off corners.

## Crossings

Each block's shortest bench was run once at the crossings of the specification's ranges (slow and cold, and fast
and hot at low supply, each with high and with low R and C), with `make crossings`; CI does not run them. Every
row was met at every crossing. The closest figure is the pump's charge per clock, 3.72 pC against 3.5 pC with slow
transistors and low R and C. The level shifter's slowest edge there is 7.69 ns (refresh sweep). The same command
runs the refresh write and the power-up of hvcore at 15 crossings of supply and temperature with tt, ss and ff,
fs and sf, with 20 mismatch samples at sf, ss and ff cold, and every row holds there too. The model's start-up is
17.9% off the transistors' at ff, -20 C, 1.98 V with high R and C, over its 15% row (pending list). The figures and
the runs that made them are in the crossings note (`doc/crossings.md`).

## Test code against load

The test code was read on the real-number model with tmctl from 0 to 1 uA in steps of 0.05 uA at each corner,
with the transistors at 0.5 and 1 uA beside it (`make testcode-sweep`; table in `doc/testcode_sweep.md`). The
model's code rises monotonically with load at every corner, by 24.1 counts/uA at tt, 27.8 at ss_cold and 22.1
at ff_hot (least-squares slopes), from 7, 7 and 13 counts at no load. The transistors' codes lie within one count
of the model's at every corner and both loads. Two adjacent loads may read the same code, since a
code counts whole half cycles of one window.

![Test code against load](img/testcode.png)

## Model

`rtl/model/` is a real-number SystemVerilog model of the pump, detector, clock gating and level shifter with the
transistor top's ports (CLK, EN, IN, VREF and VPP as reals, OUT, PENS, and the rail load ILOAD as a real). It
reads as its equations: the pump's charge per clock against VPP, interpolated between eight levels, delivered as
an average current in each half cycle that PENS allows; the reservoir as C dV/dt = I, with the pump's stage
reservoirs added as a share of their capacitance; the detector's rising trip, its falling trip (hysteresis) and
its decision delays on both edges; clkgen's gating at each clock edge; and the level shifter's delays on both
edges. The model bench (`signoff sim signoff/olaboost.toml model`) runs the block benches at the same corner for
every parameter, then the model's start-up in Icarus and the transistors' start-up, and prints the difference.

| corner | model | transistors | difference | charge per clock at 4.75 V | rail and stage capacitance |
|---|---|---|---|---|---|
| tt | 68.42 us | 74.14 us | 7.72% | 5.48 pC | 114.1 pF |
| ss_cold | 86.51 us | 98.22 us | 11.9% | 4.70 pC | 127.0 pF |
| ff_hot | 58.48 us | 57.59 us | 1.54% | 5.99 pC | 102.0 pF |

Under the planted fault that shrinks the flying capacitors to a third, the model bench takes the charge per clock
at 4.75 V as 1.71 pC at tt instead of 5.48 pC, and the model's start-up never reaches 4.75 V (design review, D3).

The model leaves out: the bias-ready delay after power-up (it pumps from enable); the detector's offset and its
dependence on overdrive, so its delays are those at 7 mV of overdrive; the supply current of every block, so it
gives no power or efficiency; the charge per clock's dependence on the supply and on the clock frequency (it holds
one corner's figures at 1 MHz); the ripple within a half cycle; the substrate PNP and all leakage; the divider's
current below 5 V (it is taken at 5 V at every level); and the level shifter's floor rail, refresh failures and
its break-before-make driver, so OUT follows IN after the two measured delays only.

## Test-mode controller

tmctl is synthesisable SystemVerilog (`rtl/tmctl.sv`). Its benches, in the same sign-off run:

- tmbench: 21 checks, 0 failed. 17 directed cases drive PENS with patterns of exact count (constant duty, PENS
  high in the 128th cycle and the one after it, windows back to back, a burst across a window's end, TEST dropped
  mid-window and in a window's last cycle, RST_N in a window, scan-in patterns) and compare each code read through
  SO with no tolerance. Four cases put the model's PENS on tmctl in regulation at 0, 0.25, 0.5 and 1 uA and
  compare with the model's charge balance within 2 counts.
- tmreset: reset held with the other inputs unknown and then toggling, released, a window with PENS toggling and
  the code register shifted out twice; 419 samples of SO before CLK edges, 0 unknown.
- flow: the stock OpenROAD flow on sky130_fd_sc_hd, 186 cells and 1,620 um2 of cells in a 5,017 um2 die, routed
  with 0 violations; worst setup slack 293.5 ns and hold slack 0.128 ns over the slow (ss, 100 C, 1.60 V) and fast
  (ff, -40 C, 1.95 V) corners with a 5% derate.

## Drawn core

hvcore is drawn by `layout/hvcore.py` from device cells that Magic's kit generators write, in bands around the
latch: 26,801 um2 (sign-off's hvcore configuration). Node B of the latch carries a dummy of the driver's input stage,
drawn as the mirror image of the real one, so both latch nodes carry the same load. The latch pair, the pull-down
pair with its resistors, the coupling capacitors and the pulsed pull-ups with their gate capacitors and ties mirror
about one axis. The latch NMOS and the driver's gate NMOS sit in isolated p-wells on VFLOOR
inside deep n-wells, and the floor capacitor's bottom plate is on VFLOOR. The bias reference is drawn by
`layout/bias.py` (116.1 x 74.9 um, 8,694 um2). Both are clean in the kit's KLayout deck and in Magic's rules and
match their schematics in LVS (sign-off's hvcore configuration, in the same CI run).

![hvcore layout](img/hvcore_layout.png)

## Plots

Each plot is redrawn by `make plots` from its own runs in `build/plots/`, which the plot's title names: the system
bench at each corner with the input low during start-up and a 1 uA load, the regulation bench at tt with 1 uA,
and the lsdelay bench at tt with VPP at 5.0 V. The test-code plot comes from `make testcode-sweep` and the layout
picture from `make layout-png`.

![VPP at start-up at each corner](img/startup_corners.png)

![Start-up and eight input edges at tt](img/startup.png)

![VPP and PENS in regulation](img/ripple.png)

![Level shifter and driver edges](img/ls_edges.png)

## What was not run

- Layout of the clock generator, pump, detector and the top level: they are simulated from their schematics, with
  junction areas and estimated wire loads. Extraction of hvcore and bias is capacitance only; resistance was not
  extracted.
- Antenna rules on the drawn cells; DRC and LVS of the whole chip.
- Mismatch of the whole circuit's start-up, of the pump and of the clock generator; mismatch of VPP and the level
  shifter's delay only at tt, and of the refresh write at ss_cold (and at sf, ss and ff cold outside CI).
- Input sequences faster than one edge a microsecond, clocks other than 1 MHz, and VREF other than 1.000 V in the
  whole circuit (the model scales its trips with VREF, but that was not compared with the transistors).
- Temperatures and supplies between the corners and crossings, and aging.
- The test code on the transistors at loads other than 0.5 and 1 uA.
- The supply held between the lockout's engage point and the detector's supply floor is run at 1.50 and 1.52 V
  only (row supply_low_band). The supply-low cases were not run over mismatch, and a supply dip and return was
  not run.
- The detector's offset over draws of mismatch samples other than CI's (pending list).
- The whole circuit with VREF absent or late.

## Every row

Netlist "schematic" marks a bench that holds a block simulated from its schematic (with hvcore and bias still
extracted), "extracted" one whose blocks are all drawn, "model" the model bench and "logic" the controller's
benches. Empty cells are corners that the row does not run.

<!-- rows: generated by tools/datasheet_rows.py from /work/ci_clone/build/signoff/olaboost -->
Figures of the sign-off run that `.ci/run` made on a clean clone of this build, at each corner over all its conditions and samples: one value, or the least
and the greatest, with the count of values in brackets.

| row | what it is | limit | tt | ss_cold | ff_hot | netlist | bench |
|---|---|---|---|---|---|---|---|
| vpp_max | VPP highest in regulation, ripple included (iload 0 and 1u) | at most 5.25 V | 5.025 to 5.028 (2) | 5.015 to 5.018 (2) | 5.017 to 5.032 (2) | schematic | regulation |
| vpp_min | VPP lowest in regulation, ripple included (iload 0 and 1u) | at least 4.75 V | 4.958 to 4.964 (2) | 4.948 to 4.958 (2) | 4.949 to 4.958 (2) | schematic | regulation |
| vpp_max_mismatch | VPP highest in regulation, over mismatch (iload 0 and 1u, 20 samples) | at most 5.25 V | 4.994 to 5.064 (40) |  |  | schematic | regulation |
| vpp_min_mismatch | VPP lowest in regulation, over mismatch (iload 0 and 1u, 20 samples) | at least 4.75 V | 4.925 to 5.001 (40) |  |  | schematic | regulation |
| power | Total supply power with 1 uA load (iload 1u) | at most 30 uW | 14.49 |  |  | schematic | regulation |
| efficiency | Load power over supply power with 1 uA load (iload 1u) | at least 35 % (stretch) | 34.42 |  |  | schematic | regulation |
| startup_time | Enable to VPP at 4.75 V (iload 1u, din 0 and 1) | at most 200 us | 74.13 to 74.14 (2) | 98.21 to 98.22 (2) | 57.58 to 57.59 (2) | schematic | system |
| startup_match | VPP at 4.75 V to output matching input (iload 1u, din 0 and 1) | at most 2 us | 0 (2) | 0 (2) | 0 (2) | schematic | system |
| main_tt | Input edges followed by the output within 2 us, typical corner (iload 1u, din 0 and 1) | at least 8 | 8 (2) |  |  | schematic | system |
| main | Input edges followed by the output within 2 us (iload 1u, din 0 and 1) | at least 8 | 8 (2) | 8 (2) | 8 (2) | schematic | system |
| bias_start | Bias start-up after the supply is within range (tramp 1u and 1m) | at most 10 us | 0 to 1.827 (2) | 0 to 3.554 (2) | 0 to 1.387 (2) | extracted | bias |
| ls_delay_rise | Level-shifter delay into the driver, rising input (vpp 4.75 and 5.25) | at most 20 ns | 4.12 to 4.13 (2) | 6.83 (2) | 3.09 (2) | extracted | lsdelay |
| ls_delay_fall | Level-shifter delay into the driver, falling input (vpp 4.75 and 5.25) | at most 20 ns | 4.35 (2) | 7.34 to 7.35 (2) | 3.18 (2) | extracted | lsdelay |
| ls_energy | Level-shifter energy per input cycle, driver and load excluded (vpp 4.75 and 5.25) | at most 2 pJ (stretch) | 9.126 to 9.767 (2) | 8.967 to 9.776 (2) | 10.3 to 10.88 (2) | extracted | lsdelay |
| hold_level | Outputs held at DC, distance from their rails (temp 85, vpp 4.75 and 5.25) | at most 50 mV | 0.004 to 0.004 (2) | 0.002 (2) | 0.009 to 0.012 (2) | extracted | hold |
| hold_current | Current held at DC beyond the floor-rail bleed (temp 85, vpp 4.75 and 5.25) | at most 10 nA | 0.9551 to 1 (2) | 0.4606 to 0.5521 (2) | 2.485 to 2.606 (2) | extracted | hold |
| stress_hv | Largest voltage across two terminals of any device | at most 5.5 V | 5.2 | 5.124 | 5.266 | schematic | stress |
| stress_lv | Largest voltage across two terminals of a 1.8 V device | at most 1.98 V | 1.505 | 1.23 | 1.712 | schematic | stress |
| testcode | Test code at 1 uA less test code at 0.5 uA, 128 cycles | at least 4 counts | 13 | 15 | 11 | schematic | testcode |
| model_startup | Model start-up time against the transistors | at most 15 % | 7.72 | 11.9 | 1.54 | model | model |
| logic_bench | Test-mode bench failures | at most 0 | 0 |  |  | logic | tmbench |
| logic_reset | Unknown outputs after reset | at most 0 | 0 |  |  | logic | tmreset |
| flow_violations | Routing and design-rule violations of the routed controller | at most 0 | 0 |  |  | logic | flow |
| flow_setup | Worst setup slack, slow and fast corners | at least 0 ns | 293.5 |  |  | logic | flow |
| flow_hold | Worst hold slack, slow and fast corners | at least 0 ns | 0.128 |  |  | logic | flow |
| detector_delay | Comparator decision at 7 mV of tap overdrive, tap rising | at most 200 ns | 82.2 | 126 | 52.8 | schematic | detector_block |
| detector_hysteresis_low | Hysteresis at the tap, all of it below VREF | at least 5 mV | 7.517 | 7.42 | 7.504 | schematic | detector_block |
| detector_hysteresis_high | Hysteresis at the tap, all of it below VREF | at most 10 mV | 7.517 | 7.42 | 7.504 | schematic | detector_block |
| divider_current_low | Divider current at VPP 5 V | at least 3 nA | 61.01 | 4.112 | 384.5 | schematic | detector_block |
| divider_current_high | Divider current at VPP 5 V | at most 500 nA | 61.01 | 4.112 | 384.5 | schematic | detector_block |
| pump_strength | Pump charge per clock into 4.75 V | at least 3.5 pC | 5.481 | 4.703 | 5.988 | schematic | pump_block |
| pump_forward_bias | Largest forward bias of any pump drain junction, VPP from VDD to 5.25 V | at most 400 mV | 308.1 | 292.6 | 328.1 | schematic | pump_block |
| plate_gap | Gap between one bottom plate's fall and the other's rise, 10% points | at least 0 ns | 29.07 | 88.68 | 8.375 | schematic | clkgen_block |
| phases_whole | Phases cut short by PEN | at most 0 | 0 | 0 | 0 | schematic | clkgen_block |
| floor_recovery | Floor gap back within 0.1 V after a flip | at most 1 us | 0 | 0 | 0 | extracted | floor_block |
| refresh_charge | Charge drawn from VPP by one refresh | at most 0.3 pC | 0.122 | 0.1427 | 0.1198 | extracted | floor_block |
| edges_near_refresh | Input edges swept through the refresh pulse that OUT followed (vpp 4.75 and 5.25) | at least 100 edges | 100 (2) | 100 (2) | 100 (2) | extracted | refresh_sweep |
| refresh_sweep_delay | Level-shifter delay, worst edge swept through the refresh pulse (vpp 4.75 and 5.25) | at most 20 ns | 4.57 (2) | 7.62 (2) | 3.28 (2) | extracted | refresh_sweep |
| refresh_sweep_delay_fast | Level-shifter delay, worst edge swept through the refresh pulse, own limit of the balanced latch (vpp 4.75 and 5.25) | at most 10 ns | 4.57 (2) | 7.62 (2) | 3.28 (2) | extracted | refresh_sweep |
| ls_delay_rise_fast | Level-shifter delay into the driver, rising input, with the latch balanced (vpp 4.75 and 5.25) | at most 10 ns | 4.12 to 4.13 (2) | 6.83 (2) | 3.09 (2) | extracted | lsdelay |
| ls_delay_fall_fast | Level-shifter delay into the driver, falling input, with the latch balanced (vpp 4.75 and 5.25) | at most 10 ns | 4.35 (2) | 7.34 to 7.35 (2) | 3.18 (2) | extracted | lsdelay |
| ls_delay_balance | Slower level-shifter edge over the faster one (vpp 4.75 and 5.25) | at most 1.2 | 1.053 to 1.056 (2) | 1.075 to 1.076 (2) | 1.029 (2) | extracted | lsdelay |
| ls_delay_rise_mismatch | Level-shifter delay, rising input, over mismatch (vpp 4.75, 20 samples) | at most 20 ns | 4.06 to 4.21 (20) |  |  | extracted | lsdelay |
| ls_delay_fall_mismatch | Level-shifter delay, falling input, over mismatch (vpp 4.75, 20 samples) | at most 20 ns | 4.26 to 4.45 (20) |  |  | extracted | lsdelay |
| edges_near_refresh_mismatch | Input edges swept through the refresh pulse that OUT followed, over mismatch (vpp 4.75, 20 samples) | at least 100 edges | 100 (20) |  |  | extracted | refresh_sweep |
| refresh_write_upset | Latch span against the input just before the first refresh edge after the upset, so that the bench has a wrong latch to write (din 0 and 1, vpp 4.75 and 5.25) | at least 1 V | 1.874 to 1.912 (4) | 2.122 to 2.168 (4) | 1.587 to 1.615 (4) | extracted | refresh_write |
| refresh_write_out | OUT from the rail that IN selects at the second rising CLK edge after the upset (din 0 and 1, vpp 4.75 and 5.25) | at most 0.5 V | 0 to 1.138e-07 (4) | 0 to 1e-06 (4) | 1.829e-07 to 6e-06 (4) | extracted | refresh_write |
| refresh_write_latch | Latch span in the state that IN selects at the second rising CLK edge after the upset (din 0 and 1, vpp 4.75 and 5.25) | at least 1 V | 1.829 to 1.842 (4) | 2.07 to 2.084 (4) | 1.538 to 1.549 (4) | extracted | refresh_write |
| refresh_write_current | Current from VPP over the last clock period, back at its hold level (din 0 and 1, vpp 4.75 and 5.25) | at most 0.3 uA | 0.1335 to 0.1477 (4) | 0.1036 to 0.1185 (4) | 0.1584 to 0.1705 (4) | extracted | refresh_write |
| refresh_write_stress | Highest latch node, the pull-down drains, from the first refresh edge after the upset on (din 0 and 1, vpp 4.75 and 5.25) | at most 5.5 V | 4.79 to 5.293 (4) | 4.781 to 5.281 (4) | 4.799 to 5.302 (4) | extracted | refresh_write |
| refresh_write_latch_mismatch | Latch span in the state that IN selects at the second rising CLK edge after the upset, in every mismatch sample (din 0 and 1, vpp 4.75, 20 samples) | at least 1 V |  | 2.042 to 2.101 (40) |  | extracted | refresh_write |
| powerup_core_latch | Latch span in the state that IN selects 2 us after VPP passes 4.75 V, VPP ramped from 0 V in 40 us (din 0 and 1, vpp 5.0) | at least 1 V | 2.046 to 2.047 (2) | 2.321 to 2.321 (2) | 1.734 to 1.735 (2) | extracted | powerup_core |
| powerup_core_out | OUT from the rail that IN selects 2 us after VPP passes 4.75 V (din 0 and 1, vpp 5.0) | at most 0.5 V | 1.163e-06 to 0.000122 (2) | 1.35e-06 to 0.000104 (2) | 1.164e-06 to 0.000153 (2) | extracted | powerup_core |
| powerup_core_current | Current from VPP over a clock period once VPP has settled (din 0 and 1, vpp 5.0) | at most 0.3 uA | 0.1555 to 0.1581 (2) | 0.1646 to 0.1683 (2) | 0.1566 to 0.1597 (2) | extracted | powerup_core |
| powerup_core_flip | OUT from the new rail 2 us after IN flips, once VPP has settled (din 0 and 1, vpp 5.0) | at most 0.5 V | 1.348e-07 to 1e-06 (2) | 1.475e-07 to 1e-06 (2) | 1.943e-07 to 6e-06 (2) | extracted | powerup_core |
| pump_substrate_charge | Charge lost to substrate through the transfer PMOS drains' vertical PNP, against the charge pumped, VPP 3 to 4.75 V | at most 1 % | 0.006799 | 0.007764 | 0.005681 | schematic | pump_pnp |
| startup_time_pnp | Enable to VPP at 4.75 V with the vertical PNP at each transfer PMOS drain (iload 1u) | at most 200 us | 65.12 | 83.21 | 52.61 | schematic | system_pnp |
| stress_lv_margin | Largest voltage across two terminals of a 1.8 V device, 0.1 V inside the highest supply | at most 1.88 V | 1.505 | 1.23 | 1.712 | schematic | stress |
| vpp_max_3sigma | VPP highest in regulation over mismatch, mean plus 3 sigma (iload 0 and 1u, 20 samples) | at most 5.2 V | 4.97 to 5.09 (4) |  |  | schematic | regulation |
| vpp_min_3sigma | VPP lowest in regulation over mismatch, mean less 3 sigma (iload 0 and 1u, 20 samples) | at least 4.8 V | 4.901 to 5.022 (4) |  |  | schematic | regulation |
| detector_supply | Detector current from VDD in regulation with 1 uA load (iload 1u) | at most 0.6 uA | 0.5663 |  |  | schematic | power_split |
| vpp_drain_no_load | Current drawn from VPP by the detector and hvcore with no rail load (iload 0) | at least 100 nA |  | 156.6 |  | schematic | power_split |
| detector_delay_mismatch | Comparator decision at 7 mV of tap overdrive, tap rising, in every mismatch sample (20 samples) | at most 200 ns | 61.2 to 96.5 (20) | 92.7 to 147.6 (20) | 41.7 to 62.8 (20) | schematic | detector_block |
| detector_hysteresis_mismatch_low | Hysteresis at the tap in every mismatch sample (20 samples) | at least 5 mV | 7.472 to 7.634 (20) | 7.285 to 7.565 (20) | 7.212 to 7.572 (20) | schematic | detector_block |
| detector_hysteresis_mismatch_high | Hysteresis at the tap in every mismatch sample (20 samples) | at most 10 mV | 7.472 to 7.634 (20) | 7.285 to 7.565 (20) | 7.212 to 7.572 (20) | schematic | detector_block |
| detector_offset_high | Rising trip less VREF at the tap, mean plus 3 sigma (40 mV at VPP, 20 samples) | at most 8 mV | -4.242 to 5.34 (2) | -5.629 to 4.213 (2) | -5.733 to 4.959 (2) | schematic | detector_block |
| detector_offset_low | Rising trip less VREF at the tap, mean less 3 sigma (40 mV at VPP, 20 samples) | at least -8 mV | -4.242 to 5.34 (2) | -5.629 to 4.213 (2) | -5.733 to 4.959 (2) | schematic | detector_block |
| detector_hysteresis_3sigma_low | Hysteresis at the tap over mismatch, mean less 3 sigma (20 samples) | at least 5 mV | 7.405 to 7.658 (2) | 7.202 to 7.667 (2) | 7.172 to 7.687 (2) | schematic | detector_block |
| detector_hysteresis_3sigma_high | Hysteresis at the tap over mismatch, mean plus 3 sigma (20 samples) | at most 10 mV | 7.405 to 7.658 (2) | 7.202 to 7.667 (2) | 7.172 to 7.687 (2) | schematic | detector_block |
| detector_offset_3sigma_high | Rising trip less VREF at the tap, mean plus 3 sigma (30 mV at VPP, 20 samples) | at most 6 mV | -4.242 to 5.34 (2) | -5.629 to 4.213 (2) | -5.733 to 4.959 (2) | schematic | detector_block |
| detector_offset_3sigma_low | Rising trip less VREF at the tap, mean less 3 sigma (30 mV at VPP, 20 samples) | at least -6 mV | -4.242 to 5.34 (2) | -5.629 to 4.213 (2) | -5.733 to 4.959 (2) | schematic | detector_block |
| pump_substrate_disabled | Substrate current through the transfer PMOS drains' vertical PNP with the supply up and EN low (iload 1u) | at most 10 nA | 0.2921 | 0.05671 | 7.129 | schematic | system_pnp |
| lockout_release | Supply at which the lockout releases the pump, rising at 1 mV/us, in every mismatch sample (20 samples) | at most 1.6 V | 1.546 to 1.571 (20) | 1.546 to 1.571 (20) | 1.549 to 1.573 (20) | schematic | lockout_block |
| lockout_engage | Supply at which the lockout parks the pump, falling at 1 mV/us, in every mismatch sample (20 samples) | at least 1.46 V | 1.486 to 1.51 (20) | 1.48 to 1.504 (20) | 1.492 to 1.515 (20) | schematic | lockout_block |
| lockout_parked | Gated enable, highest while the supply rises from 0.9 to 1.45 V slowly and from 0 to 1.45 V in 10 us | at most 0.3 V | 0.0735 | 0.1028 | 0.0306 | schematic | lockout_block |
| lockout_supply | Lockout current from VDD at 1.8 V | at most 0.15 uA | 0.1346 |  |  | schematic | lockout_block |
| supply_low_settled | VPP highest with EN high and the supply stepped from the corner's level to vhold, rail in regulation (settled 1, vhold 1.3 and 1.45 and 1.55) | at most 5.25 V | 5.029 to 5.029 (3) | 5 (3) | 5 to 5.036 (3) | schematic | supply_low |
| supply_low_band | VPP highest with EN high and the supply stepped into the band between the lockout's engage point and the detector's supply floor (settled 1, vhold 1.5 and 1.52) | at most 5.25 V | 5.029 to 5.029 (2) | 5 (2) | 5 to 5.036 (2) | schematic | supply_low |
| supply_low_discharged | VPP highest with EN high and the supply ramped from 0 to vhold in 10 us, rail discharged (settled 0, vhold 1.3 and 1.45 and 1.55) | at most 5.25 V |  | 0.4976 to 4.961 (3) |  | schematic | supply_low |

Sign-off's own table of the same run, with its status of each row, as it wrote it:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VPP highest in regulation, ripple included | at most 5.25 | 5.0319 | V | ff_hot iload=0 | 5.0152 | 5.0319 | met on the schematic |
| VPP lowest in regulation, ripple included | at least 4.75 | 4.9484 | V | ss_cold iload=1u | 4.9484 | 4.9636 | met on the schematic |
| VPP highest in regulation, over mismatch | at most 5.25 | 5.0639 | V | tt iload=1u sample 14 | 4.994 | 5.0639 | met on the schematic |
| VPP lowest in regulation, over mismatch | at least 4.75 | 4.9251 | V | tt iload=1u sample 5 | 4.9251 | 5.0011 | met on the schematic |
| Total supply power with 1 uA load | at most 30 | 14.485 | uW | tt iload=1u | 14.485 | 14.485 | met on the schematic |
| Load power over supply power with 1 uA load | at least 35 | 34.422 | % | tt iload=1u | 34.422 | 34.422 | missed on the schematic (stretch) |
| Enable to VPP at 4.75 V | at most 200 | 98.216 | us | ss_cold din=0 iload=1u | 57.581 | 98.216 | met on the schematic |
| VPP at 4.75 V to output matching input | at most 2 | 0 | us | tt din=0 iload=1u | 0 | 0 | met on the schematic |
| Input edges followed by the output within 2 us, typical corner | at least 8 | 8 |  | tt din=0 iload=1u | 8 | 8 | met on the schematic |
| Input edges followed by the output within 2 us | at least 8 | 8 |  | tt din=0 iload=1u | 8 | 8 | met on the schematic |
| Bias start-up after the supply is within range | at most 10 | 3.5539 | us | ss_cold tramp=1u | 0 | 3.5539 | met |
| Level-shifter delay into the driver, rising input | at most 20 | 6.83 | ns | ss_cold vpp=4.75 | 3.09 | 6.83 | met |
| Level-shifter delay into the driver, falling input | at most 20 | 7.35 | ns | ss_cold vpp=5.25 | 3.18 | 7.35 | met |
| Level-shifter energy per input cycle, driver and load excluded | at most 2 | 10.878 | pJ | ff_hot vpp=5.25 | 8.9674 | 10.878 | missed (stretch) |
| Outputs held at DC, distance from their rails | at most 50 | 0.012 | mV | ff_hot temp=85 vpp=5.25 | 0.002 | 0.012 | met |
| Current held at DC beyond the floor-rail bleed | at most 10 | 2.6062 | nA | ff_hot temp=85 vpp=5.25 | 0.46058 | 2.6062 | met |
| Largest voltage across two terminals of any device | at most 5.5 | 5.2664 | V | ff_hot | 5.1238 | 5.2664 | met on the schematic |
| Largest voltage across two terminals of a 1.8 V device | at most 1.98 | 1.7119 | V | ff_hot | 1.2298 | 1.7119 | met on the schematic |
| Test code at 1 uA less test code at 0.5 uA, 128 cycles | at least 4 | 11 | counts | ff_hot | 11 | 15 | met on the schematic |
| Model start-up time against the transistors | at most 15 | 11.9 | % | ss_cold | 1.54 | 11.9 | met on the schematic |
| Test-mode bench failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown outputs after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and design-rule violations of the routed controller | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast corners | at least 0 | 293.51 | ns | tt | 293.51 | 293.51 | met |
| Worst hold slack, slow and fast corners | at least 0 | 0.128 | ns | tt | 0.128 | 0.128 | met |
| Comparator decision at 7 mV of tap overdrive, tap rising | at most 200 | 126 | ns | ss_cold | 52.8 | 126 | met on the schematic |
| Hysteresis at the tap, all of it below VREF | at least 5 | 7.42 | mV | ss_cold | 7.42 | 7.5166 | met on the schematic |
| Hysteresis at the tap, all of it below VREF | at most 10 | 7.5166 | mV | tt | 7.42 | 7.5166 | met on the schematic |
| Divider current at VPP 5 V | at least 3 | 4.1116 | nA | ss_cold | 4.1116 | 384.46 | met on the schematic |
| Divider current at VPP 5 V | at most 500 | 384.46 | nA | ff_hot | 4.1116 | 384.46 | met on the schematic |
| Pump charge per clock into 4.75 V | at least 3.5 | 4.7031 | pC | ss_cold | 4.7031 | 5.9881 | met on the schematic |
| Largest forward bias of any pump drain junction, VPP from VDD to 5.25 V | at most 400 | 328.12 | mV | ff_hot | 292.58 | 328.12 | met on the schematic |
| Gap between one bottom plate's fall and the other's rise, 10% points | at least 0 | 8.3751 | ns | ff_hot | 8.3751 | 88.681 | met on the schematic |
| Phases cut short by PEN | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Floor gap back within 0.1 V after a flip | at most 1 | 0 | us | tt | 0 | 0 | met |
| Charge drawn from VPP by one refresh | at most 0.3 | 0.14274 | pC | ss_cold | 0.11981 | 0.14274 | met |
| Input edges swept through the refresh pulse that OUT followed | at least 100 | 100 | edges | tt vpp=4.75 | 100 | 100 | met |
| Level-shifter delay, worst edge swept through the refresh pulse | at most 20 | 7.62 | ns | ss_cold vpp=4.75 | 3.28 | 7.62 | met |
| Level-shifter delay, worst edge swept through the refresh pulse, own limit of the balanced latch | at most 10 | 7.62 | ns | ss_cold vpp=4.75 | 3.28 | 7.62 | met |
| Level-shifter delay into the driver, rising input, with the latch balanced | at most 10 | 6.83 | ns | ss_cold vpp=4.75 | 3.09 | 6.83 | met |
| Level-shifter delay into the driver, falling input, with the latch balanced | at most 10 | 7.35 | ns | ss_cold vpp=5.25 | 3.18 | 7.35 | met |
| Slower level-shifter edge over the faster one | at most 1.2 | 1.0761 |  | ss_cold vpp=5.25 | 1.0291 | 1.0761 | met |
| Level-shifter delay, rising input, over mismatch | at most 20 | 4.21 | ns | tt vpp=4.75 sample 10 | 4.06 | 4.21 | met |
| Level-shifter delay, falling input, over mismatch | at most 20 | 4.45 | ns | tt vpp=4.75 sample 20 | 4.26 | 4.45 | met |
| Input edges swept through the refresh pulse that OUT followed, over mismatch | at least 100 | 100 | edges | tt vpp=4.75 sample 1 | 100 | 100 | met |
| Latch span against the input just before the first refresh edge after the upset, so that the bench has a wrong latch to write | at least 1 | 1.5869 | V | ff_hot din=0 vpp=5.25 | 1.5869 | 2.168 | met |
| OUT from the rail that IN selects at the second rising CLK edge after the upset | at most 0.5 | 6e-06 | V | ff_hot din=1 vpp=4.75 | 0 | 6e-06 | met |
| Latch span in the state that IN selects at the second rising CLK edge after the upset | at least 1 | 1.5378 | V | ff_hot din=1 vpp=4.75 | 1.5378 | 2.0844 | met |
| Current from VPP over the last clock period, back at its hold level | at most 0.3 | 0.1705 | uA | ff_hot din=0 vpp=5.25 | 0.10363 | 0.1705 | met |
| Highest latch node, the pull-down drains, from the first refresh edge after the upset on | at most 5.5 | 5.3023 | V | ff_hot din=1 vpp=5.25 | 4.7814 | 5.3023 | met |
| Latch span in the state that IN selects at the second rising CLK edge after the upset, in every mismatch sample | at least 1 | 2.0417 | V | ss_cold din=1 vpp=4.75 sample 7 | 2.0417 | 2.1013 | met |
| Latch span in the state that IN selects 2 us after VPP passes 4.75 V, VPP ramped from 0 V in 40 us | at least 1 | 1.7344 | V | ff_hot din=1 vpp=5.0 | 1.7344 | 2.3215 | met |
| OUT from the rail that IN selects 2 us after VPP passes 4.75 V | at most 0.5 | 0.000153 | V | ff_hot din=1 vpp=5.0 | 1.1629e-06 | 0.000153 | met |
| Current from VPP over a clock period once VPP has settled | at most 0.3 | 0.16834 | uA | ss_cold din=0 vpp=5.0 | 0.15546 | 0.16834 | met |
| OUT from the new rail 2 us after IN flips, once VPP has settled | at most 0.5 | 6e-06 | V | ff_hot din=0 vpp=5.0 | 1.3479e-07 | 6e-06 | met |
| Charge lost to substrate through the transfer PMOS drains' vertical PNP, against the charge pumped, VPP 3 to 4.75 V | at most 1 | 0.0077639 | % | ss_cold | 0.0056809 | 0.0077639 | met on the schematic |
| Enable to VPP at 4.75 V with the vertical PNP at each transfer PMOS drain | at most 200 | 83.206 | us | ss_cold iload=1u | 52.614 | 83.206 | met on the schematic |
| Largest voltage across two terminals of a 1.8 V device, 0.1 V inside the highest supply | at most 1.88 | 1.7119 | V | ff_hot | 1.2298 | 1.7119 | met on the schematic |
| VPP highest in regulation over mismatch, mean plus 3 sigma | at most 5.2 | 5.0903 | V | tt iload=1u, 3sigma of 20 samples | 4.9696 | 5.0903 | met on the schematic |
| VPP lowest in regulation over mismatch, mean less 3 sigma | at least 4.8 | 4.9006 | V | tt iload=1u, 3sigma of 20 samples | 4.9006 | 5.0223 | met on the schematic |
| Detector current from VDD in regulation with 1 uA load | at most 0.6 | 0.56632 | uA | tt iload=1u | 0.56632 | 0.56632 | met on the schematic |
| Current drawn from VPP by the detector and hvcore with no rail load | at least 100 | 156.56 | nA | ss_cold iload=0 | 156.56 | 156.56 | met on the schematic |
| Comparator decision at 7 mV of tap overdrive, tap rising, in every mismatch sample | at most 200 | 147.6 | ns | ss_cold sample 17 | 41.7 | 147.6 | met on the schematic |
| Hysteresis at the tap in every mismatch sample | at least 5 | 7.2115 | mV | ff_hot sample 18 | 7.2115 | 7.6343 | met on the schematic |
| Hysteresis at the tap in every mismatch sample | at most 10 | 7.6343 | mV | tt sample 14 | 7.2115 | 7.6343 | met on the schematic |
| Rising trip less VREF at the tap, mean plus 3 sigma (40 mV at VPP) | at most 8 | 5.3405 | mV | tt, 3sigma of 20 samples | -5.7326 | 5.3405 | met on the schematic |
| Rising trip less VREF at the tap, mean less 3 sigma (40 mV at VPP) | at least -8 | -5.7326 | mV | ff_hot, 3sigma of 20 samples | -5.7326 | 5.3405 | met on the schematic |
| Hysteresis at the tap over mismatch, mean less 3 sigma | at least 5 | 7.1723 | mV | ff_hot, 3sigma of 20 samples | 7.1723 | 7.6872 | met on the schematic |
| Hysteresis at the tap over mismatch, mean plus 3 sigma | at most 10 | 7.6872 | mV | ff_hot, 3sigma of 20 samples | 7.1723 | 7.6872 | met on the schematic |
| Rising trip less VREF at the tap, mean plus 3 sigma (30 mV at VPP) | at most 6 | 5.3405 | mV | tt, 3sigma of 20 samples | -5.7326 | 5.3405 | met on the schematic |
| Rising trip less VREF at the tap, mean less 3 sigma (30 mV at VPP) | at least -6 | -5.7326 | mV | ff_hot, 3sigma of 20 samples | -5.7326 | 5.3405 | met on the schematic |
| Substrate current through the transfer PMOS drains' vertical PNP with the supply up and EN low | at most 10 | 7.1293 | nA | ff_hot iload=1u | 0.05671 | 7.1293 | met on the schematic |
| Supply at which the lockout releases the pump, rising at 1 mV/us, in every mismatch sample | at most 1.6 | 1.5728 | V | ff_hot sample 6 | 1.546 | 1.5728 | met on the schematic |
| Supply at which the lockout parks the pump, falling at 1 mV/us, in every mismatch sample | at least 1.46 | 1.4799 | V | ss_cold sample 2 | 1.4799 | 1.5148 | met on the schematic |
| Gated enable, highest while the supply rises from 0.9 to 1.45 V slowly and from 0 to 1.45 V in 10 us | at most 0.3 | 0.10279 | V | ss_cold | 0.0306 | 0.10279 | met on the schematic |
| Lockout current from VDD at 1.8 V | at most 0.15 | 0.13459 | uA | tt | 0.13459 | 0.13459 | met on the schematic |
| VPP highest with EN high and the supply stepped from the corner's level to vhold, rail in regulation | at most 5.25 | 5.0364 | V | ff_hot settled=1 vhold=1.45 | 5 | 5.0364 | met on the schematic |
| VPP highest with EN high and the supply stepped into the band between the lockout's engage point and the detector's supply floor | at most 5.25 | 5.0364 | V | ff_hot settled=1 vhold=1.52 | 5 | 5.0364 | met on the schematic |
| VPP highest with EN high and the supply ramped from 0 to vhold in 10 us, rail discharged | at most 5.25 | 4.9605 | V | ss_cold settled=0 vhold=1.55 | 0.49761 | 4.9605 | met on the schematic |
<!-- end of rows -->
