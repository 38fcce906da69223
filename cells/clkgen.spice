* Two-phase pump clock
.subckt clkgen VDD VSS CLK EN PEN PH1 PH2 PENS

* clock buffer
XMclkp CLKB CLK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=1.008 as=1.008 pd=4.56 ps=4.56 $ logic size
XMclkn CLKB CLK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ logic size
XMclkip CLKI CLKB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.36 l=0.5 ad=2.016 as=2.016 pd=7.92 ps=7.92 $ drives eight gates
XMclkin CLKI CLKB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=1.008 as=1.008 pd=4.56 ps=4.56 $ drives eight gates
XMclkbp CLKBB CLKI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.36 l=0.5 ad=2.016 as=2.016 pd=7.92 ps=7.92 $ drives eight gates
XMclkbn CLKBB CLKI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=1.008 as=1.008 pd=4.56 ps=4.56 $ drives eight gates

* enable and data inversion
XMrstp RST EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=1.008 as=1.008 pd=4.56 ps=4.56 $ logic size
XMrstn RST EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ logic size
XMpenp PENB PEN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=1.008 as=1.008 pd=4.56 ps=4.56 $ logic size
XMpenn PENB PEN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ logic size

* rising-edge latch, open while CLK is low
XMrtn PENB CLKBB XR VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ logic size
XMrtp PENB CLKI XR VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=1.008 as=1.008 pd=4.56 ps=4.56 $ logic size
XMrnp1 QRM XR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=1.008 as=1.008 pd=4.56 ps=4.56 $ series pair of the NOR
XMrnp2 QR RST QRM VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=1.008 as=1.008 pd=4.56 ps=4.56 $ series pair of the NOR
XMrnn1 QR XR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ logic size
XMrnn2 QR RST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ logic size
XMrfp XRF QR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ weak keeper
XMrfn XRF QR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ weak keeper
XMrkn XRF CLKI XR VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ weak keeper
XMrkp XRF CLKBB XR VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ weak keeper

* falling-edge latch, open while CLK is high
XMftn PENB CLKI XF VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ logic size
XMftp PENB CLKBB XF VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=1.008 as=1.008 pd=4.56 ps=4.56 $ logic size
XMfnp1 QFM XF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=1.008 as=1.008 pd=4.56 ps=4.56 $ series pair of the NOR
XMfnp2 QF RST QFM VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=1.008 as=1.008 pd=4.56 ps=4.56 $ series pair of the NOR
XMfnn1 QF XF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ logic size
XMfnn2 QF RST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ logic size
XMffp XFF QF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ weak keeper
XMffn XFF QF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ weak keeper
XMfkn XFF CLKBB XF VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ weak keeper
XMfkp XFF CLKI XF VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ weak keeper

* select the latch of the running half cycle
* A pass-gate mux holds its node while both gates switch, so PENS does not glitch when QR equals QF.
XMmrn QR CLKI MUX VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ logic size
XMmrp QR CLKBB MUX VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=1.008 as=1.008 pd=4.56 ps=4.56 $ logic size
XMmfn QF CLKBB MUX VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ logic size
XMmfp QF CLKI MUX VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=1.008 as=1.008 pd=4.56 ps=4.56 $ logic size
XMsbp PENSB MUX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=1.008 as=1.008 pd=4.56 ps=4.56 $ drives two NOR3 and PENS
XMsbn PENSB MUX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ drives two NOR3 and PENS
XMsp PENS PENSB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=1.008 as=1.008 pd=4.56 ps=4.56 $ 5 fF counter input
XMsn PENS PENSB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ 5 fF counter input

* PH1 gate: CLK high, PH2 released, enabled
XMa1p1 A1M1 CLKB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.52 l=0.5 ad=1.512 as=1.512 pd=6.24 ps=6.24 $ three in series
XMa1p2 A1M2 D2 A1M1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.52 l=0.5 ad=1.512 as=1.512 pd=6.24 ps=6.24 $ three in series
XMa1p3 A1 PENSB A1M2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.52 l=0.5 ad=1.512 as=1.512 pd=6.24 ps=6.24 $ three in series
XMa1n1 A1 CLKB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ logic size
XMa1n2 A1 D2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ logic size
XMa1n3 A1 PENSB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ logic size

* PH2 gate: CLK low, PH1 released, enabled
XMa2p1 A2M1 CLKI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.52 l=0.5 ad=1.512 as=1.512 pd=6.24 ps=6.24 $ three in series
XMa2p2 A2M2 D1 A2M1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.52 l=0.5 ad=1.512 as=1.512 pd=6.24 ps=6.24 $ three in series
XMa2p3 A2 PENSB A2M2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.52 l=0.5 ad=1.512 as=1.512 pd=6.24 ps=6.24 $ three in series
XMa2n1 A2 CLKI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ logic size
XMa2n2 A2 D1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ logic size
XMa2n3 A2 PENSB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ logic size

* phase outputs
XMo1ap A1B A1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=1.008 as=1.008 pd=4.56 ps=4.56 $ logic size
XMo1an A1B A1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ logic size
XMo1p PH1 A1B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5.04 l=0.5 ad=3.024 as=3.024 pd=11.28 ps=11.28 $ pump predriver gate, 5 ns edge
XMo1n PH1 A1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.52 l=0.5 ad=1.512 as=1.512 pd=6.24 ps=6.24 $ pump predriver gate, 5 ns edge
XMo2ap A2B A2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=1.008 as=1.008 pd=4.56 ps=4.56 $ logic size
XMo2an A2B A2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ logic size
XMo2p PH2 A2B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5.04 l=0.5 ad=3.024 as=3.024 pd=11.28 ps=11.28 $ pump predriver gate, 5 ns edge
XMo2n PH2 A2B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.52 l=0.5 ad=1.512 as=1.512 pd=6.24 ps=6.24 $ pump predriver gate, 5 ns edge

* non-overlap delay from PH1
* The RC is xhigh poly into a MIM while the plate edge is high poly into a MIM, so the two track only as far
* as the two poly sheets do. The crossings of R and C against the transistors keep a gap of 14 ns or more.
* Only the falling edge is delayed. A PMOS sets the RC node as soon as the phase rises, and the sense
* inverter is balanced, because a skewed trip moved the gap by a factor of two between ss_cold and ff_hot.
XMd1ap S1A PH1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ logic size
XMd1an S1A PH1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ logic size
XMd1bp S1B S1A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.36 l=0.5 ad=2.016 as=2.016 pd=7.92 ps=7.92 $ on-resistance small against the RC
XMd1bn S1B S1A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=1.008 as=1.008 pd=4.56 ps=4.56 $ on-resistance small against the RC
XRd1 S1B S1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=28 $ 160 kohm, tau 85 ns with Cd1
XMd1s S1 S1A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ sets S1 at once when the phase rises
XCd1 S1 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF
XMd1cp S1C S1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.05 l=1 ad=0.63 as=0.63 pd=3.3 ps=3.3 $ balanced with the NMOS, trip near 0.44 VDD at every corner
XMd1cn S1C S1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ L 1 halves the crowbar on the slow input
XMd1dp D1 S1C VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=1.008 as=1.008 pd=4.56 ps=4.56 $ logic size
XMd1dn D1 S1C VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ logic size

* non-overlap delay from PH2
XMd2ap S2A PH2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ logic size
XMd2an S2A PH2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ logic size
XMd2bp S2B S2A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.36 l=0.5 ad=2.016 as=2.016 pd=7.92 ps=7.92 $ on-resistance small against the RC
XMd2bn S2B S2A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=1.008 as=1.008 pd=4.56 ps=4.56 $ on-resistance small against the RC
XRd2 S2B S2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=28 $ 160 kohm, tau 85 ns with Cd2
XMd2s S2 S2A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ sets S2 at once when the phase rises
XCd2 S2 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF
XMd2cp S2C S2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.05 l=1 ad=0.63 as=0.63 pd=3.3 ps=3.3 $ balanced with the NMOS, trip near 0.44 VDD at every corner
XMd2cn S2C S2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04 $ L 1 halves the crowbar on the slow input
XMd2dp D2 S2C VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=1.008 as=1.008 pd=4.56 ps=4.56 $ logic size
XMd2dn D2 S2C VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88 $ logic size

* MIM bottom plates on VSS need no parasitic
* wire loads
CwCLKB CLKB VSS 1f
CwCLKI CLKI VSS 5f
CwCLKBB CLKBB VSS 5f
CwRST RST VSS 3f
CwPENB PENB VSS 3f
CwXR XR VSS 1f
CwQRM QRM VSS 1f
CwQR QR VSS 1f
CwXRF XRF VSS 1f
CwXF XF VSS 1f
CwQFM QFM VSS 1f
CwQF QF VSS 1f
CwXFF XFF VSS 1f
CwMUX MUX VSS 1f
CwPENSB PENSB VSS 5f
CwPENS PENS VSS 3f
CwA1M1 A1M1 VSS 1f
CwA1M2 A1M2 VSS 1f
CwA1 A1 VSS 1f
CwA2M1 A2M1 VSS 1f
CwA2M2 A2M2 VSS 1f
CwA2 A2 VSS 1f
CwA1B A1B VSS 1f
CwA2B A2B VSS 1f
CwPH1 PH1 VSS 5f
CwPH2 PH2 VSS 5f
CwS1A S1A VSS 1f
CwS1B S1B VSS 1f
CwS1 S1 VSS 1f
CwS1C S1C VSS 1f
CwD1 D1 VSS 3f
CwS2A S2A VSS 1f
CwS2B S2B VSS 1f
CwS2 S2 VSS 1f
CwS2C S2C VSS 1f
CwD2 D2 VSS 3f
.ends clkgen
