* Floor rail below VPP
.subckt floor VPP VSS VFLOOR

* diode stack, each PMOS in its own n-well
* The gap is about 2.15 V at ss_cold and 1.55 V at ff_hot under the refresh load (extracted core).
* A smaller ff_hot gap lets an upward kick overshoot VPP toward the 5.5 V limit.
XMd1 MID MID VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.7 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMd2 VFLOOR VFLOOR MID MID sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.7 ad=1.2 as=1.2 pd=5.2 ps=5.2

* hold capacitor, bottom plate on VFLOOR
* 5 pF keeps each flip and refresh well under 0.1 V of floor movement
XCf VSS VFLOOR sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends floor
