* Olaboost start-up from a discharged reservoir
.include cells/olaboost.spice

* supplies and references through source impedances
VDD vdd 0 pwl(0 0 1u {vdd})
VREF vrefs 0 {vref}
Rref vrefs vref 1k
Cref vref 0 1p

* 1 MHz clock, enable at 2 us, input low
Vclk clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk clks clk 1k
Ven ens 0 pwl(0 0 2u 0 2.002u {vdd})
Ren ens en 1k
Vin ins 0 0
Rin ins in 1k

* rail load, which fades below 0.5 V as a real load would, and switch gate
Bload vpp 0 I={iload}*tanh(v(vpp)/0.2)
Cgate out 0 200f

Xdut vdd 0 clk en in vref vpp out pens olaboost
.include benches/refdivider.inc

.control
set num_threads=1
save v(vpp)

* stop once the rail is past the start-up threshold
stop when v(vpp) > 4.8
tran 10n 245u 0 50n

meas tran vpp_parked_v find v(vpp) at=2u
meas tran t_up when v(vpp)=4.75 rise=1
let t_vpp_us = (t_up - 2e-6) * 1e6
print vpp_parked_v t_vpp_us
wrdata startup.txt v(vpp)
.endc
.end
