* Supply lockout thresholds and current
.csparam vddc={vdd}

* supply: fast to 0.9 V, slowly through the lockout window and back, then held at 1.8 V
Vdd vdd 0 pwl(0 0 5u 0.9 230u 1.35 580u 1.70 590u 1.8 610u 1.8 620u 1.70 970u 1.35)
Vlk vdd vddlk 0

* reference and enable through source impedances
Vref vrefs 0 {vref}
Rref vrefs vref 1k
Cref vref 0 1p
Ren vdd en 1k

* clkgen's EN input and its wire
Cpump enpump 0 10f

Xdut vddlk 0 vref en enpump lockout

.option method=gear

.control
set num_threads=1
save vdd enpump vlk#branch
tran 50n 970u 0 500n

* release and engage on the slow ramps
meas tran v_release_v find v(vdd) when v(enpump)=0.75 rise=1
meas tran v_engage_v find v(vdd) when v(enpump)=0.75 fall=1

* enable held low from 0.9 V to 1.45 V
meas tran park_slow_v max v(enpump) from=5u to=330u

* cell current at 1.8 V
meas tran idd avg vlk#branch from=600u to=610u
let idd_ua = idd * 1e6
echo "idd_ua = $&idd_ua"
let park_slow = park_slow_v

* supply ramped to 1.45 V in 10 us and held
alter @vdd[pwl] = [ 0 0 10u 1.45 ]
tran 20n 40u 0 100n
meas tran park_fast_v max v(enpump)

let park_slow = tran1.park_slow
let park_max_v = (park_fast_v gt park_slow) * park_fast_v + (park_fast_v le park_slow) * park_slow
echo "park_max_v = $&park_max_v"

* supply ramped to the corner's level in 1 us, as in the system bench, to the release
alter @vdd[pwl] = [ 0 0 1u $&vddc ]
tran 10n 20u 0 50n
let half = vddc / 2
meas tran t_ready when v(enpump)=half rise=1
let t_ready_us = t_ready * 1e6
echo "t_ready_us = $&t_ready_us"
.endc
.end
