* Break-before-make output driver
.subckt bbmdrv VDD VSS VPP VFLOOR A B INT INTD OUT

* pull-up gate inverter between VPP and VFLOOR
* NMOS in the latch p-well on VFLOOR
* minimum PMOS, so the pull-up turns off fast
XMg1 G A VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04
* The long NMOS delays the pull-up's turn-on by a few ns, behind the pull-down's turn-off.
XMg2 G A VFLOOR VFLOOR sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=2.04 ps=2.04

* pull-up
* charges the 200 fF switch gate in about 100 ns
XMup OUT G VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* matched load on the other latch node
* the same inverter and pull-up gate on B, so both latch nodes carry the same load
XMgd1 GD B VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMgd2 GD B VFLOOR VFLOOR sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMupd VPP GD VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* extend the edge delay for break-before-make
* four slower stages put the pull-down 40 ns or more behind the input edge
XMdl1 DL1 INTD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMdl2 DL1 INTD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=2.04 ps=2.04
XCdl1 DL1 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XMdl3 DL2 DL1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMdl4 DL2 DL1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=2.04 ps=2.04
XCdl2 DL2 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XMdl5 DL3 DL2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMdl6 DL3 DL2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=2.04 ps=2.04
XCdl3 DL3 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XMdl7 DL4 DL3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMdl8 DL4 DL3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=2.04 ps=2.04
XCdl4 DL4 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* pull-down gate, ND = not (INT or DL4)
* A rising input turns the pull-down off through this one gate, ahead of the plate driver.
XMnd1 ND1 INT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMnd2 ND DL4 ND1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMnd3 ND INT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88
XMnd4 ND DL4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.504 as=0.504 pd=2.88 ps=2.88

* pull-down
* matches the pull-up
XMdn OUT ND VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
.ends bbmdrv
