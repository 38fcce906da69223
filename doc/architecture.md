# Olaboost architecture

Olaboost pumps the 1.8 V core supply to a regulated 5.0 V rail (VPP) and drives the gate of a high-voltage
switch through a capacitively coupled level shifter. It runs from a 1 MHz clock, holds VPP at 5.0 V for loads of
0 to 1 uA and draws under 30 uW at typical. A test mode counts pumping half cycles, so the rail's load can be read
as a digital code without an analog pad.

```
 CLK 1 MHz ──┬──────────────────────────────────────────────────┐ refresh edges
             v                                                  v
 EN ──> clkgen ──PH1/PH2──> pump (4 cross-coupled stages) ──> VPP (100 pF) ──> hvcore ──> OUT (200 fF switch gate)
          ^  └──PENS──> tmctl (test counter, logic)             │      ^        ^ IN (1.8 V)
          │                                                     v      │
          └──────────── PEN ──── vppdet (divider /5 + comparator) <── VREF 1.000 V
                                    ^ IBC      bias (nanoamp reference) ── IBF (bleed) ─┘
```

The plan follows the first plan and its review. This page records where the design differs from it.

## Device choice on the low side

At the fast corner VDD is 1.98 V, which equals the stress limit of a 1.8 V device. Any rail-to-rail 1.8 V node
overshoots its rail by its own Miller coupling when its input switches, so such a node exceeds 1.98 V. Every gate
that switches rail to rail is therefore built from g5v0d10v5 devices: the clock generator, the pump's plate
drivers, the comparator's second stage and output gates, the level shifter's low side, the driver's low side and
the bias start-up. 1.8 V devices are kept only where every terminal pair of the device stays at least 0.1 V
inside the supply in every state, start-up included: the comparator's input pair (with its drains held below the
supply), its tail, and the bias core (with a start-up whose current is limited). The g5v0d10v5 NMOS threshold is about
0.71 V at tt, 0.84 V at ss_cold and 0.56 V at ff_hot (0.2 uA/um), and the PMOS about 0.93, 1.07 and 0.76 V, so
a 1.62 V gate still has 0.5 to 0.8 V of overdrive. The level shifter's delay budget is taken at ss_cold with
these devices.

## Level shifter: armed plates, pulsed pull-downs and pull-ups

The coupling capacitors' low plates are held at IN and its complement by g5v0d10v5 inverters. Each input edge
moves both plates at once and kicks both latch nodes in opposite directions, toward the new state. The plates
never rest in a position that cannot serve the next edge, so there are only two coupling capacitors and the
ratio Cc/(Cc + Cnode) stays at 0.75 or more.

A pair of g5v0d10v5 NMOS pull-downs acts on the latch nodes. Each is pulsed on the node that must be low (node A
when IN is 0, node B when IN is 1): for about 17 ns at every input edge, so that no edge depends on the kick
alone, and for about 0.6 of that at each rising CLK edge, to re-send the level. The refresh is shorter than the
edge pulse, because with the pull-ups it writes well within it, and the pull-down draws that much less from the
floor each period. An input edge ends a running refresh pulse and starts the pulse for the new state. Each
pull-down's current is limited to 10 to 25 uA by a 50 kohm res_xhigh_po source resistor. The OUT pull-down is
timed from the edge pulse.

Each pulse also drives a pull-up on the other node, so that a wrong latch is pulled both ways at once. A 14 um
g5v0d10v5 PMOS runs from VPP to each latch node. Its gate rests at VPP through a 10 um long PMOS biased from VDD,
and a 12 x 12 um MIM kicks it down by about 0.85 VDD from a NAND of the opposite pull-down gate and the input
level. The NAND releases the kick one gate ahead of the coupling plates when an input edge cuts a pulse, so the
pull-up never holds up a node that its plate is kicking down. The pull-up is sized for sf, -20 C, 1.62 V, where
the current-limited pull-down is weakest against the latch PMOS and the kick is least above the PMOS threshold.
A node already at VPP carries no current through its pull-up and is never lifted above VPP, and the gate's
rebound after the pulse only turns the PMOS off harder. A right latch therefore pays the kick's charge from VDD
and nothing from VPP. The tie is biased from VDD, not from VFLOOR: VFLOOR follows VPP while a pull-up is on, so a
tie biased from it could leave both pull-ups on at power-up with the latch stuck between its states.

The refresh_write bench knocks the latch over between two CLK edges at VPP 4.75 and 5.25 V with IN low and high,
and the powerup_core bench raises VPP from 0 V with VDD and EN already up. The crossings of supply and
temperature with tt, ss and ff, fs and sf at -20 C, and 20 mismatch samples at sf, ss and ff cold are recorded
with `make crossings`.

When the latch is already right, the pull-down's pulse draws its charge from VFLOOR through the latch's on NMOS,
and the diode stack returns it from VPP. That charge is the floor's sink, stronger than the bleed, so VFLOOR
returns within 1 us after a flip. It is also a load on VPP, budgeted at 0.3 pC or less per refresh at every corner
(0.3 uA at 1 MHz, about 1.5 uA from VDD through the pump). The datasheet states the highest input rate for which
the gap recovers between edges. The refresh sweep steps the input edge through the refresh pulse.

## Test code in half cycles

clkgen samples PEN at both CLK edges, and the pump moves charge in half cycles. tmctl captures PENS at the
falling CLK edge (the first half cycle) and at the rising edge (the second), adds both flags into a 9-bit counter
at each rising edge, and latches half the total at the end of each 128-cycle window. The code then follows the
pumped charge whichever edge starts a burst. Each window still opens at a rising PENS edge.

## Pump plate edges over the corners

A plain inverter's edge into 3 pF spreads about three times from ff_hot to ss_cold, so it cannot hold the 50 to
100 ns window, and a non-overlap made of plain delay inverters does not track it. The plate drivers' edges are
therefore set by a series poly resistor (res_high_po, whose model is linear at the plate voltages) into the
flying capacitor, and the non-overlap is derived from an RC of the same kind. The pump and clkgen benches print the edge and the non-overlap at every
corner.

## Unchanged from the first plan

Blocks, ports, budgets, benches and the order of work are those of the first plan: clkgen with both-edge PEN
sampling and phases parked low; a four-stage cross-coupled pump with 3 pF per branch, boosted transfer PMOS
gates, 50 to 100 ns bottom-plate edges and each NMOS in its own deep n-well tied to the stage input; the 100 pF
reservoir; vppdet's five diode-connected HV PMOS with equal shunt MIMs, hysteresis below VREF and a 200 ns decision
at 7 mV of overdrive; a self-biased nanoamp reference on
res_xhigh_po with start-up; the floor rail of two wide diode-connected HV PMOS with a MIM to VSS and a nanoamp
bleed; the break-before-make driver whose pull-up gate is driven by an HV inverter between VPP and VFLOOR and whose
pull-down turns on at least 40 ns after the pull-up was commanded off.

## Silicon repairs

The first circuit met its rows on the schematic, but three of its choices do not hold on silicon or over
mismatch. This section gives the changes that followed, block by block.

### Pump switches on fixed timing

On silicon a pump drain junction that conducts sends most of its current to substrate through the kit's
vertical PNP (p+ drain, n-well, substrate), which the PMOS model alone returns to the well. A switch whose gate
comes from another flying node turns on only after its drain has crossed its source, so every switch gate of
the pump is now kicked from the fast predriver phases, and each switch changes state before its plate starts to
move. The transfer PMOS gate (G) is kicked 0.9 VDD below the stage output by a 0.2 pF MIM from P1B or P2B and is
restored by a cross-coupled PMOS pair on the stage output. The NMOS gate (H) is kicked 0.9 VDD above the stage
input from the fall of its own plate to its next rise, so both NMOS of a stage conduct in the non-overlap gap,
and it is reset during its own phase by a small NMOS whose gate (K) is kicked from PH1 or PH2. The transfer
PMOS are 10 um wide.

Because the plates never overlap, a falling flying node draws its charge from its own stage input, not from a
rising node. A 12 pF MIM on each stage input (V2, V3, V4) holds that dip to about 0.3 V. With the pump parked both NMOS gates stay high, so stage 4's flying nodes sit at
V4; an NMOS diode from VDD holds VPP at VDD less a threshold, as the stage inputs are held, so those drains never
rise above the output's n-well while the pump is disabled or starting. The pump bench measures
every drain junction against its own well at eight rail levels from VDD to 5.25 V, and two benches place the
vertical PNP at every transfer PMOS drain: the pump bench with the rail held at 3, 4 and 4.75 V, and a
whole-circuit start-up.

### Detector with a clamped first stage

With the tap far below VREF, the first stage's mirror gave the VREF side no current and its output fell to VSS,
which put the whole supply across a 1.8 V load device. A diode-connected HV PMOS from VDD to the first-stage
output now carries the VREF side's excess current, and the second-stage PMOS mirrors it with a gain of 8, so the
second stage compares currents and the output swings little before it trips. The tail is about 0.39 uA at tt.

The divider PMOS are 2.5 x 3 um, 6.25 times the former gate area, because mismatch spread VPP by 59 mV (one
sigma). Their W/L rose from 0.3 to 0.83, since longer devices at the same W/L fall below the 3 nA floor at ss_cold.
The standing load is removed: the level shifter's refresh and the divider drain VPP by about 0.12 uA at
ss_cold, which bounds the zero-load regulation cycle to about 31 us.

### The drawn high-voltage core

hvcore holds lshift, floor and bbmdrv in one drawn cell. The driver has supply pins of its own (VDDDRV,
VPPDRV), joined to VDD and VPP in the top level, so that the level shifter's energy is taken on its own pins.
The coupling capacitors are sized against the extracted load of the latch nodes, so that the coupling ratio
stays at 0.75 or more on the drawn cell. The bias cell is drawn too, because it feeds the floor bleed in the
hvcore benches, and those run on extracted netlists only when every cell in them is drawn.

### Power

The measured split at tt with 1 uA load (power split bench) is pump 10.4 uW, clkgen 1.0 uW, detector 1.0 uW
(0.58 uA from VDD), bias 0.24 uW and hvcore 0.40 uW from VDD. From VPP the detector draws about 60 nA and hvcore
about 95 nA.

## Margins and the supply lockout

The built circuit met every row, but some rows held only for the fixed draw of mismatch samples, a slow power-up
overstressed the pump, and the latch was slow on one edge. This section gives the changes that followed.

### Detector hysteresis from a resistor ratio

The hysteresis was a fraction of the subthreshold tail steered into one side of the input pair, so it followed
n kT/q and spread from 5.5 mV at ss_cold to 8.8 mV at ff_hot. The comparator now compares the tap with VREF while
the pump runs and with a tap 0.75% below VREF while it is idle. That lower tap comes from a res_xhigh_po divider on
VREF (twelve l = 216 units in parallel over one l = 2376 strip, of one width, so the ratio rests on length),
and two PMOS switches driven by PEN and its complement select the reference input. The hysteresis is then a
ratio of like resistors, about 7.5 mV at the tap at every corner. The selected switch carries no current, so its
on-resistance does not move the rising trip. The divider draws about 60 nA from VREF, which is fed through 1 kohm
in every bench. The input pair and mirror load are enlarged so that the offset's 3 sigma stays within 6 mV at the
tap, and every mirror of the tail reference is 8 um long, which narrows the spread of the decision time at ss_cold.

The first stage's output is on the tap's side of the mirror, so a high tap pulls it low and stops the pump. Below
its supply floor (between 1.50 and 1.55 V at ss_cold) the stage has no gain and both drains fall to the tail, which
then reads as "stop": the detector fails safe, and the rail droops rather than running away. An LVT NMOS diode from
the output to the mirror's diode node holds the idle output about half a volt below VDD, so the stop decision does
not wait for the output to fall from VDD.

### Supply lockout

Below about 1.6 V the first detector stopped deciding while the pump still ran, and below the supply range an
unchecked pump takes VPP past 5.5 V; the lockout keeps the pump parked there whatever the detector does. A lockout block (`lockout`) compares a res_xhigh_po divider of VDD with VREF.
It releases the pump on a rising supply near 1.55 V and locks it again near 1.50 V, and while it is locked it
holds clkgen's enable low, so both phases park. Its tail is biased from VREF, so the VREF side wins wherever the
divider is low, and its output stage reads a half-decided state as locked. Below about 1.0 V the pump cannot
reach 5.25 V even when running. The lockout draws 0.135 uA from VDD at tt (0.076 uA at ss_cold, 0.22 uA at
ff_hot, lockout_block bench) and nothing from VREF but gate current. Between the lockout's engage point and the
detector's supply floor the detector stops the pump by itself, since it fails safe.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | |
| VREF | input | 1.000 V reference |
| EN | input | enable from the top level |
| ENPUMP | output | enable to clkgen, low while EN is low or the supply is out of range |

### Balanced latch

Node A of the latch carried the driver's gate inverter and more wire than node B, and a rising input that came at
the end of a refresh pulse found the pull-down still on. Node B now carries a matched dummy of the driver's input
stage, drawn as the mirror image of the real one, and each pull-down pulse is ended by a NOR one gate ahead of its
plate edge. Both edges are within 20% of each other.

### Benches in regulation

Benches in regulation (regulation, test code, supply low) start with the reservoir at 5.0 V, the pump's stage
inputs a quarter of the rise apart and each flying node on its stage input. A regulation run lasts at least 60 us
and stops at 60 or 90 us once five PENS falls have come, so that its window holds three regulation cycles after
the second burst; it runs on to 120 us otherwise and fails below three falls. The system bench's edges start at
150 us, and it stops with an error if VPP comes up later than that. The delay and
energy of the level shifter come from a short deck, and the 100-edge sweep through the refresh pulse has a deck
of its own.
