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
steps. At VPP = 3.0 V a step is 0.3 V, so the stage-2 flying node rose 0.98 V above V3 before its PMOS carried the
current (0.64 V at 4.0 V, 0.27 V at 4.75 V, pump_block at tt), and an NMOS drain fell 0.68 V below its p-well. The
simulator returns that current to the well. With the kit's vertical PNP at each transfer PMOS drain (pump_pnp),
the first pump sent 11.9 uA to substrate at VPP 3 V and delivered 0.85 pC per clock, and a whole-circuit start-up
stalled near 2 to 2.5 V. Every switch gate is now kicked from the fast predriver phases, so each switch changes
state before its plate moves. The first try with boosted gates alone still gave 1032 mV on a PMOS drain and
729 mV on an NMOS drain at VPP 4 V, because a flying node falls alone in the non-overlap gap and drags its stage
input down by half the plate swing. A 9 pF MIM on each stage input left 419 mV at VPP = VDD, and 9 pF with 10 um
transfer PMOS and a few ns of delay on the plate drivers left 394 mV at ff_hot, with a crowbar current of about
4 uA in the delay chain. Reservoirs tapered from 12 to 3 pF gave 661 mV, because the dips must match from stage to
stage. The pump now has 12 pF on each stage input and 10 um transfer PMOS, and the worst drain is 308 mV at tt,
293 mV at ss_cold and 328 mV at ff_hot (at VPP = VDD, pump_block). The cost is 36 pF of MIM and about 0.3 uW at tt.

**Plate gap after the boosted gates.** A rising plate now jumps by about one stage step when its PMOS turns on,
so its 10% point comes earlier. The least gap between one plate's fall and the other's rise fell from 12.6 to
8.4 ns at ff_hot (clkgen_block). It stays positive at every corner and crossing.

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

**First-stage output at VSS.** With the tap far below VREF, the mirror diode carried no current, so the mirror
gave the VREF side nothing and the tail pulled the first-stage output to 0 V. The 1.8 V load then saw 1.9798 V at
ff_hot (stress bench), which a g5v0d10v5 pull-up held off only until the bias was ready. A diode-connected HV
PMOS from VDD to that output now carries the VREF side's excess current, so the output stays within a threshold
of VDD, and the second-stage PMOS mirrors it (then with a gain of 19, now 8). A replica second stage on an HV mirror load (376 ns
at tt) and a VDD-tracking diode clamp (175 ns at tt) were tried first and were too slow, because the output had
to travel 0.35 to 0.6 V to the second stage's trip.

**Divider over mismatch.** Mismatch spread VPP by 59 mV (one sigma, tt, 20 samples) with 0.6 x 2 um divider PMOS.
Longer devices at the same W/L carry less current (1.8 x 6 um gave 1.8 nA at ss_cold, 1.2 x 4 um 3.13 nA), so the
divider is 2.5 x 3 um, which draws 4.2 nA at ss_cold and 384 nA at ff_hot (detector_block) and spreads VPP by 28
to 31 mV.

**Decision and hysteresis over mismatch.** Over 20 mismatch samples at ss_cold the slowest comparator took
214.6 ns with a 2 um second-stage PMOS (XMsp), and the hysteresis reached 10.38 mV at ff_hot with a 1.75 um
hysteresis device (detector_block). The slow sample's input offset takes much of the 7 mV overdrive, so O1 moves
slowly, and the wide XMsp loads it. A 4 um sink gave 182.7 ns but drew 0.625 uA from VDD, over the detector's
0.6 uA, and a 3 um XMsp gave 234.6 ns. XMsp at 1.2, 1.0 and 0.84 um gave 200.8, 196.3 and 196.4 ns; at 1.0 um
the lowest hysteresis was 4.99 mV. With XMsp at 0.84 um and the hysteresis device at 1.68 um, the 20 samples
give 196.4 ns at worst and 5.01 to 9.93 mV over the three corners. A 1.72 um hysteresis device gave 5.17 mV at
ss_cold but 10.22 mV at ff_hot, so the corners leave the hysteresis about 0.07 mV of room in all.

**Delay measured from the tap crossing.** Timing the decision from the tap crossing its 7 mV point failed in two
ways. At ff_hot the AC ratio is 2% low, so the tap crept over that point after the comparator had tripped and the
bench read -12.6 ns. At ss_cold the supply ramp kicks the tap about 6 mV through the input pair and the divider
needs about 150 us to settle, so the nominal 7 mV step was 13 mV of overdrive. The detector bench now holds 200 us,
measures the DC and AC ratios, sizes each step to land the tap 7 mV past the trip, and times from the middle of
the step.

**Standing load.** The 0.2 uA standing load on VPP was removed. The level shifter's refresh and the divider keep
the zero-load drain from VPP above 0.1 uA at ss_cold (power_split), and the regulation bench stops with an error
when PENS falls fewer than three times.

**Hysteresis that followed n kT/q.** A fraction of the subthreshold tail steered into one side gave 5.53 mV at
ss_cold and 8.83 mV at ff_hot, and with a second draw of samples 4.66 mV at ss_cold. The reference input is now
switched between VREF and a res_xhigh_po tap 0.75% below it.

**Reference switch below threshold.** A pfet_01v8 switch passing VREF has a threshold of about 1.12 V at ss_cold,
so at 1 V of gate drive it barely conducted, and the reference node was kicked by the tap step through the pair and
decayed slowly. The switches are pfet_01v8_lvt with their well on VREF, and two of them select the reference so
that neither carries current.

**False operating point in the reference divider.** A short res_xhigh_po top segment (l = 18 um) turned negative in
the kit's voltage fit, and the operating point of the step test converged to REFL near -10 kV in 2 of 60 samples at
tt, so PEN never moved (detector_block, tt sample 1). The divider was then 23 equal segments of l = 216 um, 12
in parallel over 11 in series, and 0 of 60 samples failed. Three l = 54 strips over one l = 2376 strip passed a
whole-circuit operating point at VDD 0 and VPP 4.93 V in 60 samples at tt (scratch deck with the plain ngspice
front end), but in sign-off's runs, which read the netlist in ngspice's HSPICE-compatible mode, REFL jumped to
-12 kV at the first PEN edge in one sample at ff_hot, and PEN never rose again (`.ci/run`, detector_block,
ff_hot sample 9). The top is back to twelve l = 216 units; the bottom stays one l = 2376 device, whose volts per
um in that state equal those of eleven units in series. Scratch reruns of a sign-off deck must use sign-off's
`.spiceinit` (`set ngbehavior=hsa`), or they give other figures.

**Cost of many xhigh poly units.** Each res_xhigh_po is a nonlinear behavioural resistor. A divider of 37 units took
a detector_block run from 24 to about 150 s at ss_cold; 23 long units cost about 8 s more than the old circuit.
In the whole circuit the 23 units of the detector and the 16 of the lockout took 44% of a regulation run's time
(20 us at tt: 42.2 s, and 23.8 s with plain resistors in their place, the same 12,800 Newton iterations). Units in
series are now one device of their length, so the whole circuit has 22 such instances instead of 45. With the
detector's top at three strips (13 instances) the same 20 us took 28.1 s (with a draft of the detector's first
stage).

**Decision time set by X2 and O1.** In a step test at 7 mV outside the bench, each fF on X2 cost about 7 ns at
ss_cold, each fF on O1 about 4 ns and each fF on DA 0.4 ns. A larger input pair (16 x 4 um) slowed the decision to
235 ns, because its gate charge loads the capacitive tap. The sink is two fingers, and the cascodes and XMgna are
minimum width.

**Spread of the decision time.** XMnb was worth about 9 ns and XMbn 6 to 8 ns of delay per sigma at ss_cold.
Lengthening every mirror of NB to 8 um cut the delay's sigma in a scratch deck from 24 to 16 ns; about 15 ns remains
from the bias cell.

**No headroom for a longer load.** At ss_cold the pair's drains sit about 0.1 V above TAIL. A 1.5/6 load gave
+2.75 mV of systematic offset and a 1/8 load +25 mV, because the pair went into triode. Tying the pair's bulk to
TAIL made it worse (+18 mV).

**LVT devices and mismatch.** nfet_01v8_lvt has no mismatch term in the kit's model, so it is not used for the pair,
where it would hide the offset. An LVT load spread the offset more (sigma 2.4 mV) and added -2.4 mV of systematic
offset.

**Supply floor of the first stage.** Below about 1.52 V at ss_cold PEN never fell, because DA, CA, CB and O1
collapsed together and O1 low read as "pump" (design review, H1); with the supply held at 1.50 V VPP ran to
5.34 V. Three ways out were tried. An LVT mirror with LVT cascodes in an isolated p-well, and later an LVT load,
LVT clamp and LVT second-stage PMOS with no cascodes, decided down to 1.2 V, but the LVT PMOS match about half as
well as the standard ones (two 2.8/4.2 diodes at 0.2 uA: 4.7 mV against 2.5 mV of spread, 30 samples at tt),
so the offset spread by 2.3 to 2.8 mV (1 sigma, 20 samples each at tt, ss_cold and ff_hot); with a wider LVT
second-stage PMOS its leakage at ff_hot held X2 high until the tap was 6.8 mV above VREF. A source resistor of
400 kohm under each LVT load cut the spread only to 1.9 mV. The detector that stands keeps the standard devices
and moves the first stage's output to the tap's side, so a stage without headroom reads as "stop": at ss_cold
PEN stays low with VDD at 0.7, 1.0, 1.3 and 1.45 V and the tap below VREF (operating points), and supply_low
holds VPP at 5.00 V with the supply at 1.50 V. The move put the slow edge, O1 falling from VDD to the clamp, on
the decision that ends a burst (224 ns at tt), so an LVT NMOS diode from O1 to the mirror's diode node now holds
O1 about half a volt below VDD while idle (130 ns at ss_cold, nominal).

**Offset spread and the default draw.** Gate shifts put into each device in turn moved the DC trip by 1.0 mV per
mV for each input device and 0.58 for each load device, and by at most 0.02 mV for every other device. With the
measured spreads of the pair (1.0 mV) and of the 2.8/4.2 load (2.5 mV) that is about 1.8 mV of offset (1 sigma),
and 20 samples of the moved detector gave 1.9 to 2.0 mV. The default draw of 20 samples had given the former
detector 1.42 mV, so its 3-sigma rows held on that draw and missed on another (see the next note). The load is
now 4/6, twice the area at the same W/L, which brings the spread to about 1.5 to 1.6 mV.

**Seed numbering.** `signoff sim --seed 1` draws samples 10001 to 10020, not the default draw 1 to 20 of CI, so a
draw with seed 1 is a fourth draw. In it the offset's mean less 3 sigma was -6.18 mV at tt against -6 mV.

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

**Coupling ratio on the drawn core.** The first drawn core, with 3.6 um coupling capacitors in one long row of
devices, loaded each latch node with about 21 fF, where the schematic had estimated 1 to 4 fF. The coupling ratio
fell to 0.5 to 0.65, the kick no longer flipped the latch at ss_cold, and the refresh finished the flip: 40.6 ns
(lsdelay, ss_cold, VPP 5.25 V, extracted). The core is now drawn in bands around the latch, and the coupling
capacitors were made 6 x 6 um, which gave a ratio of 0.72 to 0.82 on the extracted netlist.

**Refresh too weak for the larger capacitors.** With 6 x 6 um capacitors a refresh must discharge about 100 fF,
and the 100 kohm source resistor left a wrong latch standing (the first edge read 2004.9 ns at tt). The resistor is
now 50 kohm (l = 9 um), and each refresh draws 0.19 to 0.24 pC from VPP (floor_block).

**Pull-down gate late behind the plate.** Edges that arrived in the second half of the refresh pulse took 17 ns at
ss_cold, because the pull-down gates GA and GB carried 16 and 22 fF of wiring and still pulled a node down while
its plate rose. The gate drivers now sit beside the plate drivers, and the worst delay is 8.1 ns at ss_cold.

**Off-grid shapes.** KLayout's deck flagged off-grid vertices on licon, met1, via and met2, because computed
centres fell off the 5 nm grid. Every shape and placement is now snapped to 5 nm.

**Refresh pulse against a rising kick.** With node B unloaded, the rising edge at the end of a refresh pulse took
18.9 to 19.0 ns at ss, -20 C, 1.62 V with low R and C (crossings, lsdelay), against 7.3 ns falling. The cause was the
pulse, not the extra load on node A. GA was ended through the steering gates two stages after the input, so it fell
about 1.5 ns after its plate rose and shorted out the kick, and node A stopped at 0.94 V against a mid-gap of
1.12 V. A matched dummy on node B alone made it worse (19.6 ns). The last steering gate is now a NOR with INT or
INTN, with 1 um NMOS, so each pulse ends one gate ahead of its plate edge.

**Routing of the new steering inputs.** Placed beside the rest of the GB NOR, the INTN devices moved INTN's
vertical wire to the right edge of the cell, across the input band, which raised its capacitance from 25.6 to
40.1 fF and slowed every edge by 1 to 2 ns at ss_cold. They now sit beside the INT inverter.

**Kick short after a refresh at low MIM capacitance.** Even with the pulse ended early, a rising edge 31 to 36 ns
after CLK took 18 to 19 ns at ss, -20 C, 1.62 V with low R and C (refresh_sweep at that crossing), because the
refresh had left node A about 50 mV below VFLOOR and the 6 x 6 um kick fell about 50 mV short of mid-gap. The
coupling capacitors are now 7 x 7 um, and the worst edge of the sweep there takes 8.35 ns. Node A's overshoot above
VPP barely moved (69.8 against 70.6 mV at ff_hot), and the energy rose by about 0.05 pJ.

**Short settle of the delay deck.** From its operating point the floor took about 10 us to settle, and the energy
read 28% low over the first two cycles. The lsdelay and refresh-sweep decks start the floor and node A 2.4 V below
VPP, above the widest gap at any corner, and the floor diodes settle the gap within about 1 mV in three input
cycles.

**Refresh that did not write.** A latch knocked over against a static input stayed wrong at every refresh edge
(refresh_write on the extracted core: latch span -2.16 to -1.56 V at tt, ss_cold and ff_hot, up to 55 uA from VPP
with IN low). The refresh pulled only the node that had to go low, and its 50 kohm source held it to 10 to 25 uA:
in one pulse that node reached only about VFLOOR, while the other node, lifted only by its long latch PMOS, rose by
about 0.15 V, and the latch restored itself once the pulse ended. Each pulse now also kicks the gate of a PMOS
pull-up on the other node.

**Pull-up held across an input edge.** With the pull-up's plate driven by an inverter on the opposite pull-down
gate, a rising input inside a refresh pulse took 15.6 ns at ss_cold (lsdelay, VPP 5.25 V). The kick ended one gate
after GA, so node B's pull-up was still on while PB kicked node B down. Each plate is now a NAND of the pulse and the
input level, which releases the kick one gate ahead of the plates.

**Input gate under the plate NANDs.** The NANDs' input halves loaded INT and INTN, and the minimum EN NAND then took
every edge at ss_cold from 8.2 to 10.3 ns (lsdelay). The EN NAND is now twice minimum and the INT inverter four
times, which gives 6.8 and 7.4 ns.

**Pull-up too weak at sf.** With 6 um pull-ups on 8 x 8 um capacitors the refresh did not write at sf, -20 C,
1.62 V (refresh_write, all four cases). There the current-limited pull-down is weakest against the fast latch PMOS.
10 um on 10 x 10 um wrote at nominal, but 10 of 40 mismatch samples there kept a wrong latch with IN high. 14 um on
12 x 12 um writes in all 40 (`signoff sim crossings/refresh.toml refresh_write --corner sf_1v62_m20 --samples 20`).

**Kick short after the pull-up drains.** The pull-ups' drains added about 10 fF to each latch node, and with
7 x 7 um coupling capacitors a rising edge inside a refresh pulse at ss, -20 C, 1.62 V with low R and C left node A
at 4.11 V against node B at 4.17 V after the kick, so the edge took 13.3 ns (crossings, lsdelay). At sf, -20 C,
1.62 V every rising edge took 11.7 ns. The coupling capacitors are now 8 x 8 um, which gives 7.0 and 6.6 ns.

**Pull-up ties at power-up.** Ties biased from VFLOOR stayed off when VPP rose from 0 V with VDD already up. Both
gates lagged VPP, both pull-ups came on, the latch NMOS lifted VFLOOR to within 0.6 V of VPP, and the latch never
came right: latch span 0 and OUT 4.89 V from its rail after an input flip (powerup_core at tt on the extracted core
with the ties' gates moved to VFLOOR). The ties are now biased from VDD.

## Benches

**False state in the forced-wrong bench.** With its supplies up at the operating point, the refresh_write deck put
lshift's pull-down source SB at 1101 V at ff, -20 C, 1.98 V (schematic), and node B then sat at 6 V. The
refresh_write and powerup_core decks hold both sources at 0 V in the operating point.

**False state of the reference divider.** The system bench at ss_cold with IN high never started the pump in
a sign-off run: its operating point, solved with VREF up and VDD at 0 V, put the detector's reference divider
node REFL at -10 GV, which drew 0.67 mA through VREF's 1 kohm, held VREF at 0.33 V and kept the lockout locked.
The same deck had started at 98 us on the core before the pull-ups, so the divider's two solutions were a matter
of the solver's path. Every deck with the whole circuit now sets REFL to the divider's ratio for the operating
point (benches/refdivider.inc, and in power_split), and the run starts at 98.2 us.

**Power split with a slow zero-load cycle.** With the shorter refresh, the zero-load drain from VPP at ss_cold
fell to about 0.16 uA and the regulation cycle grew to about 48 us, so the power split bench saw only two PENS falls
by 120 us. It now runs on to 180 us where it must.

**Floor bench from a wrong latch.** floor_block at ff, -20 C, 1.98 V with low R and C came out of its operating point
with the latch opposite to IN and read 19.5 pC a refresh. It now starts the latch as IN sets it.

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

**KLU on the power split.** With `.option klu` the power split bench, which wires the blocks at its top level with
an ammeter on each, took about 0.1 s a time point and a hundred times as many points once the lockout was in place,
and ran past 20 minutes at tt. With the default solver the same microsecond took 8 s. The power split runs without
KLU; the regulation bench, which instantiates the top level, ran 20% faster with it (119 against 96 s at tt, 1 uA).

**Whole-circuit runs past their time-out.** In a `.ci/run` that shared the machine with other simulations (load
about 12 on 8 cores), the six system runs did not finish within their 20 minutes and the test-code runs took more
than 24 minutes. The whole-circuit benches now use the default solver, except regulation and supply_low, where KLU
was measured, and their time-outs are doubled. At a load of 8 on this machine the system bench took about 2.8 s a
microsecond.

**Regulation window with a settled start.** Started settled at 5.0 V, a mismatch sample whose rising trip sits
below 5.0 V first droops to its falling trip, which took up to 35 us with no load (regulation bench, 20 samples at
tt), so a fixed 80 us run could end with only three PENS falls. A run that stopped at 60 us once three falls had
come still ran to 120 us at tt with no load (second fall at 50.5 us, cycle 20.5 us). A start at 4.96 V with a
stop at 30 us once five falls had come was tried and withdrawn: the specification starts the reservoir at
5.0 V, and with 1 uA the 30 us window held only bursts of two half cycles, while from 38 us on every burst took
three and VPP's highest rose by 15 mV (design review, J2). Every run now lasts at least 60 us and runs until five
falls have come, so its window holds three cycles.

**Cost of CI.** `.ci/run` on the build before these notes took 623 core-minutes (37,399 s of user CPU) and failed
its sign-off. Besides the xhigh poly units above, three benches took far more time steps than their signals need:
the hold bench ran 601 us at the 10 ns steps that a bare 10n print step implies (89 s at tt; 9 s at 100 ns steps,
every figure within 0.1%), the refresh sweep ran 110 us at 2 ns steps (108 s; 47 s at 20 ns, every one of the
100 delays within 0.06 ns), and the zero-load regulation runs went to 120 us. The system bench's edges now start
at 150 us instead of 210 us, 60 us after the slowest corner's start-up.

## Supply lockout

**Model bins.** nfet_g5v0d10v5 at l = 40 um gave "could not find a valid modelname". The kit's models bin lengths up
to 20 um, so the long devices are 20 um.

**Mismatch of the first comparator.** A symmetric OTA with 8 and 4 um2 HV devices spread the thresholds by 31 mV
(one sigma, ss_cold, lockout_block). A five-transistor first stage at 16 um2 with a current-mode second stage gives
about 8 mV.

**Slow voltage-mode stage.** O1 rested at VDD while locked, and the trip came about 10 us late on a 1 mV/us ramp. A
clamp diode on O1 carries the tap side's excess current.

**Clamp on the wrong side.** With the clamp on the VREF side, the tail ran out of headroom below about 1.15 V at tt
and lost to the sink, so the lockout released at 0.89 V. With the clamp on the tap side only the tap's excess
current can release the pump.

**Mirror gain.** One 3.36 um device against a 0.42 um clamp mirrored a gain of 1.5, not 8, which moved the release
to 1.69 V. The mirror is eight copies at the clamp's own size.

**Slow engage at ss_cold.** With the supply dropped to 1.45 V, VPP reached 5.224 V because the lockout took 6.9 us
to engage (supply_low, ss_cold). A MIM on X, a weak sink of two stacked devices and a lock inverter that switched only
at X = 0.4 V were the cause. Without the MIM, with single tail and sink devices and a skewed inverter, the engage
takes 4.3 us and VPP peaks at 5.122 V. MIMs from VDD and VSS to the tap made no difference, because the divider's own
poly capacitance (about 60 fF at the tap) dominates.

## Test-mode controller flow

**Fanout count crash.** The first timing script of the routed tmctl ended in a segmentation fault inside
OpenROAD's fanout checker, called from `sta::max_fanout_violation_count`, when no check report had run in the
session before it. The slew and capacitance counts returned normally. The timing script now lists the slew,
capacitance and fanout violators with `report_check_types` before it counts them, and the count then returns.
