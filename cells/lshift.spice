* Capacitively coupled level shifter
.subckt lshift VDD VSS VPP VFLOOR CLK EN IN A B INT INTD

* gate the input with EN
* The input pins see only this gate. Twice minimum, because INTN also drives the B pull-up's plate NAND,
* and the minimum gate took the edges at ss_cold from 8.2 to 10.3 ns with that load.
XMen1 INTN IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMen2 INTN EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMen3 INTN IN EN1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=1.008 as=1.008 pd=4.56 ps=4.56
XMen4 EN1 EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=1.008 as=1.008 pd=4.56 ps=4.56

* internal input and its complement
* four times minimum, INT fans out to the plate driver, the steering, both pull-up plate NANDs and the driver
XMin1 INT INTN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
XMin2 INT INTN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMin3 INTX INT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMin4 INTX INT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* plate drivers
* wide for a plate edge of about 2 ns into Cc at ss_cold
XMpa1 PA INTX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
XMpa2 PA INTX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMpb1 PB INT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
XMpb2 PB INT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* coupling capacitors, top plate on the latch node
* 8 x 8 um against the extracted node load of about 25 fF of wire and the pull-up drains. With 7 x 7 um and low
* MIM capacitance, a rising edge inside a refresh pulse left node A short of node B after the kick and took 13 ns.
XCa A PA sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCb B PB sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* latch between VPP and VFLOOR
* long PMOS sources under half the pull-down current at ss_cold
XMla1 A B VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=3 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMla2 B A VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=3 ad=0.252 as=0.252 pd=2.04 ps=2.04
* minimum NMOS in an isolated p-well on VFLOOR, small node load
XMla3 A B VFLOOR VFLOOR sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMla4 B A VFLOOR VFLOOR sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04

* pulse delay of the input
* long devices into a small MIM, a 17 ns pulse at tt over two stages
XMdi1 DI1 INT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMdi2 DI1 INT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=2.04 ps=2.04
XCdi1 DI1 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMdi3 INTD DI1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMdi4 INTD DI1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=2.04 ps=2.04
XCdi2 INTD VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* minimum inverter
XMdi5 INTDN INTD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMdi6 INTDN INTD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04

* clock buffer
* minimum inverters, sharp edges into the refresh NAND
XMck1 CLKN CLK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMck2 CLKN CLK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMck3 CLKB CLKN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMck4 CLKB CLKN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04

* refresh pulse delay, the input delay's stages on smaller capacitors
* The pulsed pull-ups write a wrong latch with about 6 ns of the pulse to spare at the slowest crossings, so the
* refresh runs about 0.6 of the edge pulse, and the pull-down draws that much less from the floor each period.
XMdc1 DC1 CLKN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMdc2 DC1 CLKN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=2.04 ps=2.04
XCdc1 DC1 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMdc3 CLKDN DC1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMdc4 CLKDN DC1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=2.04 ps=2.04
XCdc2 CLKDN VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* refresh pulse, low for one delay after a rising CLK edge
* minimum NAND
XMrf1 RN CLKB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMrf2 RN CLKDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMrf3 RN CLKB RF1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88
XMrf4 RF1 CLKDN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88

* steer the pulse to node A, GA = INTX and (refresh or INTD)
* minimum NAND and NOR
XMsa1 YA RN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMsa2 YA INTDN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMsa3 YA RN SA1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88
XMsa4 SA1 INTDN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88
XMsa5 GAN INTX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMsa6 GAN YA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMsa7 GAN INTX SA2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88
XMsa8 SA2 YA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88
* The last gate is a NOR with INT, so a rising input ends the pulse on A one gate ahead of the
* plate edge. Ended from INTX, a refresh pulse still ran while PA rose and shunted the kick.
XMsa11 SA3 INT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMsa9 GA GAN SA3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMsa10 GA GAN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04
* wide, so GA is down before PA rises even at the low-capacitance crossing
XMsa12 GA INT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* steer the pulse to node B, GB = INT and (refresh or not INTD)
* minimum NAND and NOR
XMsb1 YB RN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMsb2 YB INTD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMsb3 YB RN SB1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88
XMsb4 SB1 INTD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88
XMsb5 GBN INT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMsb6 GBN YB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMsb7 GBN INT SB2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88
XMsb8 SB2 YB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88
* NOR with INTN, which leads PB by two gates
XMsb11 SB3 INTN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMsb9 GB GBN SB3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMsb10 GB GBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMsb12 GB INTN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* pulsed pull-downs with degenerated sources
* The 50 kohm source resistor limits the current to about (VDD - Vgs)/R, roughly 10 to 25 uA.
* A refresh must discharge Cc and the drawn node load, about 100 fF, so 100 kohm left a wrong
* latch standing at every corner once Cc was sized for the extracted node.
XMpd1 A GA SA VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XRpd1 SA VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=9
XMpd2 B GB SB VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XRpd2 SB VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=9

* pulsed pull-ups on the node that must go high
* Each pull-down pulse also kicks the gate of a PMOS from VPP onto the other latch node, so a wrong latch is
* pulled both ways at once. A node already at VPP draws nothing through it and is never lifted above VPP.
* The plate NANDs take the pulse and the input, so an input edge that cuts a pulse releases the kick one
* gate ahead of the coupling plates. Released from the pulse alone, the kick still held node B up while its
* plate fell, and a rising edge in a refresh pulse took 15.6 ns at ss_cold.
XMqa1 QA GB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMqa3 QA INT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMqa2 QA GB QA1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMqa4 QA1 INT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMqb1 QB GA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMqb3 QB INTN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMqb2 QB GA QB1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMqb4 QB1 INTN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* 12 x 12 um against about 40 fF on the gate node, so the kick reaches 0.85 VDD. The 14 um PMOS beats the
* latch NMOS at sf, -20 C, 1.62 V, where the pull-down is weakest against the latch PMOS and the kick is least
* above the PMOS threshold. With 10 um on 10 x 10 um, half of 20 mismatch samples there kept a wrong latch.
XCua UA QA sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCub UB QB sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XMua A UA VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=14 l=0.5 ad=8.4 as=8.4 pd=29.2 ps=29.2
XMub B UB VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=14 l=0.5 ad=8.4 as=8.4 pd=29.2 ps=29.2

* gate ties to VPP, biased from VDD
* About 0.5 Mohm with VPP up, so a kick loses under 20% in the longest refresh pulse and the gate is back at VPP
* well within the period. Biased from VFLOOR, the ties stayed off at power-up with VDD up and VPP rising: both gates lagged,
* both pull-ups came on, the latch NMOS lifted VFLOOR to within 0.6 V of VPP, and the latch never came right.
XMta UA VDD VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMtb UB VDD VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.252 as=0.252 pd=2.04 ps=2.04
.ends lshift
