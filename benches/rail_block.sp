* Rail capacitance and parked level
.include cells/olaboost.spice

* supplies and references through source impedances
VDD vdd 0 pwl(0 0 1u {vdd})
VREF vrefs 0 {vref}
Rref vrefs vref 1k
Cref vref 0 1p

* 1 MHz clock, pump parked, input low
Vclk clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk clks clk 1k
Ven en 0 0
Vin ins 0 0
Rin ins in 1k
Cgate out 0 200f

* 20 uA into the rail from 3 us, so it climbs past 4.75 V in about 25 us
Iinj 0 vpp pwl(0 0 3u 0 3.01u 20u)

Xdut vdd 0 clk en in vref vpp out pens olaboost
.include benches/refdivider.inc

.control
set num_threads=1
save v(vpp)
stop when v(vpp) > 4.9
tran 10n 60u 0 50n

* parked level at the enable time of the start-up bench, then the charge per volt from 2 V to 4.5 V
meas tran vpp_parked_v find v(vpp) at=2u
meas tran t_low when v(vpp)=2.0 rise=1
meas tran t_high when v(vpp)=4.5 rise=1
let c_rail_pf = 20e-6 * (t_high - t_low) / 2.5 * 1e12
print vpp_parked_v c_rail_pf
.endc
.end
