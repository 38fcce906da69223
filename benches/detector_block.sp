* VPP detector with its bias reference

* supply ramp so the bias starts as it does on the chip, and an ammeter on each block
Vdd vdd 0 pwl(0 0 2u {vdd})
Vdet vdd vdddet 0
Vbias vdd vddbias 0

* reference through its source impedance
Vref vrefs 0 {vref}
Rref vrefs vref 1k

* VPP ramped slowly up through the trip and back; the second run reuses this source for the steps
Vpp vpps 0 pwl(0 0 10u 4.8 30u 4.8 430u 5.2 830u 4.8)
Rpp vpps vpp 100

* floor node held at 3.2 V, clkgen input on PEN
Vfloor floor 0 3.2
Cpen pen 0 5f

Xdut vdddet 0 vpp vref ibc pen vppdet
Xbias vddbias 0 ibc floor bias

.option method=gear

.control
set num_threads=1
save vpp pen vref xdut.tap vdd vdet#branch vref#branch @m.xdut.xmd1.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 20n 830u 0 100n

* trip points on the slow ramp
let half = vdd[length(vdd) - 1] / 2
meas tran trip_rise_v find v(vpp) when v(pen)=half fall=1 from=30u
meas tran trip_fall_v find v(vpp) when v(pen)=half rise=1 from=430u
meas tran tap_rise find v(xdut.tap) when v(pen)=half fall=1 from=30u
meas tran tap_fall find v(xdut.tap) when v(pen)=half rise=1 from=430u
meas tran vref_dc find v(vref) at=30u
let hyst_mv = (tap_rise - tap_fall) * 1000
let offset_mv = (tap_rise - vref_dc) * 1000

* divider current at VPP = 5 V on the way up, reference current, detector supply while pumping and while idle
meas tran idiv find @m.xdut.xmd1.msky130_fd_pr__pfet_g5v0d10v5[id] when v(vpp)=5.0 rise=1
meas tran iref avg vref#branch from=20u to=30u
meas tran idd_pump avg vdet#branch from=100u to=120u
meas tran idd_idle avg vdet#branch from=450u to=470u
let idiv_na = abs(idiv) * 1e9
let iref_na = -iref * 1e9
let idd_pump_ua = idd_pump * 1e6
let idd_idle_ua = idd_idle * 1e6

echo "hyst_mv = $&hyst_mv"
echo "offset_mv = $&offset_mv"
echo "idiv_na = $&idiv_na"
echo "iref_na = $&iref_na"
echo "idd_pump_ua = $&idd_pump_ua"
echo "idd_idle_ua = $&idd_idle_ua"

* DC ratio at 5 V from an operating point, because the tap lags a ramp at ss_cold
alter @vpp[pwl] = [ 0 5.0 1u 5.0 ]
op
let ratio = v(vpp) / v(xdut.tap)

* AC ratio from a probe step well below the trip, 10 ns after the edge, before the diodes move the tap
let vp0 = ratio * (tran1.tap_rise - 0.060)
let vp1 = ratio * (tran1.tap_rise - 0.033)
alter @vpp[pwl] = [ 0 $&vp0 20u $&vp0 20.002u $&vp1 22u $&vp1 ]
tran 2n 22u 0 20n
meas tran vpp_before find v(vpp) at=19.99u
meas tran vpp_after find v(vpp) at=20.012u
meas tran tap_before find v(xdut.tap) at=19.99u
meas tran tap_after find v(xdut.tap) at=20.012u
let ac_ratio = (tap_after - tap_before) / (vpp_after - vpp_before)
let ac_ratio_x5 = 5 * ac_ratio
echo "ac_ratio_x5 = $&ac_ratio_x5"

* steps at 7 mV of tap overdrive past each measured trip, from 20 mV on the other side
* Scale each level by the DC ratio and each step by the AC ratio, so the tap lands on the 7 mV point in
* every mismatch sample. Hold the first level 200 us, because the supply ramp kicks the tap through the
* input pair and the divider takes that long to settle at ss_cold.
let tap_rise = tran1.tap_rise
let tap_fall = tran1.tap_fall
let va = op1.ratio * (tap_rise - 0.020)
let vb = va + 0.027 / ac_ratio
let vc = op1.ratio * (tap_fall + 0.020)
let vd = vc - 0.027 / ac_ratio
alter @vpp[pwl] = [ 0 $&va 200u $&va 200.002u $&vb 210u $&vb 210.002u $&vc 300u $&vc 300.002u $&vd 310u $&vd ]
tran 2n 310u 0 20n

* delays from the middle of each step edge to PEN at VDD/2
let half = tran1.half
meas tran tap_up find v(xdut.tap) at=200.02u
meas tran tap_down find v(xdut.tap) at=300.02u
meas tran t_pen_f when v(pen)=half fall=1 from=199u
meas tran t_pen_r when v(pen)=half rise=1 from=299u
let land_rise_mv = (tap_up - tran1.tap_rise) * 1000
let land_fall_mv = (tran1.tap_fall - tap_down) * 1000
let delay_ns = (t_pen_f - 200.001e-6) * 1e9
let delay_fall_ns = (t_pen_r - 300.001e-6) * 1e9
echo "land_rise_mv = $&land_rise_mv"
echo "land_fall_mv = $&land_fall_mv"
echo "delay_ns = $&delay_ns"
echo "delay_fall_ns = $&delay_fall_ns"
.endc
.end
