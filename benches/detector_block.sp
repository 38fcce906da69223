* VPP detector with its bias reference

* supply ramp so the bias starts as it does on the chip
Vdd vdd 0 pwl(0 0 2u {vdd})

* reference through its source impedance
Vref vrefs 0 {vref}
Rref vrefs vref 1k

* VPP ramped slowly up through the trip and back; the second run reuses this source for the steps
Vpp vpps 0 pwl(0 0 10u 4.9 30u 4.9 230u 5.1 430u 4.9)
Rpp vpps vpp 100

* floor node held at 3.2 V, clkgen input on PEN
Vfloor floor 0 3.2
Cpen pen 0 5f

Xdut vdd 0 vpp vref ibc pen vppdet
Xbias vdd 0 ibc floor bias

.option method=gear

.control
set num_threads=1
save vpp pen vref xdut.tap vdd vdd#branch @m.xdut.xmd1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xmsl.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 20n 430u 0 100n

* trip points on the slow ramp
let half = vdd[length(vdd) - 1] / 2
meas tran trip_rise_v find v(vpp) when v(pen)=half fall=1 from=30u
meas tran trip_fall_v find v(vpp) when v(pen)=half rise=1 from=230u
meas tran tap_rise find v(xdut.tap) when v(pen)=half fall=1 from=30u
meas tran tap_fall find v(xdut.tap) when v(pen)=half rise=1 from=230u
meas tran vref_dc find v(vref) at=30u
let hyst_mv = (tap_rise - tap_fall) * 1000
let offset_mv = (tap_rise - vref_dc) * 1000

* currents at VPP = 5 V, on the way up
meas tran idiv find @m.xdut.xmd1.msky130_fd_pr__pfet_g5v0d10v5[id] when v(vpp)=5.0 rise=1
meas tran istand find @m.xdut.xmsl.msky130_fd_pr__nfet_g5v0d10v5[id] when v(vpp)=5.0 rise=1
meas tran idd avg vdd#branch from=100u to=120u
let idiv_na = abs(idiv) * 1e9
let istand_ua = abs(istand) * 1e6
let idd_ua = -idd * 1e6

echo "hyst_mv = $&hyst_mv"
echo "offset_mv = $&offset_mv"
echo "idiv_na = $&idiv_na"
echo "istand_ua = $&istand_ua"
echo "idd_ua = $&idd_ua"

* steps at 7 mV of overdrive past each measured trip, from 20 mV on the other side
let va = 5 * (tap_rise - 0.020)
let vb = 5 * (tap_rise + 0.007)
let vc = 5 * (tap_fall + 0.020)
let vd = 5 * (tap_fall - 0.007)
alter @vpp[pwl] = [ 0 0 10u $&va 40u $&va 40.002u $&vb 50u $&vb 50.002u $&vc 60u $&vc 60.002u $&vd 70u $&vd ]
tran 2n 70u 0 20n

* delays from the tap crossing the 7 mV point to PEN at VDD/2
let half = tran1.half
let tap_hi = tran1.tap_rise + 0.007
let tap_lo = tran1.tap_fall - 0.007
meas tran t_tap_r when v(xdut.tap)=tap_hi rise=1 from=39u
meas tran t_pen_f when v(pen)=half fall=1 from=39u
meas tran t_tap_f when v(xdut.tap)=tap_lo fall=1 from=59u
meas tran t_pen_r when v(pen)=half rise=1 from=59u
let delay_ns = (t_pen_f - t_tap_r) * 1e9
let delay_fall_ns = (t_pen_r - t_tap_f) * 1e9
echo "delay_ns = $&delay_ns"
echo "delay_fall_ns = $&delay_fall_ns"
.endc
.end
