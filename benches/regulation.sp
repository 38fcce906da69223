* Olaboost whole circuit in regulation
.include cells/olaboost.spice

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

Xdut vdd 0 clk en in vref vpp out pens olaboost
.include benches/refdivider.inc

* reservoir, stage inputs and flying nodes start settled
.include benches/settled.inc
.option klu

.control
set num_threads=1
save v(vpp) v(pens) v(vdd) i(VDD) i(Vload)

* Run at least 60 us, and until five PENS falls have come, so that the window from the second fall holds
* three whole regulation cycles: look at 60 and 90 us, and else run on to 120 us, where three falls still
* do. A burst can take two or three half cycles as PEN's rise drifts against the clock, and a 30 us run
* with 1 uA at tt saw only two-half-cycle bursts and read VPP's highest 15 mV low.
stop when time > 60u
tran 10n 120u 0 50n
delete all
let vddv = vecmax(v(vdd))
let half = vddv / 2
let need = 5
let low = v(pens) lt $&half
let points = length(low)
let falls = mean(low[1,points-1] gt low[0,points-2]) * (points - 1)
if falls lt need
  stop when time > 90u
  resume
  delete all
  let low = v(pens) lt $&half
  let points = length(low)
  let falls = mean(low[1,points-1] gt low[0,points-2]) * (points - 1)
end
if falls lt need
  resume
  let low = v(pens) lt $&half
  let points = length(low)
  let falls = mean(low[1,points-1] gt low[0,points-2]) * (points - 1)
end

* Stop with an error below three falls, because the window then holds no whole regulation cycle.
if falls lt 3
  echo "error: $&falls PENS falls in the run, three needed"
  quit 1
end

* window: from the second burst's end to the last burst's end
meas tran t_first when v(pens)=$&half fall=2
meas tran t_last when v(pens)=$&half fall=last
let span = t_last - t_first

* time from the second burst's end to the third
meas tran t_third when v(pens)=$&half fall=3
let cycle_us = (t_third - t_first) * 1e6

* levels and supply over the window
meas tran vpp_max_v max v(vpp) from=$&t_first to=$&t_last
meas tran vpp_min_v min v(vpp) from=$&t_first to=$&t_last
meas tran vpp_avg avg v(vpp) from=$&t_first to=$&t_last
meas tran idd_avg avg i(VDD) from=$&t_first to=$&t_last
meas tran iload_avg avg i(Vload) from=$&t_first to=$&t_last
let p_total_uw = -idd_avg * vddv * 1e6
let eff_pct = 100 * vpp_avg * iload_avg * 1e6 / p_total_uw
let span_us = span * 1e6
print cycle_us span_us p_total_uw eff_pct

* VPP and PENS over the window, for the datasheet's ripple plot
let cut-tstart = t_first
let cut-tstop = t_last
cutout
wrdata ripple.txt v(vpp) v(pens)
.endc
.end
