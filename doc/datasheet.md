# Olaboost datasheet

Olaboost pumps the 1.8 V core supply of a SKY130 chip to a regulated 5.0 V rail (VPP) and drives the gate of a
high-voltage switch from a 1.8 V input. The switch gate follows the input through a capacitively coupled level
shifter whose latch sits between VPP and a floor rail about 1.8 V below it, so the level shifter draws no static
current. Each rising clock edge re-sends the input level, so the output is defined after power-up. A test mode
counts the pump's half cycles over a 128-cycle window, so the rail's load can be read as a digital code.

All figures on this page come from the schematic (no layout is drawn yet), with junction areas and estimated wire
loads, simulated in ngspice with the sky130A models.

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
resistors, which keeps the flying nodes from overshooting their stage outputs.

After power-up the detector holds PEN low until its bias-ready flag rises, about 10 us after the supply at tt
(system bench), so VPP starts to rise then and reaches 4.75 V 76 us after enable.

The level shifter holds its coupling capacitors' low plates at IN and its complement. An input edge kicks both
latch nodes toward the new state, and a current-limited pull-down pulse on the node that must be low finishes the
flip. The same pulse is sent at every rising CLK edge. The output driver breaks before it makes: its pull-down
turns on at least 40 ns after the pull-up has been commanded off.

In test mode, tmctl opens a window at the first rising PENS edge after TEST rises, adds one count for each half
cycle in which the pump ran, and after 128 clock cycles latches half of the total as the 8-bit code. The code is
about 1.28 times the pump's duty cycle in percent.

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
(1.80 V, 27 C), ss_cold (1.62 V, -20 C) and ff_hot (1.98 V, 85 C). The README's table lists every row.

| quantity | condition | ss_cold | tt | ff_hot | unit |
|---|---|---|---|---|---|
| VPP, lowest to highest in regulation | 0 to 1 uA | 4.950 to 5.028 | 4.949 to 5.032 | 4.938 to 5.031 | V |
| VPP, lowest to highest over mismatch | 20 samples, tt | | 4.790 to 5.147 | | V |
| Rising trip point of VPP | detector block bench | 5.001 | 5.002 | 5.002 | V |
| Hysteresis at the tap | | 5.9 | 7.6 | 9.4 | mV |
| Supply power | 1 uA load | | 16.3 | | uW |
| Supply power | no load | 4.4 | 6.3 | 11.3 | uW |
| Efficiency | 1 uA load | 36.1 | 30.6 | 21.9 | % |
| Enable to VPP at 4.75 V | 1 uA load | 112.7 | 76.1 | 54.6 | us |
| Pump charge per clock | VPP 4.75 V | 4.99 | 6.18 | 6.61 | pC |
| Level-shifter delay into the driver | worse edge | 3.80 | 2.22 | 1.57 | ns |
| Level-shifter energy per input cycle | VPP 4.75 to 5.25 V | 2.82 to 3.02 | 2.95 to 3.12 | 3.30 to 3.47 | pJ |
| Floor gap | after 8 edges 4 us apart | 2.12 | 1.82 | 1.49 | V |
| Output held at DC, from its rail | 85 C | 0.002 | 0.005 | 0.013 | mV |
| Held current beyond the floor bleed | 85 C | 0.45 | 0.92 | 2.40 | nA |
| Test code | 0.5 uA / 1 uA | 26 / 37 | 27 / 38 | 27 / 43 | counts |

The efficiency stretch of 35% at tt and the level-shifter energy stretch of 2 pJ are not met. The pump's transfer
PMOS drains forward-bias by up to 0.97 V at VPP 3 V (pump block bench, tt), which the simulator returns to the
well but silicon partly sends to the substrate. That figure is open.

## Plots

![Start-up and eight input edges](img/startup.png)

![Eight input edges](img/edges.png)

Both plots are from the system bench at tt with the input low during start-up and a 1 uA load, and are redrawn
by `make plots`.
