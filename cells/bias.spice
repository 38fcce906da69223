* Nanoamp bias reference
.subckt bias VDD VSS IBC IBF

* PMOS mirror, wide and long for low Vsg at ss_cold and matched Vsd
XMp1 NG PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4.8 as=4.8 pd=17.2 ps=17.2
XMp2 PG PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4.8 as=4.8 pd=17.2 ps=17.2

* unit NMOS, weak inversion at 50 nA
XMn1 NG NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4.8 as=4.8 pd=17.2 ps=17.2

* eight units against the resistor give about 75 mV of PTAT drop
XMn2a PG NG NR VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4.8 as=4.8 pd=17.2 ps=17.2
XMn2b PG NG NR VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4.8 as=4.8 pd=17.2 ps=17.2
XMn2c PG NG NR VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4.8 as=4.8 pd=17.2 ps=17.2
XMn2d PG NG NR VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4.8 as=4.8 pd=17.2 ps=17.2
XMn2e PG NG NR VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4.8 as=4.8 pd=17.2 ps=17.2
XMn2f PG NG NR VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4.8 as=4.8 pd=17.2 ps=17.2
XMn2g PG NG NR VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4.8 as=4.8 pd=17.2 ps=17.2
XMn2h PG NG NR VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4.8 as=4.8 pd=17.2 ps=17.2

* degeneration, about 1.5 Mohm for 50 nA
XRa NR NRM VSS sky130_fd_pr__res_xhigh_po_0p35 l=100
XRb NRM VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=100

* comparator tail reference, one unit
XMc IBC NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4.8 as=4.8 pd=17.2 ps=17.2

* floor bleed, a fifth of a unit; drain sees up to 5.5 V
XMf IBF NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=4 ad=0.96 as=0.96 pd=4.4 ps=4.4

* start-up pull-up, ten long devices in series for about 20 nA
XMs1 VDD VSS S1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMs2 S1 VSS S2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMs3 S2 VSS S3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMs4 S3 VSS S4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMs5 S4 VSS S5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMs6 S5 VSS S6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMs7 S6 VSS S7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMs8 S7 VSS S8 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMs9 S8 VSS S9 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMs10 S9 VSS SU VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04

* start-up release, twice a unit's W/L so it beats the pull-up at every corner
XMsd SU NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2

* couple SU to a fast supply ramp, because the long pull-up alone takes microseconds
XCsu SU VDD sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* start-up injector, long to limit the kick
XMsi PG SU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.252 as=0.252 pd=2.04 ps=2.04
.ends bias
