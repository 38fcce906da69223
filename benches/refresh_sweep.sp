* hvcore input edges swept through the refresh pulse
.param tsettle=8u
.param gap0=2.4
.param period=2.001u
.option klu

* supplies, VPP through the reservoir
VDD vdd 0 {vdd}
Vvpp vpps 0 {vpp}
Rvpp vpps vpp 10k
XCres vpp 0 sky130_fd_pr__cap_mim_m3_1 w=222 l=222
.ic v(vpp)={vpp}

* Start the floor and node A above the widest gap at any corner, as in lsdelay, so the floor settles
* in a few microseconds where the bleed alone would take tens.
.ic v(ibf)={vpp-gap0} v(xdut.a)={vpp-gap0}

* bias cell, its floor bleed into IBF
Xbias vdd 0 vdd ibf bias

* 1 MHz clock, rising edges at 0.5 us + n us
Vclk clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk clks clk 1k
Ven ens 0 {vdd}
Ren ens en 1k

* The input period is 1 ns longer than two clock periods, so each edge lands
* 1 ns later against its rising CLK edge than the last edge of its direction.
* Falling edges sit 0.5 ns behind the rising ones, so 100 edges sweep the
* input from 8 ns before the refresh pulse to 42 ns after its start in 0.5 ns steps.
Vin ins 0 pulse(0 {vdd} {tsettle+0.5u-8n} 2n 2n {period/2-2n} {period})
Rin ins in 1k

* switch gate
Cgate out 0 200f

Xdut vdd 0 vpp vdd vpp clk en in ibf out hvcore

.control
set num_threads=1
save v(vdd) v(vpp) v(ibf) v(in) v(out) v(xdut.a)
* Steps of at most 20 ns between edges: against 2 ns, every one of the 100 delays moved by 0.06 ns at most
* and the worst stayed 5.02 ns (tt, VPP 4.75 V), in less than half the time.
tran 2n 110u 0 20n
let vddv = v(vdd)[0]
let vh = vddv / 2
let swing = v(xdut.a) - 0.5 * (v(vpp) + v(ibf))
let gapv = v(vpp) - v(ibf)

* delay of every edge, IN at VDD/2 to node A across the middle of the gap
let nedges = 0
let nok = 0
let tworst = 0
let gmin = 10
let k = 0
let tfirst = 8e-6 + 0.5e-6 - 10e-9
while k lt 100
  let tstart = tfirst + k * 1.0005e-6
  meas tran tin when v(in)=vh cross=1 td=$&tstart
  if (k % 2) eq 0
    meas tran ta when swing=0 rise=1 td=$&tin
  else
    meas tran ta when swing=0 fall=1 td=$&tin
  end
  let tpd = ta - tin
  if tpd lt 0
    let tpd = 1
  end
  let tworst = (tpd gt tworst) ? tpd : tworst
  let offset_ns = -8 + 0.5 * k
  let delay_ns = tpd * 1e9
  echo edge $&k at $&offset_ns ns from CLK, delay $&delay_ns ns
  meas tran gnow find gapv at=$&tin
  let gmin = (gnow lt gmin) ? gnow : gmin

  * output at its rail just before the next edge
  let tcheck = tin + 0.98e-6
  meas tran vout find v(out) at=$&tcheck
  meas tran vrail find v(vpp) at=$&tcheck
  if (k % 2) eq 0
    let ok = abs(vout - vrail) lt 0.1
  else
    let ok = abs(vout) lt 0.1
  end
  let nok = nok + ok
  let nedges = nedges + 1
  let ta = -1
  let k = k + 1
end
let tpd_sweep_max_ns = tworst * 1e9
let gap_min_v = gmin
let edges_ok = nok
let edges_total = nedges
print tpd_sweep_max_ns gap_min_v edges_ok edges_total
.endc
.end
