* Olaboost power split in regulation

* supplies and references through source impedances
VDD vdd 0 {vdd}
VREF vrefs 0 {vref}
Rref vrefs vref 1k
Cref vref 0 1p

* 1 MHz clock, enabled from the start, input low
Vclk clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk clks clk 1k
Ven ens 0 {vdd}
Ren ens en 1k
Vin ins 0 0
Rin ins in 1k

* rail load and switch gate
Vload vpp vload 0
Iload vload 0 {iload}
Cgate out 0 200f

* ammeters on each block's VDD and VPP pins
Vclkgen vdd vdd_clkgen 0
Vpump vdd vdd_pump 0
Vdet vdd vdd_det 0
Vbias vdd vdd_bias 0
Vhv vdd vdd_hv 0
Vuvlo vdd vdd_uvlo 0
Vpumpout vpp_pump vpp 0
Vdetvpp vpp vpp_det 0
Vhvvpp vpp vpp_hv 0

* blocks wired as in the olaboost top level
Xuvlo vdd_uvlo 0 vref en enpump lockout
Xclk vdd_clkgen 0 clk enpump pen ph1 ph2 pens clkgen
Xpump vdd_pump 0 ph1 ph2 vpp_pump pump
Xdet vdd_det 0 vpp_det vref ibc pen vppdet

* Start the detector's reference divider at its ratio, as benches/refdivider.inc does for the whole circuit.
.nodeset v(xdet.refl)={0.9925 * vref}
Xbias vdd_bias 0 ibc ibf bias
Xhv vdd_hv 0 vpp_hv vdd_hv vpp_hv clk en in ibf out hvcore

* top-level routing, as in olaboost
CwPEN pen 0 5f
CwPH1 ph1 0 10f
CwPH2 ph2 0 10f
CwPENS pens 0 5f
CwIBC ibc 0 5f
CwIBF ibf 0 5f
CwVPP vpp 0 20f
CwCLK clk 0 10f
CwEN en 0 5f
CwENPUMP enpump 0 5f
CwIN in 0 3f
CwVREF vref 0 3f
CwOUT out 0 5f

* reservoir, stage inputs and flying nodes start settled
* The pump sits at the top here, so its nodes are named without the olaboost level of benches/settled.inc.
.param vstep={(5.0 - vdd) / 4}
.ic v(vpp)=5.0
.ic v(xpump.v2)={vdd + vstep} v(xpump.v3)={vdd + 2 * vstep} v(xpump.v4)={vdd + 3 * vstep}
.ic v(xpump.a1)={vdd} v(xpump.b1)={vdd}
.ic v(xpump.a2)={vdd + vstep} v(xpump.b2)={vdd + vstep}
.ic v(xpump.a3)={vdd + 2 * vstep} v(xpump.b3)={vdd + 2 * vstep}
.ic v(xpump.a4)={vdd + 3 * vstep} v(xpump.b4)={vdd + 3 * vstep}

.control
set num_threads=1
save v(vpp) v(pens) v(vdd) i(VDD) i(Vload) i(Vclkgen) i(Vpump) i(Vdet) i(Vbias) i(Vhv) i(Vuvlo) i(Vpumpout) i(Vdetvpp) i(Vhvvpp)
* run to 60 us, and on to 120 and 180 us where fewer than three PENS falls have come by then
* A sample whose rising trip sits below 5.0 V first droops to its falling trip, which takes up to 35 us
* with no load, so its third burst can end after 60 us. With no load at ss_cold the refresh and the
* divider drain only about 0.15 uA, and the third fall can come after 120 us.
stop when time > 60u
tran 10n 180u 0 50n
delete all
let vddv = vecmax(v(vdd))
let half = vddv / 2

* count PENS falls
* Stop with an error below three, because the window then holds no whole regulation cycle.
let low = v(pens) lt $&half
let points = length(low)
let falls = mean(low[1,points-1] gt low[0,points-2]) * (points - 1)
if falls lt 3
  stop when time > 120u
  resume
  delete all
  let low = v(pens) lt $&half
  let points = length(low)
  let falls = mean(low[1,points-1] gt low[0,points-2]) * (points - 1)
end
if falls lt 3
  resume
  let low = v(pens) lt $&half
  let points = length(low)
  let falls = mean(low[1,points-1] gt low[0,points-2]) * (points - 1)
end
if falls lt 3
  echo "error: $&falls PENS falls in the run, three needed"
  quit 1
end

* window: from the second burst's end to the last burst's end
meas tran t_first when v(pens)=$&half fall=2
meas tran t_last when v(pens)=$&half fall=last

* time from the second burst's end to the third
meas tran t_third when v(pens)=$&half fall=3
let cycle_us = (t_third - t_first) * 1e6

* supply currents over the window
meas tran idd_total avg i(VDD) from=$&t_first to=$&t_last
meas tran idd_clkgen avg i(Vclkgen) from=$&t_first to=$&t_last
meas tran idd_pump avg i(Vpump) from=$&t_first to=$&t_last
meas tran idd_det avg i(Vdet) from=$&t_first to=$&t_last
meas tran idd_bias avg i(Vbias) from=$&t_first to=$&t_last
meas tran idd_hv avg i(Vhv) from=$&t_first to=$&t_last
meas tran idd_uvlo avg i(Vuvlo) from=$&t_first to=$&t_last

* VPP currents and powers over the window
let pw_pumpout = v(vpp) * i(Vpumpout)
let pw_detvpp = v(vpp) * i(Vdetvpp)
let pw_hvvpp = v(vpp) * i(Vhvvpp)
let pw_load = v(vpp) * i(Vload)
meas tran ipp_det avg i(Vdetvpp) from=$&t_first to=$&t_last
meas tran ipp_hv avg i(Vhvvpp) from=$&t_first to=$&t_last
meas tran pp_pumpout avg pw_pumpout from=$&t_first to=$&t_last
meas tran pp_det avg pw_detvpp from=$&t_first to=$&t_last
meas tran pp_hv avg pw_hvvpp from=$&t_first to=$&t_last
meas tran pp_load avg pw_load from=$&t_first to=$&t_last

* powers in uW; the VDD total is the supply power, and VPP powers are paid through the pump
let p_total_uw = -idd_total * vddv * 1e6
let p_clkgen_uw = idd_clkgen * vddv * 1e6
let p_pump_uw = idd_pump * vddv * 1e6
let p_det_uw = idd_det * vddv * 1e6
let p_bias_uw = idd_bias * vddv * 1e6
let p_hv_uw = idd_hv * vddv * 1e6
let p_lockout_uw = idd_uvlo * vddv * 1e6
let p_sum_uw = p_clkgen_uw + p_pump_uw + p_det_uw + p_bias_uw + p_hv_uw + p_lockout_uw
let p_pump_out_uw = pp_pumpout * 1e6
let p_det_vpp_uw = pp_det * 1e6
let p_hv_vpp_uw = pp_hv * 1e6
let p_load_uw = pp_load * 1e6
let i_det_vdd_ua = idd_det * 1e6
let i_det_vpp_na = ipp_det * 1e9
let i_hv_vpp_na = ipp_hv * 1e9
let i_vpp_drain_na = (ipp_det + ipp_hv) * 1e9
let pump_eff_pct = 100 * p_pump_out_uw / p_pump_uw
let eff_pct = 100 * p_load_uw / p_total_uw
print cycle_us p_total_uw p_sum_uw p_pump_uw p_clkgen_uw p_det_uw p_bias_uw p_hv_uw p_lockout_uw
print p_pump_out_uw p_det_vpp_uw p_hv_vpp_uw p_load_uw
print i_det_vdd_ua i_det_vpp_na i_hv_vpp_na i_vpp_drain_na pump_eff_pct eff_pct
.endc
.end
