* Pump substrate charge through the drain PNP
.option method=gear

* supply, clock and enables through source impedances
VDD vdd 0 {vdd}
Vclk clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk clks clk 1k
Ven ens 0 {vdd}
Ren ens en 1k
Vpen pens 0 {vdd}
Rpen pens pen 1k

* rail held by a bench source at 3.0, 4.0 and 4.75 V, 16 us a level
Vset vppsrc 0 pwl(0 3.0 16u 3.0 17u 4.0 32u 4.0 33u 4.75 48u 4.75)
Rset vppsrc vpp 10

Xclk vdd 0 clk en pen ph1 ph2 pensout clkgen
Xpump vdd 0 ph1 ph2 vpp pump
Cpens pensout 0 5f

* vertical PNP of each transfer PMOS drain
* The PMOS model returns a forward drain junction current to its n-well. On silicon the p+ drain, the
* n-well and the substrate form this PNP, which sends most of that current to substrate.
Vsub sub 0 0
XQa1 sub xpump.v2 xpump.a1 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQb1 sub xpump.v2 xpump.b1 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQa2 sub xpump.v3 xpump.a2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQb2 sub xpump.v3 xpump.b2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQa3 sub xpump.v4 xpump.a3 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQb3 sub xpump.v4 xpump.b3 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQa4 sub vpp xpump.a4 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQb4 sub vpp xpump.b4 sky130_fd_pr__pnp_05v5_W0p68L0p68

.control
set num_threads=1
save i(Vset) i(Vsub) i(VDD)
echo running three rail levels
tran 2n 48u 0 2n

* average the last four cycles of each level
meas tran iset_3v0 avg i(Vset) from=12u to=16u
meas tran iset_4v0 avg i(Vset) from=28u to=32u
meas tran iset_4v75 avg i(Vset) from=44u to=48u
meas tran isub_3v0 avg i(Vsub) from=12u to=16u
meas tran isub_4v0 avg i(Vsub) from=28u to=32u
meas tran isub_4v75 avg i(Vsub) from=44u to=48u
let q_clk_pc_3v0 = iset_3v0 * 1e6
let q_clk_pc_4v0 = iset_4v0 * 1e6
let q_clk_pc_4v75 = iset_4v75 * 1e6
let q_sub_pc_3v0 = abs(isub_3v0) * 1e6
let q_sub_pc_4v0 = abs(isub_4v0) * 1e6
let q_sub_pc_4v75 = abs(isub_4v75) * 1e6

* substrate charge against the charge pumped into the rail
* A level that pumps nothing gets 100%, so a dead pump cannot pass.
let q_sub_pct = 0
foreach level 3v0 4v0 4v75
  if q_clk_pc_$level gt 0.01
    let q_sub_pct_$level = 100 * q_sub_pc_$level / q_clk_pc_$level
  else
    echo no charge pumped at level $level
    let q_sub_pct_$level = 100
  end
  let q_sub_pct = max(q_sub_pct, q_sub_pct_$level)
end
print q_clk_pc_3v0 q_clk_pc_4v0 q_clk_pc_4v75 q_sub_pc_3v0 q_sub_pc_4v0 q_sub_pc_4v75
print q_sub_pct_3v0 q_sub_pct_4v0 q_sub_pct_4v75 q_sub_pct
.endc
.end
