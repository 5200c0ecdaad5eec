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
   * - C5
     - The comparator keeps part of each input into the next decision;
       D = +50 read 48, not 42.
     - blocking
     - Preamplifier outputs and pair drains shorted until each trial word has
       moved the line, timed by step.
     - recovery_typical, recovery_corners, comparator_memory
   * - C6
     - The controller's power was never simulated; on transistors it draws
       about as much as the column, and the IP exceeds 1 mW.
     - blocking
     - Power row counts the routed controller on transistors; registers
       clock-gated, a lighter clock tree and a word register; stacker
       switches cut to half or less beside a wider start switch. 0.98 mW.
     - power

Review of the switch revision
-----------------------------

The first column missed by 4 LSB at ss_cold because the switches that work
near VCM have no conductance there. Two proposals for the fix were read
against the specification, the plan and the landed netlists, one reviewer
each, and no circuit was simulated in that review. Bootstraps referenced to
each switch's own source were rejected, and the fixed boosted rail was
changed as the table says. Each run named in the last column is a bench of
signoff/column.toml, and its figures are those of the CI run in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 28 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A bootstrap referenced to its own source on a share switch, where
       both sides float, takes the boosted node's parasitic charge out of
       the unit at every turn-on, about -5.6 LSB on every code and 20 %
       different between ss_cold and ff_hot.
     - blocking
     - Bootstraps rejected. The NMOS halves are driven from one fixed rail
       made from the references.
     - settle testbench, zero-weight offset at ss_cold and ff_hot
       (settle_zero_offset)
   * - S2
     - A column bootstrap referenced to CL takes about 18 fC out of a
       floating CL, about -4 LSB on every code.
     - blocking
     - As S1.
     - mac_typical, mac_corners; settle_zero_offset
   * - S3
     - Boost capacitors that charge only while their switch is off never
       charge in reset or idle, so the first operation after reset reads
       about 2 LSB low.
     - serious
     - The rail is pumped from power-up and its start-up is shown. The
       weights testbench runs an operation right after reset with no bit 0
       set.
     - boost_startup at ss_cold; mac_weights, first operation
   * - S4
     - Boosted nodes at the node voltage plus VDDA, up to 2.3 V, put 1.9 to
       2.3 V across pull-downs.
     - serious
     - Fixed rail of 1.4 V, switched nodes never below VREFN, cascoded
       drivers, and the rule per device (gate-source, gate-drain,
       drain-source at most 1.32 V) measured over a power-up ramp and an
       operation.
     - boost_oxide at ff_hot
   * - S5
     - A share switch a tenth as wide still settles to 0.2 % once boosted,
       so the planned model_gain fault could not fail.
     - serious
     - The model's fault becomes the share switches' NMOS gates wired to the
       plain logic line instead of the boosted one.
     - the planted fault share_gate_logic on model_gain, caught in the CI
       run that the README names
   * - S6
     - VCM-switch dummies left on unboosted lines leave about 0.3 LSB between
       vectors with all and with no zero bits.
     - minor
     - Dummies are driven from the antiphase line of the same rail.
     - mac_weights, mac_corners; settle_zero_offset
   * - S7
     - With separate boosted drivers, feedback from the old gate lines no
       longer senses the slowest edge, so gaps can close.
     - serious
     - The non-overlap generator takes its feedback from each driver's sense
       output, a copy of the boosted line itself.
     - settle testbench, gaps printed at ss_cold; mac_corners at ss_cold
   * - S8
     - A hold in the first half of each charge cycle leaves VREFN paths of
       NMOS only 1.25 ns at ss_cold, about 30 mV short, 2.2 LSB at
       D = -168.
     - blocking
     - The hold is a pulse of about 0.5 ns, the Vsel path is widened, and
       the charge phase joins the settling rule.
     - settle_residual at ss_cold; mac_corners
   * - S9
     - Refilling the rail moves about 20 fC from VREFP into VCM at a clock
       edge, a 10 mV step on VCM at the latch edge or at auto-zero release.
     - serious
     - The stacker draws through its own filter branch and transfers charge
       away from both clock edges.
     - settle testbench, VCM ripple at the latch edge; mac_corners
   * - S10
     - The stacker's output PMOS needs a gate between about VREFN and VBST,
       and its VCM switch sits in the dead zone unless gated from VBST,
       which makes the stacker regenerative.
     - serious
     - The stacker's output PMOS and its VCM switch are kicked from VDDD and
       restored to VBST from the other flying capacitor's side, a PMOS on
       VDDD logic beside the VCM switch lets the pump start, and start-up is
       shown from VBST = VREFP at ss_cold.
     - boost_startup; boost_oxide
   * - S11
     - VBST exceeds 1.52 V if VCM lags VREFP at power-up, and the
       accumulators float at 0 V until the first cycle 0.
     - serious
     - The stacker pumps only once both references are present, and the
       controller asserts the accumulator reset while RST_N is low or the
       column is idle.
     - boost_oxide over the power-up ramp; logic_reset and logic_bench
   * - S12
     - Bootstraps would add about 210 transistors, not 150.
     - minor
     - The rail and its drivers are counted, and the column transient is
       held under 1,600 transistors.
     - transistor count in the README
