* Pump charge per clock against VPP
.option method=gear

* supply, clock and enables through source impedances
VDD vdd 0 {vdd}
Vclk clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk clks clk 1k
Ven ens 0 {vdd}
Ren ens en 1k
Vpen pens 0 {vdd}
Rpen pens pen 1k

* rail held by a bench source, stepped 3.0, 4.0, 4.75 and 5.0 V every 10 us
Vset vppsrc 0 pwl(0 3.0 10u 3.0 11u 4.0 20u 4.0 21u 4.75 30u 4.75 31u 5.0 40u 5.0)
Rset vppsrc vpp 10

Xclk vdd 0 clk en pen ph1 ph2 pensout clkgen
Xpump vdd 0 ph1 ph2 vpp pump
Cpens pensout 0 5f

.control
set num_threads=1
save i(VDD) i(Vset) v(vdd) v(vpp) v(xpump.a1) v(xpump.b1) v(xpump.a2) v(xpump.b2) v(xpump.a3) v(xpump.b3) v(xpump.a4) v(xpump.b4) v(xpump.v2) v(xpump.v3) v(xpump.v4) v(xpump.ga4) v(xpump.gb4)
echo running the four rail levels
tran 2n 40u 0 2n

* average over the last four cycles of each level
meas tran iset_3v0 avg i(Vset) from=6u to=10u
meas tran iset_4v0 avg i(Vset) from=16u to=20u
meas tran iset_4v75 avg i(Vset) from=26u to=30u
meas tran iset_5v0 avg i(Vset) from=36u to=40u
meas tran idd_4v75 avg i(VDD) from=26u to=30u
let q_clk_pc_3v0 = iset_3v0 * 1e6
let q_clk_pc_4v0 = iset_4v0 * 1e6
let q_clk_pc_4v75 = iset_4v75 * 1e6
let q_clk_pc_5v0 = iset_5v0 * 1e6
let idd_ua_4v75 = -idd_4v75 * 1e6

* forward bias over the four averaging windows: NMOS drains below their stage input, PMOS drains above
* their stage output. The 1 V/us steps between levels are left out, because the rail never moves that fast.
let t = time
let settled = (t ge 6u & t le 10u) | (t ge 16u & t le 20u) | (t ge 26u & t le 30u) | (t ge 36u & t le 40u)
let fn = vecmax(settled * (v(vdd) - v(xpump.a1)))
let fn = max(fn, vecmax(settled * (v(vdd) - v(xpump.b1))))
let fn = max(fn, vecmax(settled * (v(xpump.v2) - v(xpump.a2))))
let fn = max(fn, vecmax(settled * (v(xpump.v2) - v(xpump.b2))))
let fn = max(fn, vecmax(settled * (v(xpump.v3) - v(xpump.a3))))
let fn = max(fn, vecmax(settled * (v(xpump.v3) - v(xpump.b3))))
let fn = max(fn, vecmax(settled * (v(xpump.v4) - v(xpump.a4))))
let fn = max(fn, vecmax(settled * (v(xpump.v4) - v(xpump.b4))))
let fp = vecmax(settled * (v(xpump.a1) - v(xpump.v2)))
let fp = max(fp, vecmax(settled * (v(xpump.b1) - v(xpump.v2))))
let fp = max(fp, vecmax(settled * (v(xpump.a2) - v(xpump.v3))))
let fp = max(fp, vecmax(settled * (v(xpump.b2) - v(xpump.v3))))
let fp = max(fp, vecmax(settled * (v(xpump.a3) - v(xpump.v4))))
let fp = max(fp, vecmax(settled * (v(xpump.b3) - v(xpump.v4))))
let fp = max(fp, vecmax(settled * (v(xpump.a4) - v(vpp))))
let fp = max(fp, vecmax(settled * (v(xpump.b4) - v(vpp))))
let fp = max(fp, vecmax(settled * (v(xpump.ga4) - v(vpp))))
let fp = max(fp, vecmax(settled * (v(xpump.gb4) - v(vpp))))
let vfwd_n_mv = fn * 1e3
let vfwd_p_mv = fp * 1e3
let vfwd_max_mv = max(vfwd_n_mv, vfwd_p_mv)

* flag a run that sank current into VDD, a false solution seen with large steps
if idd_ua_4v75 < 0
  echo supply sank current, run not valid
  let q_clk_pc_4v75 = 0
end
print q_clk_pc_3v0 q_clk_pc_4v0 q_clk_pc_4v75 q_clk_pc_5v0 idd_ua_4v75
print vfwd_max_mv vfwd_n_mv vfwd_p_mv
.endc
.end
