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
     - 900 MHz carrier at VDRV level, rests low when stopped
   * - EN
     - in
     - high to run; low opens every switch, stops the driver, detector and logic clock
   * - CLK
     - in
     - logic clock up to 80 MHz, gated by EN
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
enables the detector, waits sixteen clocks (200 ns at 80 MHz) for it to start, then steps one code
per STEP edge up to 31 and raises LAST there. EN low powers the macro down.

Results
-------

The tables below are written by doc/results.py from the sign-off run that they name. Rows of
signoff/hulvar.toml are simulated on the transistor netlists of every block with the array extracted
on capacitance alone, except the model rows (model fitted to those netlists), the logic rows (RTL in
Icarus) and the flow rows (routed layout). The array's own configuration is on the layout extracted
with its wire resistance.

With its wire resistance the array costs the top code some efficiency and the bottom code some
range. The top bench on signoff's full resistive extraction of the array (``signoff sim`` of a
scratch copy of signoff/hulvar.toml, drawing of commit 59b88a4, network of commit 719ed16) gives:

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

At ss_hot the capacitance-only array reads 0.64 points of efficiency and 0.10 dB of range above
these figures.

.. results begin


Run: the CI run of commit 48169a3 (.ci/run in a fresh clone, 8 cores, 4014 s).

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
     - 9.236
     - 8.062
     - 8.116
     - 8.573
     - 10.01
     - transistors, array extracted on capacitance
     - met
   * - eta_top
     - at least 35
     - %
     - 42.56
     - 39.84
     - 35.96
     - 43.96
     - 42.58
     - transistors, array extracted on capacitance
     - met
   * - range
     - at least 7
     - dB
     - 10.13
     - 7.16
     - 7.306
     - 7.84
     - 10.92
     - transistors, array extracted on capacitance
     - met
   * - vpeak
     - at most 3.6
     - V
     - 2.266
     - 2.085
     - 2.221
     - 2.179
     - 2.403
     - transistors, array extracted on capacitance
     - met
   * - vpeak_wake
     - at most 3.6
     - V
     - 2.51
     - 2.267
     - 2.351
     - 2.409
     - 2.667
     - transistors, array extracted on capacitance
     - met
   * - wake
     - at most 200
     - ns
     - 2.222
     - 3.333
     - 3.333
     - 3.333
     - 2.222
     - transistors, array extracted on capacitance
     - met
   * - detector
     - at least 31
     -  
     - 31
     - 31
     - 31
     - 31
     - 31
     - transistors, array extracted on capacitance
     - met
   * - ptotal_top
     - at most 45
     - mW
     - 26.1
     -  
     -  
     -  
     -  
     - transistors, array extracted on capacitance
     - met
   * - evm
     - at most -16
     - dB
     - -27.4
     - -29.4
     - -29.07
     - -30.18
     - -24.61
     - model fitted to the transistors, array extracted on capacitance
     - stretch, met
   * - pd_current
     - at most 2
     - uA
     - 1.042
     - 0.1054
     - 0.1053
     - 0.1054
     - 5.343
     - transistors, array extracted on capacitance
     - stretch, missed
   * - function_full
     - at least 31
     -  
     - 31
     -  
     -  
     -  
     -  
     - transistors, array extracted on capacitance
     - met
   * - function
     - at least 4
     -  
     - 4
     - 4
     - 4
     - 4
     - 4
     - transistors, array extracted on capacitance
     - met
   * - det_startup
     - at most 200
     - ns
     - 12.89
     - 15.27
     - 13.29
     - 16.8
     - 11.04
     - transistors, array extracted on capacitance
     - met
   * - model_agreement
     - at most 0.5
     - dB
     - 0.4106
     - 0.464
     - 0.2429
     - 0.4799
     - 0.2163
     - model fitted to the transistors, array extracted on capacitance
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
     - 8.667
     - 4.655
     -  
     -  
     -  
     - transistors, array extracted on capacitance
     - met
   * - det_fall_low
     - at least 1
     - mV
     - 1.992
     - 3.908
     -  
     -  
     -  
     - transistors, array extracted on capacitance
     - met
   * - det_hold
     - at most 0.3
     - mV
     - 0.6635
     - 0.7921
     -  
     -  
     -  
     - transistors, array extracted on capacitance
     - missed, pending
   * - pout_steps
     - at least 31
     -  
     - 31
     - 31
     - 31
     - 31
     - 31
     - transistors, array extracted on capacitance
     - met
   * - plate_high
     - at most 3.3
     - V
     - 2.676
     - 2.486
     - 2.561
     - 2.561
     - 2.841
     - transistors, array extracted on capacitance
     - met
   * - plate_low
     - at least 0.2
     - V
     - -0.6175
     - -0.5841
     - -0.6091
     - -0.6119
     - -0.4612
     - transistors, array extracted on capacitance
     - missed, pending
   * - wake_plate_high
     - at most 3.3
     - V
     - 2.905
     - 2.64
     - 2.675
     - 2.763
     - 3.085
     - transistors, array extracted on capacitance
     - met
   * - wake_plate_low
     - at least 0.2
     - V
     - 0.5033
     - 0.5733
     - 0.5929
     - 0.5386
     - 0.5119
     - transistors, array extracted on capacitance
     - met
   * - fall_plate_low
     - at least 0.2
     - V
     - -0.5015
     - -0.328
     - -0.3127
     - -0.3622
     - -0.5482
     - transistors, array extracted on capacitance
     - missed, pending
   * - fall_vpeak
     - at most 3.6
     - V
     - 2.145
     - 1.869
     - 1.997
     - 1.949
     - 2.391
     - transistors, array extracted on capacitance
     - met
   * - zvs
     - at most 0.3
     - V
     - 1.475
     - 1.195
     - 1.131
     - 1.273
     - 1.536
     - transistors, array extracted on capacitance
     - missed, pending
   * - vcas_ripple
     - at most 50
     - mV
     - 29.83
     - 22.8
     - 29.93
     - 23.19
     - 38.93
     - transistors, array extracted on capacitance
     - met
   * - vdrv_ripple
     - at most 50
     - mV
     - 23.25
     - 16.24
     - 20.22
     - 16.48
     - 32.46
     - transistors, array extracted on capacitance
     - met
   * - lv_drain
     - at most 1.3
     - V
     - 1.353
     - 1.158
     - 1.214
     - 1.182
     - 1.558
     - transistors, array extracted on capacitance
     - missed, pending
   * - gate_pd
     - at most 0.1
     - V
     - 0.001446
     - 0.001645
     - 0.002039
     - 0.001512
     - 0.001485
     - transistors, array extracted on capacitance
     - met
   * - det_step_min
     - at least 1
     - mV
     - 2.086
     - 4.062
     - 3.959
     - 5.111
     - 1.948
     - transistors, array extracted on capacitance
     - met
   * - det_ripple
     - at most 0.3
     - mV
     - 0.08282
     - 0.07265
     - 0.09606
     - 0.09959
     - 0.2058
     - transistors, array extracted on capacitance
     - met
   * - det_stress
     - at most 1.3
     - V
     - 0.8934
     - 0.8283
     - 0.8398
     - 0.8629
     - 0.9675
     - transistors, array extracted on capacitance
     - met
   * - model_steps
     - at least 0.05
     - dB
     - 0.1989
     - 0.1532
     - 0.1841
     - 0.1698
     - 0.1992
     - model fitted to the transistors, array extracted on capacitance
     - met
   * - tm_det_steps
     - at least 31
     -  
     - 31
     -  
     -  
     -  
     -  
     - transistors, array extracted on capacitance
     - met
   * - tm_last
     - at least 1
     -  
     - 1
     -  
     -  
     -  
     -  
     - transistors, array extracted on capacitance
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
     - -0.03721 to -0.02629 (30 runs)
     - -0.04357 to -0.02778 (30 runs)
     - -0.02498 to -0.01913 (30 runs)
     - layout extracted with wire resistance, reduced
     - met
   * - q_drain
     - at least 30
     -  
     - 120.9
     - 24.47
     - 134.6
     - layout extracted with wire resistance, reduced
     - missed, pending
   * - q_output
     - at least 1.2
     -  
     - 1.18
     - 0.622
     - 1.876
     - layout extracted with wire resistance, reduced
     - missed, pending

.. results end

Model, EVM, test mode and flow
------------------------------

model/hulvar_model.py solves the Class-E network per code with parameters that the model bench
fits at each corner from runs of the switch, the driver and the array as wired in the core. The
bench then runs the core on transistors at ten codes. In the CI run of commit 48169a3 (.ci/run in a
fresh clone, 8 cores, array extracted on capacitance) the largest difference in output power was
0.41 dB at tt, 0.46 dB at ss_hot, 0.24 dB at ss_hot_bcs, 0.48 dB at ss_cold and 0.22 dB at ff_cold,
against 0.5 dB, and the smallest step of the fitted table was 0.15 dB.

The EVM is taken from pi/4-DQPSK at 600 ksps with root-raised-cosine shaping (roll-off 0.35),
500 symbols from a fixed seed. The envelope is sampled at 16 samples per symbol, so the code is
updated at 9.6 MHz. Its peak is scaled onto the amplitude of the top code, and each sample takes
the code whose fitted amplitude is nearest. The phase path is ideal apart from the fitted phase of
the chosen code, and the receiver applies the matched filter. The same run gave an EVM of -27.4,
-29.4, -29.1, -30.2 and -24.6 dB (tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold), against -16 dB. The
ACPR, taken as the power in the worse 800 kHz band next to the +-400 kHz main channel over the power
in the main channel, was -25.6, -27.2, -27.0, -27.9 and -23.1 dB. The core on transistors under 16
code changes that this signal picks, each held for 104 ns (``make modulated``, commit 9ed0c1c, array
extracted on capacitance, outside CI), differs from the fitted table by an EVM of -33.4 dB at tt and
-36.7 dB at ss_hot after one common gain.

The test-mode run at tt (system_full, logic at 80 MHz, same run) stepped through all 32 codes.
Output power and DET rose at all 31 steps, with a smallest DET step of 2.05 mV, and LAST rose once,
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
top code holds the 8 dBm floor at every corner, with 0.06 dB to spare at ss_hot on the array
extracted on capacitance (CI run of commit 48169a3, transistors, as are the figures below) and
0.05 dB on its full resistive extraction (table in Results). The array's drain cells reach a Q of
24.5 at ss_hot against the 30 of row q_drain, and its output cells 0.62 at ss_hot and 1.18 at tt
against the 1.2 of row q_output (arrayac with wire resistance). The lv switch's drain, the array
plates just after a code step and the detector's hold after a falling step miss their project rows.

Zero-voltage switching holds at code 31 at ff_cold alone, where the drain is at 0.29 V when the
switch turns on. At every other corner and code the drain turns on above the 0.3 V of row zvs, at
1.13 to 1.54 V at code 0 and at 0.36 V (ss_hot_bcs), 0.48 V (tt) and about 0.6 V (ss_hot, ss_cold)
at the top codes (sweep, CI run of commit 48169a3, curve above). The row is out of reach in this
network. The large C_s that the top power needs loads the drain at code 0 beyond what ZVS allows,
and with the switch's loss the top code is most efficient about 0.5 V off ZVS.
The lv switch's drain (the node under the cascode) rises above the 1.3 V that the lv devices are
held to at each turn-off at the top codes. In steady operation at code 31 it peaks at 1.35 V at tt,
above 1.3 V for 50 ps of each 1.11 ns period, and at 1.56 V at ff_cold, above 1.3 V for 110 ps of
each period (10 %). It stays below 1.3 V at the slow corners and at code 0 (top bench, CI run of
commit 48169a3). A code step down from code 31 lifts it further for a few periods (1.65 V at
ff_cold, fall bench, schematic array). The rows lv_drain, lv_drain_sweep, lv_drain_wake and
lv_drain_fall stand unmet, because no fixed cascode bias from the macro's rails keeps both the
slow corner's output power and the fast corner's stress.

Each drain plate of the array has a precharge follower from VDRV. After a step down from code 31
the drain plates stay above 0.2 V from 7.0 ns on at ff_cold and 10.5 ns at tt, but at the slow
corners, where VDRV is 1.08 V, they take about 20 ns and still touch -0.04 V (fall bench, array
drawn and extracted on capacitance). The output plates have no follower, because one cost 0.044 dB
of pout_top at ss_hot, and they recover on their 50 kohm bias. Rows plate_recovery_ns,
plate_low_settled, fall_plate_recovery_ns and fall_plate_low_settled stay open. The first dip below
ground after each opening remains, and rows plate_low and fall_plate_low, whose windows open at the
line's edge, are out of reach.

Power-down current is 5.3 uA at ff_cold and 85 C, over the 2 uA stretch goal.
