hulvar datasheet
================

hulvar is a 900 MHz Class-E power amplifier macro on IHP SG13G2 for the transmitter of a
duty-cycled wireless body-area-network chip. A 5-bit code switches 31 capacitor cells in the output
network, which moves both the load and the shunt capacitance at the drain, so the output power
follows the code from a fixed drain supply (dynamic load modulation). A test mode steps through
every code and reads a peak detector on a pin.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Notes
   * - RFIN
     - in
     - 900 MHz carrier at VDRV level from a kit logic buffer (sg13g2_buf_4) on a VDRV-level
       supply, for which the figures hold. It rests low when stopped.
   * - EN
     - in
     - high to run; low opens every switch, stops the driver, detector and logic clock
   * - CLK
     - in
     - logic clock up to 80 MHz, gated by EN. A code written while EN is low reaches TH two CLK
       periods after EN rises, and four after a reset, so the 200 ns wake-up needs CLK of at least
       about 10 MHz, and 20 MHz for the first enable after a reset. The wake figures are for a code
       already on TH.
   * - RST_N
     - in
     - asynchronous reset of the logic
   * - CODE[4:0]
     - in
     - amplitude code, registered in normal mode
   * - TM
     - in
     - test mode
   * - STEP
     - in
     - test-mode strobe; each rising edge after the start-up wait steps the code by one
   * - LAST
     - out
     - high while code 31 is applied in test mode
   * - PA_D
     - inout
     - cascode drain, bonded to VPA through the 2 nH bond wire
   * - RFOUT
     - out
     - to the 50 ohm load
   * - DET
     - out
     - detector level in test mode, for a 5 pF tester load
   * - VDRV
     - supply
     - 1.08 to 1.32 V, driver, array gates, detector and logic
   * - VCAS
     - supply
     - 1.5 V cascode gate rail
   * - VSS
     - ground
     -

The drain supply VPA runs from 0.76 to 0.84 V and the temperature from 0 to 85 C.

Operation
---------

In normal mode CODE is registered and decoded to 31 thermometer lines, one per array cell. Code 31
gives the highest output power and code 0 the lowest. In test mode the sequencer clears the code,
enables the detector, waits sixteen clocks (200 ns at 80 MHz), then steps one code per STEP edge up
to 31 and raises LAST there. EN low powers the macro down. Row det_startup times the start-up of the
detector's bias reference (its current within 10 % of its final value, with no carrier). DET itself
settles later, as the detector's hold capacitor charges, so DET is read only after the sequencer's
wait.

On the detector alone (``bench/char/run_detector.sh`` at commit 39b76af, schematic) DET comes within
0.5 mV of its level 16.7 ns after a code step at tt and 22.3 ns at ss_cold, with 0.03 to 0.10 mV of
ripple into the 5 pF tester load, and the detector draws 124 uA from VDRV at tt and 148 uA at
ff_cold in test mode.

Results
-------

The tables below are written by doc/results.py from the sign-off run that they name. Rows of
signoff/hulvar.toml are simulated on the transistor netlists of every block with the array extracted
with its wire resistance, as the lumped netlist that layout/merge.py reduces from the extraction,
except the model rows (model fitted to those netlists), the logic rows (RTL in Icarus) and the flow
rows (routed layout). The array's own configuration is on the full extraction with its wire
resistance.

With its wire resistance the array costs the top code some efficiency and the bottom code some
range. The top bench on signoff's full resistive extraction of the array, with no reduction
(``signoff sim`` of a scratch copy of signoff/hulvar.toml, commit a430a87), gives the figures
below. The lumped netlist (CI run of the same commit) is within 0.001 dB of pout_top and 0.03
points of eta_top of it at ss_hot and ss_hot_bcs, and reads 0.03 to 0.05 dB less range. The last
column is range with the drain supply at 0.84 V:

.. list-table::
   :header-rows: 1

   * - Corner
     - pout_top
     - eta_top
     - range
     - range at VPA 0.84 V
   * - tt
     - 9.25 dBm
     - 41.5 %
     - 9.96 dB
     - 9.98 dB
   * - ss_hot
     - 8.011 dBm
     - 38.7 %
     - 7.22 dB
     - 7.08 dB
   * - ss_hot_bcs
     - 8.035 dBm
     - 35.1 %
     - 7.31 dB
     - 7.11 dB
   * - ss_cold
     - 8.57 dBm
     - 42.8 %
     - 7.93 dB
     - 7.76 dB
   * - ff_cold
     - 10.04 dBm
     - 41.7 %
     - 10.80 dB
     - 10.80 dB

At ss_hot the array's capacitance-only extraction, merged by layout/merge.py, reads 0.65 points of
efficiency and 0.09 dB of range above these figures (``signoff sim``, same commit).

.. results begin


Run: the CI run of commit a430a87 (.ci/run in a fresh clone, empty HOME, 8 cores, 3810 s wall, 23,062 s user CPU).

hulvar.toml: signoff 1.6c, verdict OPEN.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - tt
     - ss_hot
     - ss_hot_bcs
     - ss_cold
     - ff_cold
     - From
     - Status
   * - pout_top
     - at least 8
     - dBm
     - 9.254
     - 8.011
     - 8.035
     - 8.571
     - 10.03
     - transistors, array extracted with wire resistance, lumped
     - met
   * - eta_top
     - at least 35
     - %
     - 41.57
     - 38.77
     - 35.16
     - 42.82
     - 41.69
     - transistors, array extracted with wire resistance, lumped
     - met
   * - range
     - at least 7
     - dB
     - 9.97
     - 7.186
     - 7.28
     - 7.88
     - 10.81
     - transistors, array extracted with wire resistance, lumped
     - met
   * - vpeak
     - at most 3.6
     - V
     - 2.275
     - 2.087
     - 2.216
     - 2.191
     - 2.41
     - transistors, array extracted with wire resistance, lumped
     - met
   * - vpeak_wake
     - at most 3.6
     - V
     - 2.497
     - 2.274
     - 2.355
     - 2.432
     - 2.677
     - transistors, array extracted with wire resistance, lumped
     - met
   * - wake
     - at most 200
     - ns
     - 2.222
     - 3.333
     - 3.333
     - 3.333
     - 2.222
     - transistors, array extracted with wire resistance, lumped
     - met
   * - detector
     - at least 31
     -  
     - 31
     - 31
     - 31
     - 31
     - 31
     - transistors, array extracted with wire resistance, lumped
     - met
   * - ptotal_top
     - at most 45
     - mW
     - 26.81
     -  
     -  
     -  
     -  
     - transistors, array extracted with wire resistance, lumped
     - met
   * - evm
     - at most -16
     - dB
     - -27.87
     - -28.53
     - -28.81
     - -28.84
     - -25.96
     - model fitted to the transistors, array extracted with wire resistance, lumped
     - stretch, met
   * - pd_current
     - at most 2
     - uA
     - 1.046
     - 0.1074
     - 0.1074
     - 0.1074
     - 5.364
     - transistors, array extracted with wire resistance, lumped
     - stretch, missed
   * - function_full
     - at least 31
     -  
     - 31
     -  
     -  
     -  
     -  
     - transistors, array extracted with wire resistance, lumped
     - met
   * - function
     - at least 4
     -  
     - 4
     - 4
     - 4
     - 4
     - 4
     - transistors, array extracted with wire resistance, lumped
     - met
   * - det_startup
     - at most 200
     - ns
     - 18.86
     - 20.36
     - 17.66
     - 22.95
     - 16.44
     - transistors, array extracted with wire resistance, lumped
     - met
   * - model_agreement
     - at most 0.5
     - dB
     - 0.2824
     - 0.3471
     - 0.2794
     - 0.3851
     - 0.4975
     - model fitted to the transistors, array extracted with wire resistance, lumped
     - met
   * - logic_bench
     - at most 0
     -  
     - 0
     -  
     -  
     -  
     -  
     - RTL in Icarus
     - met
   * - logic_reset
     - at most 0
     -  
     - 0
     -  
     -  
     -  
     -  
     - RTL in Icarus
     - met
   * - slack_slow
     - at least 0
     - ns
     - 0.34
     -  
     -  
     -  
     -  
     - routed layout
     - met
   * - slack_fast
     - at least 0
     - ns
     - 0.1106
     -  
     -  
     -  
     -  
     - routed layout
     - met
   * - route_violations
     - at most 0
     -  
     - 0
     -  
     -  
     -  
     -  
     - routed layout
     - met
   * - det_fall_high
     - at least 1
     - mV
     - 9.196
     - 5.084
     -  
     -  
     -  
     - transistors, array extracted with wire resistance, lumped
     - met
   * - det_fall_low
     - at least 1
     - mV
     - 2.2
     - 4.041
     -  
     -  
     -  
     - transistors, array extracted with wire resistance, lumped
     - met
   * - det_hold
     - at most 0.3
     - mV
     - 0.5622
     - 0.9704
     -  
     -  
     -  
     - transistors, array extracted with wire resistance, lumped
     - missed, pending
   * - range_vpa_high
     - at least 7
     - dB
     -  
     - 7.026
     - 7.061
     -  
     -  
     - transistors, array extracted with wire resistance, lumped
     - met
   * - pout_steps
     - at least 31
     -  
     - 31
     - 31
     - 31
     - 31
     - 31
     - transistors, array extracted with wire resistance, lumped
     - met
   * - plate_high
     - at most 3.3
     - V
     - 2.685
     - 2.484
     - 2.557
     - 2.566
     - 2.852
     - transistors, array extracted with wire resistance, lumped
     - met
   * - plate_low
     - at least 0.2
     - V
     - -0.6876
     - -0.5772
     - -0.5964
     - -0.6104
     - -0.9196
     - transistors, array extracted with wire resistance, lumped
     - missed, pending
   * - plate_recovery_ns
     - at most 10
     - ns
     - 65.87
     - 68.34
     - 43.86
     - 72.77
     - 59.63
     - transistors, array extracted with wire resistance, lumped
     - missed, pending
   * - plate_low_settled
     - at least 0.2
     - V
     - -0.407
     - -0.3848
     - -0.3207
     - -0.4182
     - -0.4347
     - transistors, array extracted with wire resistance, lumped
     - missed, pending
   * - fall_plate_recovery_ns
     - at most 10
     - ns
     - 11.95
     - 23.85
     - 21.3
     - 24.11
     - 7.639
     - transistors, array extracted with wire resistance, lumped
     - missed, pending
   * - fall_plate_low_settled
     - at least 0.2
     - V
     - 0.1351
     - -0.06781
     - -0.05445
     - -0.03928
     - 0.3468
     - transistors, array extracted with wire resistance, lumped
     - missed, pending
   * - wake_plate_high
     - at most 3.3
     - V
     - 2.901
     - 2.654
     - 2.684
     - 2.774
     - 3.101
     - transistors, array extracted with wire resistance, lumped
     - met
   * - wake_plate_low
     - at least 0.2
     - V
     - 0.5706
     - 0.6428
     - 0.6748
     - 0.6096
     - 0.5512
     - transistors, array extracted with wire resistance, lumped
     - met
   * - fall_plate_low
     - at least 0.2
     - V
     - -0.254
     - -0.2095
     - -0.1999
     - -0.2304
     - -0.2662
     - transistors, array extracted with wire resistance, lumped
     - missed, pending
   * - fall_vpeak
     - at most 3.6
     - V
     - 2.16
     - 1.867
     - 1.988
     - 1.953
     - 2.405
     - transistors, array extracted with wire resistance, lumped
     - met
   * - zvs
     - at most 0.3
     - V
     - 1.402
     - 1.133
     - 1.048
     - 1.214
     - 1.449
     - transistors, array extracted with wire resistance, lumped
     - missed, pending
   * - vcas_ripple
     - at most 50
     - mV
     - 29.03
     - 22.01
     - 28.89
     - 22.46
     - 37.99
     - transistors, array extracted with wire resistance, lumped
     - met
   * - vdrv_ripple
     - at most 50
     - mV
     - 23.4
     - 16.29
     - 20.35
     - 16.55
     - 32.86
     - transistors, array extracted with wire resistance, lumped
     - met
   * - lv_drain
     - at most 1.3
     - V
     - 1.366
     - 1.164
     - 1.22
     - 1.192
     - 1.571
     - transistors, array extracted with wire resistance, lumped
     - missed, pending
   * - lv_drain_sweep
     - at most 1.3
     - V
     - 1.368
     - 1.17
     - 1.222
     - 1.194
     - 1.57
     - transistors, array extracted with wire resistance, lumped
     - missed, pending
   * - lv_drain_wake
     - at most 1.3
     - V
     - 1.475
     - 1.265
     - 1.3
     - 1.313
     - 1.707
     - transistors, array extracted with wire resistance, lumped
     - missed, pending
   * - lv_drain_fall
     - at most 1.3
     - V
     - 1.361
     - 1.168
     - 1.221
     - 1.192
     - 1.566
     - transistors, array extracted with wire resistance, lumped
     - missed, pending
   * - gate_pd
     - at most 0.1
     - V
     - 0.001548
     - 0.00173
     - 0.002125
     - 0.001602
     - 0.001628
     - transistors, array extracted with wire resistance, lumped
     - met
   * - det_step_min
     - at least 1
     - mV
     - 2.213
     - 4.076
     - 4.025
     - 5.08
     - 2.064
     - transistors, array extracted with wire resistance, lumped
     - met
   * - det_ripple
     - at most 0.3
     - mV
     - 0.1194
     - 0.07985
     - 0.1241
     - 0.0965
     - 0.129
     - transistors, array extracted with wire resistance, lumped
     - met
   * - det_stress
     - at most 1.3
     - V
     - 0.9021
     - 0.8158
     - 0.8351
     - 0.9107
     - 1.039
     - transistors, array extracted with wire resistance, lumped
     - met
   * - model_steps
     - at least 0.05
     - dB
     - 0.2034
     - 0.1644
     - 0.1821
     - 0.187
     - 0.2043
     - transistors, array extracted with wire resistance, lumped
     - met
   * - tm_det_steps
     - at least 31
     -  
     - 31
     -  
     -  
     -  
     -  
     - transistors, array extracted with wire resistance, lumped
     - met
   * - tm_last
     - at least 1
     -  
     - 1
     -  
     -  
     -  
     -  
     - transistors, array extracted with wire resistance, lumped
     - met

hulvar_array.toml: signoff 1.6c, verdict OPEN.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - tt
     - ss_hot
     - ff_cold
     - From
     - Status
   * - cp_dnl
     - at least -0.5
     - LSB
     - -0.04557 to -0.02903 (30 runs)
     - -0.06059 to -0.034 (30 runs)
     - -0.02841 to -0.01932 (30 runs)
     - layout extracted with wire resistance, reduced
     - met
   * - q_drain
     - at least 30
     -  
     - 110.2
     - 23.7
     - 147.4
     - layout extracted with wire resistance, reduced
     - missed, pending
   * - q_output
     - at least 1.2
     -  
     - 1.179
     - 0.6219
     - 1.875
     - layout extracted with wire resistance, reduced
     - missed, pending

.. results end

Model, EVM, test mode and flow
------------------------------

model/hulvar_model.py solves the Class-E network per code with parameters that the model bench
fits at each corner from runs of the switch, the driver and the array as wired in the core. The
bench then runs the core on transistors at ten codes. The switch is modelled as its cascode and its
lower device, two current tables with the middle node between them. In the CI run of commit a430a87
(.ci/run in a fresh clone, 8 cores, array extracted with its wire resistance, lumped) the largest
difference in output power was 0.28 dB at tt, 0.35 dB at ss_hot, 0.28 dB at ss_hot_bcs, 0.39 dB at
ss_cold and 0.498 dB at ff_cold, against 0.5 dB, so row model_agreement is met, with 0.002 dB to
spare at ff_cold. The switch model still takes less than a third of the transistors' loss while
its gate is low (design notes, Switch with its middle node). The smallest step of the fitted table
was 0.16 dB.

The EVM is taken from pi/4-DQPSK at 600 ksps with root-raised-cosine shaping (roll-off 0.35),
500 symbols from a fixed seed. The envelope is sampled at 16 samples per symbol, so the code is
updated at 9.6 MHz. Its peak is scaled onto the amplitude of the top code, and each sample takes
the code whose fitted amplitude is nearest. The phase path is ideal apart from the fitted phase of
the chosen code, and the receiver applies the matched filter. The same run gave an EVM of -27.9,
-28.5, -28.8, -28.8 and -26.0 dB (tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold), against -16 dB. The
ACPR, taken as the power in the worse 800 kHz band next to the +-400 kHz main channel over the power
in the main channel, was -25.9, -26.2, -26.6, -26.6 and -24.2 dB. The core on transistors under 16
code changes that this signal picks, each held for 104 ns (``make modulated``, commit 9ed0c1c, array
extracted on capacitance, outside CI), differs from the fitted table by an EVM of -33.4 dB at tt and
-36.7 dB at ss_hot after one common gain.

The test-mode run at tt (system_full, logic at 80 MHz, same run) stepped through all 32 codes.
Output power and DET rose at all 31 steps, with a smallest DET step of 2.20 mV and 0.14 mV of DET
ripple over the read span, and LAST rose once,
on the edge that applied code 31. The stock OpenROAD flow closes hulvar_ctrl at 80 MHz with
0.340 ns of slack at the slow corner and 0.111 ns at the fast corner (5 % derate) and no routing
violation.

Curves
------

.. image:: curves_power.png

.. image:: curves_efficiency_detector.png

.. image:: curves_drain.png

.. image:: curves_zvs.png

.. image:: curves_model.png

.. image:: hulvar_array.png

Limits of this revision
-----------------------

The rows still open are listed in signoff/pending with their best figures. Output power at the
top code holds the 8 dBm floor at every corner, with 0.011 dB to spare at ss_hot on the array
extracted with its wire resistance (the CI run of commit a430a87, transistors, as are the figures
below unless named otherwise) and on its full resistive extraction (table in Results). The array's
drain cells reach a Q of 23.7 at ss_hot against the 30 of row q_drain, and its output cells 0.62 at ss_hot
against the 1.2 of row q_output (arrayac with wire resistance). The lv switch's drain, the array
plates just after a code step and the detector's hold after a falling step miss their project rows.

Zero-voltage switching holds only at the top code at ff_cold (0.20 V) and at codes 30 and 31 at
ss_hot_bcs (0.28 and 0.26 V). Elsewhere the drain turns on above the 0.3 V of row zvs: at 1.05 to
1.45 V at code 0, and at code 31 at 0.36 V (tt) and 0.46 to 0.48 V (ss_hot, ss_cold) (sweep, same
run, curve above). The row is out of reach in this network. The large C_s that the top power needs loads the drain at code 0 beyond what ZVS allows,
and with the switch's loss the top code is most efficient about 0.5 V off ZVS.
The lv switch's drain (the node under the cascode) rises above the 1.3 V that the lv devices are
held to at each turn-off at the top codes. In steady operation at code 31 it peaks at 1.37 V at tt
and at 1.57 V at ff_cold (top bench, same run); in the CI run of commit 48169a3, at the same peaks,
it stood above 1.3 V for 50 ps of each 1.11 ns period at tt and for 110 ps (10 %) at ff_cold. It
stays below 1.3 V at the slow corners and at code 0. A code step down from code 31 lifts it further for a few periods (1.65 V at
ff_cold, fall bench, schematic array). The rows lv_drain, lv_drain_sweep, lv_drain_wake and
lv_drain_fall stand unmet, because no fixed cascode bias from the macro's rails keeps both the
slow corner's output power and the fast corner's stress.

Each drain plate of the array has a precharge follower from VDRV. After a step down from code 31
the drain plates stay above 0.2 V from 7.6 ns on at ff_cold and 12.0 ns at tt, but at the slow
corners, where VDRV is 1.08 V, they take 21 to 24 ns and still touch -0.04 to -0.07 V (fall bench,
same run). An output plate that has just opened stays below 0.2 V for 44 to 73 ns (sweep). The output plates have no follower, because one cost 0.044 dB
of pout_top at ss_hot, and they recover on their 50 kohm bias. Rows plate_recovery_ns,
plate_low_settled, fall_plate_recovery_ns and fall_plate_low_settled stay open. The first dip below
ground after each opening remains, and rows plate_low and fall_plate_low, whose windows open at the
line's edge, are out of reach.

Power-down current is 5.4 uA at ff_cold and 85 C, over the 2 uA stretch goal.
