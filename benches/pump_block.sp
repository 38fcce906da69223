* Pump charge per clock and junction bias against VPP
.option method=gear

* supply, clock and enables through source impedances
VDD vdd 0 {vdd}
Vclk clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk clks clk 1k
Ven ens 0 {vdd}
Ren ens en 1k
Vpen pens 0 {vdd}
Rpen pens pen 1k

* rail held by a bench source at VDD, then 2.5 to 5.25 V, 16 us a level
Vset vppsrc 0 pwl(0 {vdd} 16u {vdd} 17u 2.5 32u 2.5 33u 3.0 48u 3.0 49u 3.5 64u 3.5 65u 4.0 80u 4.0
+ 81u 4.75 96u 4.75 97u 5.0 112u 5.0 113u 5.25 128u 5.25)
Rset vppsrc vpp 10

Xclk vdd 0 clk en pen ph1 ph2 pensout clkgen
Xpump vdd 0 ph1 ph2 vpp pump
Cpens pensout 0 5f

.control
set num_threads=1
save i(VDD) i(Vset) v(vdd) v(vpp)
+ v(xpump.v2) v(xpump.v3) v(xpump.v4)
+ v(xpump.a1) v(xpump.b1) v(xpump.a2) v(xpump.b2) v(xpump.a3) v(xpump.b3) v(xpump.a4) v(xpump.b4)
+ v(xpump.ga1) v(xpump.gb1) v(xpump.ga2) v(xpump.gb2) v(xpump.ga3) v(xpump.gb3) v(xpump.ga4) v(xpump.gb4)
+ v(xpump.ha1) v(xpump.hb1) v(xpump.ha2) v(xpump.hb2) v(xpump.ha3) v(xpump.hb3) v(xpump.ha4) v(xpump.hb4)
+ v(xpump.ka1) v(xpump.kb1) v(xpump.ka2) v(xpump.kb2) v(xpump.ka3) v(xpump.kb3) v(xpump.ka4) v(xpump.kb4)
echo running eight rail levels
tran 2n 128u 0 2n
let t = time

* average the last four cycles of each level
* The stage input reservoirs take several cycles to follow a step of the rail.
meas tran iset_vdd avg i(Vset) from=12u to=16u
meas tran iset_2v5 avg i(Vset) from=28u to=32u
meas tran iset_3v0 avg i(Vset) from=44u to=48u
meas tran iset_3v5 avg i(Vset) from=60u to=64u
meas tran iset_4v0 avg i(Vset) from=76u to=80u
meas tran iset_4v75 avg i(Vset) from=92u to=96u
meas tran iset_5v0 avg i(Vset) from=108u to=112u
meas tran iset_5v25 avg i(Vset) from=124u to=128u
meas tran idd_4v75 avg i(VDD) from=92u to=96u
let q_clk_pc_vdd = iset_vdd * 1e6
let q_clk_pc_2v5 = iset_2v5 * 1e6
let q_clk_pc_3v0 = iset_3v0 * 1e6
let q_clk_pc_3v5 = iset_3v5 * 1e6
let q_clk_pc_4v0 = iset_4v0 * 1e6
let q_clk_pc_4v75 = iset_4v75 * 1e6
let q_clk_pc_5v0 = iset_5v0 * 1e6
let q_clk_pc_5v25 = iset_5v25 * 1e6
let idd_ua_4v75 = -idd_4v75 * 1e6

* flag a run that sank current into VDD, a false solution seen with large steps
if idd_ua_4v75 lt 0
  echo supply sank current, run not valid
  let q_clk_pc_4v75 = 0
end
print q_clk_pc_vdd q_clk_pc_2v5 q_clk_pc_3v0 q_clk_pc_3v5 q_clk_pc_4v0 q_clk_pc_4v75 q_clk_pc_5v0 q_clk_pc_5v25 idd_ua_4v75

* forward bias in each averaging window
* NMOS drains (transfer, H and K reset) are taken against their p-well on the stage input, PMOS drains
* (transfer, G reset) against their n-well on the stage output. The 1 V/us steps between levels are
* left out, because the rail never moves that fast.
echo measuring junction bias
let fn_all = 0
let fp_all = 0
let index = 0
foreach level vdd 2v5 3v0 3v5 4v0 4v75 5v0 5v25
  let index = index + 1
  let tend = index * 16u
  let window = (t ge tend - 4u) & (t le tend)
  let fn = 0
  let fp = 0

  * stage 1 on VDD and V2
  let well = v(vdd)
  foreach node a1 b1 ha1 hb1 ka1 kb1
    let fn = max(fn, vecmax(window * (well - v(xpump.$node))))
  end
  let well = v(xpump.v2)
  foreach node a1 b1 ga1 gb1
    let fp = max(fp, vecmax(window * (v(xpump.$node) - well)))
  end

  * stage 2 on V2 and V3
  foreach node a2 b2 ha2 hb2 ka2 kb2
    let fn = max(fn, vecmax(window * (well - v(xpump.$node))))
  end
  let well = v(xpump.v3)
  foreach node a2 b2 ga2 gb2
    let fp = max(fp, vecmax(window * (v(xpump.$node) - well)))
  end

  * stage 3 on V3 and V4
  foreach node a3 b3 ha3 hb3 ka3 kb3
    let fn = max(fn, vecmax(window * (well - v(xpump.$node))))
  end
  let well = v(xpump.v4)
  foreach node a3 b3 ga3 gb3
    let fp = max(fp, vecmax(window * (v(xpump.$node) - well)))
  end

  * stage 4 on V4 and VPP
  foreach node a4 b4 ha4 hb4 ka4 kb4
    let fn = max(fn, vecmax(window * (well - v(xpump.$node))))
  end
  let well = v(vpp)
  foreach node a4 b4 ga4 gb4
    let fp = max(fp, vecmax(window * (v(xpump.$node) - well)))
  end

  let vfwd_mv_$level = max(fn, fp) * 1e3
  print vfwd_mv_$level
  let fn_all = max(fn_all, fn)
  let fp_all = max(fp_all, fp)
end

let vfwd_n_mv = fn_all * 1e3
let vfwd_p_mv = fp_all * 1e3
let vfwd_max_mv = max(vfwd_n_mv, vfwd_p_mv)
print vfwd_max_mv vfwd_n_mv vfwd_p_mv
.endc
.end
