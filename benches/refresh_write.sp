* hvcore latch forced against its input, written back by the refresh
.param gap0=2.4
.param tupset=3.8u
.param iupset=30u
.param sense={1 - 2 * din}

* supplies, VPP from a source through 1 kohm onto 100 pF, the core on an ammeter
VDD vdd 0 {vdd}
Vvpp vpps 0 {vpp}
Rvpp vpps vpp 1k
XCres vpp 0 sky130_fd_pr__cap_mim_m3_1 w=222 l=222
Vmeas vpp vppcore 0

* Start the floor at the widest gap and the latch as the input sets it, as in lsdelay, so the floor
* diodes settle the gap within the first microseconds.
.ic v(vpp)={vpp} v(ibf)={vpp-gap0}

* Hold the pull-down sources at 0 V in the operating point. Solved freely with the supplies up, a
* res_xhigh_po source resistor can land in the model's false state at over 1 kV (SB at 1101 V at ff,
* -20 C, 1.98 V). The extracted netlist names them xls_sa and xls_sb, the schematic xls.sa and xls.sb,
* and ngspice ignores the pair that the netlist in use lacks, with a warning.
.ic v(xdut.xls_sa)=0 v(xdut.xls_sb)=0 v(xdut.xls.sa)=0 v(xdut.xls.sb)=0
.ic v(xdut.a)={vpp - gap0 * (1 - din)} v(xdut.b)={vpp - gap0 * din}

* bias cell, its floor bleed into IBF
Xbias vdd 0 vdd ibf bias

* 1 MHz clock, rising edges at 0.5 us + n us
Vclk clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk clks clk 1k
Ven ens 0 {vdd}
Ren ens en 1k

* static input
Vin ins 0 {din * vdd}
Rin ins in 1k

* Upset: 20 ns of current into the latch node that the input sets low and out of the other one,
* 0.3 us after a rising CLK edge, so the next edge finds the latch opposite to its input.
Iup 0 xdut.a pulse(0 {sense * iupset} {tupset} 1n 1n 18n 1)
Idn 0 xdut.b pulse(0 {-sense * iupset} {tupset} 1n 1n 18n 1)

* switch gate
Cgate out 0 200f

Xdut vdd 0 vppcore vdd vppcore clk en in ibf out hvcore

.control
set num_threads=1
save v(vdd) v(ins) v(vppcore) v(ibf) v(out) v(xdut.a) v(xdut.b) i(vmeas)
tran 2n 8.6u 0 20n
let vddv = v(vdd)[0]
let rail = (v(ins)[0] gt vddv / 2) ? 1 : 0

* the latch must be upset: node A against the input just before the first refresh edge
let tedge1 = 4.5e-6
let tcheck = 4.49e-6
meas tran a_upset find v(xdut.a) at=$&tcheck
meas tran b_upset find v(xdut.b) at=$&tcheck
let upset_v = (rail gt 0.5) ? (b_upset - a_upset) : (a_upset - b_upset)
print upset_v

* OUT against the rail that IN selects, and the latch's written span, at the second rising CLK edge
* after the upset
let tedge2 = 5.5e-6
meas tran vout2 find v(out) at=$&tedge2
meas tran vrail2 find v(vppcore) at=$&tedge2
meas tran a2 find v(xdut.a) at=$&tedge2
meas tran b2 find v(xdut.b) at=$&tedge2
let out_err_v = (rail gt 0.5) ? abs(vrail2 - vout2) : abs(vout2)
let latch_v = (rail gt 0.5) ? (a2 - b2) : (b2 - a2)
print out_err_v latch_v

* VPP current over the last clock period, one refresh edge inside it
let tlast1 = 7.55e-6
let tlast2 = 8.55e-6
meas tran ilast avg i(vmeas) from=$&tlast1 to=$&tlast2
let i_last_ua = ilast * 1e6
print i_last_ua

* highest latch node from the first refresh edge after the upset to the end, against the 5.5 V limit
let tfrom = tedge1 - 10e-9
meas tran amax max v(xdut.a) from=$&tfrom to=8.6u
meas tran bmax max v(xdut.b) from=$&tfrom to=8.6u
let node_max_v = (amax gt bmax) ? amax : bmax
print node_max_v
.endc
.end
