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
(``signoff sim`` of a scratch copy of signoff/hulvar.toml, drawing of commit 59b88a4, network of
commit 719ed16), gives the figures below, within 0.002 dB of pout_top, 0.05 points of eta_top and
0.003 dB of range of the lumped netlist at ss_hot and ss_hot_bcs (design notes, Reduced resistive
netlist):

.. list-table::
   :header-rows: 1

   * - Corner
     - pout_top
     - eta_top
     - range
   * - tt
     - 9.24 dBm
     - 42.0 %
     - 9.89 dB
   * - ss_hot
     - 8.05 dBm
     - 39.2 %
     - 7.06 dB
   * - ss_hot_bcs
     - 8.11 dBm
     - 35.5 %
     - 7.21 dB
   * - ss_cold
     - 8.57 dBm
     - 43.3 %
     - 7.73 dB
   * - ff_cold
     - 10.03 dBm
     - 42.1 %
     - 10.75 dB

At ss_hot an extraction on capacitance alone read 0.64 points of efficiency and 0.10 dB of range
above these figures.

.. results begin


Run: the CI run of commit 0438a74 (.ci/run in a fresh clone, empty HOME, 8 cores, 5914 s wall, 34,460 s user CPU).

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
     - 9.238
     - 8.05
     - 8.105
     - 8.572
     - 10.02
     - transistors, array extracted with wire resistance, lumped
     - met
   * - eta_top
     - at least 35
     - %
     - 41.98
     - 39.21
     - 35.57
     - 43.26
     - 42.09
     - transistors, array extracted with wire resistance, lumped
     - met
   * - range
     - at least 7
     - dB
     - 9.903
     - 7.042
     - 7.206
     - 7.707
     - 10.76
     - transistors, array extracted with wire resistance, lumped
     - met
   * - vpeak
     - at most 3.6
     - V
     - 2.254
     - 2.072
     - 2.204
     - 2.168
     - 2.384
     - transistors, array extracted with wire resistance, lumped
     - met
   * - vpeak_wake
     - at most 3.6
     - V
     - 2.5
     - 2.265
     - 2.349
     - 2.416
     - 2.681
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
     - 26.38
     -  
     -  
     -  
     -  
     - transistors, array extracted with wire resistance, lumped
     - met
   * - evm
     - at most -16
     - dB
     - -28.46
     - -29.17
     - -29.21
     - -29.65
     - -26.2
     - model fitted to the transistors, array extracted with wire resistance, lumped
     - stretch, met
   * - pd_current
     - at most 2
     - uA
     - 1.044
     - 0.1071
     - 0.1071
     - 0.1071
     - 5.346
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
     - 0.3
     - 0.3491
     - 0.2713
     - 0.4002
     - 0.4946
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
     - 9.027
     - 4.8
     -  
     -  
     -  
     - transistors, array extracted with wire resistance, lumped
     - met
   * - det_fall_low
     - at least 1
     - mV
     - 2.21
     - 4.1
     -  
     -  
     -  
     - transistors, array extracted with wire resistance, lumped
     - met
   * - det_hold
     - at most 0.3
     - mV
     - 0.5634
     - 0.9788
     -  
     -  
     -  
     - transistors, array extracted with wire resistance, lumped
     - missed, pending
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
     - 2.67
     - 2.474
     - 2.549
     - 2.551
     - 2.831
     - transistors, array extracted with wire resistance, lumped
     - met
   * - plate_low
     - at least 0.2
     - V
     - -0.6808
     - -0.5785
     - -0.5995
     - -0.6041
     - -0.9799
     - transistors, array extracted with wire resistance, lumped
     - missed, pending
   * - plate_recovery_ns
     - at most 10
     - ns
     - 66.37
     - 68.25
     - 45.42
     - 71.57
     - 59.6
     - transistors, array extracted with wire resistance, lumped
     - missed, pending
   * - plate_low_settled
     - at least 0.2
     - V
     - -0.4455
     - -0.3792
     - -0.3145
     - -0.4055
     - -0.438
     - transistors, array extracted with wire resistance, lumped
     - missed, pending
   * - fall_plate_recovery_ns
     - at most 10
     - ns
     - 11.88
     - 23.72
     - 21.19
     - 23.72
     - 7.595
     - transistors, array extracted with wire resistance, lumped
     - missed, pending
   * - fall_plate_low_settled
     - at least 0.2
     - V
     - 0.1409
     - -0.07006
     - -0.05743
     - -0.04002
     - 0.3441
     - transistors, array extracted with wire resistance, lumped
     - missed, pending
   * - wake_plate_high
     - at most 3.3
     - V
     - 2.905
     - 2.647
     - 2.681
     - 2.762
     - 3.103
     - transistors, array extracted with wire resistance, lumped
     - met
   * - wake_plate_low
     - at least 0.2
     - V
     - 0.5576
     - 0.6178
     - 0.6365
     - 0.5857
     - 0.5325
     - transistors, array extracted with wire resistance, lumped
     - met
   * - fall_plate_low
     - at least 0.2
     - V
     - -0.2563
     - -0.2122
     - -0.2014
     - -0.2316
     - -0.266
     - transistors, array extracted with wire resistance, lumped
     - missed, pending
   * - fall_vpeak
     - at most 3.6
     - V
     - 2.134
     - 1.859
     - 1.983
     - 1.94
     - 2.378
     - transistors, array extracted with wire resistance, lumped
     - met
   * - zvs
     - at most 0.3
     - V
     - 1.453
     - 1.183
     - 1.124
     - 1.261
     - 1.511
     - transistors, array extracted with wire resistance, lumped
     - missed, pending
   * - vcas_ripple
     - at most 50
     - mV
     - 29.06
     - 22.19
     - 29.1
     - 22.56
     - 37.94
     - transistors, array extracted with wire resistance, lumped
     - met
   * - vdrv_ripple
     - at most 50
     - mV
     - 23.4
     - 16.35
     - 20.41
     - 16.59
     - 32.77
     - transistors, array extracted with wire resistance, lumped
     - met
   * - lv_drain
     - at most 1.3
     - V
     - 1.353
     - 1.16
     - 1.213
     - 1.182
     - 1.555
     - transistors, array extracted with wire resistance, lumped
     - missed, pending
   * - lv_drain_sweep
     - at most 1.3
     - V
     - 1.349
     - 1.162
     - 1.213
     - 1.186
     - 1.554
     - transistors, array extracted with wire resistance, lumped
     - missed, pending
   * - lv_drain_wake
     - at most 1.3
     - V
     - 1.47
     - 1.255
     - 1.289
     - 1.299
     - 1.712
     - transistors, array extracted with wire resistance, lumped
     - missed, pending
   * - lv_drain_fall
     - at most 1.3
     - V
     - 1.351
     - 1.16
     - 1.21
     - 1.186
     - 1.551
     - transistors, array extracted with wire resistance, lumped
     - missed, pending
   * - gate_pd
     - at most 0.1
     - V
     - 0.001572
     - 0.001759
     - 0.002156
     - 0.001628
     - 0.00161
     - transistors, array extracted with wire resistance, lumped
     - met
   * - det_step_min
     - at least 1
     - mV
     - 2.211
     - 4.135
     - 4.033
     - 5.182
     - 2.06
     - transistors, array extracted with wire resistance, lumped
     - met
   * - det_ripple
     - at most 0.3
     - mV
     - 0.1232
     - 0.05884
     - 0.1084
     - 0.07629
     - 0.1395
     - transistors, array extracted with wire resistance, lumped
     - met
   * - det_stress
     - at most 1.3
     - V
     - 0.902
     - 0.8127
     - 0.8335
     - 0.9054
     - 1.043
     - transistors, array extracted with wire resistance, lumped
     - met
   * - model_steps
     - at least 0.05
     - dB
     - 0.2039
     - 0.1557
     - 0.1837
     - 0.1751
     - 0.2041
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
     - -0.04553 to -0.02862 (30 runs)
     - -0.06085 to -0.03401 (30 runs)
     - -0.02839 to -0.01916 (30 runs)
     - layout extracted with wire resistance, reduced
     - met
   * - q_drain
     - at least 30
     -  
     - 105.6
     - 23.49
     - 157.2
     - layout extracted with wire resistance, reduced
     - missed, pending
   * - q_output
     - at least 1.2
     -  
     - 1.179
     - 0.6221
     - 1.876
     - layout extracted with wire resistance, reduced
     - missed, pending

.. results end

Model, EVM, test mode and flow
------------------------------

model/hulvar_model.py solves the Class-E network per code with parameters that the model bench
fits at each corner from runs of the switch, the driver and the array as wired in the core. The
bench then runs the core on transistors at ten codes. The switch is modelled as its cascode and its
lower device, two current tables with the middle node between them. In the CI run of commit 0438a74
(.ci/run in a fresh clone, 8 cores, array extracted with its wire resistance, lumped) the largest
difference in output power was 0.30 dB at tt, 0.35 dB at ss_hot, 0.27 dB at ss_hot_bcs, 0.40 dB at
ss_cold and 0.49 dB at ff_cold, against 0.5 dB, so row model_agreement is met, with 0.005 dB to
spare at ff_cold. The switch model still takes less than a third of the transistors' loss while
its gate is low (design notes, Switch with its middle node). The smallest step of the fitted table
was 0.16 dB.

The EVM is taken from pi/4-DQPSK at 600 ksps with root-raised-cosine shaping (roll-off 0.35),
500 symbols from a fixed seed. The envelope is sampled at 16 samples per symbol, so the code is
updated at 9.6 MHz. Its peak is scaled onto the amplitude of the top code, and each sample takes
the code whose fitted amplitude is nearest. The phase path is ideal apart from the fitted phase of
the chosen code, and the receiver applies the matched filter. The same run gave an EVM of -28.5,
-29.2, -29.2, -29.7 and -26.2 dB (tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold), against -16 dB. The
ACPR, taken as the power in the worse 800 kHz band next to the +-400 kHz main channel over the power
in the main channel, was -26.4, -26.9, -26.9, -27.3 and -24.5 dB. The core on transistors under 16
code changes that this signal picks, each held for 104 ns (``make modulated``, commit 9ed0c1c, array
extracted on capacitance, outside CI), differs from the fitted table by an EVM of -33.4 dB at tt and
-36.7 dB at ss_hot after one common gain.

The test-mode run at tt (system_full, logic at 80 MHz, same run) stepped through all 32 codes.
Output power and DET rose at all 31 steps, with a smallest DET step of 2.21 mV and 0.13 mV of DET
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
top code holds the 8 dBm floor at every corner, with 0.05 dB to spare at ss_hot on the array
extracted with its wire resistance (the CI run of commit 0438a74, transistors, as are the figures below unless
named otherwise) and on its full resistive extraction (table in Results). The array's drain cells
reach a Q of 23.5 at ss_hot against the 30 of row q_drain, and its output cells 0.62 at ss_hot
against the 1.2 of row q_output (arrayac with wire resistance). The lv switch's drain, the array
plates just after a code step and the detector's hold after a falling step miss their project rows.

Zero-voltage switching holds at no corner and code. The drain turns on above the 0.3 V of row
zvs everywhere: at 1.12 to 1.51 V at code 0, and at the top code at 0.30 V (ff_cold, 0.302 V),
0.36 V (ss_hot_bcs), 0.48 V (tt) and 0.60 to 0.63 V (ss_hot, ss_cold) (sweep, same run, curve
above). The row is out of reach in this
network. The large C_s that the top power needs loads the drain at code 0 beyond what ZVS allows,
and with the switch's loss the top code is most efficient about 0.5 V off ZVS.
The lv switch's drain (the node under the cascode) rises above the 1.3 V that the lv devices are
held to at each turn-off at the top codes. In steady operation at code 31 it peaks at 1.35 V at tt
and at 1.56 V at ff_cold (top bench, same run); in the CI run of commit 48169a3, at the same peaks,
it stood above 1.3 V for 50 ps of each 1.11 ns period at tt and for 110 ps (10 %) at ff_cold. It
stays below 1.3 V at the slow corners and at code 0. A code step down from code 31 lifts it further for a few periods (1.65 V at
ff_cold, fall bench, schematic array). The rows lv_drain, lv_drain_sweep, lv_drain_wake and
lv_drain_fall stand unmet, because no fixed cascode bias from the macro's rails keeps both the
slow corner's output power and the fast corner's stress.

Each drain plate of the array has a precharge follower from VDRV. After a step down from code 31
the drain plates stay above 0.2 V from 7.6 ns on at ff_cold and 11.9 ns at tt, but at the slow
corners, where VDRV is 1.08 V, they take 21 to 24 ns and still touch -0.04 to -0.07 V (fall bench,
same run). An output plate that has just opened stays below 0.2 V for 46 to 72 ns (sweep). The output plates have no follower, because one cost 0.044 dB
of pout_top at ss_hot, and they recover on their 50 kohm bias. Rows plate_recovery_ns,
plate_low_settled, fall_plate_recovery_ns and fall_plate_low_settled stay open. The first dip below
ground after each opening remains, and rows plate_low and fall_plate_low, whose windows open at the
line's edge, are out of reach.

Power-down current is 5.3 uA at ff_cold and 85 C, over the 2 uA stretch goal.
