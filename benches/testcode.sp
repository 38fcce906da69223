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
.include benches/refdivider.inc

* reservoir, stage inputs and flying nodes start settled
.include benches/settled.inc

* test-mode counter in co-simulation
Vrst rst 0 pwl(0 0 1u 0 1.002u {vdd})
Vtest test 0 pwl(0 0 20u 0 20.002u {vdd} 175u {vdd} 175.002u 0 195u 0 195.002u {vdd} 340.25u {vdd} 340.252u 0)

* scan: 255 shifted in before the first window, then each code shifted out after its window, zeros in
* A window that never latches reads 255 in the first read-out or 0 in the second, so count_diff goes negative.
Vse se 0 pwl(0 0 1.75u 0 1.752u {vdd} 9.75u {vdd} 9.752u 0 179.75u 0 179.752u {vdd} 187.75u {vdd} 187.752u 0
+ 340.75u 0 340.752u {vdd} 348.75u {vdd} 348.752u 0)
Vsi si 0 pwl(0 {vdd} 10.25u {vdd} 10.252u 0)

.model tobit adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model toanalog dac_bridge(out_low=0 out_high=1)
.model counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tmctl_cosim.vvp"]
Asample [clk rst test pens se si] [dclk drst dtest dpens dse dsi] tobit
Acount [dclk drst dtest dpens dse dsi] [dso] counter
Aread [dso] [so] toanalog

.control
set num_threads=1
save v(pens) v(vdd) v(so)
tran 10n 349u 0 50n
let half = vecmax(v(vdd)) / 2

* shift each code out MSB first, SO sampled in the 0.4 to 0.1 us before each rising CLK edge
let code_0p5u = 0
let code_1u = 0
let unclean = 0
let bit = 0
while bit lt 8
  let from_a = 180.1e-6 + bit * 1e-6
  let from_b = 341.1e-6 + bit * 1e-6
  let in_a = (time gt from_a) and (time lt from_a + 0.3e-6)
  let in_b = (time gt from_b) and (time lt from_b + 0.3e-6)
  let low_a = vecmin(v(so) * in_a + 1 - in_a)
  let high_a = vecmax(v(so) * in_a)
  let low_b = vecmin(v(so) * in_b + 1 - in_b)
  let high_b = vecmax(v(so) * in_b)
  let unclean = unclean + high_a - low_a + high_b - low_b + low_a * (1 - low_a) + low_b * (1 - low_b)
  let code_0p5u = 2 * code_0p5u + low_a
  let code_1u = 2 * code_1u + low_b
  let bit = bit + 1
end

* print the codes only if every SO sample was a steady 0 or 1
if unclean eq 0
  print code_0p5u
  print code_1u
  let count_diff = code_1u - code_0p5u
  print count_diff
else
  echo testcode: error, SO was unknown or moving while it was sampled
end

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
