* Bias start-up from a supply ramp

* supply ramp and a copy of the ramp time for the measurement
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vtr ramp 0 {tramp}

* comparator input stand-in: diode-connected PMOS to VDD, as in vppdet
XMload ibcd ibcd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4.8 as=4.8 pd=17.2 ps=17.2
Vibc ibcd ibc 0

* floor node held at 3.2 V
Vfloor floor 0 3.2

Xdut vdd 0 ibc floor bias

* use gear, because trapezoidal ringing shows on the ammeter currents
.option method=gear

* keep the step fine along the ramp, because a coarse step bends the current
.tran 10n {tramp+20u} 0 {tramp/4000+20n}

.control
set num_threads=1
save vdd ramp vibc#branch vfloor#branch
run

* take the final currents from the end of the run
let ibc = i(vibc)
let ibf = -i(vfloor)
let n = length(time) - 1
let ibc_end = ibc[n]
let ibf_end = ibf[n]

* last instant either current is more than 10% off its final value
let off_ibc = abs(ibc - ibc_end) gt 0.1 * abs(ibc_end)
let off_ibf = abs(ibf - ibf_end) gt 0.1 * abs(ibf_end)
let t_off = vecmax(time * (off_ibc + off_ibf gt 0))

* time from the supply reaching 1.62 V
let t_range = ramp[0] * 1.62 / vdd[n]
let t_start = (t_off - t_range) * 1e6
if t_start lt 0
  let t_start = 0
end

* a reference that never started is not a pass
if ibc_end lt 5n
  let t_start = 1e6
end

echo "t_start_us = $&t_start"
let ibc_na = ibc_end * 1e9
let ibf_na = ibf_end * 1e9
echo "ibc_na = $&ibc_na"
echo "ibf_na = $&ibf_na"
.endc
.end
