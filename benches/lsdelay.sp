* hvcore level-shifter delay and energy
.param tclk=1.5u
.param gap0=2.4
.param away=300n
.param near1=12n
.param near2=22n
.param near3=33n
.option klu

* supplies, VPP through the reservoir
VDD vdd 0 {vdd}
Vvpp vpps 0 {vpp}
Rvpp vpps vpp 10k
XCres vpp 0 sky130_fd_pr__cap_mim_m3_1 w=222 l=222
.ic v(vpp)={vpp}

* Start the floor and node A above the widest gap at any corner. From there the floor diodes
* settle the gap within a few mV in three input cycles, where the bleed alone would take tens of us.
.ic v(ibf)={vpp-gap0} v(xdut.a)={vpp-gap0}

* bias cell, its floor bleed into IBF through an ammeter
Xbias vdd 0 vdd ibfb bias
Vibf ibf ibfb 0

* 1 MHz clock, rising edges at 0.5 us + n us
Vclk clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk clks clk 1k
Ven ens 0 {vdd}
Ren ens en 1k

* Five input cycles of 2 us from the rising CLK edge at tclk, both edges well clear of the refresh
* pulse, then three cycles with their edges in the refresh pulse and at its end, where the refresh
* slows them most over the corners. The first three cycles settle the floor under the edges.
Vin ins 0 pwl(0 0
+ {tclk+away} 0 {tclk+away+2n} {vdd}
+ {tclk+1u+away} {vdd} {tclk+1u+away+2n} 0
+ {tclk+2u+away} 0 {tclk+2u+away+2n} {vdd}
+ {tclk+3u+away} {vdd} {tclk+3u+away+2n} 0
+ {tclk+4u+away} 0 {tclk+4u+away+2n} {vdd}
+ {tclk+5u+away} {vdd} {tclk+5u+away+2n} 0
+ {tclk+6u+away} 0 {tclk+6u+away+2n} {vdd}
+ {tclk+7u+away} {vdd} {tclk+7u+away+2n} 0
+ {tclk+8u+away} 0 {tclk+8u+away+2n} {vdd}
+ {tclk+9u+away} {vdd} {tclk+9u+away+2n} 0
+ {tclk+10u+near1} 0 {tclk+10u+near1+2n} {vdd}
+ {tclk+11u+near1-6n} {vdd} {tclk+11u+near1-4n} 0
+ {tclk+12u+near2} 0 {tclk+12u+near2+2n} {vdd}
+ {tclk+13u+near2-6n} {vdd} {tclk+13u+near2-4n} 0
+ {tclk+14u+near3} 0 {tclk+14u+near3+2n} {vdd}
+ {tclk+15u+near3-6n} {vdd} {tclk+15u+near3-4n} 0)
Rin ins in 1k

* switch gate
Cgate out 0 200f

* level shifter and floor on their own supply ammeters, the driver beside them
Vls_vdd vdd ls_vdd 0
Vls_vpp vpp ls_vpp 0
Xdut ls_vdd 0 ls_vpp vdd vpp clk en in ibf out hvcore

.control
set num_threads=1
save v(vdd) v(vpp) v(ibf) v(in) v(out) v(xdut.a) i(vls_vdd) i(vls_vpp) i(vibf)
tran 2n 17.6u
let vddv = v(vdd)[0]
let vh = vddv / 2
let swing = v(xdut.a) - 0.5 * (v(vpp) + v(ibf))

* delay of each edge after the settling cycles, IN at VDD/2 to node A across the middle of the gap
let tpr = 0
let tpf = 0
let k = 6
while k lt 16
  let cross = k + 1
  meas tran tin when v(in)=vh cross=$&cross
  if (k % 2) eq 0
    meas tran ta when swing=0 rise=1 td=$&tin
  else
    meas tran ta when swing=0 fall=1 td=$&tin
  end
  let tpd = ta - tin
  if tpd lt 0
    let tpd = 1
  end
  if (k % 2) eq 0
    let tpr = (tpd gt tpr) ? tpd : tpr
  else
    let tpf = (tpd gt tpf) ? tpd : tpf
  end
  if k eq 6
    let tfirst = tin
  end
  let ta = -1
  let k = k + 1
end
let tpd_rise_ns = tpr * 1e9
let tpd_fall_ns = tpf * 1e9
let tpd_max_ns = (tpr gt tpf) ? tpd_rise_ns : tpd_fall_ns
let tpd_min_ns = (tpr gt tpf) ? tpd_fall_ns : tpd_rise_ns
let tpd_ratio = tpd_max_ns / tpd_min_ns
print tpd_rise_ns tpd_fall_ns tpd_max_ns tpd_ratio

* node A's kick past the rails of the latch, over the measured edges
let over = v(xdut.a) - v(vpp)
let under = v(ibf) - v(xdut.a)
meas tran over_max max over from=$&tfirst to=17.6u
meas tran under_max max under from=$&tfirst to=17.6u
let a_over_vpp_mv = over_max * 1e3
let a_under_floor_mv = under_max * 1e3
print a_over_vpp_mv a_under_floor_mv

* energy of the level shifter and floor over the two clear cycles after the settling ones, each from
* 0.1 us after its rising CLK edge, less the bias bleed that VPP feeds
let t1 = tfirst - 0.2e-6
let t2 = t1 + 4e-6
let pls = vddv * i(vls_vdd) + v(vpp) * (i(vls_vpp) - i(vibf))
meas tran els integ pls from=$&t1 to=$&t2
let e_cycle_pj = els / 2 * 1e12
meas tran ibleed avg i(vibf) from=$&t1 to=$&t2
let ibf_na = ibleed * 1e9
print e_cycle_pj ibf_na

* first measured rising and falling input edges, for the datasheet's edge plot
let cut-tstart = tfirst - 0.1e-6
let cut-tstop = tfirst + 1.2e-6
cutout
wrdata edges.txt v(in) v(out) v(vpp)
.endc
.end
