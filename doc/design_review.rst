Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given only the
specification and the plan. They worked concrete cases by hand and reported only faults that they could show.
The plan was then fixed. Three later rounds are kept here as well: a second reading of the plan, the review of
the changed plan in :doc:`architecture <architecture>` (low-side devices, armed plates with pulsed pull-downs,
half-cycle test code), and the findings that the first transistor-level runs brought up.

Each row names the run that covers it and the figure that run gave. The tables up to "First transistor-level
runs" keep the figures of the first circuit's sign-off run (schematic, every bench at tt, ss_cold and ff_hot),
taken before the repairs below. The later tables give the figures of the current sign-off run of `.ci/run` on a
clean clone, in which hvcore and bias are simulated from their extracted layouts and the other blocks from their
schematics.

First plan
----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - R1
     - VPP overshoots 5.25 V at ff_hot with no load, because the budget left out the crossing step, the detector
       delay and the wait for the next clock edge.
     - serious
     - Comparator decides within 200 ns at 7 mV of tap overdrive. clkgen samples PEN at both clock edges and stops
       within one half cycle.
     - Detector block bench: 144 ns (ss_cold), 144 ns (tt), 36 ns (ff_hot). Row vpp_max at ff_hot, no load:
       5.022 V. Row vpp_max_mismatch (20 samples at tt): 5.147 V.
   * - R2
     - The latch does not flip at ss_cold, because two opposite kicks of 0.97 V fall short of a 2.1 V floor gap.
     - fatal
     - Both nodes are kicked at every edge with a coupling ratio of 0.79, and a current-limited pull-down pulse on
       the node that must go low finishes each flip (see the changed plan).
     - lsdelay at ss_cold, VPP 5.25 V: 100 of 100 edges followed with a 2.07 V gap, delay 3.8 ns rising and
       3.3 ns falling. Row main at ss_cold: 8 of 8 edges.
   * - R3
     - The floor rail collapses after a few flips and opens only slowly at enable.
     - fatal
     - Floor MIM to VSS. The refresh pulses sink charge from VFLOOR, and the diode stack returns it from VPP.
     - Floor block bench, gap after 8 edges 4 us apart: 1.82 V (tt), 2.12 V (ss_cold), 1.49 V (ff_hot), back
       within 0.1 V in under 1 us. Row startup_match: 0 us at every corner, both input levels.
   * - R4
     - Kicks push nodes past their rails: the pull-up's gate, the plate drivers, and any 1.8 V node at a 1.98 V
       supply.
     - serious
     - The pull-up gate is driven by an HV inverter between VPP and VFLOOR, and every switching low-side gate is
       g5v0d10v5. The stress script names the worst device and instant.
     - Stress bench at ff_hot: 5.138 V on the driver's pull-up (OUT to its gate, 170.5 us), 1.9798 V on the
       comparator's 1.8 V mirror load (first-stage output to VDD, 9.6 us). Both rows are met; the second has
       0.2 mV of margin (see the transistor-level findings).
   * - R5
     - The pump is too weak at ss_cold when a transfer PMOS takes its gate from its own stage input.
     - serious
     - Stages 2 and 3 take the PMOS gate from the stage below; the output stage has boosted gates.
     - Pump block bench at ss_cold: 5.95, 5.37, 4.99 and 4.89 pC per clock at VPP 3, 4, 4.75 and 5 V. Row
       startup_time at ss_cold: 112.7 us (din 0 and 1).
   * - R6
     - Zero-load regulation runs last milliseconds and CI runs past an hour.
     - serious
     - A standing load of about 0.2 uA in vppdet, and regulation runs of 250 us. The standing load was
       removed later (C4), when the level shifter's refresh had come to drain VPP by itself.
     - Regulation bench at ss_cold, no load: 103 s of wall time in the sign-off run, which took 1292 s in all.
       Standing load 0.15 uA (ss_cold) to 0.27 uA (ff_hot), detector block bench.
   * - R7
     - The pump forward-biases drain junctions on every transfer, which silicon turns into substrate current.
     - serious (silicon only)
     - Plate edges of 50 to 90 ns set by series poly resistors, NMOS deep n-wells tied to the stage input and
       start-up clamps on the stage inputs.
     - Pump block bench: 0.97 V (tt), 0.93 V (ss_cold), 0.89 V (ff_hot) against the project's limit of 0.4 V, at
       VPP 3 V on a transfer PMOS drain. Missed, and on the pending list.
   * - R8
     - The test-code difference shrinks below 4 counts at ff_hot.
     - serious
     - The faster detector shortens bursts, each window opens at a rising PENS edge, and the count is kept in
       half cycles (case 2 below).
     - Row testcode: 11 (tt), 11 (ss_cold), 16 (ff_hot) counts.
   * - R9
     - The divider current spans about 180 times over the corners.
     - minor
     - Divider sized for 3 nA or more at ss_cold and 0.5 uA or less at ff_hot; the standing load comes from the
       bias.
     - Detector block bench: 6.2 nA (ss_cold), 66 nA (tt), 298 nA (ff_hot). Row vpp_min at ff_hot, 1 uA: 4.938 V.
   * - R10
     - The power budget misses the 35% efficiency stretch.
     - minor
     - None; the stretch is not budgeted.
     - Row power at tt: 16.3 uW. Stretch row efficiency: 30.6%, missed.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - 1
     - Capacitors armed for one direction cannot serve both the refresh and the input edge, so an input edge
       during re-arming is lost for up to a clock period.
     - serious
     - Fixed in the plan before any circuit was drawn. The plates rest at IN and its complement, so they are always
       armed, and the refresh is a pulsed pull-down pair, sent at every rising CLK edge and at every input edge.
     - Own row edges_near_refresh: lsdelay steps 100 edges through the refresh pulse in 0.5 ns steps, and all 100
       are followed at every corner and both VPP levels.
   * - 2
     - The pump runs in half cycles but a whole-cycle count adds 1 or 2 for a three-half-cycle burst, depending on
       the edge that starts it, so the code depends on burst phase.
     - serious
     - Fixed in the logic. tmctl takes one flag per half cycle, adds both into a 9-bit counter and latches half the
       total.
     - Row testcode: 11, 11 and 16 counts at tt, ss_cold and ff_hot. The codes follow the duty cycle that
       the duty script measures: 38 against 30.1% x 1.28 = 38.5 at tt, 1 uA.
   * - 3
     - 1.8 V gates at a 1.98 V supply overshoot their rails by Miller coupling and exceed 1.98 V.
     - serious
     - Fixed in the plan. Every rail-to-rail gate uses g5v0d10v5 devices; 1.8 V devices remain only in the
       comparator's input pair, its cascoded first stage and the bias core.
     - Row stress_lv at ff_hot: 1.9798 V, met.

Changed plan
------------

The changed plan was given, with the specification, to a reviewer who had no part in it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - S1
     - A refresh on a latch that is already right draws its pull-down current from VPP through the floor diodes
       at every clock edge, which loads the rail like a second external load.
     - serious
     - A 100 kohm source resistor limits each pull-down, and the pulse lasts about 20 ns.
     - Own row refresh_charge, floor block bench: 0.084 pC (tt), 0.104 pC (ss_cold), 0.084 pC (ff_hot) per
       refresh, against 0.3 pC.
   * - S2
     - An input edge inside a running refresh pulse is fought by the pulse that still holds the old state.
     - serious
     - An input edge ends the running pulse and starts the pulse for the new state. The latch NMOS sit in their
       own p-well on VFLOOR.
     - Own row edges_near_refresh (lsdelay): 100 of 100 edges at every corner.
   * - S3
     - The level shifter's energy per cycle cannot reach the 2 pJ stretch with a 1.8 V swing on the plates and
       the pulse charge.
     - minor
     - None; the stretch row is printed.
     - Stretch row ls_energy (lsdelay): 2.82 to 3.47 pJ, missed.
   * - S4
     - A plain inverter's plate edge spreads about three times over the corners, so it cannot hold a 50 to 100 ns
       window, and a non-overlap of plain delay inverters does not track it.
     - serious
     - Plate edges set by a series poly resistor into the flying capacitor, and the non-overlap from an RC stage.
     - Clock generator block bench: slowest plate edge 57 to 86 ns, gap between plate edges 12.6 ns (ff_hot) to
       99 ns (ss_cold). Own row plate_gap is met.

First transistor-level runs
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - T1
     - The comparator's 1.8 V mirror load sees the whole supply during start-up, because the unbalanced first
       stage starves its tail and its output falls to VSS.
     - minor
     - None. The node rests at VSS and does not overshoot, so the row holds.
     - Stress bench at ff_hot: 1.9798 V against 1.98 V, at 9.6 us.
   * - T2
     - The internal node of a pulse-steering NAND, between two off NMOS, rang and read 21 V in the stress
       bench with trapezoidal integration.
     - minor (simulation)
     - The whole-circuit configuration integrates with gear.
     - Stress bench at tt: 5.13 V.

Review of the first circuit
---------------------------

The first whole circuit was read netlist by netlist and rerun with extra decks: a power split with an ammeter on
each block, and the pump and system benches with the kit's vertical PNP at every transfer PMOS drain.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - C1
     - The pump's transfer PMOS drains rose 0.9 to 0.97 V above their n-wells at VPP 3 to 4 V, and NMOS drains fell
       0.68 V below their p-wells. With the vertical PNP at each drain, 8 to 15 uA went to substrate and start-up
       stalled at VPP 2.0 to 2.5 V.
     - fatal (silicon)
     - Every switch gate of the pump is kicked from the fast predriver phases, so each switch changes state before
       its plate moves, and a 12 pF MIM on each stage input carries the charge of the node that falls alone in the
       non-overlap gap.
     - Row pump_forward_bias (pump_block, eight levels from VDD to 5.25 V): 308 mV (tt), 293 mV (ss_cold), 328 mV (ff_hot), against 400 mV. Own row
       pump_substrate_charge (pump_pnp): 0.0068% (tt), 0.0078% (ss_cold), 0.0057% (ff_hot), against 1%. Own row startup_time_pnp (system_pnp): 64.6 us (tt), 83.2 us (ss_cold), 52.1 us (ff_hot).
   * - C2
     - The comparator's 1.8 V mirror load saw the whole supply, 1.9798 V at ff_hot, because the first-stage output
       fell to VSS with the tap far below VREF.
     - serious
     - A diode-connected HV PMOS clamps the first-stage output within a threshold of VDD, and the second stage
       mirrors the clamp's current.
     - Own row stress_lv_margin (stress): 1.21 V (tt), 1.30 V (ss_cold), 1.48 V (ff_hot), against 1.88 V. Row detector_delay: 161 ns at ss_cold, the slowest corner.
   * - C3
     - VPP spread by 59 mV (one sigma) over 20 mismatch samples.
     - serious
     - Divider PMOS of 2.5 x 3 um (6.25 times the gate area). W/L rose from 0.3 to 0.83, because longer devices
       at the same W/L fall below the 3 nA floor at ss_cold.
     - Own rows vpp_max_3sigma and vpp_min_3sigma (regulation, 20 samples): 5.062 V and 4.892 V at tt, within 4.80 to 5.20 V. Rows divider_current:
       4.2 nA (ss_cold) to 384 nA (ff_hot).
   * - C4
     - Power missed the efficiency stretch (30.6%), mostly through the 0.2 uA standing load and a detector above
       its 0.6 uA budget.
     - minor
     - Standing load removed; comparator tail 0.35 uA with a current-mode second stage.
     - Own row detector_supply (power_split): 0.588 uA at tt. Own row vpp_drain_no_load: 252 nA at ss_cold, against 100 nA. Stretch row
       efficiency: 32.0% at tt, missed. It was 35.96% in a run made before the core was drawn; the drawn core's refresh draws 0.20 pC from VPP at tt against 0.08 pC on the first schematic.
   * - C5
     - The level shifter's energy per cycle misses the 2 pJ stretch.
     - minor
     - None yet. On the drawn core the two refresh pulses of each input cycle alone draw 0.19 to 0.24 pC each from
       VPP, about 2 pJ, so the stretch cannot be met without a weaker refresh, which the flip margin at ss_cold
       does not allow.
     - Stretch row ls_energy (lsdelay, extracted): 6.8 pJ (tt), 6.3 pJ (ss_cold), 7.8 pJ (ff_hot), missed.
   * - C6
     - clkgen's comment claimed that its non-overlap RC copies the plate edge's poly, but the plates use
       res_high_po and the RC res_xhigh_po.
     - minor
     - Comment corrected after the crossings.
     - Row plate_gap at the crossings (make crossings): 14.3 ns at least, at ff with 1.62 V and 85 C. In
       sign-off: 29.1 ns (tt), 88.7 ns (ss_cold), 8.4 ns (ff_hot).
   * - C7
     - The hvcore benches fed the floor bleed from an ideal 10 nA source.
     - minor
     - lsdelay, hold and floor_block take IBF from the bias cell through an ammeter; hold and the energy subtract
       the bleed measured there.
     - hold: at most 0.012 mV from the rail and 2.39 nA beyond the bleed (ff_hot, 85 C, extracted). floor_block refresh_charge: 0.20 pC (tt), 0.24 pC (ss_cold), 0.19 pC (ff_hot), against 0.3 pC.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - D1
     - Well switching cannot hold a drain within 0.4 V of its well.
     - serious
     - Not used. The switch gates are boosted instead (C1).
     - Row pump_forward_bias: 308 mV (tt), 293 mV (ss_cold), 328 mV (ff_hot), against 400 mV.
   * - D2
     - With hvcore drawn as one flat cell, lsdelay's separate instances of its children have no definition, and
       the driver shares the level shifter's supplies.
     - serious
     - hvcore includes its three children and has driver supply pins VDDDRV and VPPDRV, joined in olaboost;
       lsdelay instantiates hvcore alone and takes the energy on its VDD and VPP pins.
     - Locked row ls_delay (hvcore configuration, extracted): 4.8 ns (tt), 8.1 ns (ss_cold), 3.4 ns (ff_hot), against 20 ns. LVS of hvcore: match.
   * - D3
     - One flying capacitor at a third of its size passes pump_strength.
     - serious
     - The planted fault shrinks all eight flying capacitors to a third.
     - Fault flying_caps_third.patch: pump_strength falls to 1.71 pC (tt), 1.43 pC (ss_cold) and 1.89 pC
       (ff_hot) against 3.5 pC, caught. The model bench at tt on the patched copy (signoff sim model,
       tt, no samples) takes the charge per clock at 4.75 V as 1.71 pC against 5.48 pC unpatched (pump_block,
       tt), a factor of 0.31, and 3.17 pC against 9.39 pC at VPP = VDD; its start-up then stops with VPP at
       4.09 V after 245 us, short of 4.75 V, so the row model_startup has no value and fails.
   * - D4
     - A window one cycle short passes a bench that compares with a tolerance.
     - serious
     - tmbench drives PENS with patterns of exact count (high in the 128th cycle and the one after it, windows
       back to back, a burst across a window's end, TEST dropped in a window's last cycle) and compares each
       code read through SO with no tolerance. Four further cases put the model's PENS on tmctl in
       regulation and compare with the model's charge balance within 2 counts, which no one-cycle slip moves.
     - Row logic_bench (signoff sim, bench tmbench): 0 of 21 checks failed. Under the planted fault
       window_short.patch (each window one cycle short) 9 of 21 fail, all of them directed cases.
   * - D5
     - Without the standing load, a weaker refresh could leave zero-load regulation runs with too few cycles.
     - serious
     - The zero-load drain from VPP is kept at 0.1 uA or more at ss_cold, and the regulation bench stops with an
       error when PENS falls fewer than three times.
     - Own row vpp_drain_no_load (power_split, ss_cold, no load): 252 nA at ss_cold, against 100 nA. The zero-load cycle is 13.8 us at tt
       and 16.5 us at ss_cold (regulation), so a 160 us run holds six or more.

Drawn core
----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - L1
     - The first drawn core loaded each latch node with about 21 fF where the schematic had estimated 1 to 4 fF.
       The coupling ratio fell to 0.5 to 0.65, and the rising delay reached 40.6 ns at ss_cold, VPP 5.25 V.
     - serious
     - The core is drawn in bands around the latch, and the coupling capacitors are 6 x 6 um, for a ratio of
       0.72 to 0.82 on the extracted netlist. The refresh resistor was cut to 50 kohm to flip the larger nodes.
     - Locked row ls_delay (extracted): 4.8 ns (tt), 8.1 ns (ss_cold), 3.4 ns (ff_hot), against 20 ns. At the crossings the worst is 19.0 ns, rising, ss with low R and C,
       VPP 5.25 V (make crossings).
   * - L2
     - The locked row ls_delay could not be judged on extracted netlists while the bias cell in its bench had no
       layout.
     - serious
     - The bias cell is drawn too.
     - hvcore configuration: DRC clean in both decks and LVS matched for hvcore and bias.

Review of the silicon repairs
-----------------------------

The changed plan (the section "Silicon repairs" of :doc:`architecture <architecture>`) was given, with the
specification, to a reviewer who had no part in it. Its figures come from its own simulations of the landed
cells.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - F1
     - With EN low the parked pump holds both NMOS gates high, so stage 4's flying nodes sit at V4 while VPP
       falls under its load. At tt with 1 uA the drains stood 0.74 V above the VPP n-well and 1.79 uA flowed to
       substrate; at ff_hot 1.41 uA. Neither pump bench looked below VPP = VDD.
     - serious (silicon)
     - An NMOS diode from VDD holds VPP at VDD less a threshold, as the stage inputs are held.
     - Own row pump_substrate_disabled (system_pnp, 30 us with EN low before enable): 0.29 nA (tt), 0.06 nA (ss_cold), 7.1 nA (ff_hot), against 10 nA. The residue at
       ff_hot did not change when the clamp was made three times wider, so it is junction leakage at 85 C and not
       forward bias.
   * - F2
     - Over 12 mismatch samples at ss_cold one comparator took 233 ns to decide, against 200 ns. The mismatch
       rows ran at tt only.
     - minor
     - The detector's mismatch rows run at every corner. A wider second-stage sink and wider and narrower
       second-stage PMOS were tried.
     - Own row detector_delay_mismatch (signoff sim detector_block, 20 samples at each corner): 196.4 ns at
       worst at ss_cold, 118.9 ns at tt and 85.4 ns at ff_hot, met, with the second-stage PMOS narrowed from 2 to
       0.84 um. A 4 um sink had given 182.7 ns but 0.625 uA from VDD, over the detector's 0.6 uA.
   * - F3
     - Over mismatch at ss_cold the hysteresis fell to 4.90 mV, below 5 mV.
     - minor
     - The hysteresis device was tried at 1.8 and 1.75 um, which left up to 10.38 mV at ff_hot, and set to
       1.68 um.
     - Own rows detector_hysteresis_mismatch (signoff sim detector_block, 20 samples at each corner): 5.01 mV
       at least (ss_cold) and 9.93 mV at most (ff_hot), 6.47 to 8.01 mV at tt; met, with little room at either
       end.

Review of the built specification
----------------------------------

The build with every row of the specification met was rerun from a clean clone, and extra runs were made against
the landed cells with hvcore and bias extracted: the detector's mismatch rows with two other draws of samples, the
regulation and lsdelay benches at seven crossings of the ranges, lsdelay over 20 mismatch samples at its slowest
crossing, slow supply ramps and the supply held below its range. Figures in the last column are from the runs
named there, made on the circuits that carry each fix.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - E1
     - The detector's mismatch rows held on their own seed only. With seed 2 the hysteresis fell to 4.66 mV at
       ss_cold and the offset's 3 sigma reached -8.36 mV, because the hysteresis was a tail fraction into a
       subthreshold pair and followed n kT/q (5.53 to 8.83 mV over the corners).
     - serious
     - The comparator's reference input is switched between VREF and a res_xhigh_po tap 0.75% below it, so the
       hysteresis is a ratio of like resistors. The bias mirrors are long, the pair and load larger, and the second
       stage faster.
     - detector_block, 20 samples at each corner (signoff sim): hysteresis 7.19 to 7.75 mV in every sample of the
       default draw and of seeds 2 and 3 at tt, ss_cold and ff_hot where run, 7.48 to 7.57 mV at the four
       crossings. Offset mean plus and less 3 sigma -4.82 to 3.68 mV at tt, -4.60 to 4.01 mV at ss_cold and -4.66
       to 3.66 mV at ff_hot (default draw); the slowest decision 153.6 ns at ss_cold (172.6 ns with seed 2). In a
       fourth draw (`--seed 1`) at tt the offset's mean less 3 sigma is -6.18 mV against -6, so that row does not
       hold for every draw. `make seeds` was not run to completion (pending list).
       The offset's spread was traced after H1's fix: gate shifts moved the trip by 1.0 mV per mV of an input
       device and 0.58 of a load device, so the 2.8/4.2 load and the pair give about 1.8 mV (1 sigma), and the
       1.42 mV of the default draw was a low draw. With the 4/6 load of H1's fix and the sink of J1,
       detector_block over the default draw (signoff sim, 20 samples at each corner): offset mean less and plus
       3 sigma -4.24 to 5.34 mV at tt, -5.63 to 4.21 mV at ss_cold and -5.73 to 4.96 mV at ff_hot (sigma 1.60
       to 1.78 mV); hysteresis 7.21 to 7.63 mV; slowest decision 147.6 ns at ss_cold. The rows hold by 0.27 mV
       on this draw, which is not enough to hold on every draw.
   * - E2
     - The latch was unbalanced: at ss, -20 C, 1.62 V with low R and C the extracted core rose in 19.0 ns and fell
       in 7.3 ns, and one of 20 mismatch samples rose in 20.3 ns.
     - serious
     - Node B carries a matched dummy of the driver's input stage. The rising case was mostly an edge at the end
       of a refresh pulse, so each pulse now ends one gate ahead of its plate edge, and the coupling capacitors are
       7 x 7 um.
     - make crossings: every edge at most 8.28 ns (lsdelay) and 8.35 ns (refresh sweep, 100 edges) at the four
       crossings, slower over faster edge at most 1.036. lsdelay over 20 samples at ss with low R and C: rise up
       to 8.59 ns, fall up to 8.71 ns.
   * - E3
     - VPP overshot in a slow power-up (5.39 V at tt with a 1 ms ramp, 5.51 V at sf) and ran away with the supply
       held at 1.30 or 1.45 V, because the comparator stops deciding below about 1.6 V while the pump runs.
     - fatal (device overstress)
     - A supply lockout (`lockout`) compares a res_xhigh_po divider of VDD with VREF and holds clkgen's enable low
       until the supply passes about 1.55 V, with its own hysteresis.
     - supply_low (signoff sim, settled rail): 5.027 to 5.122 V at 1.3, 1.45 and 1.55 V at every corner.
       lockout_block over 20 samples at each corner: release 1.5455 to 1.5777 V, engage 1.4795 to 1.5190 V.
       A 1 ms ramp at tt from a discharged rail peaked at 5.016 V. The band between the engage point and the
       detector's supply floor is still open (H1).
   * - E4
     - CI took 195 core-minutes, the most that a 2-core machine finishes inside CI's limit.
     - serious
     - Regulation, power split and test-code benches start settled, lsdelay is a short deck beside the refresh
       sweep, the sweep settles in 8 us, and the whole-circuit transients use KLU where it was faster. That build's
       CI took 623 core-minutes, because 45 res_xhigh_po instances (the detector's and lockout's dividers) took
       44% of every whole-circuit time step. Runs of units in series are now one device each (22 instances), the
       hold bench and the refresh sweep take steps of at most 100 and 20 ns instead of 10 and 2 ns, and the
       system bench's edges start at 150 us (see J2 and J4 for the regulation window and the start-up).
     - README, table of core-minutes by bench from a sign-off run; design notes, "Cost of CI".
   * - E5
     - The layout script had grown into a band placer and channel router with automatic track assignment.
     - minor
     - Not extended. The dummy stage and the new steering devices are placed by the existing bands, and no wire
       was added to the router.
     - Reading of `layout/` at the next review.

Review of the plan beyond the specification
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - G1
     - In 3.3 V mode VIN33 on the stage-3 input forward-biases the stage-3 and stage-4 PMOS drains whenever VPP is
       below it.
     - serious (silicon)
     - The VIN33 switch opens while EN is low, and every enable starts on four stages from VDD.
     - Covered by later work (the 3.3 V input is on the pending list).
   * - G2
     - A 50% efficiency target in 3.3 V mode cannot be met.
     - serious
     - 33% binding, 40% as a stretch.
     - Covered by later work.
   * - G3
     - A second channel doubles the floor diodes' current and leaves 0.24 V of flip margin.
     - serious
     - Both floor PMOS double in width.
     - Covered by later work (the second output is on the pending list).
   * - G4
     - A 70 us regulation run does not always show three PENS falls.
     - serious
     - The run starts settled, stops at 60 us once three falls have come and goes on to 120 us otherwise. It still
       fails below three.
     - regulation at tt with no load, the first 11 of 20 samples (a run stopped there): the latest second fall came at
       47 us, and a sample with a trip
       50 mV low (VREF 0.99 V at ss_cold) reached its falls at 55, 75 and 95 us inside the 120 us run.
   * - G5
     - The CI budget did not close with both later modes.
     - serious
     - This change measures the cost by bench; the later modes are budgeted against it.
     - Covered by later work; README table for this change.
   * - G6
     - A switched divider tap of the VPP ladder cannot make the hysteresis independent of temperature.
     - minor
     - Not used: the switched tap is on a res_xhigh_po divider of VREF (E1).
     - See E1.

Review of the margins and the lockout
-------------------------------------

The section "Margins and the supply lockout" of :doc:`architecture <architecture>` was given, with the
specification and the cells, to a reviewer who had no part in it. It worked by hand and with its own ngspice decks
and `signoff sim` runs on a scratch copy.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - H1
     - The lockout's hysteresis band lies below the lowest supply at which the detector still decides. At ss_cold
       the first stage's pair has about 40 mV across it at 1.62 V, and below about 1.52 V PEN never falls; the
       lockout engages at 1.47 to 1.51 V there. With the supply held at 1.50 V at ss_cold VPP passed 5.5 V after
       30 us and reached 6.54 V at 150 us.
     - fatal
     - The detector fails safe: its first-stage output is on the tap's side, so a stage without headroom reads
       as "stop", and an LVT diode holds the idle output about half a volt below VDD so that the stop decision
       stays fast. LVT first stages that kept deciding down to 1.2 V spread the offset by 2.3 to 2.8 mV and
       were not kept (design notes, "Supply floor of the first stage").
     - Own row supply_low_band (1.50 and 1.52 V, settled rail): 5.341 V at ss_cold, 1.50 V, still rising, on the
       former detector; 5.001 V with the fail-safe detector (signoff sim, ss_cold, 1.50 V). At ss_cold with the
       tap below VREF PEN stays low at 0.7, 1.0, 1.3 and 1.45 V (operating points), and detector_block gives no
       decision at 1.50 V and a trip 14 mV low at 1.55 V.
   * - H2
     - With VREF absent the lockout does not lock at tt and ff_hot, because its tail and sink are biased from VREF.
       The detector then holds PEN low (REFI at 0 V), so VPP stayed at 0.72 V in the reviewer's run.
     - minor
     - None in the circuit. The datasheet asks for VREF within its range before the supply passes 1.4 V.
     - Reviewer's lockout deck with VREF at 0 for 100 us: ENPUMP high at tt and ff_hot; whole circuit at tt, 1.45 V:
       VPP 0.72 V.
   * - H3
     - With VREF absent the reference switch XMsa has its gate at VDD and its other terminals at 0 V, 1.98 V at
       ff_hot, the 1.8 V device's limit.
     - minor
     - None in the circuit. The datasheet's power-up order (H2) keeps VREF up while VDD is high.
     - By hand; the stress bench runs with VREF at 1.0 V (stress_lv_margin).
   * - H4
     - The VREF pin carries a DC load that the datasheet did not state. From 100 kohm of source the rising trip
       fell by 25 to 31 mV at VPP.
     - minor
     - The datasheet states the load (about 50 to 70 nA) and a source impedance of at most 10 kohm.
     - detector_block: iref 49 to 67 nA at the four crossings.
   * - H5
     - The plan gave the lockout's current as about 60 nA; it draws 0.135 uA at tt.
     - minor
     - The plan gives the simulated figures.
     - Row lockout_supply: 0.135 uA at tt (limit 0.15 uA).

Checked by the reviewer and not faults: charge injection of the reference switches at each PEN edge (one PEN edge
per crossing at every corner, with 1 kohm and 100 kohm of source), the reference divider's settling (about 13 ns),
the switches' gate and well voltages with VREF present, PEN before the bias is ready, the lockout's release against
1.62 V over 40 samples (at most 1.5783 V), the lockout parked on slow and fast ramps (at most 0.103 V), EN toggled
while locked, the matched dummy and the pulse-ending NOR, and the steady state of the regulation window with a trip
50 mV low.

Review of the fail-safe detector and the cheaper benches
--------------------------------------------------------

The detector with its first-stage output on the tap's side, the lockout's merged divider and the shortened
benches were given, with the specification and the plan, to a reviewer who had no part in them. It worked by
hand and with its own ngspice decks at the kit's tt, ss and ff models with nominal R and C, without mismatch.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - J1
     - The detector drew 0.603 uA at tt with 1 uA of load against its own 0.6 uA row. The second stage's sink
       (0.117 uA) flowed while the pump was idle, about 78% of a 4.5 us cycle, where the former 0.23 uA sink
       flowed only in the bursts.
     - serious
     - The sink is a quarter of the former one (about 0.06 uA), and XMlb's trim is 6.5% to keep the offset
       centred.
     - Reviewer's power_split at tt: 0.6031 uA. After the fix: see the README's sign-off run (detector_supply).
   * - J2
     - A regulation run that stopped at 30 us with 1 uA at tt saw only bursts of two half cycles and read VPP's
       highest as 5.0124 V; from 38 us on, PEN rose just after a clock edge, every burst took three half cycles
       and VPP reached 5.0275 V.
     - serious
     - Every regulation run lasts at least 60 us, and runs until five PENS falls have come (90 or 120 us).
     - Reviewer's regulation run to 70 us at tt, 1 uA. At ss_cold and ff_hot the short window agreed with longer
       runs within 2 mV.
   * - J3
     - The specification starts benches in regulation with the reservoir at 5.0 V; the rail started at 4.96 V, and
       a mismatch sample's falling trip can lie below that anyway.
     - minor
     - The reservoir starts at 5.0 V again.
     - By hand.
   * - J4
     - With the edges at 150 us, a start-up between 150 and 200 us left the output-match figure at 0 with nothing
       judged, and one past 185 us ended after the run.
     - minor
     - The system bench stops with an error when VPP reaches 4.75 V after the first edge, so it holds start-up to
       148 us, tighter than the 200 us row; start-up is 90 us at ss_cold.
     - By hand, from the deck.
   * - J5
     - The O1 ceiling diode conducts 0.6 to 1.9 nA at the trip at ff_hot, which moves the offset by -0.45 mV
       there, and the kit gives nfet_01v8_lvt no mismatch term, so its threshold spread is not in the samples.
       A 50 mV lower threshold moved the offset by -0.38 mV and 100 mV by -4.0 mV.
     - minor
     - The cell's comment states both; the offset rows hold by about 0.5 mV on CI's draw (pending list).
     - Reviewer's slow ramp at ff, 85 C, 1.98 and 1.62 V.

Checked by the reviewer and not faults: PEN stayed below 49 nV with the tap 30 mV above VREF while VDD fell from
1.8 to 0.9 V at tt, ss, ff, sf and fs, cold and hot; at ss_cold the offset was +0.69 mV at 1.80 V, -0.80 mV at
1.62 V, -18.1 mV at 1.55 V (trip low, so the rail droops) and no decision at 1.50 V; PEN peaked at 0.27 V at
power-up with VPP already at 5.1 V and at 0.12 V with VREF 20 us late; the loop through the ceiling diode has a
gain below one; the start decision through the halved sink took 211.8 ns at ss_cold (about 2 mV more droop
with 1 uA; the sink has since been quartered); the lockout's divider runs as one device each spread as their units do. Not checked by the reviewer:
mismatch of the changed stage, the kit's R and C corners, and the hold and refresh-sweep steps away from tt.

Review of the refresh that writes
---------------------------------

The knocked-over latch of the margins work's review (K6) and the level shifter with pulsed pull-ups, with the
specification and the changed section of :doc:`architecture <architecture>`, were given to a reviewer who had no
part in the change. It worked with its own ngspice decks and `signoff sim` runs on a scratch copy, on the schematic
and on the extracted core, part of the time on an earlier cut with 6 um pull-ups on 8 x 8 um capacitors whose
plates were inverters. Figures in the last column are from runs on the landed core, extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - K6
     - A latch knocked over against a static IN stayed wrong at every refresh edge (OUT floating, or up to 55 uA
       through the driver).
     - serious
     - Each pulse also kicks a PMOS pull-up on the other node.
     - refresh_write rows.
   * - M1
     - With VDD and EN up and VPP rising from 0 V, the pull-up ties, biased from VFLOOR, stayed off. Both
       pull-ups came on, the latch NMOS lifted VFLOOR to within 0.58 V of VPP, and the latch held at zero span;
       each refresh then kicked a tie gate to -1.18 V, 6.18 V across the pull-up.
     - fatal
     - The ties are biased from VDD. New bench powerup_core with own rows at every corner and crossing.
     - powerup_core at tt, ss_cold and ff_hot: latch span 1.73 to 2.32 V, OUT within 0.2 mV of its rail. With
       the ties' gates moved back to VFLOOR in the extracted netlist (tt): span 0, OUT 4.89 V off after the input
       flip.
   * - M2
     - At sf, -20 C, 1.62 V the refresh did not write on the extracted core (6 um pull-ups), and 9 of 30
       mismatch samples failed on the schematic. The weak, current-limited pull-down there faces the fast latch
       PMOS.
     - serious
     - Pull-ups of 14 um on 12 x 12 um capacitors. refresh_write at 15 crossings, a mismatch row at ss_cold in
       CI and 20 mismatch samples at sf, ss and ff cold outside it.
     - `make crossings` (refresh): every refresh_write row met at all 15 crossings (latch span at least
       1.55 V), and every one of the 40 samples at each of sf, ss and ff cold written (at least 1.85 V). CI:
       refresh_write_latch_mismatch.
   * - M3
     - A rising edge inside a refresh pulse took 15.6 ns at ss_cold (own rows 10 ns and 1.2). The kick, driven
       by an inverter on the pull-down gate, still held node B up while its plate fell.
     - serious
     - Each plate is a NAND of the pulse and the input level, releasing the kick one gate ahead of the plates;
       the EN NAND and INT inverter drive the added load.
     - lsdelay at ss_cold: 6.83 and 7.35 ns, ratio 1.08; refresh_sweep 7.62 ns. At ss_cold with low R and C
       (crossings): 7.00 and 7.45 ns.
   * - M4
     - The forced-wrong bench's OUT row passed with the latch still wrong (OUT held at 0.27 V, or floating at
       VPP); the crossings, ff cold with high R and C, fs and a planted fault were missing.
     - minor
     - Rows on the latch span and the VPP current beside OUT; the crossings run; the planted fault
       refresh_plates_phase.
     - The fault alone at tt: latch span -1.88 V, 43.4 uA.
   * - M5
     - hvcore's VDD power rose by more than the 0.05 uW that the plan allows the write.
     - minor
     - None in the circuit: the kick is charge from VDD, and the shorter refresh draws less from VPP. The
       pending list keeps the budget as missed.
     - power_split at tt, 1 uA: hvcore 1.03 uW from VDD (0.78 uW before), 0.48 uW from VPP (0.99 uW); total
       14.44 uW (15.60 uW).
   * - M6
     - At sf, -20 C, 1.62 V a rising edge inside the refresh pulse took up to 20.4 ns in 3 of 20 samples on the
       earlier cut (22.7 ns on the core before the change), over the specification's 20 ns; at nominal it took
       11.7 ns with 7 x 7 um coupling capacitors, over the own 10 ns and 1.2 rows.
     - serious
     - Coupling capacitors of 8 x 8 um, against the pull-up drains on the latch nodes; own delay rows at sf and fs
       in the crossings run.
     - `make crossings` (refresh) at sf: lsdelay 6.63 and 6.84 ns, ratio 1.04; refresh_sweep 7.36 ns. Mismatch at
       that crossing not run for the delay.

Checked by the reviewer and not faults: every forced-wrong case written at 320 crossings on the schematic and at
ff, -20 C, 1.98 V with high R and C, fs cold and ss_cold with low R and C on the extracted core; the refresh charge
(0.12 to 0.15 pC); the hold at 85 C (at most 2.69 nA); the latch nodes on the forced-wrong bench (at most 5.28 V at
VPP 5.25 V) and the tie gates' rebound (at most 0.15 V over VPP); the whole circuit at tt with a 1 us and a
100 us supply ramp. Not checked by the reviewer: EN held low, the stress, test-code and system benches away from
tt, and the model.
