* stress reader case
.subckt cell a b vdd vss
XMN a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMP a
+ b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XC a inner sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD vss inner sky130_fd_pr__model__parasitic__diode_ps2dn area=10 perim=14
.ends cell
.include stress_sub.sp
X1 n1 n2 vdd 0 cell
X2 n3 n2 vpp 0 wrap
.control
tran 1n 10u
.endc
.end
