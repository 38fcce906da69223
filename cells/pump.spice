* Four-stage cross-coupled pump
.subckt pump VDD VSS PH1 PH2 VPP

* phase predrivers
XMpre1p P1B PH1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2 $ four plate-driver gates and eight boost plates in 2 ns
XMpre1n P1B PH1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ four plate-driver gates and eight boost plates in 2 ns
XMpre2p P2B PH2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2 $ four plate-driver gates and eight boost plates in 2 ns
XMpre2n P2B PH2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ four plate-driver gates and eight boost plates in 2 ns

* plate drivers
* Each plate edge is set by its series poly resistor (10.4 kohm into 3 pF), not by the driver,
* so the 10-90% edge spreads only with the resistor and MIM corners. The resistor is res_high_po:
* the kit's res_xhigh_po voltage coefficient turns negative at high voltage, and from a discharged
* rail ngspice fell into a false state with a plate at 170 V.
XMdrvA1p DA1 P1B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=9.6 as=9.6 pd=33.2 ps=33.2 $ 1 kohm, small against the edge resistor
XMdrvA1n DA1 P1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3.6 as=3.6 pd=13.2 ps=13.2 $ 1 kohm, small against the edge resistor
XReA1 DA1 PA1 VSS sky130_fd_pr__res_high_po_0p69 l=20.9 $ 10.4 kohm, 75 ns edge at tt
XMdrvB1p DB1 P2B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=9.6 as=9.6 pd=33.2 ps=33.2 $ 1 kohm, small against the edge resistor
XMdrvB1n DB1 P2B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3.6 as=3.6 pd=13.2 ps=13.2 $ 1 kohm, small against the edge resistor
XReB1 DB1 PB1 VSS sky130_fd_pr__res_high_po_0p69 l=20.9 $ 10.4 kohm, 75 ns edge at tt
XMdrvA2p DA2 P1B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=9.6 as=9.6 pd=33.2 ps=33.2 $ 1 kohm, small against the edge resistor
XMdrvA2n DA2 P1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3.6 as=3.6 pd=13.2 ps=13.2 $ 1 kohm, small against the edge resistor
XReA2 DA2 PA2 VSS sky130_fd_pr__res_high_po_0p69 l=20.9 $ 10.4 kohm, 75 ns edge at tt
XMdrvB2p DB2 P2B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=9.6 as=9.6 pd=33.2 ps=33.2 $ 1 kohm, small against the edge resistor
XMdrvB2n DB2 P2B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3.6 as=3.6 pd=13.2 ps=13.2 $ 1 kohm, small against the edge resistor
XReB2 DB2 PB2 VSS sky130_fd_pr__res_high_po_0p69 l=20.9 $ 10.4 kohm, 75 ns edge at tt
XMdrvA3p DA3 P1B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=9.6 as=9.6 pd=33.2 ps=33.2 $ 1 kohm, small against the edge resistor
XMdrvA3n DA3 P1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3.6 as=3.6 pd=13.2 ps=13.2 $ 1 kohm, small against the edge resistor
XReA3 DA3 PA3 VSS sky130_fd_pr__res_high_po_0p69 l=20.9 $ 10.4 kohm, 75 ns edge at tt
XMdrvB3p DB3 P2B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=9.6 as=9.6 pd=33.2 ps=33.2 $ 1 kohm, small against the edge resistor
XMdrvB3n DB3 P2B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3.6 as=3.6 pd=13.2 ps=13.2 $ 1 kohm, small against the edge resistor
XReB3 DB3 PB3 VSS sky130_fd_pr__res_high_po_0p69 l=20.9 $ 10.4 kohm, 75 ns edge at tt
XMdrvA4p DA4 P1B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=9.6 as=9.6 pd=33.2 ps=33.2 $ 1 kohm, small against the edge resistor
XMdrvA4n DA4 P1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3.6 as=3.6 pd=13.2 ps=13.2 $ 1 kohm, small against the edge resistor
XReA4 DA4 PA4 VSS sky130_fd_pr__res_high_po_0p69 l=20.9 $ 10.4 kohm, 75 ns edge at tt
XMdrvB4p DB4 P2B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=9.6 as=9.6 pd=33.2 ps=33.2 $ 1 kohm, small against the edge resistor
XMdrvB4n DB4 P2B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3.6 as=3.6 pd=13.2 ps=13.2 $ 1 kohm, small against the edge resistor
XReB4 DB4 PB4 VSS sky130_fd_pr__res_high_po_0p69 l=20.9 $ 10.4 kohm, 75 ns edge at tt

* flying capacitors, top plate on the flying node
XCfA1 A1 PA1 sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 $ 3 pF
XCfB1 B1 PB1 sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 $ 3 pF
XCfA2 A2 PA2 sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 $ 3 pF
XCfB2 B2 PB2 sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 $ 3 pF
XCfA3 A3 PA3 sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 $ 3 pF
XCfB3 B3 PB3 sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 $ 3 pF
XCfA4 A4 PA4 sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 $ 3 pF
XCfB4 B4 PB4 sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 $ 3 pF

* switch gates
* Every transfer gate is kicked from the fast predriver phases, so each switch changes state before its
* plate moves. G swings 0.9 VDD below the stage output while its own plate is high, and H sits 0.9 VDD
* above the stage input from the fall of its own plate to its next rise, so both NMOS of a stage conduct
* in the non-overlap gap. Both H are high in the gap, so a cross-coupled pair can't reset them. Each H is
* reset while its own phase is high by an NMOS whose gate K is kicked from PH1 or PH2.

* stage 1
XMnA1 A1 HA1 VDD VDD sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2 $ own deep n-well on the stage input, 0.12 V at the 200 uA start of a plate edge
XMnB1 B1 HB1 VDD VDD sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2 $ own deep n-well on the stage input, 0.12 V at the 200 uA start of a plate edge
XMpA1 A1 GA1 V2 V2 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2 $ own n-well on the stage output, 0.3 V at the 200 uA start of a plate edge
XMpB1 B1 GB1 V2 V2 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2 $ own n-well on the stage output, 0.3 V at the 200 uA start of a plate edge
XCgA1 GA1 P1B sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, 0.9 of the kick reaches the PMOS gate
XCgB1 GB1 P2B sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, 0.9 of the kick reaches the PMOS gate
XMrA1 GA1 GB1 V2 V2 sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ restores the idle gate within a few ns
XMrB1 GB1 GA1 V2 V2 sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ restores the idle gate within a few ns
XChA1 HA1 P1B sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, 0.9 of the kick reaches the NMOS gate
XChB1 HB1 P2B sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, 0.9 of the kick reaches the NMOS gate
XMhA1 HA1 KA1 VDD VDD sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ resets the NMOS gate within a few ns
XMhB1 HB1 KB1 VDD VDD sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ resets the NMOS gate within a few ns
XCkA1 KA1 PH1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF against about 5 fF of gates and drains
XCkB1 KB1 PH2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF against about 5 fF of gates and drains
XMkA1 KA1 KB1 VDD VDD sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ holds the idle reset gate on the stage input
XMkB1 KB1 KA1 VDD VDD sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ holds the idle reset gate on the stage input
XDdnw1a VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=112 perim=44 $ deep n-well of MnA1
XDdnw1b VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=112 perim=44 $ deep n-well of MnB1

* stage 2
XMnA2 A2 HA2 V2 V2 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2 $ own deep n-well on the stage input, 0.12 V at the 200 uA start of a plate edge
XMnB2 B2 HB2 V2 V2 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2 $ own deep n-well on the stage input, 0.12 V at the 200 uA start of a plate edge
XMpA2 A2 GA2 V3 V3 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2 $ own n-well on the stage output, 0.3 V at the 200 uA start of a plate edge
XMpB2 B2 GB2 V3 V3 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2 $ own n-well on the stage output, 0.3 V at the 200 uA start of a plate edge
XCgA2 GA2 P1B sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, 0.9 of the kick reaches the PMOS gate
XCgB2 GB2 P2B sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, 0.9 of the kick reaches the PMOS gate
XMrA2 GA2 GB2 V3 V3 sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ restores the idle gate within a few ns
XMrB2 GB2 GA2 V3 V3 sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ restores the idle gate within a few ns
XChA2 HA2 P1B sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, 0.9 of the kick reaches the NMOS gate
XChB2 HB2 P2B sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, 0.9 of the kick reaches the NMOS gate
XMhA2 HA2 KA2 V2 V2 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ resets the NMOS gate within a few ns
XMhB2 HB2 KB2 V2 V2 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ resets the NMOS gate within a few ns
XCkA2 KA2 PH1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF against about 5 fF of gates and drains
XCkB2 KB2 PH2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF against about 5 fF of gates and drains
XMkA2 KA2 KB2 V2 V2 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ holds the idle reset gate on the stage input
XMkB2 KB2 KA2 V2 V2 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ holds the idle reset gate on the stage input
XDdnw2a VSS V2 sky130_fd_pr__model__parasitic__diode_ps2dn area=112 perim=44 $ deep n-well of MnA2
XDdnw2b VSS V2 sky130_fd_pr__model__parasitic__diode_ps2dn area=112 perim=44 $ deep n-well of MnB2

* stage 3
XMnA3 A3 HA3 V3 V3 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2 $ own deep n-well on the stage input, 0.12 V at the 200 uA start of a plate edge
XMnB3 B3 HB3 V3 V3 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2 $ own deep n-well on the stage input, 0.12 V at the 200 uA start of a plate edge
XMpA3 A3 GA3 V4 V4 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2 $ own n-well on the stage output, 0.3 V at the 200 uA start of a plate edge
XMpB3 B3 GB3 V4 V4 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2 $ own n-well on the stage output, 0.3 V at the 200 uA start of a plate edge
XCgA3 GA3 P1B sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, 0.9 of the kick reaches the PMOS gate
XCgB3 GB3 P2B sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, 0.9 of the kick reaches the PMOS gate
XMrA3 GA3 GB3 V4 V4 sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ restores the idle gate within a few ns
XMrB3 GB3 GA3 V4 V4 sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ restores the idle gate within a few ns
XChA3 HA3 P1B sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, 0.9 of the kick reaches the NMOS gate
XChB3 HB3 P2B sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, 0.9 of the kick reaches the NMOS gate
XMhA3 HA3 KA3 V3 V3 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ resets the NMOS gate within a few ns
XMhB3 HB3 KB3 V3 V3 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ resets the NMOS gate within a few ns
XCkA3 KA3 PH1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF against about 5 fF of gates and drains
XCkB3 KB3 PH2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF against about 5 fF of gates and drains
XMkA3 KA3 KB3 V3 V3 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ holds the idle reset gate on the stage input
XMkB3 KB3 KA3 V3 V3 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ holds the idle reset gate on the stage input
XDdnw3a VSS V3 sky130_fd_pr__model__parasitic__diode_ps2dn area=112 perim=44 $ deep n-well of MnA3
XDdnw3b VSS V3 sky130_fd_pr__model__parasitic__diode_ps2dn area=112 perim=44 $ deep n-well of MnB3

* stage 4
XMnA4 A4 HA4 V4 V4 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2 $ own deep n-well on the stage input, 0.12 V at the 200 uA start of a plate edge
XMnB4 B4 HB4 V4 V4 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2 $ own deep n-well on the stage input, 0.12 V at the 200 uA start of a plate edge
XMpA4 A4 GA4 VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2 $ own n-well on the stage output, 0.3 V at the 200 uA start of a plate edge
XMpB4 B4 GB4 VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2 $ own n-well on the stage output, 0.3 V at the 200 uA start of a plate edge
XCgA4 GA4 P1B sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, 0.9 of the kick reaches the PMOS gate
XCgB4 GB4 P2B sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, 0.9 of the kick reaches the PMOS gate
XMrA4 GA4 GB4 VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ restores the idle gate within a few ns
XMrB4 GB4 GA4 VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ restores the idle gate within a few ns
XChA4 HA4 P1B sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, 0.9 of the kick reaches the NMOS gate
XChB4 HB4 P2B sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, 0.9 of the kick reaches the NMOS gate
XMhA4 HA4 KA4 V4 V4 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ resets the NMOS gate within a few ns
XMhB4 HB4 KB4 V4 V4 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ resets the NMOS gate within a few ns
XCkA4 KA4 PH1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF against about 5 fF of gates and drains
XCkB4 KB4 PH2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF against about 5 fF of gates and drains
XMkA4 KA4 KB4 V4 V4 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ holds the idle reset gate on the stage input
XMkB4 KB4 KA4 V4 V4 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ holds the idle reset gate on the stage input
XDdnw4a VSS V4 sky130_fd_pr__model__parasitic__diode_ps2dn area=112 perim=44 $ deep n-well of MnA4
XDdnw4b VSS V4 sky130_fd_pr__model__parasitic__diode_ps2dn area=112 perim=44 $ deep n-well of MnB4

* stage input reservoirs
* A flying node falls alone in the non-overlap gap and draws its charge from its own stage input. 12 pF
* holds that drop to about 0.3 V at VPP = VDD, the worst level. Without it the input drops by half the
* plate swing, and the idle gates and the drains of the stage below go 0.9 V above their n-well.
XCv2 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=77.5 l=77.5 $ 12 pF
XCv3 V3 VSS sky130_fd_pr__cap_mim_m3_1 w=77.5 l=77.5 $ 12 pF
XCv4 V4 VSS sky130_fd_pr__cap_mim_m3_1 w=77.5 l=77.5 $ 12 pF

* interstage start-up clamps
* While VPP is below VDD, a falling flying node drags its stage input below ground, which forward-biases
* the deep n-well to substrate. These diodes from VDD hold each input above VDD - Vt and are off once the
* rail passes about 4 V.
XMst2 VDD VDD V2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ refills a 3 pF undershoot within the gap
XMst3 VDD VDD V3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ refills a 3 pF undershoot within the gap
XMst4 VDD VDD V4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ refills a 3 pF undershoot within the gap

* output clamp
* With the pump parked both H gates stay high, so stage 4's NMOS hold A4 and B4 at V4. If VPP sits below V4
* (disabled, or early in start-up) those p+ drains forward-bias into the VPP n-well and the vertical PNP sends
* the current to substrate. This diode holds VPP above VDD - Vt and is off in regulation.
XMst5 VDD VDD VPP VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ as the stage-input clamps

* reservoir, 99.5 pF
* Its bottom plates are on VSS, so they carry no parasitic element.
* reservoir array begin (tools/gen_pump_caps.py)
XCres0 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres1 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres2 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres3 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres4 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres5 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres6 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres7 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres8 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres9 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres10 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres11 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres12 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres13 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres14 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres15 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres16 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres17 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres18 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres19 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres20 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres21 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres22 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres23 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres24 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres25 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres26 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres27 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres28 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres29 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres30 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres31 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres32 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres33 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres34 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres35 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres36 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres37 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres38 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres39 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres40 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres41 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres42 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres43 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres44 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres45 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres46 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres47 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCres48 VPP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* reservoir array end

* MIM bottom plates
CbFA1 PA1 VSS 60f
CbFB1 PB1 VSS 60f
CbFA2 PA2 VSS 60f
CbFB2 PB2 VSS 60f
CbFA3 PA3 VSS 60f
CbFB3 PB3 VSS 60f
CbFA4 PA4 VSS 60f
CbFB4 PB4 VSS 60f
CbGP1 P1B VSS 16f $ four 0.2 pF plates at 2%
CbGP2 P2B VSS 16f $ four 0.2 pF plates at 2%
CbHP1 P1B VSS 16f $ four 0.2 pF plates at 2%
CbHP2 P2B VSS 16f $ four 0.2 pF plates at 2%
CbKP1 PH1 VSS 4f $ four 50 fF plates at 2%
CbKP2 PH2 VSS 4f $ four 50 fF plates at 2%

* wire loads
CwP1B P1B VSS 5f
CwP2B P2B VSS 5f
CwDA1 DA1 VSS 1f
CwDB1 DB1 VSS 1f
CwDA2 DA2 VSS 1f
CwDB2 DB2 VSS 1f
CwDA3 DA3 VSS 1f
CwDB3 DB3 VSS 1f
CwDA4 DA4 VSS 1f
CwDB4 DB4 VSS 1f
CwA1 A1 VSS 3f
CwB1 B1 VSS 3f
CwA2 A2 VSS 3f
CwB2 B2 VSS 3f
CwA3 A3 VSS 3f
CwB3 B3 VSS 3f
CwA4 A4 VSS 3f
CwB4 B4 VSS 3f
CwV2 V2 VSS 3f
CwV3 V3 VSS 3f
CwV4 V4 VSS 3f
CwGA1 GA1 VSS 1f
CwGB1 GB1 VSS 1f
CwHA1 HA1 VSS 1f
CwHB1 HB1 VSS 1f
CwKA1 KA1 VSS 1f
CwKB1 KB1 VSS 1f
CwGA2 GA2 VSS 1f
CwGB2 GB2 VSS 1f
CwHA2 HA2 VSS 1f
CwHB2 HB2 VSS 1f
CwKA2 KA2 VSS 1f
CwKB2 KB2 VSS 1f
CwGA3 GA3 VSS 1f
CwGB3 GB3 VSS 1f
CwHA3 HA3 VSS 1f
CwHB3 HB3 VSS 1f
CwKA3 KA3 VSS 1f
CwKB3 KB3 VSS 1f
CwGA4 GA4 VSS 1f
CwGB4 GB4 VSS 1f
CwHA4 HA4 VSS 1f
CwHB4 HB4 VSS 1f
CwKA4 KA4 VSS 1f
CwKB4 KB4 VSS 1f
CwVPP VPP VSS 5f
.ends pump
