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

Every row was met at every crossing. The whole configuration ran with `signoff run crossings/crossings.toml` on
the core with the pulsed pull-ups, and the figures below come from that run. The mismatch rows of lsdelay come
from the core before the pull-ups and were not rerun.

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
| Charge from VPP per refresh | at most 0.3 pC | 0.143 | 0.129 | 0.143 | 0.117 | floor_block |
| Level-shifter delay, rising input, worse VPP | at most 20 ns (own: 10 ns) | 6.83 | 4.54 | 7.00 | 3.06 | lsdelay |
| Level-shifter delay, falling input, worse VPP | at most 20 ns (own: 10 ns) | 7.35 | 4.59 | 7.45 | 3.17 | lsdelay |
| Slower edge over faster edge, worse VPP | at most 1.2 | 1.076 | 1.018 | 1.066 | 1.039 | lsdelay |
| Level-shifter delay, rising input, 20 mismatch samples, VPP 4.75 V | at most 20 ns (own: 10 ns) | not run | not run | not rerun | not run | lsdelay |
| Level-shifter delay, falling input, 20 mismatch samples, VPP 4.75 V | at most 20 ns (own: 10 ns) | not run | not run | not rerun | not run | lsdelay |
| Input edges through the refresh pulse, worse VPP | at least 100 of 100 | 100 | 100 | 100 | 100 | refresh_sweep |
| Worst delay over the refresh sweep, worse VPP | at most 20 ns (own: 10 ns) | 7.62 | 4.77 | 7.69 | 3.27 | refresh_sweep |

The pump's charge per clock falls to 3.72 pC with slow transistors and low R and C, close to its limit. With the
1 ms supply ramp the bias is up before the supply reaches its range, so its start-up reads 0.

## Refresh write and power-up

`crossings/refresh.toml` runs the forced-wrong bench (refresh_write) and the power-up bench (powerup_core) at the
crossings of supply and temperature with tt, ss and ff, at fs and sf cold, and at ff, -20 C, 1.98 V with low R and
C. It also runs lsdelay and refresh_sweep at fs and sf, the floor bench and the model at ff, -20 C, 1.98 V, and
refresh_write over 20 mismatch samples at sf, ss and ff cold. `make crossings` runs it after
`crossings/crossings.toml`. Slow and fast transistors are taken with high R and C, which weakens the
pull-down against the latch.

| corner | process | VDD | temperature | R and C |
|---|---|---|---|---|
| tt_1v62_m20, tt_1v62_85, tt_1v98_m20, tt_1v98_85 | tt | 1.62 or 1.98 V | -20 or 85 C | nominal |
| ss_1v62_m20, ss_1v62_85, ss_1v98_m20, ss_1v98_85 | ss | 1.62 or 1.98 V | -20 or 85 C | high |
| ff_1v62_m20, ff_1v62_85, ff_1v98_m20, ff_1v98_85 | ff | 1.62 or 1.98 V | -20 or 85 C | high |
| ff_1v98_m20_lowrc | ff | 1.98 V | -20 C | low |
| fs_1v98_m20 | fs | 1.98 V | -20 C | high |
| sf_1v62_m20 | sf | 1.62 V | -20 C | high |

The figures are from `signoff run crossings/refresh.toml` on the core with 8 x 8 um coupling capacitors and
14 um pull-ups.

| row | limit | worst | where | best |
|---|---|---|---|---|
| Latch span before the first refresh edge (the upset took) | at least 1 V | 1.594 | ff_1v98_85, IN low, VPP 5.25 V | 2.249 |
| OUT from its rail at the second refresh edge | at most 0.5 V | 0.000007 | ff_1v98_85 | 0 |
| Latch span at the second refresh edge | at least 1 V | 1.547 | ff_1v98_85, IN high, VPP 4.75 V | 2.148 |
| Latch span at the second refresh edge, 20 mismatch samples at sf, ss and ff cold | at least 1 V | 1.852 | ff_1v98_m20, IN high, sample 7 | 2.163 |
| VPP current over the last period | at most 0.3 uA | 0.187 | ss_1v62_85, IN low, VPP 5.25 V | 0.094 |
| Highest latch node after the upset | at most 5.5 V | 5.299 | ff_1v98_m20_lowrc, VPP 5.25 V | 4.781 |
| Latch span 2 us after VPP passes 4.75 V at power-up | at least 1 V | 1.757 | ff_1v98_85 | 2.397 |
| OUT from its rail then | at most 0.5 V | 0.000168 | ss_1v98_85 | 0 |
| VPP current once settled after power-up | at most 0.3 uA | 0.196 | sf_1v62_m20 | 0.126 |
| OUT from the new rail 2 us after IN flips | at most 0.5 V | 0.000006 | ff_1v62_85 | 0 |
| Level-shifter delay, worse edge, fs and sf | at most 20 ns (own: 10 ns) | 6.84 | sf_1v62_m20 | 3.32 |
| Slower edge over faster edge, fs and sf | at most 1.2 | 1.038 | sf_1v62_m20 | 1.006 |
| Worst delay over the refresh sweep, fs and sf | at most 20 ns (own: 10 ns) | 7.36 | sf_1v62_m20 | 3.45 |
| Input edges through the refresh pulse, fs and sf | at least 100 of 100 | 100 | | 100 |
| Charge from VPP per refresh, ff cold | at most 0.3 pC | 0.097 | ff_1v98_m20_lowrc | 0.095 |
| Floor gap recovery after a flip, ff cold | at most 1 us | 0 | | 0 |
| Model start-up against the transistors, ff cold | at most 15% | 17.9 | ff_1v98_m20 | 12.8 |

Every row is met but the model's start-up at ff, -20 C, 1.98 V with high R and C, which is on the pending list:
the transistors hold the pump parked for about 14 us after enable there while the bias and the detector come
ready, and the model has no such delay. The core before the pull-ups gave 18.6% at that corner and 13.9% with low
R and C (`signoff sim crossings/refresh.toml model` on that core, with the floor bench that starts the latch as
IN sets it).
