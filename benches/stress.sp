* Olaboost device stress over start-up, edges, disable and enable
.include cells/olaboost.spice

* supplies and references through source impedances
VDD vdd 0 pwl(0 0 1u {vdd})
VREF vrefs 0 {vref}
Rref vrefs vref 1k
Cref vref 0 1p

* 1 MHz clock; enable at 2 us, off at 250 us, on again at 270 us
Vclk clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk clks clk 1k
Ven ens 0 pwl(0 0 2u 0 2.002u {vdd} 250u {vdd} 250.002u 0 270u 0 270.002u {vdd})
Ren ens en 1k

* input edges during start-up and after it, some close to a rising CLK edge
Vin ins 0 pwl(0 0 60.3u 0 60.302u {vdd} 120.5u {vdd} 120.502u 0 170.49u 0 170.492u {vdd}
+ 205u {vdd} 205.002u 0 209.5u 0 209.502u {vdd} 213.501u {vdd} 213.503u 0
+ 217.3u 0 217.302u {vdd} 221.5u {vdd} 221.502u 0 225.495u 0 225.497u {vdd} 260u {vdd} 260.002u 0
+ 280u 0 280.002u {vdd})
Rin ins in 1k

* no rail load; switch gate
Cgate out 0 200f

Xdut vdd 0 clk en in vref vpp out pens olaboost
.include benches/refdivider.inc

.control
set num_threads=1
set filetype=binary
tran 10n 290u 0 20n
write stress.raw
.endc
.end
