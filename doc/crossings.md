# Crossings

The sign-off corners pair slow transistors with cold, low supply and high R and C, and fast transistors with hot,
high supply and low R and C. Each block's shortest bench was also run once at the crossings that the
specification's ranges allow, with `make crossings` (`crossings/crossings.toml`). CI does not run them. hvcore and
bias are simulated from their extracted layouts there, the other blocks from their schematics.

| corner | process | VDD | temperature | R and C |
|---|---|---|---|---|
| ss_cold | ss | 1.62 V | -20 C | high |
| ff_hot_lowvdd | ff | 1.62 V | 85 C | low |
| ss_cold_lowrc | ss | 1.62 V | -20 C | low |
| ff_hot_highrc | ff | 1.98 V | 85 C | high |

Every row was met at every crossing. The whole configuration ran with `make crossings` on the balanced latch and
the lockout. The detector and lockout benches were then rerun alone on the detector with its resistor-ratio
hysteresis (`signoff sim crossings/crossings.toml detector_block lockout_block`), and their rows below come from
that run.

| row | limit | ss_cold | ff_hot_lowvdd | ss_cold_lowrc | ff_hot_highrc | bench |
|---|---|---|---|---|---|---|
| Gap between plate edges | at least 0 ns | 88.7 | 14.3 | 55.1 | 17.6 | clkgen_block |
| Phases cut short by PEN | 0 | 0 | 0 | 0 | 0 | clkgen_block |
| Pump charge per clock into 4.75 V | at least 3.5 pC | 4.70 | 3.81 | 3.72 | 7.56 | pump_block |
| Pump drain forward bias, VDD to 5.25 V | at most 400 mV | 293 | 300 | 346 | 334 | pump_block |
| Comparator delay, 7 mV overdrive | at most 200 ns | 137.1 | 84.8 | 114.4 | 103.4 | detector_block |
| Hysteresis at the tap | 5 to 10 mV | 7.57 | 7.48 | 7.54 | 7.49 | detector_block |
| Divider current at 5 V | 3 to 500 nA | 4.14 | 384 | 4.14 | 384 | detector_block |
| Lockout release, rising supply | at most 1.60 V | 1.5553 | 1.5577 | 1.5546 | 1.5583 | lockout_block |
| Lockout engage, falling supply | at least 1.46 V | 1.4890 | 1.5001 | 1.4896 | 1.4995 | lockout_block |
| Gated enable while the supply rises to 1.45 V | at most 0.3 V | 0.103 | 0.031 | 0.103 | 0.031 | lockout_block |
| Bias start-up, 1 us ramp | at most 10 us | 3.55 | 1.12 | 2.36 | 1.79 | bias |
| Floor gap recovery after a flip | at most 1 us | 0 | 0 | 0 | 0 | floor_block |
| Charge from VPP per refresh | at most 0.3 pC | 0.234 | 0.205 | 0.240 | 0.182 | floor_block |
| Level-shifter delay, rising input, worse VPP | at most 20 ns (own: 10 ns) | 8.16 | 5.24 | 8.28 | 3.52 | lsdelay |
| Level-shifter delay, falling input, worse VPP | at most 20 ns (own: 10 ns) | 8.15 | 5.06 | 8.20 | 3.44 | lsdelay |
| Slower edge over faster edge, worse VPP | at most 1.2 | 1.005 | 1.036 | 1.010 | 1.025 | lsdelay |
| Level-shifter delay, rising input, 20 mismatch samples, VPP 4.75 V | at most 20 ns (own: 10 ns) | not run | not run | 8.59 | not run | lsdelay |
| Level-shifter delay, falling input, 20 mismatch samples, VPP 4.75 V | at most 20 ns (own: 10 ns) | not run | not run | 8.71 | not run | lsdelay |
| Input edges through the refresh pulse, worse VPP | at least 100 of 100 | 100 | 100 | 100 | 100 | refresh_sweep |
| Worst delay over the refresh sweep, worse VPP | at most 20 ns (own: 10 ns) | 8.27 | 5.29 | 8.35 | 3.58 | refresh_sweep |

Two figures are close to their limits. The pump's charge per clock falls to 3.72 pC with slow transistors and low R
and C. With the 1 ms supply ramp the bias is up before the supply reaches its range, so its start-up reads 0.

The level-shifter rows come from the core with 7 x 7 um coupling capacitors. They were made with `signoff sim
crossings/crossings.toml lsdelay --corner C` and `signoff sim crossings/crossings.toml refresh_sweep --corner C` at
each crossing (at ss_cold_lowrc the sweep ran once for each VPP, with `--at vpp=4.75` and `--at vpp=5.25`). The
mismatch rows come from `signoff sim crossings/crossings.toml lsdelay --corner ss_cold_lowrc --samples 20 --at
vpp=4.75`, in which the larger of the two edges is at most 1.079 times the smaller. The floor rows were rerun on
the same core (`signoff sim crossings/crossings.toml floor_block --corner C`). At the sign-off corners the refresh
draws 0.196, 0.234 and 0.188 pC (floor_block at tt, ss_cold and ff_hot).

With 6 x 6 um capacitors, a rising edge that arrived 31 to 36 ns after the rising CLK edge at ss_cold_lowrc, as the
refresh pulse on node A ended, took 18.0 to 19.0 ns. The refresh had pulled node A about 50 mV below VFLOOR, and
with the low MIM capacitance the kick left node A about 50 mV short of the middle of the gap, so the latch flipped
on its slow PMOS. With 7 x 7 um capacitors every edge of that sweep takes 7.8 to 8.35 ns, and node A's overshoot
above VPP after a kick is unchanged (64.7 mV at ff_hot_highrc against 68.3 mV with the smaller capacitors, lsdelay
at VPP 4.75 V). lsdelay still places its third rising edge 33 ns after CLK, at the end of the refresh pulse.
