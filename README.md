# hulvar

hulvar is a 900 MHz Class-E power amplifier macro on IHP SG13G2 for the transmitter of a
duty-cycled wireless body-area-network chip. A 5-bit amplitude code switches a thermometer-coded
array of MIM capacitors in the output network, so the load seen by the switch moves with the code
(dynamic load modulation) and the drain supply needs no modulator. The drain supply runs from 0.76 to
0.84 V, the driver supply from 1.08 to 1.32 V, over 0 to 85 C.

```
 VPA (board) --[bond wire 2 nH, Q 60]--+ PA_D
                                       |
 RFIN, EN -> enable (AND) -> driver -> switch (lv under hv, hv gate on VCAS)
                                       |
           C_sh: switch drain + fixed 2.4 pF MIM + 31 switched drain MIMs
                                       |
                                     C_s 15.6 pF
                                       |
                                       + RFOUT ---- 50 ohm load
                                       |      \---- peak detector -> DET (test mode)
           C_p: 31 switched output MIMs of 1.35 pF, to VSS

 CLK, RST_N, EN, CODE[4:0], TM, STEP -> hulvar_ctrl (code register, sequencer, decoder) -> TH[30:0], DET_EN, LAST
```

Code 31 opens every output MIM and closes every drain MIM; each code step below it closes one output
MIM and opens one drain MIM, so output power falls while the shunt capacitance at the drain follows.

## Results

The tables are written by `doc/results.py` from the reports of the sign-off run that they name. In
signoff/hulvar.toml the enable gate, driver, switch and detector are schematics (transistor netlists
with junction areas and estimated wire loads) and the array is the extracted layout, so the From
column, which is signoff's own marking, reads schematic there. In signoff/hulvar_array.toml every
figure is from the extracted array.

<!-- results begin -->
Run: the CI run of commit ece570e (.ci/run in a fresh clone) for signoff/hulvar.toml and signoff run of signoff/hulvar_array.toml at commit a271015 in the same clone, which predate the model, the sequencer and the flow; rows added since read not run, and their figures from signoff sim runs are given in doc/datasheet.rst and doc/design_notes.rst.

hulvar.toml: signoff 1.6c, verdict OPEN.

| Row | Limit | Unit | tt | ss_hot | ss_hot_bcs | ss_cold | ff_cold | From | Status |
|---|---|---|---|---|---|---|---|---|---|
| pout_top | at least 8 | dBm | 8.705 | 7.617 | 7.708 | 8.048 | 9.448 | transistors, extracted array | missed, pending |
| eta_top | at least 35 | % | 43.02 | 40.74 | 36.8 | 44.55 | 42.7 | transistors, extracted array | met |
| range | at least 7 | dB | 10.26 | 7.261 | 7.491 | 7.984 | 11.09 | transistors, extracted array | met |
| vpeak | at most 3.6 | V | 2.179 | 2.017 | 2.172 | 2.091 | 2.315 | transistors, extracted array | met |
| vpeak_wake | at most 3.6 | V | 2.478 | 2.205 | 2.31 | 2.341 | 2.628 | transistors, extracted array | met |
| wake | at most 200 | ns | 2.222 | 3.333 | 3.333 | 3.333 | 2.222 | transistors, extracted array | met |
| detector | at least 31 |  | 31 | 31 | 31 | 31 | 31 | transistors, extracted array | met |
| ptotal_top | at most 45 | mW | 23.65 |  |  |  |  | transistors, extracted array | met |
| evm | at most -16 | dB |  |  |  |  |  |  | stretch |
| pd_current | at most 2 | uA | 1.042 | 0.1054 | 0.1053 | 0.1054 | 5.343 | transistors, extracted array | stretch |
| function_full | at least 31 |  | 31 |  |  |  |  | transistors, extracted array | met |
| function | at least 4 |  | 4 | 4 | 4 | 4 | 4 | transistors, extracted array | met |
| det_startup | at most 200 | ns | 12.89 | 15.27 | 13.29 | 16.8 | 11.04 | transistors, extracted array | met |
| model_agreement | at most 0.5 | dB |  |  |  |  |  |  | missed, pending |
| logic_bench | at most 0 |  | 0 |  |  |  |  | RTL in Icarus | met |
| logic_reset | at most 0 |  | 0 |  |  |  |  | RTL in Icarus | met |
| slack_slow | at least 0 | ns |  |  |  |  |  |  | missed, pending |
| slack_fast | at least 0 | ns |  |  |  |  |  |  | missed, pending |
| route_violations | at most 0 |  |  |  |  |  |  |  | missed, pending |
| det_fall_high | at least 1 | mV | 7.259 | 4.242 |  |  |  | transistors, extracted array | met |
| det_fall_low | at least 1 | mV | 1.834 | 3.338 |  |  |  | transistors, extracted array | met |
| det_hold | at most 0.3 | mV | 0.6633 | 0.7739 |  |  |  | transistors, extracted array | missed, pending |
| pout_steps | at least 31 |  | 31 | 31 | 31 | 31 | 31 | transistors, extracted array | met |
| plate_high | at most 3.3 | V | 2.538 | 2.38 | 2.454 | 2.437 | 2.683 | transistors, extracted array | met |
| plate_low | at least 0.2 | V | -0.6402 | -0.5902 | -0.6147 | -0.6176 | -0.4335 | transistors, extracted array | missed, pending |
| wake_plate_high | at most 3.3 | V | 2.798 | 2.543 | 2.566 | 2.668 | 2.952 | transistors, extracted array | met |
| wake_plate_low | at least 0.2 | V | 0.4883 | 0.5702 | 0.5828 | 0.5387 | 0.5035 | transistors, extracted array | met |
| fall_plate_low | at least 0.2 | V | -0.5097 | -0.3458 | -0.3319 | -0.3687 | -0.5619 | transistors, extracted array | missed, pending |
| fall_vpeak | at most 3.6 | V | 2.065 | 1.807 | 1.949 | 1.87 | 2.325 | transistors, extracted array | met |
| zvs | at most 0.3 | V | 1.468 | 1.232 | 1.136 | 1.311 | 1.502 | transistors, extracted array | missed, pending |
| vcas_ripple | at most 50 | mV | 29.41 | 22.62 | 29.77 | 22.86 | 38.29 | transistors, extracted array | met |
| vdrv_ripple | at most 50 | mV | 23.83 | 16.84 | 20.86 | 17.08 | 33.03 | transistors, extracted array | met |
| lv_drain | at most 1.3 | V | 1.306 | 1.125 | 1.185 | 1.138 | 1.5 | transistors, extracted array | missed, pending |
| gate_pd | at most 0.1 | V | 0.001432 | 0.001639 | 0.002032 | 0.001508 | 0.001492 | transistors, extracted array | met |
| det_step_min | at least 1 | mV | 1.922 | 3.49 | 3.409 | 4.346 | 1.795 | transistors, extracted array | met |
| det_ripple | at most 0.3 | mV | 0.07516 | 0.06324 | 0.0922 | 0.08513 | 0.1916 | transistors, extracted array | met |
| det_stress | at most 1.3 | V | 0.893 | 0.8281 | 0.8394 | 0.8343 | 0.9767 | transistors, extracted array | met |
| model_steps | at least 0.05 | dB |  |  |  |  |  |  | not run |
| tm_det_steps | at least 31 |  |  |  |  |  |  |  | not run |
| tm_last | at least 1 |  |  |  |  |  |  |  | not run |

hulvar_array.toml: signoff 1.6c, verdict PASS.

| Row | Limit | Unit | tt | ss_hot | ff_cold | From | Status |
|---|---|---|---|---|---|---|---|
| cp_dnl | at least -0.5 | LSB | -0.01118 to -0.005372 (30 runs) |  |  | extracted layout | met |
<!-- results end -->

## Blocks

| File | Block |
|---|---|
| spice/hulvar_enable.spice | carrier gate AND(RFIN, EN), VGATE and OFF for the array, detector enable |
| spice/hulvar_driver.spice | four-stage tapered lv inverter driver |
| spice/hulvar_switch.spice | 1.8 mm sg13_lv NMOS under a 2 mm sg13_hv NMOS, hv gate on VCAS |
| spice/hulvar_cell.spice | one array cell: output MIM and drain MIM, each with an hv switch and rppd plate bias, gates pulled to VSS by OFF |
| spice/hulvar_array.spice | 31 cells with every size on the instance line, drain steps from the ZVS schedule (generated by design/array.py) |
| layout/hulvar_array.tcl | the array drawn in Magic from the kit's generators, with the sizes that design/array.py writes |
| layout/merge.py | merges the extracted array's parallel fingers and resistor legs for the core benches |
| spice/hulvar_detector.spice | source-follower peak detector on RFOUT for test mode |
| spice/hulvar_core.spice | the blocks with C_s (two MIM units), the fixed C_sh MIM and 156 pF of decoupling on VCAS and VDRV |
| rtl/hulvar_ctrl.sv | code register, registered 5-to-31 thermometer decoder, EN clock gate, test-mode sequencer |
| design/classe.py | sub-optimum Class-E design set with finite DC feed, and the per-code ZVS schedule |

## Ports

| Port | Type | Notes |
|---|---|---|
| RFIN | in | 900 MHz carrier at VDRV level; rests low when stopped |
| EN | in | high to run; low opens the switch and every array switch and gates the logic clock |
| DET_EN | in | detector enable from the logic (test mode) |
| TH[30:0] | in | thermometer lines from hulvar_ctrl |
| PA_D | inout | hv cascode drain, bonded to VPA |
| RFOUT | out | to the 50 ohm load |
| DET | out | detector level, loaded by 5 pF at the tester |
| VDRV | supply | 1.08 to 1.32 V |
| VCAS | supply | 1.5 V bench rail |
| VSS | ground | |

### Control logic

hulvar_ctrl runs on CLK, at up to 80 MHz, through the kit's clock-gate cell, so EN low freezes it.
Every output is registered. The benches clock it at 40 MHz in normal mode and at 80 MHz in test
mode.

| Port | Type | Notes |
|---|---|---|
| CLK | in | logic clock, gated by EN |
| RST_N | in | asynchronous reset, released after two clock edges |
| EN | in | clock enable |
| CODE[4:0] | in | amplitude code, registered while test mode is off |
| TM | in | test mode, through a two-stage synchroniser |
| STEP | in | tester strobe through a two-stage synchroniser, whose rising edge steps the code in test mode |
| TH[30:0] | out | thermometer lines, TH[i] high when the code exceeds i |
| DET_EN | out | detector enable, high in test mode |
| LAST | out | high while code 31 is applied in test mode |

In normal mode CODE is registered on each clock edge and reaches TH on the next one. On the
synchronised rising edge of TM the sequencer clears the code and raises DET_EN, then waits sixteen
clocks (200 ns at 80 MHz, the limit of the detector's start-up row det_startup). Each synchronised rising edge
of STEP after the wait steps the code by one, up to 31, and the new code reaches TH on the third
clock edge after the first one that samples STEP high. STEP edges seen during the wait are dropped,
as is a STEP that is already high at entry. STEP must stay high and low for at least one clock each,
so its shortest period is two clocks (25 ns at 80 MHz). The wait counts running clocks only, so a tester that takes EN low
in test mode must leave and enter test mode again to give the detector a fresh wait. Reset in test
mode with TM held high enters test mode again after the synchronisers refill.

## Building and testing

The project needs ngspice 45 with d_cosim and Icarus support, Icarus Verilog 13, Magic, netgen and
KLayout (with its Python module under `$PYTHON_EXE`), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3
with numpy and pytest, and the sign-off command `signoff`, which the project does not contain. `signoff` is the project's sign-off: only a run whose last line is
SIGNOFF PASS is signed off. While rows stay in `signoff/pending`, a run ends SIGNOFF OPEN.

| Command | What it does |
|---|---|
| `make test` | the test command: builds the RTL for co-simulation, then runs every test under tests/ |
| `make array` | regenerates the array netlist and fails if the committed copy differs |
| `make layout` | draws the array (build/layout/hulvar_array.gds) |
| `make merged` | extracts the array with `signoff extract` and writes the merged netlist that the core benches simulate |
| `make layout-plot` | redraws doc/hulvar_array.png |
| `make signoff` | builds the layout and the merged extraction, then `signoff run` on every configuration in signoff/ |
| `bash .ci/run` | CI: installs, builds, tests and signs off |

In the CI run of commit ece570e (fresh clone, 8 cores) the sign-off of signoff/hulvar.toml took
2859 s (2648 s for the benches, 211 s for the faults), and the whole run took about 55 minutes, over
the 30 minutes aimed at. Since then the model bench (about 4.5 minutes of one core per corner, run
again under its planted fault), the flow bench (about 50 s) and the test-mode run have been added.
The test-mode run took 1566 s of analysis time at tt with the logic at 40 MHz, and the logic now
runs at 80 MHz there, which took 877 s (`signoff sim`, commit efe1b8b). No whole CI run of the
current revision has been timed yet.

Benches are plain ngspice decks under bench/, driven by `signoff`; `signoff sim signoff/hulvar.toml
BENCH --corner tt` runs one while designing. bench/post.py turns each run's traces into figures.
The characterisation decks in bench/char/ run outside sign-off with `bench/char/run.sh`.

The datasheet (doc/datasheet.rst) gives the ports, the operation, the results table and the curves,
drawn by doc/plots.py (which needs matplotlib, not installed by CI) from the runs that each plot
names. doc/hulvar_array.png shows one end of the drawn array (``make layout-plot``).

## Open items

Everything not yet met or not yet built is listed in `signoff/pending`, which CI prints. Design
notes are in doc/design_notes.rst and the design review in doc/design_review.rst.
