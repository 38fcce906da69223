* Supply lockout
.subckt lockout VDD VSS VREF EN ENPUMP

* supply divider, 5.4 mm of xhigh poly, about 31 Mohm and 58 nA at 1.8 V
* Five l = 350 units above the tap and ten l = 330 below it put the rising trip at 1.530 V, and the bottom
* unit, shorted while locked, puts the falling trip at 1.480 V. Each run of units in series is written as one
* device of their total length: its body and mismatch scale with length as the units' do, the heads between
* units would add under 0.05%, and one model instance in place of five or ten takes a share of the
* whole-circuit simulation time off (the res_xhigh_po model is a costly behavioural resistor). The comparator
* releases with the tap a few mV above VREF and decides within microseconds, so on a 1 mV/us ramp the trips
* land at 1.555 and 1.495 V (tt). The divider's own poly capacitance delays the tap by about 1 us after a
* supply step.
XRt VDD TAP VSS sky130_fd_pr__res_xhigh_po_0p35 l=1750
XRb TAP NH VSS sky130_fd_pr__res_xhigh_po_0p35 l=3300
XRh NH VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=350

* hysteresis switch, tens of kohm against the 2 Mohm unit down to 1.46 V
XMh NH LOCK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04

* tail from VREF, about 38 nA at tt, l = 20 being the longest that the kit's models bin
* Its gate on VREF keeps the tail alive at any supply, so the VREF side wins whenever the tap is low.
XMt TAIL VREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04

* input pair and mirror, 16 um2 each, because the HV devices match poorly
* At 8 and 4 um2 a symmetric OTA spread the trips by 31 mV (1 sigma, lockout_block, ss_cold, 20 samples).
XMia O1 TAP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=4.8 as=4.8 pd=17.2 ps=17.2
XMib DB VREF TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=4.8 as=4.8 pd=17.2 ps=17.2
XMla DB DB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
XMlb O1 DB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2

* O1 clamp, a diode to VDD that carries the excess of the tap side
* It keeps O1 a threshold below VDD. A voltage-mode second stage let O1 rest at VDD while locked and
* released about 10 us late on a 1 mV/us ramp.
XMk O1 O1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.252 as=0.252 pd=2.04 ps=2.04

* second stage, eight copies of the clamp against a copy of the tail, X high once released
* The sink sets how fast X falls when the supply drops, about 1.5 us at ss_cold.
* Only the tap side's excess can lift X, so X stays low wherever the tail lacks headroom. The copies are
* repeated at the clamp's own size, because one 3.36 um device against the 0.42 um clamp mirrored 1.5, not 8.
XMsp1 X O1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMsp2 X O1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMsp3 X O1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMsp4 X O1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMsp5 X O1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMsp6 X O1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMsp7 X O1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMsp8 X O1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMsn X VREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04

* lock flag, skewed high so a half-decided X reads as locked, long NMOS to limit the through current
XMlp LOCK X VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMln LOCK X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.252 as=0.252 pd=2.04 ps=2.04

* enable inversion
XMep ENB EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88
XMen ENB EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04

* gated enable, a NOR into clkgen's EN input
XMop1 OM ENB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=1.008 as=1.008 pd=4.56 ps=4.56
XMop2 ENPUMP LOCK OM VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=1.008 as=1.008 pd=4.56 ps=4.56
XMon1 ENPUMP ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88
XMon2 ENPUMP LOCK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88

* wire loads
CwTAP TAP VSS 2f
CwNH NH VSS 1f
CwTAIL TAIL VSS 1f
CwO1 O1 VSS 1f
CwDB DB VSS 1f
CwX X VSS 1f
CwLOCK LOCK VSS 2f
CwENB ENB VSS 1f
CwOM OM VSS 1f
.ends lockout
