* Olaboost with the supply held below its range
.include cells/olaboost.spice

* settled = 1: rail in regulation at the corner's supply, stepped down to vhold at 10 us
* settled = 0: rail discharged, supply ramped from 0 to vhold in 10 us
.param vstart={settled*vdd}
.param vmid={settled*vdd + (1-settled)*vhold}

* supplies and references through source impedances
VDD vdd 0 pwl(0 {vstart} 10u {vmid} 11u {vhold})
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
.include benches/refdivider.inc

* reservoir, stage inputs and flying nodes start settled
.include benches/settled.inc

* discharge the same nodes when the supply starts at 0 V; a later .ic overrides an earlier one
.ic v(vpp)={settled * 5.0}
.ic v(xdut.xpump.v2)={settled * (vdd + vstep)} v(xdut.xpump.v3)={settled * (vdd + 2 * vstep)}
+ v(xdut.xpump.v4)={settled * (vdd + 3 * vstep)}
.ic v(xdut.xpump.a1)={settled * vdd} v(xdut.xpump.b1)={settled * vdd}
.ic v(xdut.xpump.a2)={settled * (vdd + vstep)} v(xdut.xpump.b2)={settled * (vdd + vstep)}
.ic v(xdut.xpump.a3)={settled * (vdd + 2 * vstep)} v(xdut.xpump.b3)={settled * (vdd + 2 * vstep)}
.ic v(xdut.xpump.a4)={settled * (vdd + 3 * vstep)} v(xdut.xpump.b4)={settled * (vdd + 3 * vstep)}

* run about twice as long as the pump takes to pass 5.25 V without the lockout
* Without it VPP passed 5.25 V 18 us after the step (settled, tt, 1.3 V; 8 us at ss_cold, 1.45 V) and
* 129 us after the ramp's start (discharged, ss_cold, 1.45 V).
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
