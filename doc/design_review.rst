Design review
=============

The plan was reviewed before design work by reading the requirements and the
plan and working cases by hand. No circuit was simulated in the review. Each
finding below was fixed in the plan or in the design, and the last column
names the run that covers it. Rows C1 to C4 come from a second reading of the
plan.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 28 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With 1 ns default bridge delays the comparator decision reaches the
       controller 2.4 to 2.9 ns after the falling edge, after the next rising
       edge, so every SAR bit registers the previous comparison and D = +168
       reads 31.
     - blocking
     - Bridges at 10 to 20 ps, output high at vddd, thresholds at 0.4 and
       0.6 of vddd. The SAR register accepts only 0 or 1 and raises
       undecided otherwise.
     - mac_typical; ctrl bench check that each decision is registered in its
       own cycle; mac_400mhz
   * - R2
     - The benches summed to 260 to 290 CPU minutes, over the CI budget.
     - serious
     - Offset trip points by a 10-step successive approximation; one mac run
       a corner.
     - CI duration in the README
   * - R3
     - One LSB on the column line is about 5.8 mV, so a 2 mV offset sigma
       costs 1 LSB at 3 sigma, and the mac bench has no mismatch to show it.
     - serious
     - Comparator designed for 0.6 mV sigma after auto-zero; offset is its
       own budget line.
     - offset_az, 30 samples at ss_cold and ff_hot
   * - R4
     - At 0.6 V the PMOS half of a VCM gate barely conducts, so NMOS channel
       charge is not cancelled; at ff_hot the column switches and VCM
       switches move the column line by up to 1 LSB.
     - serious
     - Half-width antiphase dummies on the capacitor side of each VCM and
       reference switch, a dummy of equal channel area on the column line
       for each column switch, switches no wider than settling needs. The
       share switches have no dummies, because their own charge cancels on
       the accumulation node.
     - mac_corners at ff_hot; hold testbench (column_step_mv,
       acc_offset_mv)
   * - R5
     - DAC nodes floating at VREFN for a half cycle leak into VCM at ff_hot;
       D = -120 reads code 11 against 9.
     - serious
     - Non-overlap generator of kit cells with gaps of a delay cell; DAC
       nodes held at VCM outside their charge and share phases.
     - hold_leakage at ff_hot; mac_corners at ff_hot
   * - R6
     - 1 fF between the DAC nodes and the accumulation node bends the bit
       weights, 0.16 LSB INL.
     - minor
     - The accumulation node carries a trim capacitor that balances the
       switch and dummy load of the DAC nodes.
     - mac_typical
   * - R7
     - The budget counted rounding on top of the analog error.
     - minor
     - Analog error is budgeted against 1 and 2 LSB directly.
     - none needed
   * - R8
     - With output offset storage the raw offset cannot be read as a trip
       point without auto-zero.
     - minor
     - offset_raw is the stored differential voltage over the preamp gain,
       plus the latch offset over the gain.
     - offset_raw (stretch)
   * - C1
     - The flow times the controller alone, so a late dac output or a
       decision input arriving after the rising edge passes flow_setup while
       the chip decides on the old trial level.
     - serious
     - The flow's boundary paths get constraints from the column: dac
       outputs settled before the latch fires, decision timed from the
       falling edge with the latch clock delay and the comparator delay.
     - not built yet; listed in signoff/pending under flow
   * - C2
     - In every planned weight b0 equals the sign bit, so a swap of b0 and
       sign passes every row.
     - serious
     - The weight mapping is fixed (WBL[3n+k] writes bit k of unit n), and a
       column run of four operations uses weights +1, +3, -2 and 0.
     - mac_weights (weights testbench)
   * - C3
     - Full-scale vectors clamp, so a column gain 9 % high passes.
     - serious
     - The fourth all-ones vector is D = -147, code 4, unclamped.
     - mac_typical, mac_corners
   * - C4
     - ACT timing was not stated; a controller that reads ACT directly passes
       a bench that holds ACT for 16 cycles.
     - serious
     - ACT is captured with START at cycle 0; the ctrl bench changes ACT in
       cycle 1 of every operation.
     - logic_bench
