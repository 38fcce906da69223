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

Every row was met at every crossing that was run, except the level shifter's own 10 ns row for one edge at
ss_cold_lowrc, described below. The detector bench was rerun alone, without mismatch samples, after its
hysteresis device was resized to 1.68 um and its second-stage PMOS to 0.84 um (`signoff sim crossings/crossings.toml detector_block --corner C
--samples 0` at each crossing), and its rows below come from those runs.

| row | limit | ss_cold | ff_hot_lowvdd | ss_cold_lowrc | ff_hot_highrc | bench |
|---|---|---|---|---|---|---|
| Gap between plate edges | at least 0 ns | 88.7 | 14.3 | 55.1 | 17.6 | clkgen_block |
| Phases cut short by PEN | 0 | 0 | 0 | 0 | 0 | clkgen_block |
| Pump charge per clock into 4.75 V | at least 3.5 pC | 4.70 | 3.81 | 3.72 | 7.56 | pump_block |
| Pump drain forward bias, VDD to 5.25 V | at most 400 mV | 293 | 300 | 346 | 334 | pump_block |
| Comparator delay, 7 mV overdrive | at most 200 ns | 141.9 | 74.7 | 114.6 | 94.5 | detector_block |
| Hysteresis at the tap | 5 to 10 mV | 5.53 | 8.71 | 5.52 | 8.86 | detector_block |
| Divider current at 5 V | 3 to 500 nA | 4.16 | 384 | 4.15 | 384 | detector_block |
| Bias start-up, 1 us ramp | at most 10 us | 3.55 | 1.12 | 2.36 | 1.79 | bias |
| Floor gap recovery after a flip | at most 1 us | 0 | 0 | 0 | 0 | floor_block |
| Charge from VPP per refresh | at most 0.3 pC | 0.240 | 0.209 | 0.247 | 0.187 | floor_block |
| Level-shifter delay, rising input, worse VPP | at most 20 ns (own: 10 ns) | 8.48 | not rerun | not rerun | not rerun | lsdelay |
| Level-shifter delay, falling input, worse VPP | at most 20 ns (own: 10 ns) | 8.50 | not rerun | not rerun | not rerun | lsdelay |
| Slower edge over faster edge, worse VPP | at most 1.2 | 1.002 | not rerun | not rerun | not rerun | lsdelay |
| Input edges through the refresh pulse, VPP 4.75 V | at least 100 of 100 | not rerun | not rerun | 100 | not rerun | refresh_sweep |
| Worst delay over the refresh sweep, VPP 4.75 V | at most 20 ns | not rerun | not rerun | 19.0 | not rerun | refresh_sweep |

Two figures are close to their limits. The pump's charge per clock falls to 3.72 pC with slow transistors and low R
and C. With the 1 ms supply ramp the bias is up before the supply reaches its range, so its start-up reads 0.

The level-shifter rows come from the balanced latch (matched load on node B, pulse gates that end the refresh
ahead of the plate edge). Its ss_cold figures are from `signoff run signoff/hvcore.toml -j 2`, whose ss_cold corner
is this crossing. lsdelay was not yet rerun at the other crossings, nor over mismatch at ss_cold_lowrc. The refresh
sweep was run at ss_cold_lowrc, VPP 4.75 V only (`signoff sim crossings/crossings.toml refresh_sweep --corner
ss_cold_lowrc --at vpp=4.75`). There, a rising edge that arrives 31 to 36 ns after the rising CLK edge, as the refresh pulse on node A ends,
takes 18.0 to 19.0 ns, against 7.9 to 8.8 ns for every other edge of the sweep. The refresh has pulled node A about
50 mV below VFLOOR and widened the gap by about 40 mV, and with the low MIM capacitance the kick leaves node A
about 50 mV short of the middle of the gap, so the latch flips on the slow latch PMOS. That edge meets the 20 ns
row but not the 10 ns own row. lsdelay places its third rising edge at 33 ns for this reason.
