* hvcore floor rail under input edges
.param vpp=5.0
.param tfirst=40.25u
.param pitch=4u

* supplies, VPP through the reservoir and an ammeter into hvcore
VDD vdd 0 {vdd}
Vvpp vpps 0 {vpp}
Rvpp vpps vpp 10k
XCres vpp 0 sky130_fd_pr__cap_mim_m3_1 w=222 l=222
.ic v(vpp)={vpp}
Vmeas vpp vppcore 0

* Start the floor at the widest gap and the latch as the low input sets it (node A low). From an
* operating point the latch can come up wrong, and a wrong latch draws its crowbar current every period.
.ic v(ibf)={vpp-2.4} v(xdut.a)={vpp-2.4} v(xdut.b)={vpp}

* bias cell, its floor bleed out of IBF through an ammeter
Xbias vdd 0 vdd ibfb bias
Vibf ibf ibfb 0

* 1 MHz clock and enable
Vclk clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk clks clk 1k
Ven ens 0 {vdd}
Ren ens en 1k

* eight input edges 4 us apart, a quarter period after a rising CLK edge
Vin ins 0 pulse(0 {vdd} {tfirst} 2n 2n {pitch-2n} {2*pitch})
Rin ins in 1k

* switch gate
Cgate out 0 200f

Xdut vdd 0 vppcore vdd vppcore clk en in ibf out hvcore

.control
set num_threads=1
save v(vpp) v(ibf) i(vmeas) i(vibf)
tran 5n 75u
let gapv = v(vpp) - v(ibf)

* charge per refresh, from the VPP current of the last five periods before the edges
let t1 = 35e-6
let t2 = 40e-6
meas tran qvpp integ i(vmeas) from=$&t1 to=$&t2
meas tran qbf integ i(vibf) from=$&t1 to=$&t2
let q_refresh_pc = (qvpp - qbf) / 5 * 1e12
print q_refresh_pc

* floor gap at rest, just before the first edge
let trest = 40.2e-6
meas tran grest find gapv at=$&trest
let gap_rest_v = grest
print gap_rest_v

* smallest gap while the edges arrive
let t3 = 40.25e-6
let t4 = 40.25e-6 + 8 * 4e-6
meas tran gmin min gapv from=$&t3 to=$&t4
let gap_min_v = gmin
print gap_min_v

* gap 1 us after the last edge
let tafter = 40.25e-6 + 7 * 4e-6 + 1e-6
meas tran gafter find gapv at=$&tafter
let gap_after_v = gafter
print gap_after_v

* recovery, the last time after each edge that the gap is 0.1 V or more off its rest
let worst = 0
let k = 0
while k lt 8
  let te = 40.25e-6 + k * 4e-6
  let off = (time gt te) * (time lt (te + 3.9e-6)) * (abs(gapv - grest) ge 0.1)
  let tlast = vecmax(off * time)
  let trec = (tlast gt 0) ? (tlast - te) : 0
  let worst = (trec gt worst) ? trec : worst
  let k = k + 1
end
let recover_us = worst * 1e6
print recover_us
.endc
.end
