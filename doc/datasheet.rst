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


Run: the CI run of commit ece570e (.ci/run in a fresh clone) for signoff/hulvar.toml and signoff run of signoff/hulvar_array.toml at commit a271015 in the same clone, which predate the model, the sequencer and the flow; rows added since read not run, and their figures from signoff sim runs are given in doc/datasheet.rst and doc/design_notes.rst.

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
     - 8.705
     - 7.617
     - 7.708
     - 8.048
     - 9.448
     - transistors, extracted array
     - missed, pending
   * - eta_top
     - at least 35
     - %
     - 43.02
     - 40.74
     - 36.8
     - 44.55
     - 42.7
     - transistors, extracted array
     - met
   * - range
     - at least 7
     - dB
     - 10.26
     - 7.261
     - 7.491
     - 7.984
     - 11.09
     - transistors, extracted array
     - met
   * - vpeak
     - at most 3.6
     - V
     - 2.179
     - 2.017
     - 2.172
     - 2.091
     - 2.315
     - transistors, extracted array
     - met
   * - vpeak_wake
     - at most 3.6
     - V
     - 2.478
     - 2.205
     - 2.31
     - 2.341
     - 2.628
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
     - 23.65
     -  
     -  
     -  
     -  
     - transistors, extracted array
     - met
   * - evm
     - at most -16
     - dB
     -  
     -  
     -  
     -  
     -  
     -  
     - stretch
   * - pd_current
     - at most 2
     - uA
     - 1.042
     - 0.1054
     - 0.1053
     - 0.1054
     - 5.343
     - transistors, extracted array
     - stretch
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
     -  
     -  
     -  
     -  
     -  
     -  
     - missed, pending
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
     -  
     -  
     -  
     -  
     -  
     -  
     - missed, pending
   * - slack_fast
     - at least 0
     - ns
     -  
     -  
     -  
     -  
     -  
     -  
     - missed, pending
   * - route_violations
     - at most 0
     -  
     -  
     -  
     -  
     -  
     -  
     -  
     - missed, pending
   * - det_fall_high
     - at least 1
     - mV
     - 7.259
     - 4.242
     -  
     -  
     -  
     - transistors, extracted array
     - met
   * - det_fall_low
     - at least 1
     - mV
     - 1.834
     - 3.338
     -  
     -  
     -  
     - transistors, extracted array
     - met
   * - det_hold
     - at most 0.3
     - mV
     - 0.6633
     - 0.7739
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
     - 2.538
     - 2.38
     - 2.454
     - 2.437
     - 2.683
     - transistors, extracted array
     - met
   * - plate_low
     - at least 0.2
     - V
     - -0.6402
     - -0.5902
     - -0.6147
     - -0.6176
     - -0.4335
     - transistors, extracted array
     - missed, pending
   * - wake_plate_high
     - at most 3.3
     - V
     - 2.798
     - 2.543
     - 2.566
     - 2.668
     - 2.952
     - transistors, extracted array
     - met
   * - wake_plate_low
     - at least 0.2
     - V
     - 0.4883
     - 0.5702
     - 0.5828
     - 0.5387
     - 0.5035
     - transistors, extracted array
     - met
   * - fall_plate_low
     - at least 0.2
     - V
     - -0.5097
     - -0.3458
     - -0.3319
     - -0.3687
     - -0.5619
     - transistors, extracted array
     - missed, pending
   * - fall_vpeak
     - at most 3.6
     - V
     - 2.065
     - 1.807
     - 1.949
     - 1.87
     - 2.325
     - transistors, extracted array
     - met
   * - zvs
     - at most 0.3
     - V
     - 1.468
     - 1.232
     - 1.136
     - 1.311
     - 1.502
     - transistors, extracted array
     - missed, pending
   * - vcas_ripple
     - at most 50
     - mV
     - 29.41
     - 22.62
     - 29.77
     - 22.86
     - 38.29
     - transistors, extracted array
     - met
   * - vdrv_ripple
     - at most 50
     - mV
     - 23.83
     - 16.84
     - 20.86
     - 17.08
     - 33.03
     - transistors, extracted array
     - met
   * - lv_drain
     - at most 1.3
     - V
     - 1.306
     - 1.125
     - 1.185
     - 1.138
     - 1.5
     - transistors, extracted array
     - missed, pending
   * - gate_pd
     - at most 0.1
     - V
     - 0.001432
     - 0.001639
     - 0.002032
     - 0.001508
     - 0.001492
     - transistors, extracted array
     - met
   * - det_step_min
     - at least 1
     - mV
     - 1.922
     - 3.49
     - 3.409
     - 4.346
     - 1.795
     - transistors, extracted array
     - met
   * - det_ripple
     - at most 0.3
     - mV
     - 0.07516
     - 0.06324
     - 0.0922
     - 0.08513
     - 0.1916
     - transistors, extracted array
     - met
   * - det_stress
     - at most 1.3
     - V
     - 0.893
     - 0.8281
     - 0.8394
     - 0.8343
     - 0.9767
     - transistors, extracted array
     - met
   * - model_steps
     - at least 0.05
     - dB
     -  
     -  
     -  
     -  
     -  
     -  
     - not run
   * - tm_det_steps
     - at least 31
     -  
     -  
     -  
     -  
     -  
     -  
     -  
     - not run
   * - tm_last
     - at least 1
     -  
     -  
     -  
     -  
     -  
     -  
     -  
     - not run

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
     - -0.01118 to -0.005372 (30 runs)
     -  
     -  
     - extracted layout
     - met

.. results end

Model, EVM, test mode and flow
------------------------------

model/hulvar_model.py solves the Class-E network per code with parameters that the model bench
fits at each corner from runs of the switch, the driver and the array as wired in the core. The
bench then runs the core on transistors at ten codes. From ``signoff sim signoff/hulvar.toml model``
(commits 689a402 to 4a75a6e, one run per corner), the largest difference in output power was
0.34 dB at tt, 0.41 dB at ss_hot, 0.21 dB at ss_hot_bcs, 0.43 dB at ss_cold and 0.18 dB at
ff_cold, against 0.5 dB.

The EVM is taken from pi/4-DQPSK at 600 ksps with root-raised-cosine shaping (roll-off 0.35),
500 symbols from a fixed seed. The envelope is sampled at 16 samples per symbol, so the code is
updated at 9.6 MHz. Its peak is scaled onto the amplitude of the top code, and each sample takes
the code whose fitted amplitude is nearest. The phase path is ideal apart from the fitted phase of
the chosen code, and the receiver applies the matched filter. The same runs gave an EVM of -30.6,
-31.6, -32.2, -33.3 and -26.8 dB (tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold), against -16 dB. The
ACPR, taken as the power in the worse 800 kHz band next to the +-400 kHz main channel over the power
in the main channel, was -28.7, -29.3, -29.8, -30.9 and -25.3 dB.

The test-mode run at tt (system_full with the logic at 80 MHz, ``signoff sim`` at commit efe1b8b)
stepped through all 32 codes. Output power and DET rose at all 31 steps, with a smallest DET step of
1.91 mV, and LAST rose once, on the edge that applied code 31. The stock OpenROAD flow closes
hulvar_ctrl at 80 MHz with 0.340 ns of slack at the slow corner and 0.111 ns at the fast corner
(5 % derate) and no routing violation (flow script run before commit efe1b8b).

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
top code is 7.6 dBm at ss_hot and 7.7 dBm at ss_hot_bcs with the extracted array, under the
8 dBm floor. Zero-voltage switching does not hold at the low codes, and the lv switch's drain, the
array plates just after a code step and the detector's hold after a falling step miss their
project rows. Power-down current is 5.3 uA at ff_cold and 85 C, over the 2 uA stretch goal.
