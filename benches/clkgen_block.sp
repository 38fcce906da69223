* Clock generator non-overlap and gating
.csparam vddc={vdd}
.option method=gear

* supply and clock through source impedances
VDD vdd 0 {vdd}
Vclk clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk clks clk 1k
Ven ens 0 {vdd}
Ren ens en 1k

* PEN starts and stops once at a rising and once at a falling CLK edge
Vpen pens 0 pwl(0 0 0.2u 0 0.202u {vdd} 3.3u {vdd} 3.302u 0 5.7u 0 5.702u {vdd} 8.8u {vdd} 8.802u 0)
Rpen pens pen 1k

* the pump as load, rail held at 5.0 V
Vset vppsrc 0 5.0
Rset vppsrc vpp 1k

Xclk vdd 0 clk en pen ph1 ph2 pensout clkgen
Xpump vdd 0 ph1 ph2 vpp pump
Cpens pensout 0 5f

.control
set num_threads=1
save v(ph1) v(ph2) v(xpump.pa1) v(xpump.pb1) v(xpump.pa4) v(xpump.pb4)
tran 1n 11u 0 1n

let half = vddc / 2
let low = 0.1 * vddc
let high = 0.9 * vddc
let t = time
let n = length(t)

* walk the phases: gaps between one falling and the other rising, and widths
echo measuring phases
let p1 = v(ph1)
let p2 = v(ph2)
let fall1 = -1
let fall2 = -1
let rise1 = -1
let rise2 = -1
let gap_min = 1
let high_min = 1
let cut_phases = 0
let gaps = 0
let i = 1
while i < n
  let j = i - 1
  let tc1 = t[j] + (half - p1[j]) * (t[i] - t[j]) / (p1[i] - p1[j] + 1e-12)
  let tc2 = t[j] + (half - p2[j]) * (t[i] - t[j]) / (p2[i] - p2[j] + 1e-12)
  if p1[j] < half & p1[i] >= half
    let rise1 = tc1
    if fall2 > 0 & tc1 - fall2 < 450n
      let gap_min = min(gap_min, tc1 - fall2)
      let gaps = gaps + 1
    end
  end
  if p1[j] >= half & p1[i] < half
    let fall1 = tc1
    if rise1 > 0
      let high_min = min(high_min, tc1 - rise1)
      if tc1 - rise1 < 300n
        let cut_phases = cut_phases + 1
      end
    end
  end
  if p2[j] < half & p2[i] >= half
    let rise2 = tc2
    if fall1 > 0 & tc2 - fall1 < 450n
      let gap_min = min(gap_min, tc2 - fall1)
      let gaps = gaps + 1
    end
  end
  if p2[j] >= half & p2[i] < half
    let fall2 = tc2
    if rise2 > 0
      let high_min = min(high_min, tc2 - rise2)
      if tc2 - rise2 < 300n
        let cut_phases = cut_phases + 1
      end
    end
  end
  let i = i + 1
end

* walk the plates: 10-90% edges, and the gap from one plate down to 10% to the other up to 10%
* Pair each 90% crossing with its own 10% crossing only, because the other branch's edge couples
* a bump into a plate that has already settled.
echo measuring plate edges
let edge_max = 0
let edge_min = 1
let edges = 0
let plate_gap_min = 1
foreach stage 1 4
  let qa = v(xpump.pa$stage)
  let qb = v(xpump.pb$stage)
  let ra = -1
  let fa = -1
  let rb = -1
  let fb = -1
  let downa = -1
  let downb = -1
  let i = 1
  while i < n
    let j = i - 1
    if qa[j] < low & qa[i] >= low
      let ra = t[i]
      if downb > 0 & t[i] - downb < 450n
        let plate_gap_min = min(plate_gap_min, t[i] - downb)
      end
    end
    if qa[j] < high & qa[i] >= high & ra > 0
      let edge_max = max(edge_max, t[i] - ra)
      let edge_min = min(edge_min, t[i] - ra)
      let edges = edges + 1
      let ra = -1
    end
    if qa[j] > high & qa[i] <= high
      let fa = t[i]
    end
    if qa[j] > low & qa[i] <= low & fa > 0
      let edge_max = max(edge_max, t[i] - fa)
      let edge_min = min(edge_min, t[i] - fa)
      let edges = edges + 1
      let downa = t[i]
      let fa = -1
    end
    if qb[j] < low & qb[i] >= low
      let rb = t[i]
      if downa > 0 & t[i] - downa < 450n
        let plate_gap_min = min(plate_gap_min, t[i] - downa)
      end
    end
    if qb[j] < high & qb[i] >= high & rb > 0
      let edge_max = max(edge_max, t[i] - rb)
      let edge_min = min(edge_min, t[i] - rb)
      let edges = edges + 1
      let rb = -1
    end
    if qb[j] > high & qb[i] <= high
      let fb = t[i]
    end
    if qb[j] > low & qb[i] <= low & fb > 0
      let edge_max = max(edge_max, t[i] - fb)
      let edge_min = min(edge_min, t[i] - fb)
      let edges = edges + 1
      let downb = t[i]
      let fb = -1
    end
    let i = i + 1
  end
end

* a run with no gap or no edge found must not pass
if gaps < 10
  echo too few phase gaps found
  let gap_min = 0
end
if edges < 40
  echo too few plate edges found
  let edge_max = 1
end
let nonoverlap_min_ns = gap_min * 1e9
let phase_high_min_ns = high_min * 1e9
let plate_edge_max_ns = edge_max * 1e9
let plate_edge_min_ns = edge_min * 1e9
let plate_gap_min_ns = plate_gap_min * 1e9
print nonoverlap_min_ns phase_high_min_ns plate_edge_max_ns plate_edge_min_ns plate_gap_min_ns cut_phases gaps edges
.endc
.end
