* Four-stage cross-coupled pump
.subckt pump VDD VSS PH1 PH2 VPP

* phase predrivers
XMpre1p P1B PH1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2 $ eight plate-driver gates and the boost plate in 2 ns
XMpre1n P1B PH1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ eight plate-driver gates and the boost plate in 2 ns
XMpre2p P2B PH2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2 $ eight plate-driver gates and the boost plate in 2 ns
XMpre2n P2B PH2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ eight plate-driver gates and the boost plate in 2 ns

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

* transfer PMOS gates
* A stage step (0.78 V at ss_cold) is below the HV PMOS threshold, so no PMOS takes its gate from its own
* stage. Stage 1 uses the inverted phases (0 to VDD), stages 2 and 3 the flying node of the stage below,
* stage 4 the boosted nodes GA4 and GB4. The kit has no n-well to substrate diode in this model set, so
* the PMOS wells carry only their wire loads.

* stage 1
XMnA1 A1 B1 VDD VDD sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2 $ own deep n-well on the stage input, wide to limit the undershoot
XMnB1 B1 A1 VDD VDD sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2 $ own deep n-well on the stage input, wide to limit the undershoot
XMpA1 A1 P1B V2 V2 sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3.6 as=3.6 pd=13.2 ps=13.2 $ own n-well on the stage output, settles 3 pF in 20 ns
XMpB1 B1 P2B V2 V2 sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3.6 as=3.6 pd=13.2 ps=13.2 $ own n-well on the stage output, settles 3 pF in 20 ns
XDdnw1a VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=112 perim=44 $ deep n-well of MnA1
XDdnw1b VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=112 perim=44 $ deep n-well of MnB1

* stage 2
XMnA2 A2 B2 V2 V2 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2 $ own deep n-well on the stage input, wide to limit the undershoot
XMnB2 B2 A2 V2 V2 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2 $ own deep n-well on the stage input, wide to limit the undershoot
XMpA2 A2 B1 V3 V3 sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3.6 as=3.6 pd=13.2 ps=13.2 $ own n-well on the stage output, settles 3 pF in 20 ns
XMpB2 B2 A1 V3 V3 sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3.6 as=3.6 pd=13.2 ps=13.2 $ own n-well on the stage output, settles 3 pF in 20 ns
XDdnw2a VSS V2 sky130_fd_pr__model__parasitic__diode_ps2dn area=112 perim=44 $ deep n-well of MnA2
XDdnw2b VSS V2 sky130_fd_pr__model__parasitic__diode_ps2dn area=112 perim=44 $ deep n-well of MnB2

* stage 3
XMnA3 A3 B3 V3 V3 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2 $ own deep n-well on the stage input, wide to limit the undershoot
XMnB3 B3 A3 V3 V3 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2 $ own deep n-well on the stage input, wide to limit the undershoot
XMpA3 A3 B2 V4 V4 sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3.6 as=3.6 pd=13.2 ps=13.2 $ own n-well on the stage output, settles 3 pF in 20 ns
XMpB3 B3 A2 V4 V4 sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3.6 as=3.6 pd=13.2 ps=13.2 $ own n-well on the stage output, settles 3 pF in 20 ns
XDdnw3a VSS V3 sky130_fd_pr__model__parasitic__diode_ps2dn area=112 perim=44 $ deep n-well of MnA3
XDdnw3b VSS V3 sky130_fd_pr__model__parasitic__diode_ps2dn area=112 perim=44 $ deep n-well of MnB3

* stage 4
XMnA4 A4 B4 V4 V4 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2 $ own deep n-well on the stage input, wide to limit the undershoot
XMnB4 B4 A4 V4 V4 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2 $ own deep n-well on the stage input, wide to limit the undershoot
XMpA4 A4 GA4 VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3.6 as=3.6 pd=13.2 ps=13.2 $ own n-well on the stage output, settles 3 pF in 20 ns
XMpB4 B4 GB4 VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3.6 as=3.6 pd=13.2 ps=13.2 $ own n-well on the stage output, settles 3 pF in 20 ns
XDdnw4a VSS V4 sky130_fd_pr__model__parasitic__diode_ps2dn area=112 perim=44 $ deep n-well of MnA4
XDdnw4b VSS V4 sky130_fd_pr__model__parasitic__diode_ps2dn area=112 perim=44 $ deep n-well of MnB4

* interstage start-up clamps
* The stage inputs V2 to V4 carry only their junctions and float through the non-overlap gap. While VPP is
* low, a falling flying node overshoots its stage input and drags it below ground, which forward-biases the
* deep n-well to substrate. These diodes from VDD hold each input above VDD - Vt and are off once the rail
* passes about 4 V.
XMst2 VDD VDD V2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ refills a 3 pF undershoot within the gap
XMst3 VDD VDD V3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ refills a 3 pF undershoot within the gap
XMst4 VDD VDD V4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ refills a 3 pF undershoot within the gap

* output-stage gate boost
* The output PMOS gates are kicked a full VDD below VPP for the whole phase and return to VPP
* before their plate falls. A gate taken from stage 3 would stay low through the non-overlap gap
* and let VPP discharge into the falling flying node.
XCgA GA4 P1B sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, 0.9 of the kick reaches the gate
XCgB GB4 P2B sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, 0.9 of the kick reaches the gate
XMrA GA4 GB4 VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ restores GA4 to VPP while GB4 is kicked
XMrB GB4 GA4 VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ restores GB4 to VPP while GA4 is kicked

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
CbGA P1B VSS 4f
CbGB P2B VSS 4f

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
CwGA4 GA4 VSS 1f
CwGB4 GB4 VSS 1f
CwVPP VPP VSS 5f
.ends pump
