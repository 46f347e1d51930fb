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
signoff/hulvar.toml are simulated on the transistor netlists of every block with the extracted
array, except the model rows (model fitted to those netlists), the logic rows (RTL in Icarus) and
the flow rows (routed layout). The array's own configuration is on the extracted layout.

.. results begin


Run: the CI run of commit e78473e (.ci/run in a fresh clone, 8 cores, 3458 s).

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
     - 9.265
     - 8.078
     - 8.138
     - 8.592
     - 10.05
     - transistors, extracted array
     - met
   * - eta_top
     - at least 35
     - %
     - 42.52
     - 39.87
     - 35.81
     - 44
     - 42.47
     - transistors, extracted array
     - met
   * - range
     - at least 7
     - dB
     - 10.15
     - 7.186
     - 7.321
     - 7.854
     - 10.95
     - transistors, extracted array
     - met
   * - vpeak
     - at most 3.6
     - V
     - 2.269
     - 2.084
     - 2.224
     - 2.178
     - 2.415
     - transistors, extracted array
     - met
   * - vpeak_wake
     - at most 3.6
     - V
     - 2.51
     - 2.26
     - 2.349
     - 2.408
     - 2.652
     - transistors, extracted array
     - met
   * - wake
     - at most 200
     - ns
     - 2.222
     - 3.333
     - 3.333
     - 3.333
     - 2.222
     - transistors, extracted array
     - met
   * - detector
     - at least 31
     -  
     - 31
     - 31
     - 31
     - 31
     - 31
     - transistors, extracted array
     - met
   * - ptotal_top
     - at most 45
     - mW
     - 26.25
     -  
     -  
     -  
     -  
     - transistors, extracted array
     - met
   * - evm
     - at most -16
     - dB
     - -27.45
     - -29.56
     - -29.17
     - -30.32
     - -24.62
     - model fitted to the transistors, extracted array
     - stretch, met
   * - pd_current
     - at most 2
     - uA
     - 1.042
     - 0.1054
     - 0.1053
     - 0.1054
     - 5.343
     - transistors, extracted array
     - stretch, missed
   * - function_full
     - at least 31
     -  
     - 31
     -  
     -  
     -  
     -  
     - transistors, extracted array
     - met
   * - function
     - at least 4
     -  
     - 4
     - 4
     - 4
     - 4
     - 4
     - transistors, extracted array
     - met
   * - det_startup
     - at most 200
     - ns
     - 12.89
     - 15.27
     - 13.29
     - 16.8
     - 11.04
     - transistors, extracted array
     - met
   * - model_agreement
     - at most 0.5
     - dB
     - 0.4038
     - 0.4495
     - 0.248
     - 0.4561
     - 0.2128
     - model fitted to the transistors, extracted array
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
     - 8.759
     - 4.695
     -  
     -  
     -  
     - transistors, extracted array
     - met
   * - det_fall_low
     - at least 1
     - mV
     - 2.007
     - 3.922
     -  
     -  
     -  
     - transistors, extracted array
     - met
   * - det_hold
     - at most 0.3
     - mV
     - 0.6618
     - 0.7945
     -  
     -  
     -  
     - transistors, extracted array
     - missed, pending
   * - pout_steps
     - at least 31
     -  
     - 31
     - 31
     - 31
     - 31
     - 31
     - transistors, extracted array
     - met
   * - plate_high
     - at most 3.3
     - V
     - 2.684
     - 2.489
     - 2.569
     - 2.565
     - 2.857
     - transistors, extracted array
     - met
   * - plate_low
     - at least 0.2
     - V
     - -0.622
     - -0.5891
     - -0.6151
     - -0.6177
     - -0.4682
     - transistors, extracted array
     - missed, pending
   * - wake_plate_high
     - at most 3.3
     - V
     - 2.912
     - 2.642
     - 2.679
     - 2.767
     - 3.082
     - transistors, extracted array
     - met
   * - wake_plate_low
     - at least 0.2
     - V
     - 0.5057
     - 0.5787
     - 0.5986
     - 0.5404
     - 0.5138
     - transistors, extracted array
     - met
   * - fall_plate_low
     - at least 0.2
     - V
     - -0.515
     - -0.339
     - -0.3244
     - -0.3683
     - -0.567
     - transistors, extracted array
     - missed, pending
   * - fall_vpeak
     - at most 3.6
     - V
     - 2.151
     - 1.868
     - 2.001
     - 1.949
     - 2.402
     - transistors, extracted array
     - met
   * - zvs
     - at most 0.3
     - V
     - 1.465
     - 1.188
     - 1.116
     - 1.266
     - 1.522
     - transistors, extracted array
     - missed, pending
   * - vcas_ripple
     - at most 50
     - mV
     - 29.54
     - 22.56
     - 29.62
     - 22.94
     - 38.59
     - transistors, extracted array
     - met
   * - vdrv_ripple
     - at most 50
     - mV
     - 23.07
     - 16.07
     - 20.02
     - 16.3
     - 32.26
     - transistors, extracted array
     - met
   * - lv_drain
     - at most 1.3
     - V
     - 1.355
     - 1.159
     - 1.217
     - 1.182
     - 1.564
     - transistors, extracted array
     - missed, pending
   * - gate_pd
     - at most 0.1
     - V
     - 0.001466
     - 0.001662
     - 0.002069
     - 0.001529
     - 0.001502
     - transistors, extracted array
     - met
   * - det_step_min
     - at least 1
     - mV
     - 2.102
     - 4.079
     - 4.01
     - 5.148
     - 1.96
     - transistors, extracted array
     - met
   * - det_ripple
     - at most 0.3
     - mV
     - 0.08284
     - 0.07302
     - 0.09571
     - 0.09972
     - 0.2066
     - transistors, extracted array
     - met
   * - det_stress
     - at most 1.3
     - V
     - 0.8933
     - 0.8283
     - 0.8397
     - 0.864
     - 0.9673
     - transistors, extracted array
     - met
   * - model_steps
     - at least 0.05
     - dB
     - 0.1987
     - 0.1583
     - 0.1841
     - 0.1738
     - 0.1999
     - model fitted to the transistors, extracted array
     - met
   * - tm_det_steps
     - at least 31
     -  
     - 31
     -  
     -  
     -  
     -  
     - transistors, extracted array
     - met
   * - tm_last
     - at least 1
     -  
     - 1
     -  
     -  
     -  
     -  
     - transistors, extracted array
     - met

hulvar_array.toml: signoff 1.6c, verdict PASS.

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
     - -0.01261 to -0.004036 (30 runs)
     -  
     -  
     - extracted layout
     - met

.. results end

Model, EVM, test mode and flow
------------------------------

model/hulvar_model.py solves the Class-E network per code with parameters that the model bench
fits at each corner from runs of the switch, the driver and the array as wired in the core. The
bench then runs the core on transistors at ten codes. In the CI run of commit e78473e (.ci/run in a fresh clone, 8 cores) the largest difference in
output power was 0.40 dB at tt, 0.45 dB at ss_hot, 0.25 dB at ss_hot_bcs, 0.46 dB at ss_cold and
0.21 dB at ff_cold, against 0.5 dB, and the smallest step of the fitted table was 0.16 dB.

The EVM is taken from pi/4-DQPSK at 600 ksps with root-raised-cosine shaping (roll-off 0.35),
500 symbols from a fixed seed. The envelope is sampled at 16 samples per symbol, so the code is
updated at 9.6 MHz. Its peak is scaled onto the amplitude of the top code, and each sample takes
the code whose fitted amplitude is nearest. The phase path is ideal apart from the fitted phase of
the chosen code, and the receiver applies the matched filter. The same run gave an EVM of -27.5,
-29.6, -29.2, -30.3 and -24.6 dB (tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold), against -16 dB. The
ACPR, taken as the power in the worse 800 kHz band next to the +-400 kHz main channel over the power
in the main channel, was -25.7, -27.3, -27.1, -28.0 and -23.1 dB.

The test-mode run at tt (system_full, logic at 80 MHz, same run) stepped through all 32 codes.
Output power and DET rose at all 31 steps, with a smallest DET step of 2.07 mV, and LAST rose once,
on the edge that applied code 31. The stock OpenROAD flow closes hulvar_ctrl at 80 MHz with
0.340 ns of slack at the slow corner and 0.111 ns at the fast corner (5 % derate) and no routing
violation.

Curves
------

.. image:: curves_power.png

.. image:: curves_efficiency_detector.png

.. image:: curves_drain.png

.. image:: curves_model.png

.. image:: hulvar_array.png

Limits of this revision
-----------------------

The rows still open are listed in signoff/pending with their best figures. Output power at the
top code holds the 8 dBm floor at every corner with the extracted array, with 0.08 dB to spare at
ss_hot (CI run of commit e78473e, transistors with the extracted array, as are the figures below). Zero-voltage switching does not hold at the low codes, and the lv switch's drain, the array
plates just after a code step and the detector's hold after a falling step miss their project rows.
Power-down current is 5.3 uA at ff_cold and 85 C, over the 2 uA stretch goal.
