* VPP detector
.subckt vppdet VDD VSS VPP VREF IBC PEN

* divider, each PMOS in its own n-well
* 7.5 um2 of gate each, so VPP spreads by about 30 mV (1 sigma) over mismatch. At l = 3 a W/L of 0.83
* keeps 4 nA at ss_cold and 0.38 uA at ff_hot, because longer devices carry less at the same W/L.
XMd5 N4 N4 VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=3 ad=1.5 as=1.5 pd=6.2 ps=6.2
XMd4 N3 N3 N4 N4 sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=3 ad=1.5 as=1.5 pd=6.2 ps=6.2
XMd3 N2 N2 N3 N3 sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=3 ad=1.5 as=1.5 pd=6.2 ps=6.2
XMd2 TAP TAP N2 N2 sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=3 ad=1.5 as=1.5 pd=6.2 ps=6.2
XMd1 VSS VSS TAP TAP sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=3 ad=1.5 as=1.5 pd=6.2 ps=6.2

* equal shunts, about 1 pF each, so the tap follows VPP/5 on fast steps too
XCd5 VPP N4 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCd4 N4 N3 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCd3 N3 N2 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCd2 N2 TAP sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* bottom shunt 15% smaller to make up for the plate and gate loads on the ladder nodes
XCd1 TAP VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=18.7
CbCd5 N4 VSS 19.36f
CbCd4 N3 VSS 19.36f
CbCd3 N2 VSS 19.36f
CbCd2 TAP VSS 19.36f

* bias input and the NMOS reference at half the input current
* The mirrors are long for matching: the tail and sink currents set the spread of the decision time at
* ss_cold. Every device that mirrors NB keeps l = 8, except the sink.
XMbi IBC IBC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=4.8 as=4.8 pd=17.2 ps=17.2
XMbn NB IBC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2.4 as=2.4 pd=9.2 ps=9.2
XMnb NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1.2 as=1.2 pd=5.2 ps=5.2

* tail, 10 references for about 0.39 uA at tt
XMt TAIL NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=12 as=12 pd=41.2 ps=41.2

* input pair, 24 um2 each, two fingers with a shared drain
XMia CA TAP TAIL VSS sky130_fd_pr__nfet_01v8 w=10 l=2.4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMib CB REFI TAIL VSS sky130_fd_pr__nfet_01v8 w=10 l=2.4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* cascodes hold the pair drains a threshold below VDD
* They sit in triode at ss_cold, so CB is part of O1. Minimum width keeps O1 light.
XMca DA VDD CA VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMcb O1 VDD CB VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04

* first-stage mirror load, 11.8 um2 each, two fingers with a shared drain
* Its mismatch sets most of the offset, and its gate area sets the mirror pole at DA. A longer load
* lowers the referred mismatch but takes headroom that the pair lacks at ss_cold, where its drains sit
* about 0.1 V above TAIL.
XMla DA DA VDD VDD sky130_fd_pr__pfet_01v8 w=2.8 l=4.2 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
XMlb O1 DA VDD VDD sky130_fd_pr__pfet_01v8 w=2.8 l=4.2 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76

* O1 clamp, a diode to VDD that carries the excess of the VREF side
* It holds O1 within about a threshold of VDD, so XMlb never sees the whole supply, and O1 has little
* way to go before XMsp lets X2 fall. XMsp mirrors the clamp with a gain of 8 by size, and more
* because of its short channel, so the trip sits within about 1 mV of balance.
XMk O1 O1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=2.04 ps=2.04

* reference divider, 0.75% below VREF at REFL
* The hysteresis is a ratio of res_xhigh_po, so it holds over temperature and process. Every segment is
* the same l = 216 unit, 12 in parallel above REFL and 11 in series below, so the ratio is 1/133 and the
* units match. With a short top segment (l = 18) the operating point at VPP 4.93 V, VDD 0 put REFL near
* -10 kV in 2 of 60 mismatch samples at tt (op only, outside detector_block), because the voltage fit of
* a short res_xhigh_po turns negative above about 7 V per um. The divider draws 56.7 nA from VREF at tt
* (iref_na, detector_block); keep it under 100 nA, because VREF comes through 1 kohm.
XRt1 VREF REFL VSS sky130_fd_pr__res_xhigh_po_0p35 l=216
XRt2 VREF REFL VSS sky130_fd_pr__res_xhigh_po_0p35 l=216
XRt3 VREF REFL VSS sky130_fd_pr__res_xhigh_po_0p35 l=216
XRt4 VREF REFL VSS sky130_fd_pr__res_xhigh_po_0p35 l=216
XRt5 VREF REFL VSS sky130_fd_pr__res_xhigh_po_0p35 l=216
XRt6 VREF REFL VSS sky130_fd_pr__res_xhigh_po_0p35 l=216
XRt7 VREF REFL VSS sky130_fd_pr__res_xhigh_po_0p35 l=216
XRt8 VREF REFL VSS sky130_fd_pr__res_xhigh_po_0p35 l=216
XRt9 VREF REFL VSS sky130_fd_pr__res_xhigh_po_0p35 l=216
XRt10 VREF REFL VSS sky130_fd_pr__res_xhigh_po_0p35 l=216
XRt11 VREF REFL VSS sky130_fd_pr__res_xhigh_po_0p35 l=216
XRt12 VREF REFL VSS sky130_fd_pr__res_xhigh_po_0p35 l=216
XRb1 REFL RB1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=216
XRb2 RB1 RB2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=216
XRb3 RB2 RB3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=216
XRb4 RB3 RB4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=216
XRb5 RB4 RB5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=216
XRb6 RB5 RB6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=216
XRb7 RB6 RB7 VSS sky130_fd_pr__res_xhigh_po_0p35 l=216
XRb8 RB7 RB8 VSS sky130_fd_pr__res_xhigh_po_0p35 l=216
XRb9 RB8 RB9 VSS sky130_fd_pr__res_xhigh_po_0p35 l=216
XRb10 RB9 RB10 VSS sky130_fd_pr__res_xhigh_po_0p35 l=216
XRb11 RB10 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=216

* reference select, VREF while pumping and REFL while idle
* No current flows through the selected switch, so its on-resistance leaves the rising trip alone.
* LVT because a 1.8 V PMOS at 1 V of gate drive is below threshold at ss_cold. The well is tied to VREF to
* keep the gate within 1 V of the other terminals.
XMsa REFI PENB VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsb REFI PEN REFL VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage, the clamp's mirror against about 0.23 uA of sink, drawn only while pumping
* X2 and O1 set the decision time at ss_cold. In a nominal step test at 7 mV outside detector_block,
* each fF on X2 added about 7 ns and each fF on O1 about 4 ns, so the sink is folded to halve its drain
* on X2 and XMsp stays narrow.
XMsp X2 O1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88
XMsn X2 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 nf=2 ad=0.9 as=1.8 pd=4.2 ps=8.4

* bias-ready detect, a weak pull-up of ten long devices against 4 references
XMr1 R1 VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMr2 R2 VSS R1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMr3 R3 VSS R2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMr4 R4 VSS R3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMr5 R5 VSS R4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMr6 R6 VSS R5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMr7 R7 VSS R6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMr8 R8 VSS R7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMr9 R9 VSS R8 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMr10 RDYB VSS R9 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
* couple RDYB to a fast supply ramp, because the long pull-up alone takes microseconds
XCr RDYB VDD sky130_fd_pr__cap_mim_m3_1 w=8 l=8
CbCr VDD VSS 2.56f
XMrn RDYB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=4.8 as=4.8 pd=17.2 ps=17.2
XMrip RDY RDYB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMrin RDY RDYB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04

* PEN gate, minimum devices into a 5 fF input; XMgna is minimum too, because its gate loads X2
XMgpa PENB X2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMgpb PENB RDY VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMgna PENB X2 GM VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMgnb GM RDY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88
XMop PEN PENB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88
XMon PEN PENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04

* wire loads
CwTAP TAP VSS 3f
CwN2 N2 VSS 1f
CwN3 N3 VSS 1f
CwN4 N4 VSS 1f
CwNB NB VSS 5f
CwTAIL TAIL VSS 1f
CwCA CA VSS 1f
CwCB CB VSS 1f
CwDA DA VSS 1f
CwO1 O1 VSS 1f
CwREFI REFI VSS 2f
CwREFL REFL VSS 1f
CwX2 X2 VSS 1f
CwRDYB RDYB VSS 1f
CwRDY RDY VSS 1f
CwPENB PENB VSS 3f
CwGM GM VSS 1f
CwR1 R1 VSS 1f
CwR2 R2 VSS 1f
CwR3 R3 VSS 1f
CwR4 R4 VSS 1f
CwR5 R5 VSS 1f
CwR6 R6 VSS 1f
CwR7 R7 VSS 1f
CwR8 R8 VSS 1f
CwR9 R9 VSS 1f
.ends vppdet
