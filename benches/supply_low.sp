* Olaboost with the supply held below its range
.include cells/olaboost.spice

* settled = 1: rail in regulation at the corner's supply, stepped down to vhold at 10 us
* settled = 0: rail discharged, supply ramped from 0 to vhold in 10 us
.param vstart={settled*vdd}
.param vstep={settled*vdd + (1-settled)*vhold}
.param vrail={settled*5.0}
.param vstage={settled*vdd}

* supplies and references through source impedances
VDD vdd 0 pwl(0 {vstart} 10u {vstep} 11u {vhold})
VREF vrefs 0 {vref}
Rref vrefs vref 1k
Cref vref 0 1p

* 1 MHz clock at the held supply's level, EN high from the supply, input low
Vclk clks 0 pulse(0 {vhold} 0.5u 2n 2n 498n 1u)
Rclk clks clk 1k
Ren vdd en 1k
Vin ins 0 0
Rin ins in 1k

* no rail load; switch gate
Cgate out 0 200f

Xdut vdd 0 clk en in vref vpp out pens olaboost

* reservoir and stage inputs at their regulated levels, or all discharged
.ic v(vpp)={vrail} v(xdut.xpump.v2)={vstage + (vrail - vstage)/4}
+ v(xdut.xpump.v3)={vstage + (vrail - vstage)/2} v(xdut.xpump.v4)={vstage + 3*(vrail - vstage)/4}

* run about twice as long as the pump takes to pass 5.25 V without the lockout
* Settled at tt and 1.3 V that took 18 us after the step, discharged at ss_cold and 1.45 V 129 us.
.param tstop={settled*50u + (1-settled)*260u}
.tran 10n {tstop} 0 50n
.option klu

.control
set num_threads=1
save v(vpp)
run
meas tran vpp_max_v max v(vpp)
.endc
.end
