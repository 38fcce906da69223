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
* They sit in triode at ss_cold, so CA is part of O1. Minimum width keeps O1 light.
XMca O1 VDD CA VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMcb DB VDD CB VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04

* first-stage mirror load, 24 um2 each, its diode on the VREF side
* The offset is the pair's mismatch plus 0.58 of the load's (gate shifts of 1 mV moved the DC trip by 1.0 and
* 0.58 mV, tt); no other device moves it by more than 0.02 mV. At 2.8/4.2 the load spread the offset by about
* 2 mV (1 sigma, 20 samples, tt); at twice the area, 1.6 mV. Its gate area sets the mirror pole at DB, and a
* longer load takes headroom that the pair lacks at ss_cold, so W/L stays 0.67. One finger each, because the
* kit's pfet_01v8 bins with 2 um fingers at l = 6 to 6.3 have a negative Vsat and stop the simulator.
* XMlb is 6.5% wider than XMla, which lifts the offset toward the middle of its corners (3.5% lifted it by
* about 0.7 mV over 20 samples at tt and at ss_cold).
* The output O1 is on the tap's side, so a high tap pulls O1 low and stops the pump. Below its supply
* floor (about 1.5 V at ss_cold) the stage has no gain and both drains fall to TAIL, so O1 low then
* reads as "stop": the detector fails safe and the rail droops instead of running away. With the output
* on the VREF side it failed the other way, and VPP ran to 5.34 V with VDD held at 1.50 V at ss_cold
* (supply_low, design review H1).
XMla DB DB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlb O1 DB VDD VDD sky130_fd_pr__pfet_01v8 w=4.26 l=6 ad=1.2354 as=1.2354 pd=9.1 ps=9.1

* O1 clamp, a diode to VDD that carries the excess of the tap side
* It holds O1 within about a threshold of VDD, so XMlb never sees the whole supply, and O1 has little
* way to go before XMsp lets X2 rise. XMsp mirrors the clamp with a gain of 8 by size, and more
* because of its short channel, so the trip sits within about 1 mV of balance.
XMk O1 O1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=2.04 ps=2.04
* O1 ceiling, an NMOS diode from O1 into the mirror's diode node
* While idle the mirror pulls O1 toward VDD, and the next trip must bring it back down to the clamp with
* the pair's few tens of nA: from VDD that took 224 ns at tt and 282 ns at ss_cold (7 mV step, detector_block,
* nominal). The diode holds O1 about a threshold above DB and conducts little at the trip, where O1 sits at
* the clamp below DB: 0.6 to 1.9 nA at ff_hot, which moves the offset there by -0.45 mV. The current it takes
* while idle only lowers the mirror's output, and the loop gain through it is below one.
* LVT for a lower ceiling: at ss_cold it cut the nominal decision from 157 to 130 ns against a standard
* 0.42/1 device. At l = 0.15 it leaked at ff_hot and moved the offset's mean there by -1.9 mV (20 samples).
* At tt a gate shift of 1 mV moves the trip by less than 0.005 mV; at ff_hot a 50 mV lower threshold moved
* it by -0.38 mV. The kit's model gives nfet_01v8_lvt no mismatch term, so that spread is not in the samples.
XMuc O1 O1 DB VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference divider, 0.75% below VREF at REFL
* The hysteresis is a ratio of res_xhigh_po of one width, so it holds over temperature and process: twelve
* l = 216 units in parallel above REFL against eleven in series below it, 1/133 of VREF. Short top strips fall
* into the model's false state: the voltage fit of a res_xhigh_po turns negative above about 7 V per um, and
* at a PEN edge REFL jumped to -12 kV with three l = 54 strips (detector_block, ff_hot sample 9) and near
* -10 kV with one l = 18 strip (operating point at VDD 0, 2 of 60 samples at tt). The eleven series units are
* written as one device of their total length, l = 2376: its body and mismatch scale with length as the
* units' do, the volts per um in that false state are the same, the twenty heads between units would add
* 0.02%, and one model instance in place of eleven takes a share of the whole-circuit simulation time off
* (the res_xhigh_po model is a costly behavioural resistor). The divider draws 56.7 nA from VREF at tt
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
XRb REFL VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=2376

* reference select, VREF while pumping and REFL while idle
* No current flows through the selected switch, so its on-resistance leaves the rising trip alone.
* LVT because a 1.8 V PMOS at 1 V of gate drive is below threshold at ss_cold. The well is tied to VREF to
* keep the gate within 1 V of the other terminals.
XMsa REFI PENB VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsb REFI PEN REFL VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage, the clamp's mirror against about 0.06 uA of sink, drawn only while the pump is idle
* X2 rises when the tap passes VREF. The rise is the clamp's current times the mirror gain, so it is the
* fast edge and it ends a burst; the sink pulls X2 down when the tap falls back, and starts the next one.
* The sink is a quarter of the 0.23 uA that it was while it flowed during bursts, because idle time is
* about 78% of a cycle with 1 uA: at half, the detector drew 0.603 uA at tt (power_split). In a nominal
* step test at 7 mV outside detector_block, each fF on X2 added about 7 ns and each fF on O1 about 4 ns,
* so XMsp stays narrow.
XMsp X2 O1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88
XMsn X2 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=2 ad=0.45 as=0.45 pd=2.7 ps=2.7

* X2 inverted for the PEN gate, minimum devices, because their gates load X2
XMxp X2B X2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMxn X2B X2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04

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

* PEN gate, minimum devices into a 5 fF input: PEN high while X2 is low and the bias is ready
XMgpa PENB X2B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMgpb PENB RDY VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMgna PENB X2B GM VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04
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
CwDB DB VSS 1f
CwO1 O1 VSS 1f
CwREFI REFI VSS 2f
CwREFL REFL VSS 1f
CwX2 X2 VSS 1f
CwX2B X2B VSS 1f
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
