Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given only the
specification and the plan. They worked concrete cases by hand and reported only faults that they could show.
The plan was then fixed. Three later rounds are kept here as well: a second reading of the plan, the review of
the changed plan in :doc:`architecture <architecture>` (low-side devices, armed plates with pulsed pull-downs,
half-cycle test code), and the findings that the first transistor-level runs brought up.

Each row names the run that covers it and the figure that run gave. Every figure comes from the schematic (no
layout is drawn yet) in the sign-off run of `.ci/run` on a clean clone on 2026-12-24, which ran every bench at tt,
ss_cold and ff_hot.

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
     - A standing load of about 0.2 uA in vppdet, and regulation runs of 250 us.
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
