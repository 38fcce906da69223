* Olaboost whole circuit, start-up and input edges
.include cells/olaboost.spice

.param tedge=150u
.param tpitch=4u
.param vin0={din*vdd}
.param vin1={(1-din)*vdd}

* supplies and references through source impedances
VDD vdd 0 pwl(0 0 1u {vdd})
VREF vrefs 0 {vref}
Rref vrefs vref 1k
Cref vref 0 1p

* 1 MHz clock and enable
Vclk clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk clks clk 1k
Ven ens 0 pwl(0 0 2u 0 2.002u {vdd})
Ren ens en 1k

* input held at din during start-up, then eight edges from 150 us, 60 us after the slowest corner's
* start-up (90 us at ss_cold); a start-up later than that shows as edges not followed
Vin ins 0 pwl(0 {vin0} {tedge} {vin0} {tedge+2n} {vin1}
+ {tedge+tpitch} {vin1} {tedge+tpitch+2n} {vin0}
+ {tedge+2*tpitch} {vin0} {tedge+2*tpitch+2n} {vin1}
+ {tedge+3*tpitch} {vin1} {tedge+3*tpitch+2n} {vin0}
+ {tedge+4*tpitch} {vin0} {tedge+4*tpitch+2n} {vin1}
+ {tedge+5*tpitch} {vin1} {tedge+5*tpitch+2n} {vin0}
+ {tedge+6*tpitch} {vin0} {tedge+6*tpitch+2n} {vin1}
+ {tedge+7*tpitch} {vin1} {tedge+7*tpitch+2n} {vin0})
Rin ins in 1k

* rail load, which fades below 0.5 V as a real load would, and switch gate
Bload vpp 0 I={iload}*tanh(v(vpp)/0.2)
Cgate out 0 200f

Xdut vdd 0 clk en in vref vpp out pens olaboost
.include benches/refdivider.inc

.control
set num_threads=1
save v(vpp) v(out) v(in) v(vdd)
tran 10n 185u 0 50n
let vddv = vecmax(v(vdd))

* start-up: enable at 2 us to VPP at 4.75 V
meas tran t_up when v(vpp)=4.75 rise=1
let t_vpp_us = (t_up - 2e-6) * 1e6
print t_vpp_us
let tedge = 150e-6

* Stop with an error when VPP comes up after the first edge, because the edges and the output match are
* then judged during start-up; the bench holds start-up to 148 us, tighter than its 200 us limit.
if t_up ge tedge
  echo "error: VPP reached 4.75 V at $&t_up s, after the first input edge at 150 us"
  quit 1
end

* output against the held input from 4.75 V to the first edge
let high = v(out) gt 0.5 * v(vpp)
let want = v(in) gt 0.5 * vddv
let late = (time gt t_up) * (time lt tedge)
let wrong = late * (high - want) * (high - want)
let t_last = vecmax(wrong * time)
let t_match_us = (t_last gt 0) * abs(t_last - t_up) * 1e6
print t_match_us

* eight edges, each followed within 2 us (100 ns of samples at the check time)
let followed = 0
let k = 0
while k lt 8
  let tcheck = tedge + k * 4e-6 + 2e-6
  let pick = (time ge tcheck) * (time lt tcheck + 100e-9)
  let agree = 1 - (high - want) * (high - want)
  let ok = (vecmin(agree + 1 - pick) gt 0.5) * (vecmax(pick) gt 0.5)
  let followed = followed + ok
  let k = k + 1
end
let edges_followed = followed
print edges_followed

* waveforms for the datasheet's plots
wrdata waves.txt v(vpp) v(out) v(in)
.endc
.end
