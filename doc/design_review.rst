Design review
=============

The plan was reviewed before design work began, and a second reading of the plan added five cases
later. Each failing case below is kept with its fix and the run or test that covers it. Severity is
what the case would do to the specification if left alone. Figures in a failing case are the
reviewers' hand and ideal-switch estimates. Figures in a fix come from the schematic, in the run
that the last column names or in the CI run of commit c64c435.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A NAND followed by four inverting stages holds the switch on while EN is low, and the first
       turn-off after enable puts 5 to 7 V on PA_D.
     - blocks vpeak, pd_current
     - The switch gate is AND(RFIN, EN) followed by an even driver. A stopped carrier rests low, and
       every RF bench starts with EN and RFIN low.
     - pd bench (gate_pd row, I(VPA)); fault enable_polarity
   * - 2
     - The first on-phase after enable builds more current than steady state, so the first drain
       peak approaches 3.6 V.
     - risks vpeak
     - The wake bench records the PA_D peak over the first 20 ns at codes 0, 16 and 31.
     - wake bench, row vpeak_wake
   * - 3
     - Drain cells on three lines only make the output fall at three code steps.
     - blocks detector, function_full
     - Every cell carries a drain MIM switched opposite to its output MIM.
     - sweep bench (pout_rising_steps, detector), system_full
   * - 4
     - Output cells budgeted at an on-Q of 10 need 0.9 ps of Ron times Coff, which the hv switch
       cannot give, so C_p at code 31 grows and range falls.
     - blocks range, risks pout_top
     - Output cells are budgeted by off capacitance (about 24 fF). The first cut goes further and
       takes an on-Q near 1.4 at tt with a 1.35 pF MIM, so range comes partly from cell loss. The
       larger MIM also slows the plate's recovery (row plate_low).
     - bench/char/cell.sp at tt and ss_hot; top bench (range, pout_top)
   * - 5
     - 20 pF on VCAS and VDRV resonates with the 1 nH feed near the carrier.
     - risks pout_top, eta_top
     - 150 pF of MIM on each rail.
     - top bench rows vcas_ripple and vdrv_ripple
   * - 6
     - The CPU budget used rates that differ by four between benches.
     - risks CI time
     - One measured rate sets every bench (design notes, CPU rate).
     - design notes; CI time in the README
   * - 7
     - A PMOS pull-up on a cell plate clamps through its drain-to-well junction.
     - risks pout_top, eta_top, range
     - Plates are biased through rppd alone.
     - top and sweep benches (plate rows)
   * - 8
     - Drain plates biased at VDRV reach 3.2 to 3.5 V against the 3.3 V rating.
     - risks device stress
     - The drain switch's own off capacitance (about 0.3 of the MIM) cuts the plate swing, so the
       first cut biases drain plates at VDRV and holds them with the stress rows. Output plates sit on
       VCAS, because RFOUT now swings 1.3 V at the top code.
     - rows plate_high and wake_plate_high
   * - 9
     - The logic keeps its clock in power-down.
     - risks pd_current
     - CLK is gated by EN through sg13g2_lgcp_1.
     - logic bench (EN low freezes the code)
   * - 10
     - Test mode starts from whatever code was registered, and TM is not synchronised.
     - minor
     - TM passes two flip-flops and its rising edge clears the code.
     - logic bench cases for entry, re-entry and STEP held high
   * - 11
     - The detector gain was sized at the top step, and the code-0 step is the smallest.
     - risks detector
     - Gain of at least 0.3 V per volt of RFOUT peak, ripple under 0.3 mV.
     - sweep bench (det_step_min_mv, detector row)
   * - 12
     - Drain cells at a Q of 10 lower efficiency by 7 points at code 31.
     - minor
     - Drain cells at a Q of 31 at tt (15 at ss_hot).
     - bench/char/cell.sp; top bench

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 14 24 22

   * - #
     - Failing case
     - Status
     - Fix
     - Covered by
   * - 1
     - Equal C_sh steps miss ZVS at mid codes, and no row looks at the drain voltage at turn-on.
     - still open (pending)
     - The drain MIM of each cell is sized from the network's ZVS schedule (design/array.py). The
       first cut still turns on at up to 1.36 V (tt, code 0), so the row zvs is listed as unmet.
     - row zvs (sweep.zvs_von_max_v)
   * - 2
     - Falling code steps open drain switches with their plates near 0 V, pushing them below ground.
     - still open (pending)
     - The fall bench steps from code 31 to code 0 at four carrier phases and shows drain plates at
       -0.56 to -0.75 V over the corners. The lines are not yet retimed to open the drain switches
       while PA_D is low.
     - fall bench, rows fall_plate_low and fall_vpeak
   * - 3
     - The drawn array has no configuration of kind analog, no DRC, LVS or mismatch run.
     - fixed, except mismatch at two corners (pending)
     - The array is drawn in Magic (layout/hulvar_array.tcl) and has its own configuration of kind
       analog, signoff/hulvar_array.toml, with DRC, LVS and the arrayac bench on the extracted array.
       signoff runs the 30 mismatch samples of cp_dnl at tt only.
     - signoff/hulvar_array.toml (drc, lvs, row cp_dnl); fault layout_drain_mim_off_pa_d
   * - 4
     - The wake-up drain peak depends on EN's phase to the carrier.
     - fixed
     - The wake bench raises EN at four phases across one carrier period at code 31 and two at codes
       0 and 16, and reports the highest peak.
     - wake bench, row vpeak_wake
   * - 5
     - Plate bias that starts with EN leaves the output plates near 0 V at wake-up.
     - fixed
     - The plate bias never powers down. In power-down the gate inverters of the array run from
       VGATE, which follows EN, so every array switch is open and the bias carries no current.
     - wake bench, rows wake_plate_low and wake_plate_high; pd bench

Review of the first cut
-----------------------

Figures in this table come from single-corner runs (``signoff sim``) of the named benches. Rows 13,
14, 15 and 19 name whether a figure is from the schematic or from the core with the extracted array;
rows 16 to 21 are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 36 14 24 22

   * - #
     - Failing case
     - Status
     - Fix
     - Covered by
   * - 13
     - Slow transistors with small passives (ss_hot_bcs) give eta_top 33.0 % and pout_top 8.07 dBm.
     - eta_top fixed, pout_top open (pending)
     - Drain-cell switches at 300 um per 0.15 pF, 50 kohm output plate bias and 2.9 pF of fixed C_sh
       give 35.9 % on the schematic and 36.7 % with the extracted array. Output power at ss_hot_bcs is
       8.21 dBm on the schematic and 7.72 dBm with the extracted array, which misses the floor.
     - top bench at ss_hot_bcs, rows eta_top and pout_top
   * - 14
     - At ss_hot the switch takes 8.4 of 17.4 mW of drain power and pout_top is 0.04 dB over its floor
       before extraction. Fast and hot at low supply gives 35.4 %.
     - open (pending)
     - The loss breakdown before and after is in the design notes. Drain power at code 31 fell from
       17.4 to 16.2 mW (schematic), and the fast-hot crossing gives 37.5 % with the extracted array.
       The hv device still takes 6.5 mW, and the output plates of the drawn array add 0.76 pF to
       C_p at code 31, so pout_top is 7.62 dBm at ss_hot with the extracted array.
     - top bench at ss_hot with probes; crossings in the design notes
   * - 15
     - With C_s at 13.5 pF the ZVS shunt capacitance at code 0 is below what the switch alone
       presents, so ZVS cannot hold at the low codes.
     - open (pending)
     - The network analysis in the design notes shows that ZVS at code 0 at both MIM corners needs
       C_s of 8 to 8.5 pF, which costs 0.7 dB at ss_hot that the losses cannot give back. C_s stays at
       13.55 pF for the binding rows, so zvs is 1.43 V at tt (schematic sweep).
     - sweep, row zvs
   * - 16
     - The detector row counts any rise, so a detector that drifts or saturates passes it, and the
       codes only ever ascend.
     - fixed, except the hold (pending)
     - The sweep prints the smallest detector step and its ripple, held by rows det_step_min (at
       least 1 mV, over three times the 0.3 mV ripple budget) and det_ripple. Two more benches step
       the code down from 31 to 0, hold code 0 for 150 ns and step back up (rows det_fall_high,
       det_fall_low and det_hold). The smallest rise is 2.15 mV at tt and 1.96 mV at ff_cold, with
       0.09 and 0.22 mV of ripple, and the smallest fall is 2.09 mV at tt. DET read 30 ns after the last fall is still 0.66 mV (tt) to
       0.80 mV (ss_hot) above its final level, which it reaches 60 ns after the step, so row
       det_hold is not met yet.
     - sweep, sweepdown_high and sweepdown_low
   * - 17
     - When EN falls, the cell gate inverters lose their supply and leave the array gates near
       0.3 V, and the pd bench starts with EN low so never sees it.
     - fixed
     - The enable gate drives a new line OFF, high while EN is low, and every cell pulls both of
       its switch gates to VSS through two minimum NMOS devices. The pd bench now starts from a
       running amplifier at code 16 and judges the switch gate and all 62 array gates for 2 us
       after EN falls. Without the pull-downs the drain-switch gates sit at 0.47 V (tt), with them
       every gate stays under 1.8 mV at tt, ss_hot and ff_cold.
     - pd bench, row gate_pd; fault enable_polarity
   * - 18
     - The detector follower sees 1.38 V from gate to drain at ff_cold.
     - fixed
     - The follower's drain is fed from VEN through 15.6 kohm with 1 pF to VSS, about 0.3 V below
       VEN at its bleed current. The worst detector stress in the sweep is 0.89 V at tt and
       0.97 V at ff_cold.
     - sweep, row det_stress
   * - 19
     - C_s and the decoupling MIMs exceed the kit's largest MIM and its generator's 8 pF.
     - fixed
     - C_s was split into two 67.15 um units, the fixed C_sh into one 44 um unit and each rail's
       decoupling into twenty 72 um units (156 pF), with estimated straps. The top bench at ss_hot
       gave 8.14 dBm and 40.2 % on the schematic after the split. With the redrawn output plates
       C_s is now two 72.05 um units and the fixed C_sh one 40 um unit, all inside the same rules.
     - top bench at ss_hot
   * - 20
     - The detector's reference is self-biased and no run shows its start-up.
     - fixed
     - A bench with the enable gate and the detector raises DET_EN with a fast edge, and ramps
       VDRV over 10 us with DET_EN high. The reference settles within 11 to 17 ns of the edge at
       every corner and is already within 10 % when the ramp reaches 90 %.
     - detstart bench, row det_startup
   * - 21
     - Harmonics in the load and the efficiency below the top code are not printed.
     - fixed
     - The top bench prints h2_dbc and h3_dbc at code 31 (-8.9 and -25.1 dBc at tt), and the
       sweep prints the drain efficiency at every code (5.3 % at code 0 to 40.2 % at code 31, tt).
     - top and sweep (figures)

Review of the drawn array, the model and the logic
--------------------------------------------------

Figures come from the runs that each row names, with the array extracted with its wire resistance.

.. list-table::
   :header-rows: 1
   :widths: 4 36 14 24 22

   * - #
     - Failing case
     - Status
     - Fix
     - Covered by
   * - 22
     - ZVS holds at no code at tt, ss_hot or ss_hot_bcs, the sweep printed only the worst turn-on
       voltage, and design/array.py shaped the drain steps for a C_s of 13.55 pF while the core has
       15.6 pF.
     - out of reach, pending
     - The sweep prints the drain voltage at turn-on at every code, and the datasheet draws it. From
       the CI run of commit 48169a3 (array extracted on capacitance) it is 1.13 to 1.54 V at code 0
       and holds 0.3 V only at code 31 at ff_cold (0.29 V). design/array.py reads C_s from the core
       and keeps the 13.55 pF shape only because the network has no ZVS point at code 0 there.
     - sweep (zvs_von_code figures, row zvs); make array
   * - 23
     - With a 3.5 ohm switch the ideal network is most efficient about 0.5 V off ZVS at the top
       code, and ZVS at code 0 needs a C_s of at most about 8.5 pF, which costs pout_top at ss_hot.
     - out of reach, pending
     - The binding rows win. The design notes give the ideal scan of the ZVS shunt capacitance at code
       0 against the drawn array's floor (3.70 to 3.93 pF), the ideal top-code trade (53.0 % at
       0.49 V against 46.6 % at ZVS) and the top bench at 8, 10, 12 and 15.6 pF (7.37, 7.67, 7.85 and
       8.06 dBm at ss_hot, array extracted on capacitance). Row zvs carries out_of_reach with three
       attempts.
     - design/classe.py --scan-cs and --trade; top bench at ss_hot and ss_hot_bcs
   * - 24
     - A plate whose switch has just opened swings to -0.62 V and is still below ground at the end of
       the 30 ns dwell, so the off switch conducts on negative peaks, and plate_low and
       fall_plate_low open their window while the closing switch still holds the plate at 0 V. The
       model was compared only with static codes.
     - drain plates fixed; output plates pending; plate_low and fall_plate_low out of reach
     - Each plate has a 4 um precharge follower from VDRV, gated by the other switch's gate. New rows
       plate_recovery_ns and plate_low_settled (sweep, output plates) and fall_plate_recovery_ns and
       fall_plate_low_settled (fall, drain plates). On the schematic array the drain plates recover in
       6.7 ns at ff_cold and the output plates in 19.1 ns at tt. The old rows carry out_of_reach with
       four attempts. A transistor run of a code sequence from the EVM's signal at the model's 104 ns
       interval agrees with the model's table to -33.4 dB (tt) and -36.7 dB (ss_hot) of EVM.
     - sweep and fall at every corner; make modulated (design notes, Model under a code sequence)
   * - 25
     - lv_drain was taken from the top bench's steady window alone, and no other carrier bench probed
       the middle node.
     - judged on every carrier bench; out of reach
     - Rows lv_drain (top), lv_drain_sweep, lv_drain_wake and lv_drain_fall read the middle node on
       every bench that runs the carrier. One more attempt, the hv gate on VDRV, gave 1.31 V at
       ff_cold and 2.73 dBm at ss_hot. The four rows carry out_of_reach, and the datasheet states the
       stress and its duty.
     - top, sweep, wake and fall at every corner
   * - 28
     - CI took 4066 s on 8 cores with 26,200 s of user CPU time, beyond what a 2-core machine
       finishes in two hours.
     - pending (ci_budget)
     - Looser absolute tolerances (abstol, vntol and chgtol), which save a fifth of the Newton
       work, shorter wake and fall decks that give the same figures, and arrayac on the m-copy
       reduction. The README records the CI time and CPU time of the run that it names.
       With the core benches on the lumped resistive array CI rose to 45,206 s (commit 85e1aad);
       a 20 ps maximum step in the benches that read steps, peaks and plate levels, the fit as a
       bench of its own for the model_steps fault, and the two configurations side by side took it
       back down (design notes, CI time), still above 12,000 s. A detector that settles in about
       17 ns at tt lets the sweeps hold each code for 25 ns and code 0 for 110 ns (design notes,
       Detector settling). Half of each Newton iteration is the cells' gate logic, and no leaner
       reduction of the array passes make merged's check (design notes, Where a Newton iteration
       goes), so the budget is out of reach with the array as drawn.
     - CI time and CPU seconds in the README
   * - 26
     - The cp_dnl row named no corners, so its 30 mismatch samples ran at tt alone, and the
       pending list blamed the tool for it.
     - fixed
     - The locked row names tt, ss_hot and ff_cold, so sign-off runs all 30 samples at each. The
       'tool:' row and its stand-in make target are gone.
     - cp_dnl in signoff/hulvar_array.toml
   * - 27
     - C_s put the bottom plates of its MIMs on RFOUT, where their parasitic capacitance, which the
       kit's model leaves to extraction, adds to C_p at the top code.
     - fixed until C_s is drawn
     - The units are turned so that the Metal5 bottom plates sit on PA_D. Their 93 fF to the substrate,
       estimated from the kit's Magic rules, is carried on PA_D and taken from the fixed C_sh. The top
       bench moved by at most 0.002 dB and 0.03 points at ss_hot and ss_hot_bcs, and with the plates
       on RFOUT it would have lost 0.04 dB (array extracted on capacitance).
     - top bench at ss_hot and ss_hot_bcs; fault core_shunt_mim_on_rfout
   * - 29
     - The array's RF current paths are signal-width metal (a 0.3 um Metal3 trunk and a 1.2 um
       Metal4 ground bus along the 2.4 mm row, labelled once), which a capacitance-only extraction
       hides. With wire resistance: cp_dnl -1.13 LSB, drain-span Q 1.4, lowest output-cell Q
       0.03 to 0.13, and at ss_hot 7.66 dBm, 27.5 % and 1.1 dB of range.
     - fixed; q_drain and q_output pending at ss_hot
     - The array's configuration extracts with wire resistance, with rows q_drain and q_output on
       arrayac. The switch straps are plates with via columns, the ground is TopMetal1 and
       TopMetal2 over the switch band, PA_D is 28 um of TopMetal2, and PA_D, RFOUT and VSS are fed
       at the middle of the row. With wire resistance arrayac gives cp_dnl -0.044 LSB at worst
       over 90 mismatch samples at three corners (CI run of commit 48169a3) and drain-span Q 121
       at tt (24.5 at ss_hot, pending), and the top bench at ss_hot on
       signoff's full resistive extraction 8.05 dBm, 39.2 % and 7.06 dB (commit 719ed16, fixed
       C_sh 2.1 pF).
     - arrayac at tt, ss_hot and ff_cold with wire resistance; top bench at every corner
   * - 30
     - det_startup read as DET's settling, and no CLK was given for wake-up, though a code written
       in power-down reaches TH two clocks after EN.
     - misleads a user
     - README and datasheet define det_startup and the CLK that wake needs.
     - logic bench
   * - 31
     - No bench ran slow, hot transistors at VPA 0.84 V, where range read 6.90 dB with a
       linear-edged carrier.
     - blocks range
     - Row range_vpa_high; RFIN from a kit sg13g2_buf_4; driver duty and fixed C_sh retraded.
     - top at ss_hot and ss_hot_bcs
   * - 32
     - The array's TopMetal2 VSS strap stood 2.5 um from the PA_D strap over the whole row, under
       the kit's 5 um for wide TopMetal2 lines (TM2.bR); signoff's DRC passed it.
     - breaks a kit rule
     - The strap keeps 5 um from PA_D at the same width; the generator stops if it no longer fits.
     - make layout (the generator's stop); top bench at ss_hot and ss_hot_bcs
