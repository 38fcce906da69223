* hvcore power-up with VDD and EN up and VPP rising from 0 V
.param tramp=40u
.param tflip=70u

* supplies, VPP ramped from 0 V at 20 us through 1 kohm onto 100 pF, the core on an ammeter
VDD vdd 0 {vdd}
Vvpp vpps 0 pwl(0 0 20u 0 {20u+tramp} {vpp})
Rvpp vpps vpp 1k
XCres vpp 0 sky130_fd_pr__cap_mim_m3_1 w=222 l=222
Vmeas vpp vppcore 0

* Hold the pull-down sources at 0 V in the operating point, as in refresh_write, so that no
* res_xhigh_po source lands in the model's false state (extracted and schematic names).
.ic v(xdut.xls_sa)=0 v(xdut.xls_sb)=0 v(xdut.xls.sa)=0 v(xdut.xls.sb)=0

* bias cell, its floor bleed into IBF
Xbias vdd 0 vdd ibf bias

* 1 MHz clock, rising edges at 0.5 us + n us
Vclk clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk clks clk 1k
Ven ens 0 {vdd}
Ren ens en 1k

* input at din through the ramp, flipped once VPP has settled
Vin ins 0 pwl(0 {din*vdd} {tflip} {din*vdd} {tflip+2n} {(1-din)*vdd})
Rin ins in 1k

* switch gate
Cgate out 0 200f

Xdut vdd 0 vppcore vdd vppcore clk en in ibf out hvcore

.control
set num_threads=1
save v(vdd) v(ins) v(vppcore) v(out) v(xdut.a) v(xdut.b) i(vmeas)
tran 5n 74u 0 20n
let vddv = v(vdd)[0]
let rail = (v(ins)[0] gt vddv / 2) ? 1 : 0

* latch span and OUT 2 us after VPP passes 4.75 V
meas tran t_vpp when v(vppcore)=4.75 rise=1
let tcheck = t_vpp + 2e-6
meas tran vout1 find v(out) at=$&tcheck
meas tran vrail1 find v(vppcore) at=$&tcheck
meas tran a1 find v(xdut.a) at=$&tcheck
meas tran b1 find v(xdut.b) at=$&tcheck
let latch_v = (rail gt 0.5) ? (a1 - b1) : (b1 - a1)
let out_err_v = (rail gt 0.5) ? abs(vrail1 - vout1) : abs(vout1)
print latch_v out_err_v

* current from VPP over the last clock period before the flip
meas tran isettled avg i(vmeas) from=68.55u to=69.55u
let i_settled_ua = isettled * 1e6
print i_settled_ua

* OUT 2 us after the input flips, against the new input's rail
let tflip2 = 72e-6
meas tran vout2 find v(out) at=$&tflip2
meas tran vrail2 find v(vppcore) at=$&tflip2
let flip_err_v = (rail gt 0.5) ? abs(vout2) : abs(vrail2 - vout2)
print flip_err_v
.endc
.end
