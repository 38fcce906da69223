* Olaboost start-up with the drain PNP
.include cells/olaboost.spice

* supplies and references through source impedances
VDD vdd 0 pwl(0 0 1u {vdd})
VREF vrefs 0 {vref}
Rref vrefs vref 1k
Cref vref 0 1p

* 1 MHz clock, enable 30 us after the supply so the disabled state is seen first
Vclk clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk clks clk 1k
Ven ens 0 pwl(0 0 32u 0 32.002u {vdd})
Ren ens en 1k

* input held low
Vin ins 0 0
Rin ins in 1k

* rail load, which fades below 0.5 V as a real load would, and switch gate
Bload vpp 0 I={iload}*tanh(v(vpp)/0.2)
Cgate out 0 200f

Xdut vdd 0 clk en in vref vpp out pens olaboost
.include benches/refdivider.inc

* vertical PNP of each transfer PMOS drain, collectors on a substrate ammeter
Vsub sub 0 0
XQa1 sub xdut.xpump.v2 xdut.xpump.a1 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQb1 sub xdut.xpump.v2 xdut.xpump.b1 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQa2 sub xdut.xpump.v3 xdut.xpump.a2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQb2 sub xdut.xpump.v3 xdut.xpump.b2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQa3 sub xdut.xpump.v4 xdut.xpump.a3 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQb3 sub xdut.xpump.v4 xdut.xpump.b3 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQa4 sub vpp xdut.xpump.a4 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQb4 sub vpp xdut.xpump.b4 sky130_fd_pr__pnp_05v5_W0p68L0p68

.control
set num_threads=1
save v(vpp) i(Vsub)

* stop a little above 4.75 V, or 230 us after enable, past the 200 us limit
stop when v(vpp) gt 4.8
echo running start-up until VPP passes 4.8 V
tran 10n 262u 0 50n

* enable at 32 us to VPP at 4.75 V
* A run that never reached 4.75 V reports its end time, which is past the limit.
let vpp_end = vecmax(v(vpp))
let t_end = vecmax(time)
let t_vpp_us = (t_end - 32e-6) * 1e6
if vpp_end gt 4.75
  meas tran t_up when v(vpp)=4.75 rise=1
  let t_vpp_us = (t_up - 32e-6) * 1e6
else
  echo VPP stopped at $&vpp_end V
  let t_vpp_us = 1000
end

* substrate current while disabled, over the last 10 us before enable
meas tran i_off avg i(Vsub) from=20u to=30u
let i_sub_off_na = abs(i_off) * 1e9

* substrate charge over the start-up
meas tran q_sub integ i(Vsub) from=32u to=$&t_end
let q_sub_nc = abs(q_sub) * 1e9
print t_vpp_us vpp_end q_sub_nc i_sub_off_na
.endc
.end
