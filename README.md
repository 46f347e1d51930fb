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
           C_sh: switch drain + fixed 2.1 pF MIM + 31 switched drain MIMs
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
with junction areas and estimated wire loads) and the array is the extracted layout on capacitance
alone, so the From column, which is signoff's own marking, reads schematic there. In
signoff/hulvar_array.toml every figure is from the array extracted with its wire resistance.

The core benches do not see the array's wire resistance in CI. Its reduced resistive netlist gives
the top bench's figures within 0.005 dB of the full resistive extraction, but takes the core benches
about twice as long, more than CI's two hours allow. The capacitance-only merge reads 0.64 points of
eta_top and 0.10 dB of range above the full resistive extraction at ss_hot (0.45 points and 0.09 dB
at ss_hot_bcs), so the binding figures on the resistive array are recorded apart (`make top-rc`,
the table below).

<!-- results begin -->
Run: the CI run of commit e78473e (.ci/run in a fresh clone, 8 cores, 3458 s).

hulvar.toml: signoff 1.6c, verdict OPEN.

| Row | Limit | Unit | tt | ss_hot | ss_hot_bcs | ss_cold | ff_cold | From | Status |
|---|---|---|---|---|---|---|---|---|---|
| pout_top | at least 8 | dBm | 9.265 | 8.078 | 8.138 | 8.592 | 10.05 | transistors, extracted array | met |
| eta_top | at least 35 | % | 42.52 | 39.87 | 35.81 | 44 | 42.47 | transistors, extracted array | met |
| range | at least 7 | dB | 10.15 | 7.186 | 7.321 | 7.854 | 10.95 | transistors, extracted array | met |
| vpeak | at most 3.6 | V | 2.269 | 2.084 | 2.224 | 2.178 | 2.415 | transistors, extracted array | met |
| vpeak_wake | at most 3.6 | V | 2.51 | 2.26 | 2.349 | 2.408 | 2.652 | transistors, extracted array | met |
| wake | at most 200 | ns | 2.222 | 3.333 | 3.333 | 3.333 | 2.222 | transistors, extracted array | met |
| detector | at least 31 |  | 31 | 31 | 31 | 31 | 31 | transistors, extracted array | met |
| ptotal_top | at most 45 | mW | 26.25 |  |  |  |  | transistors, extracted array | met |
| evm | at most -16 | dB | -27.45 | -29.56 | -29.17 | -30.32 | -24.62 | model fitted to the transistors, extracted array | stretch, met |
| pd_current | at most 2 | uA | 1.042 | 0.1054 | 0.1053 | 0.1054 | 5.343 | transistors, extracted array | stretch, missed |
| function_full | at least 31 |  | 31 |  |  |  |  | transistors, extracted array | met |
| function | at least 4 |  | 4 | 4 | 4 | 4 | 4 | transistors, extracted array | met |
| det_startup | at most 200 | ns | 12.89 | 15.27 | 13.29 | 16.8 | 11.04 | transistors, extracted array | met |
| model_agreement | at most 0.5 | dB | 0.4038 | 0.4495 | 0.248 | 0.4561 | 0.2128 | model fitted to the transistors, extracted array | met |
| logic_bench | at most 0 |  | 0 |  |  |  |  | RTL in Icarus | met |
| logic_reset | at most 0 |  | 0 |  |  |  |  | RTL in Icarus | met |
| slack_slow | at least 0 | ns | 0.34 |  |  |  |  | routed layout | met |
| slack_fast | at least 0 | ns | 0.1106 |  |  |  |  | routed layout | met |
| route_violations | at most 0 |  | 0 |  |  |  |  | routed layout | met |
| det_fall_high | at least 1 | mV | 8.759 | 4.695 |  |  |  | transistors, extracted array | met |
| det_fall_low | at least 1 | mV | 2.007 | 3.922 |  |  |  | transistors, extracted array | met |
| det_hold | at most 0.3 | mV | 0.6618 | 0.7945 |  |  |  | transistors, extracted array | missed, pending |
| pout_steps | at least 31 |  | 31 | 31 | 31 | 31 | 31 | transistors, extracted array | met |
| plate_high | at most 3.3 | V | 2.684 | 2.489 | 2.569 | 2.565 | 2.857 | transistors, extracted array | met |
| plate_low | at least 0.2 | V | -0.622 | -0.5891 | -0.6151 | -0.6177 | -0.4682 | transistors, extracted array | missed, pending |
| wake_plate_high | at most 3.3 | V | 2.912 | 2.642 | 2.679 | 2.767 | 3.082 | transistors, extracted array | met |
| wake_plate_low | at least 0.2 | V | 0.5057 | 0.5787 | 0.5986 | 0.5404 | 0.5138 | transistors, extracted array | met |
| fall_plate_low | at least 0.2 | V | -0.515 | -0.339 | -0.3244 | -0.3683 | -0.567 | transistors, extracted array | missed, pending |
| fall_vpeak | at most 3.6 | V | 2.151 | 1.868 | 2.001 | 1.949 | 2.402 | transistors, extracted array | met |
| zvs | at most 0.3 | V | 1.465 | 1.188 | 1.116 | 1.266 | 1.522 | transistors, extracted array | missed, pending |
| vcas_ripple | at most 50 | mV | 29.54 | 22.56 | 29.62 | 22.94 | 38.59 | transistors, extracted array | met |
| vdrv_ripple | at most 50 | mV | 23.07 | 16.07 | 20.02 | 16.3 | 32.26 | transistors, extracted array | met |
| lv_drain | at most 1.3 | V | 1.355 | 1.159 | 1.217 | 1.182 | 1.564 | transistors, extracted array | missed, pending |
| gate_pd | at most 0.1 | V | 0.001466 | 0.001662 | 0.002069 | 0.001529 | 0.001502 | transistors, extracted array | met |
| det_step_min | at least 1 | mV | 2.102 | 4.079 | 4.01 | 5.148 | 1.96 | transistors, extracted array | met |
| det_ripple | at most 0.3 | mV | 0.08284 | 0.07302 | 0.09571 | 0.09972 | 0.2066 | transistors, extracted array | met |
| det_stress | at most 1.3 | V | 0.8933 | 0.8283 | 0.8397 | 0.864 | 0.9673 | transistors, extracted array | met |
| model_steps | at least 0.05 | dB | 0.1987 | 0.1583 | 0.1841 | 0.1738 | 0.1999 | model fitted to the transistors, extracted array | met |
| tm_det_steps | at least 31 |  | 31 |  |  |  |  | transistors, extracted array | met |
| tm_last | at least 1 |  | 1 |  |  |  |  | transistors, extracted array | met |

hulvar_array.toml: signoff 1.6c, verdict PASS.

| Row | Limit | Unit | tt | ss_hot | ff_cold | From | Status |
|---|---|---|---|---|---|---|---|
| cp_dnl | at least -0.5 | LSB | -0.01261 to -0.004036 (30 runs) |  |  | extracted layout | met |
<!-- results end -->

The top bench on the array with its wire resistance, `signoff sim` of a scratch copy of
signoff/hulvar.toml whose array cell sets `parasitics = "rc"` and no reduced netlist, so signoff
simulates its own full resistive extraction (the drawing of commit 59b88a4 and the network of commit
719ed16, both unchanged since):

| Corner | pout_top (dBm) | eta_top (%) | range (dB) |
|---|---|---|---|
| tt | 9.241 | 41.97 | 9.885 |
| ss_hot | 8.052 | 39.20 | 7.059 |
| ss_hot_bcs | 8.109 | 35.51 | 7.211 |
| ss_cold | 8.572 | 43.26 | 7.726 |
| ff_cold | 10.03 | 42.06 | 10.75 |

Every binding row of the top bench holds at every corner on the resistive array, with 0.05 dB of
pout_top at ss_hot, 0.51 points of eta_top at ss_hot_bcs and 0.06 dB of range at ss_hot to spare.

## Blocks

| File | Block |
|---|---|
| spice/hulvar_enable.spice | carrier gate AND(RFIN, EN), VGATE and OFF for the array, detector enable |
| spice/hulvar_driver.spice | four-stage tapered lv inverter driver |
| spice/hulvar_switch.spice | 1.8 mm sg13_lv NMOS under a 2 mm sg13_hv NMOS, hv gate on VCAS |
| spice/hulvar_cell.spice | one array cell: output MIM and drain MIM, each with an hv switch and rppd plate bias, gates pulled to VSS by OFF |
| spice/hulvar_array.spice | 31 cells with every size on the instance line, drain steps from the ZVS schedule (generated by design/array.py) |
| layout/hulvar_array.tcl | the array drawn in Magic from the kit's generators, with the sizes that design/array.py writes |
| layout/merge.py | reduces the array's extractions: the capacitance-only one for the core benches, and the resistive one (finger groups behind their spreading resistance, series wires folded) for the array's configuration and make top-rc |
| layout/merge_check.py | compares a reduced resistive netlist's admittance at RFOUT and PA_D with the extraction's (layout/merge_check.sp) |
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
| `make merged` | extracts the array on capacitance alone and with its wire resistance (`signoff extract`), writes the capacitance-only merge that the core benches simulate and the two reduced resistive netlists, and fails when a reduced netlist's admittance at 900 MHz moves by more than 1 % (conductance 2 %) |
| `make top-rc` | runs the top bench at the five corners with the reduced resistive netlist of the array, outside CI (build/top_rc) |
| `make layout-plot` | redraws doc/hulvar_array.png |
| `make signoff` | builds the layout and the merged extraction, then `signoff run` on every configuration in signoff/ |
| `bash .ci/run` | CI: installs, builds, tests and signs off |

The CI run of commit e78473e (fresh clone, 8 cores) took 3458 s, about
58 minutes: 2621 s for the benches of signoff/hulvar.toml, 503 s for its four faults and
190 s for the array's configuration, with the build and the tests before them. That is under the
60 minutes allowed but not near the 30 minutes aimed at. The bench runs hold about 18,000 CPU seconds (from their files' times),
most of them the 32-code sweep (ten runs, since vpeak repeats it at 0.84 V) and the wake-up deck.
The model bench runs its ten core runs five at a time, which cut it from 285 s to 166 s at tt
(`signoff sim` of the model bench before and after commit 3e2a9f2, extracted array, same figures).

Benches are plain ngspice decks under bench/, driven by `signoff`; `signoff sim signoff/hulvar.toml
BENCH --corner tt` runs one while designing. bench/post.py turns each run's traces into figures.
The characterisation decks in bench/char/ run outside sign-off with `bench/char/run.sh`.

The datasheet (doc/datasheet.rst) gives the ports, the operation, the results table and the curves,
drawn by doc/plots.py (which needs matplotlib, not installed by CI) from the CI run of commit e78473e (.ci/run in a fresh clone, 8 cores). doc/hulvar_array.png shows one end of the drawn array (``make layout-plot``).

## Open items

Everything not yet met or not yet built is listed in `signoff/pending`, which CI prints. Design
notes are in doc/design_notes.rst and the design review in doc/design_review.rst.
