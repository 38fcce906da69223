# Design notes

This page keeps every design failure met while the blocks were built, with its cause and its fix. The figures
are from the block benches named in each note, run with `signoff sim` on the schematic.

## Clock generator

**Cut phases at ss_cold.** The first non-overlap delay sensed its slow RC node with a long-channel NMOS. At
ss_cold the sense output barely moved, the delayed phase never asserted, and PH2 rose 0.4 ns after PH1 fell, so
ten phases were cut (clkgen_block, cut_phases). The sense stage is now a balanced inverter. With 270 kohm the gap
was 293 ns at ss_cold and the phases shrank to 206 ns, so the resistor was cut to 160 kohm, which gives a
non-overlap of 70 ns at ff_hot and 185 ns at ss_cold. The threshold spread of the sense inverter adds about a
factor of 2 to the RC spread.

## Pump

**Output-stage gate taken from the stage below.** A transfer PMOS whose gate comes from the stage below stays on
through the non-overlap gap. In stages 2 and 3 that is harmless, but at the output stage VPP would charge the
falling flying node and the NMOS would hand that charge back to V4. The output stage has its own boosted gates,
kicked by 0.2 pF from the inverted phases and restored to VPP by a cross-coupled PMOS pair.

**False state of the xhigh poly resistor.** With 0.35 x 1.5 um res_xhigh_po plate resistors, ngspice settled into
a state in which VDD sank 2 to 3 mA and flying nodes sat at 7 to 9 V. The kit's voltage coefficient for that
resistor grows as 1/length and makes the resistance negative at about 56 V on a short device. A wide, long
res_xhigh_po (5.73 x 29.3 um) moved that point to about 180 V, but a whole-circuit run that started with the
reservoir at 5.0 V and VDD still at 0 V fell into the same kind of state, with one plate at 170 V. The plate
resistors are now res_high_po (0.69 x 20.9 um, 10.4 kohm), whose model is linear. res_xhigh_po stays where the
voltage across it is small (bias, clock generator delay, level-shifter pull-downs).

**Repeated transients for each rail level.** A pump bench that reran the transient for each VPP level with
alterparam and reset gave 3189 pC per clock at 4.0 V, while the same level run alone was correct. The pump bench
now steps VPP with a PWL source in one transient.

**Plate edge measured naively.** A plate whose flying node floats sees only its bottom-plate capacitance and moves
in 1 to 20 ns, until a transistor clamps the top node. The first edge measurement paired crossings with bumps
coupled in from the other branch and read 202 ns. Each 90% crossing is now paired with its own 10% crossing, and
the bench prints the slowest and the fastest edge.

**Drain forward bias at low VPP.** With the gate taken from the stage below, the PMOS overdrive is about two
steps. At VPP = 3.0 V a step is 0.3 V, so the stage-2 flying node rises 0.98 V above V3 before its PMOS carries the
current (0.64 V at 4.0 V, 0.27 V at 4.75 V, pump_block at tt). This is open and stands on the pending list.

## Detector and bias

**Start-up pull-up too long for the models.** A single long PMOS pull-up failed with "could not find a valid
modelname" at L = 50 and 100 um, because the kit's continuous models end at L = 20.2 um. The pull-ups in bias
(start-up) and vppdet (bias ready) are ten W = 0.42, L = 20 um devices in series, about 23 nA at tt.

**Slow bias start.** The bias took 5.9 us to start after a 1 us supply ramp, because the series pull-up must
charge its own gate and channel capacitance first. A 140 fF MIM from VDD to the start-up node now couples it up
during a fast ramp, and t_start_us fell to 2.3 us at tt and 4.0 us at ss_cold.

**Ringing in the bias bench.** The bias bench first showed a current that swung between 44 and 66 nA while every
node was flat, which was trapezoidal ringing on the ammeter branch, and a 4.4 us start at the 1 ms ramp that came
from a 2.5 us step. The bench now uses gear integration and a maximum step of tramp/4000 + 20 ns.

**Divider ratio on fast steps.** The tap stepped by only 92% of VPP/5, because the plate parasitics and the input
gate load each ladder node. The bottom shunt is now 15% smaller than the other four, which brings the AC ratio
within about 1% of 1/5 at tt.

**Comparator too slow.** The first comparator answered in 208 ns at tt. The first-stage output carried about
11 fF and had to swing from 0.43 V to 1.15 V. Smaller cascodes and loads, a lower second-stage trip and a 0.4 uA
tail brought the rising decision to 144 ns at tt and ss_cold.

**1.8 V load at the supply during start-up.** At ff_hot the first-stage load XMlb saw 1.894 V at the end of the
supply ramp, because its drain sat low while the tail was still off. A small g5v0d10v5 PMOS now holds that node at
VDD until the bias is ready, and the worst figure on any 1.8 V device in that run is 1.79 V.

## Level shifter, floor and driver

**Refresh too weak.** The first refresh did not flip a wrong latch at tt, because its 228 kohm source resistor let
the pull-down sink only 3.6 uA. The resistor was cut to about 90 kohm.

**Short refresh at ss_cold.** With the pulse shortened to 17 ns at tt, a wrong latch still did not flip at
ss_cold. The pulled node stopped 0.2 V above VFLOOR, so the opposite PMOS had too little drive. The coupling
capacitors were reduced from 72 to 26 fF, which cut the charge that a flip needs, and the resistor was set to
100 kohm.

**Kick past VPP at ff_hot.** At ff_hot the upward kick pushed a latch node 0.48 to 0.55 V above VPP, 5.7 to 5.8 V on
the pull-down's drain at VPP = 5.25 V. The coupling ratio was 0.86 and the gap only 1.1 V. The ratio is now 0.79 and
the floor diodes are 2/0.7 um instead of 8/0.5 um, so the gap at ff_hot is 1.46 V and the overshoot 0.1 V. The gap at
ss_cold rose to 2.1 V, which still leaves 0.40 V of flip margin.

**Break-before-make at ff_hot.** The OUT pull-down turned on 35 ns after a falling input at ff_hot, short of 40 ns.
The delay capacitors in bbmdrv were enlarged from 4x4 to 6x6 um, which gives 56 ns. On a rising input the pull-down
turned off only 0.4 ns before the pull-up turned on, so the NMOS of the pull-up gate's inverter was lengthened to
2 um, which leaves 1.6 ns.

## Benches

**Comparisons in control lines.** In ngspice `.control` lines, `<` and `>` are file redirections, so a `let` that
compared two vectors wrote a file and left the vector undefined. Every comparison uses `lt` and `gt`.

**A deck's own parameter default.** A `.param vpp` default in the lsdelay deck overrode the value that signoff set
for each row, so every row ran at the same VPP. Row parameters appear in decks only as `{name}`.

**Regulation from a dead supply.** The regulation bench first ramped VDD from 0 V while the reservoir started at
5.0 V. That state is not one the product meets, and it pushed a pump plate resistor into the false state above.
The regulation and test-code benches start from an operating point with VDD up; the start-up benches ramp VDD.

**Negative VPP at start.** With an ideal 1 uA sink on a discharged rail, VPP started at -0.53 V and forward-biased
the pump's junctions. The start-up bench's load fades below 0.5 V, as a real load does.

**Ringing on a floating stack node.** The first whole-circuit stress run at tt read 21 V on the internal node of a
pulse-steering NAND in the level shifter (between XMsb7 and XMsb8). Both NMOS are off there for most of a cycle,
and the node has only its junctions and 1 fF. With trapezoidal integration the node rang from one time step to the
next and walked away, which no silicon node between two off NMOS can do. The whole-circuit configuration now
integrates with gear, and the same run reads 5.13 V (stress bench, tt).
