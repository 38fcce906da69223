* Olaboost test code at 0.5 and 1 uA
.include cells/olaboost.spice

* supplies and references through source impedances
VDD vdd 0 {vdd}
VREF vrefs 0 {vref}
Rref vrefs vref 1k
Cref vref 0 1p

* 1 MHz clock, enabled from the start, input low
Vclk clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk clks clk 1k
Ven ens 0 {vdd}
Ren ens en 1k
Vin ins 0 0
Rin ins in 1k

* load steps from 0.5 to 1 uA between the two windows
Vload vpp vload 0
Iload vload 0 pwl(0 0.5u 176u 0.5u 177u 1u)
Cgate out 0 200f

Xdut vdd 0 clk en in vref vpp out pens olaboost
.ic v(vpp)=5.0

* test-mode counter in co-simulation
Vrst rst 0 pwl(0 0 1u 0 1.002u {vdd})
Vtest test 0 pwl(0 0 20u 0 20.002u {vdd} 175u {vdd} 175.002u 0 195u 0 195.002u {vdd})
.model tobit adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model toanalog dac_bridge(out_low=0 out_high=1)
.model counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tmctl_cosim.vvp"]
Asample [clk rst test pens] [dclk drst dtest dpens] tobit
Acount [dclk drst dtest dpens] [dso dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7] counter
Aread [dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7] [c0 c1 c2 c3 c4 c5 c6 c7] toanalog

.control
set num_threads=1
save v(pens) v(vdd) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7)
tran 10n 345u 0 50n
let half = vecmax(v(vdd)) / 2
let code = v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5) + 64*v(c6) + 128*v(c7)

* codes latched at the end of each window
meas tran code_0p5u find code at=174u
meas tran code_1u find code at=344u
let count_diff = code_1u - code_0p5u
print count_diff

* windows open at the first burst after TEST rises
meas tran open_a when v(pens)=$&half rise=1 from=20u
meas tran open_b when v(pens)=$&half rise=1 from=195u
let close_a = open_a + 128e-6
let close_b = open_b + 128e-6
echo 0.5u $&open_a $&close_a > windows.txt
echo 1u $&open_b $&close_b >> windows.txt
wrdata pens.txt v(pens)
.endc
.end
