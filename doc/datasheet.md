# Olaboost datasheet

Olaboost pumps the 1.8 V core supply of a SKY130 chip to a regulated 5.0 V rail (VPP) and drives the gate of a
high-voltage switch from a 1.8 V input. The switch gate follows the input through a capacitively coupled level
shifter whose latch sits between VPP and a floor rail about 1.8 V below it, so the level shifter draws no static
current. Each rising clock edge re-sends the input level, so the output is defined after power-up. A test mode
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
| VREF | input | 1.000 V | reference for the rail; VPP regulates to 5 x VREF |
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
charge. The detector compares VPP/5 against VREF with about 7 mV of hysteresis at the tap, all of it below VREF,
and samples its decision at both clock edges, so the pump runs in bursts of whole half cycles. The pump has four
cross-coupled stages with 3 pF per branch. Its bottom-plate edges are slowed to about 50 to 90 ns by series poly
resistors. Every switch gate is kicked from the fast predriver phases, so each switch turns on before its plate
moves, and a 12 pF capacitor on each stage input carries the non-overlap gap. No drain junction of the pump is
forward-biased by more than 0.33 V at any rail level from VDD to 5.25 V at the sign-off corners (0.35 V at the
crossings), so the substrate PNP of the PMOS drains
takes less than 0.01% of the pumped charge (pump_pnp).

After power-up the detector holds PEN low until its bias-ready flag rises, about 10 us after the supply at tt
(system bench), so VPP starts to rise then and reaches 4.75 V 69 us after enable at tt.

The level shifter holds its coupling capacitors' low plates at IN and its complement. An input edge kicks both
latch nodes toward the new state, and a current-limited pull-down pulse on the node that must be low finishes the
flip. The same pulse is sent at every rising CLK edge. The output driver breaks before it makes: its pull-down
turns on at least 40 ns after the pull-up has been commanded off.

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
| VREF | 1.000 V |
| load on VPP | 0 to 1 uA |
| load on OUT | up to 200 fF |
| input edges | at least 1 us apart |

The input rate is limited by the floor rail, which must recover after each flip. The lsdelay bench runs 100 edges
1 us apart and the floor bench eight edges 4 us apart; faster sequences were not simulated.

## Characteristics

The figures come from the sign-off run that `.ci/run` made on a clean clone on 2026-12-24, at the corners tt
(1.80 V, 27 C), ss_cold (1.62 V, -20 C) and ff_hot (1.98 V, 85 C). The README's table lists every row, and
`doc/crossings.md` the block benches at the crossings of the ranges.

| quantity | condition | ss_cold | tt | ff_hot | unit |
|---|---|---|---|---|---|
| VPP, lowest to highest in regulation | 0 to 1 uA | 4.961 to 5.020 | 4.951 to 5.021 | 4.937 to 5.024 | V |
| VPP, lowest to highest over mismatch | 20 samples, tt | | 4.903 to 5.042 | | V |
| VPP, mean less and plus 3 sigma | 20 samples, tt | | 4.893 to 5.063 | | V |
| Hysteresis at the tap | detector block bench | 5.8 | 7.4 | 9.3 | mV |
| Comparator decision, 7 mV overdrive | | 161 | 105 | 85 | ns |
| Supply power | 1 uA load | | 15.6 | | uW |
| Efficiency | 1 uA load | | 32.0 | | % |
| Enable to VPP at 4.75 V | 1 uA load | 90.3 | 68.7 | 54.1 | us |
| Pump charge per clock | VPP 4.75 V | 4.70 | 5.48 | 5.99 | pC |
| Pump drain forward bias | VPP from VDD to 5.25 V | 293 | 308 | 328 | mV |
| Substrate charge through the drain PNP | VPP 3 to 4.75 V | 0.008 | 0.007 | 0.006 | % |
| Level-shifter delay into the driver | worse edge, extracted | 8.06 | 4.76 | 3.37 | ns |
| Level-shifter energy per input cycle | VPP 4.75 to 5.25 V, extracted | 6.3 | 6.8 | 7.8 | pJ |
| Charge from VPP per refresh | extracted | 0.240 | 0.203 | 0.192 | pC |
| Output held at DC, from its rail | 85 C, extracted | 0.002 | 0.004 | 0.012 | mV |
| Held current beyond the floor bleed | 85 C, extracted | 0.54 | 0.92 | 2.39 | nA |
| Test code difference | 1 uA less 0.5 uA | 13 | 11 | 11 | counts |

The power splits as follows at tt with 1 uA (power split bench, run while the design was repaired, before the
core was drawn): pump 10.4 uW, clock generator 1.0 uW, detector 1.0 uW, bias 0.24 uW and hvcore 0.40 uW from VDD.

The efficiency stretch of 35% at tt and the level-shifter energy stretch of 2 pJ are not met. The drawn core's
refresh pulses draw 0.19 to 0.24 pC from VPP each, two per input cycle, which alone costs about 2 pJ. The
efficiency was 36% in a sign-off run made before the core was drawn and is 32% with the drawn core. Over mismatch the comparator's decision reaches 215 ns at ss_cold
and its hysteresis 10.4 mV at ff_hot, both listed as open.

## Drawn core

hvcore is drawn by `layout/hvcore.py` from device cells that Magic's kit generators write, in bands around the
latch: 119.6 x 142.3 um (17,027 um2). The latch pair, the pull-down pair with its resistors and the coupling
capacitors mirror about one axis. The latch NMOS and the driver's gate NMOS sit in isolated p-wells on VFLOOR
inside deep n-wells, and the floor capacitor's bottom plate is on VFLOOR. The bias reference is drawn by
`layout/bias.py` (116.1 x 74.9 um, 8,694 um2). Both are clean in the kit's KLayout deck and in Magic's rules and
match their schematics in LVS. Antenna rules were not run.

![hvcore layout](img/hvcore_layout.png)

## Plots

![Start-up and eight input edges](img/startup.png)

![Eight input edges](img/edges.png)

Both plots are from the system bench at tt with the input low during start-up and a 1 uA load, and are redrawn
by `make plots`.
