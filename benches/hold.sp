* hvcore outputs held at DC with the clock stopped
.param tstop1=5u
.param tseg=300u

* supplies, VPP through the reservoir, ammeters on the core's supplies
VDD vdd 0 {vdd}
Vvpp vpps 0 {vpp}
Rvpp vpps vpp 10k
XCres vpp 0 sky130_fd_pr__cap_mim_m3_1 w=222 l=222
.ic v(vpp)={vpp}
Vmeas vpp vppcore 0
Vmdd vdd vddcore 0

* bias cell, its floor bleed out of IBF through an ammeter
Xbias vdd 0 vdd ibfb bias
Vibf ibf ibfb 0

* five clock cycles, then CLK held low
Vclk clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u 5)
Rclk clks clk 1k
Ven ens 0 {vdd}
Ren ens en 1k

* input high for the first segment, low for the second
Vin ins 0 pwl(0 {vdd} {tseg} {vdd} {tseg+2n} 0)
Rin ins in 1k

* switch gate
Cgate out 0 200f

Xdut vddcore 0 vppcore vddcore vppcore clk en in ibf out hvcore

.control
set num_threads=1
save v(vppcore) v(out) i(vmeas) i(vmdd) i(vibf)
* Steps of at most 100 ns: with the 10 ns that a bare 10n print step implies, every figure matched to
* 0.1% (tt, 85 C, VPP 5.25 V) in ten times the time.
tran 10n 601u 0 100n

* settled currents and levels over the last 50 us of each segment
let tseg = 300e-6
let ta1 = tseg - 50e-6
let ta2 = 2 * tseg - 50e-6
let tb2 = 2 * tseg - 10e-9
meas tran ivpp1 avg i(vmeas) from=$&ta1 to=$&tseg
meas tran ivdd1 avg i(vmdd) from=$&ta1 to=$&tseg
meas tran ibf1 avg i(vibf) from=$&ta1 to=$&tseg
meas tran ivpp2 avg i(vmeas) from=$&ta2 to=$&tb2
meas tran ivdd2 avg i(vmdd) from=$&ta2 to=$&tb2
meas tran ibf2 avg i(vibf) from=$&ta2 to=$&tb2
meas tran vout1 find v(out) at=$&tseg
meas tran vrail1 find v(vppcore) at=$&tseg
meas tran vout2 find v(out) at=$&tb2

* current into the core from both supplies, less the bleed that leaves through IBF
let extra1 = (ivpp1 + ivdd1 - ibf1) * 1e9
let extra2 = (ivpp2 + ivdd2 - ibf2) * 1e9
let ibf_na = ibf2 * 1e9
let i_extra_na = (extra1 gt extra2) ? extra1 : extra2
let err1 = abs(vout1 - vrail1) * 1e3
let err2 = abs(vout2) * 1e3
let err_mv = (err1 gt err2) ? err1 : err2
print i_extra_na err_mv ibf_na
.endc
.end
