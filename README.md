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
           C_sh: switch drain + fixed 2.0 pF MIM + C_s bottom plates + 31 switched drain MIMs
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
that run signoff/hulvar.toml simulated the enable gate, driver, switch and detector as schematics
(transistor netlists with junction areas and estimated wire loads) and the array as its extracted
layout on capacitance alone, so the From column, which is signoff's own marking, reads schematic
there. In signoff/hulvar_array.toml every figure is from the array extracted with its wire
resistance.

Since that run the core benches simulate the array with its wire resistance, as the lumped netlist
that `make merged` writes (layout/merge.py --lumped). On the top bench at ss_hot and ss_hot_bcs it
agrees with the full resistive extraction within 0.002 dB of pout_top, 0.05 points of eta_top and
0.003 dB of range, and its code-31 transient takes 1.45 times as long as on the capacitance-only
merge (Design notes, Reduced resistive netlist). The capacitance-only merge read 0.64
points of eta_top and 0.10 dB of range above the resistive array at ss_hot (0.45 points and 0.09 dB
at ss_hot_bcs), so the tables below read that much high on those rows until the next CI run, and
the table after them gives the top bench on the full resistive extraction.

The later CI run of commit 85e1aad (.ci/run in a fresh clone, empty HOME, 8 cores, 6978 s wall
and 45,206 s user CPU, core benches on the lumped resistive array) ran every bench of
signoff/hulvar.toml but ended SIGNOFF FAIL: signoff read the out_of_reach attempt sentences as file
paths and stopped judging, so its faults and signoff/hulvar_array.toml did not run (mended since by
record files under doc/attempts/, not rerun). Its transistor figures, array extracted with wire
resistance: pout_top 9.239 / 8.051 / 8.105 / 8.572 / 10.019 dBm, eta_top 41.99 / 39.22 / 35.58 /
43.27 / 42.10 %, range 9.907 / 7.058 / 7.221 / 7.729 / 10.764 dB (tt, ss_hot, ss_hot_bcs, ss_cold,
ff_cold), all met; model_agreement (model fitted to those transistors) 0.442 / 0.547 / 0.219 /
0.603 / 0.217 dB, missed at ss_hot and ss_cold and now in signoff/pending. The table below is
still that of the CI run of commit 48169a3.

<!-- results begin -->
Run: the CI run of commit 48169a3 (.ci/run in a fresh clone, 8 cores, 4014 s).

hulvar.toml: signoff 1.6c, verdict OPEN.

| Row | Limit | Unit | tt | ss_hot | ss_hot_bcs | ss_cold | ff_cold | From | Status |
|---|---|---|---|---|---|---|---|---|---|
| pout_top | at least 8 | dBm | 9.236 | 8.062 | 8.116 | 8.573 | 10.01 | transistors, array extracted on capacitance | met |
| eta_top | at least 35 | % | 42.56 | 39.84 | 35.96 | 43.96 | 42.58 | transistors, array extracted on capacitance | met |
| range | at least 7 | dB | 10.13 | 7.16 | 7.306 | 7.84 | 10.92 | transistors, array extracted on capacitance | met |
| vpeak | at most 3.6 | V | 2.266 | 2.085 | 2.221 | 2.179 | 2.403 | transistors, array extracted on capacitance | met |
| vpeak_wake | at most 3.6 | V | 2.51 | 2.267 | 2.351 | 2.409 | 2.667 | transistors, array extracted on capacitance | met |
| wake | at most 200 | ns | 2.222 | 3.333 | 3.333 | 3.333 | 2.222 | transistors, array extracted on capacitance | met |
| detector | at least 31 |  | 31 | 31 | 31 | 31 | 31 | transistors, array extracted on capacitance | met |
| ptotal_top | at most 45 | mW | 26.1 |  |  |  |  | transistors, array extracted on capacitance | met |
| evm | at most -16 | dB | -27.4 | -29.4 | -29.07 | -30.18 | -24.61 | model fitted to the transistors, array extracted on capacitance | stretch, met |
| pd_current | at most 2 | uA | 1.042 | 0.1054 | 0.1053 | 0.1054 | 5.343 | transistors, array extracted on capacitance | stretch, missed |
| function_full | at least 31 |  | 31 |  |  |  |  | transistors, array extracted on capacitance | met |
| function | at least 4 |  | 4 | 4 | 4 | 4 | 4 | transistors, array extracted on capacitance | met |
| det_startup | at most 200 | ns | 12.89 | 15.27 | 13.29 | 16.8 | 11.04 | transistors, array extracted on capacitance | met |
| model_agreement | at most 0.5 | dB | 0.4106 | 0.464 | 0.2429 | 0.4799 | 0.2163 | model fitted to the transistors, array extracted on capacitance | met |
| logic_bench | at most 0 |  | 0 |  |  |  |  | RTL in Icarus | met |
| logic_reset | at most 0 |  | 0 |  |  |  |  | RTL in Icarus | met |
| slack_slow | at least 0 | ns | 0.34 |  |  |  |  | routed layout | met |
| slack_fast | at least 0 | ns | 0.1106 |  |  |  |  | routed layout | met |
| route_violations | at most 0 |  | 0 |  |  |  |  | routed layout | met |
| det_fall_high | at least 1 | mV | 8.667 | 4.655 |  |  |  | transistors, array extracted on capacitance | met |
| det_fall_low | at least 1 | mV | 1.992 | 3.908 |  |  |  | transistors, array extracted on capacitance | met |
| det_hold | at most 0.3 | mV | 0.6635 | 0.7921 |  |  |  | transistors, array extracted on capacitance | missed, pending |
| pout_steps | at least 31 |  | 31 | 31 | 31 | 31 | 31 | transistors, array extracted on capacitance | met |
| plate_high | at most 3.3 | V | 2.676 | 2.486 | 2.561 | 2.561 | 2.841 | transistors, array extracted on capacitance | met |
| plate_low | at least 0.2 | V | -0.6175 | -0.5841 | -0.6091 | -0.6119 | -0.4612 | transistors, array extracted on capacitance | missed, pending |
| wake_plate_high | at most 3.3 | V | 2.905 | 2.64 | 2.675 | 2.763 | 3.085 | transistors, array extracted on capacitance | met |
| wake_plate_low | at least 0.2 | V | 0.5033 | 0.5733 | 0.5929 | 0.5386 | 0.5119 | transistors, array extracted on capacitance | met |
| fall_plate_low | at least 0.2 | V | -0.5015 | -0.328 | -0.3127 | -0.3622 | -0.5482 | transistors, array extracted on capacitance | missed, pending |
| fall_vpeak | at most 3.6 | V | 2.145 | 1.869 | 1.997 | 1.949 | 2.391 | transistors, array extracted on capacitance | met |
| zvs | at most 0.3 | V | 1.475 | 1.195 | 1.131 | 1.273 | 1.536 | transistors, array extracted on capacitance | missed, pending |
| vcas_ripple | at most 50 | mV | 29.83 | 22.8 | 29.93 | 23.19 | 38.93 | transistors, array extracted on capacitance | met |
| vdrv_ripple | at most 50 | mV | 23.25 | 16.24 | 20.22 | 16.48 | 32.46 | transistors, array extracted on capacitance | met |
| lv_drain | at most 1.3 | V | 1.353 | 1.158 | 1.214 | 1.182 | 1.558 | transistors, array extracted on capacitance | missed, pending |
| gate_pd | at most 0.1 | V | 0.001446 | 0.001645 | 0.002039 | 0.001512 | 0.001485 | transistors, array extracted on capacitance | met |
| det_step_min | at least 1 | mV | 2.086 | 4.062 | 3.959 | 5.111 | 1.948 | transistors, array extracted on capacitance | met |
| det_ripple | at most 0.3 | mV | 0.08282 | 0.07265 | 0.09606 | 0.09959 | 0.2058 | transistors, array extracted on capacitance | met |
| det_stress | at most 1.3 | V | 0.8934 | 0.8283 | 0.8398 | 0.8629 | 0.9675 | transistors, array extracted on capacitance | met |
| model_steps | at least 0.05 | dB | 0.1989 | 0.1532 | 0.1841 | 0.1698 | 0.1992 | model fitted to the transistors, array extracted on capacitance | met |
| tm_det_steps | at least 31 |  | 31 |  |  |  |  | transistors, array extracted on capacitance | met |
| tm_last | at least 1 |  | 1 |  |  |  |  | transistors, array extracted on capacitance | met |

hulvar_array.toml: signoff 1.6c, verdict OPEN.

| Row | Limit | Unit | tt | ss_hot | ff_cold | From | Status |
|---|---|---|---|---|---|---|---|
| cp_dnl | at least -0.5 | LSB | -0.03721 to -0.02629 (30 runs) | -0.04357 to -0.02778 (30 runs) | -0.02498 to -0.01913 (30 runs) | layout extracted with wire resistance, reduced | met |
| q_drain | at least 30 |  | 120.9 | 24.47 | 134.6 | layout extracted with wire resistance, reduced | missed, pending |
| q_output | at least 1.2 |  | 1.18 | 0.622 | 1.876 | layout extracted with wire resistance, reduced | missed, pending |
<!-- results end -->

The top bench on the array with its wire resistance, `signoff sim` of a scratch copy of
signoff/hulvar.toml whose array cell sets `parasitics = "rc"` and no reduced netlist, so signoff
simulates its own full resistive extraction (the drawing of commit 59b88a4, before the plate
precharge followers were drawn, and the network of commit 719ed16):

| Corner | pout_top (dBm) | eta_top (%) | range (dB) |
|---|---|---|---|
| tt | 9.241 | 41.97 | 9.885 |
| ss_hot | 8.052 | 39.20 | 7.059 |
| ss_hot_bcs | 8.109 | 35.51 | 7.211 |
| ss_cold | 8.572 | 43.26 | 7.726 |
| ff_cold | 10.03 | 42.06 | 10.75 |

Every binding row of the top bench holds at every corner on the resistive array, with 0.05 dB of
pout_top at ss_hot, 0.51 points of eta_top at ss_hot_bcs and 0.06 dB of range at ss_hot to spare.

Zero-voltage switching (row zvs, drain at most 0.3 V at switch turn-on) holds at code 31 at
ff_cold alone, at 0.29 V, in the sweep of the CI run of commit 48169a3. Everywhere else the drain
turns on higher. At code 0 it is 1.13 V (ss_hot_bcs) to 1.54 V (ff_cold), and it falls with the
code to 0.36 V (ss_hot_bcs), 0.48 V (tt) and about 0.6 V (ss_hot and ss_cold) at the top codes.
The row stands out of reach with three recorded attempts. ZVS at code 0 needs C_s under about 8 to
9 pF, which costs pout_top at ss_hot far more than its 0.06 dB margin, and the ideal network's top
code is most efficient about 0.5 V off ZVS (design notes, section ZVS against the binding rows).

C_s has its bottom plates on PA_D, and their estimated 93 fF to the substrate is taken from the
fixed C_sh until C_s is drawn. The top bench at ss_hot and ss_hot_bcs moved by at most 0.03 points
and 0.002 dB (design notes, section C_s bottom plates on PA_D).

## Blocks

| File | Block |
|---|---|
| spice/hulvar_enable.spice | carrier gate AND(RFIN, EN), VGATE and OFF for the array, detector enable |
| spice/hulvar_driver.spice | four-stage tapered lv inverter driver |
| spice/hulvar_switch.spice | 1.8 mm sg13_lv NMOS under a 2 mm sg13_hv NMOS, hv gate on VCAS |
| spice/hulvar_cell.spice | one array cell: output MIM and drain MIM, each with an hv switch and rppd plate bias, gates pulled to VSS by OFF |
| spice/hulvar_array.spice | 31 cells with every size on the instance line, drain steps from the ZVS schedule (generated by design/array.py, which reads C_s from the core) |
| layout/hulvar_array.tcl | the array drawn in Magic from the kit's generators, with the sizes that design/array.py writes |
| layout/merge.py | reduces the array's extractions: the capacitance-only one, the resistive one with finger groups behind their spreading resistance and series wires folded (for the array's configuration), and the lumped resistive one with every wire node folded and each net a tree of its device terminals (for the core benches) |
| layout/merge_check.py | compares each reduced resistive netlist's admittance at RFOUT and PA_D with the extraction's (layout/merge_check.sp), two ngspice runs at a time |
| spice/hulvar_detector.spice | source-follower peak detector on RFOUT for test mode |
| spice/hulvar_core.spice | the blocks with C_s (two MIM units, bottom plates on PA_D), the fixed C_sh MIM and 156 pF of decoupling on VCAS and VDRV |
| rtl/hulvar_ctrl.sv | code register, registered 5-to-31 thermometer decoder, EN clock gate, test-mode sequencer |
| design/classe.py | sub-optimum Class-E design set with finite DC feed, the per-code ZVS schedule, the ZVS shunt capacitance at code 0 against C_s and the top code's trade of turn-on voltage against efficiency |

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
with pip, and the sign-off command `signoff`, which the project does not contain. `signoff` is the project's sign-off: only a run whose last line is
SIGNOFF PASS is signed off. While rows stay in `signoff/pending`, a run ends SIGNOFF OPEN.

On a fresh machine two commands do all the set-up:

    make sim      # the top bench at tt on the extracted array, through signoff sim
    make test     # every test under tests/

Each installs the Python packages that it imports (numpy, and pytest for `make test`) with pip, or
stops with one line that names what is missing. The first `make sim` draws and extracts the array
(about four minutes), then the top bench takes about 70 s of one core; `make sim BENCH=sweep
CORNER=ss_hot` runs another bench or corner, with its runs in build/sim.

| Command | What it does |
|---|---|
| `make sim` | one bench (BENCH, default top) at one corner (CORNER, default tt) through `signoff sim signoff/hulvar.toml`, after the build it needs |
| `make test` | the test command: builds the RTL for co-simulation, then runs every test under tests/ |
| `make plots` | redraws the datasheet's curves from a sign-off run (RUN, default build/signoff/hulvar; LABEL names it in the plots), installing matplotlib if it is missing |
| `make array` | regenerates the array netlist and fails if the committed copy differs |
| `make layout` | draws the array (build/layout/hulvar_array.gds) |
| `make merged` | extracts the array on capacitance alone and with its wire resistance (`signoff extract`), writes the capacitance-only merge and the three reduced resistive netlists, and fails when a reduced netlist's admittance at 900 MHz moves by more than 1 % (conductance 2 %) |
| `make modulated` | runs the core under a code sequence from the EVM's signal at tt and ss_hot and compares each code interval with the model's table, outside CI (build/modulated) |
| `make layout-plot` | redraws doc/hulvar_array.png |
| `make signoff` | builds the layout and the merged extraction, then `signoff run` on every configuration in signoff/, side by side, and prints each one's output once all have ended |
| `bash .ci/run` | CI: installs, builds, tests and signs off |

The CI run of commit 48169a3 (`time bash .ci/run` in a fresh clone with an empty HOME, 8 cores)
took 4014 s, about 67 minutes, with 24,670 s (411 minutes) of user CPU time: 2490 s for the benches
of signoff/hulvar.toml, 565 s for its four faults, 540 s for the array's 90 arrayac runs (30
mismatch samples at each of three corners) and 82 s for its layout fault, with the build, the
extractions and the tests before them. That is inside CI's two hours on 8 cores, but neither near
the 30 minutes aimed at nor within the 12,000 s of user CPU time that a 2-core machine would need to
finish in two hours. The sweep (ten runs, since vpeak repeats it at 0.84 V), the wake-up deck, the
two down-sweeps and the test-mode run hold most of the core benches' time. The model bench runs its
ten core runs five at a time, which cut it from 285 s to 166 s at tt (`signoff sim` of the model
bench before and after commit 3e2a9f2, extracted array, same figures).

Benches are plain ngspice decks under bench/, driven by `signoff`; `signoff sim signoff/hulvar.toml
BENCH --corner tt` runs one while designing. bench/post.py turns each run's traces into figures.
The characterisation decks in bench/char/ run outside sign-off with `bench/char/run.sh`.

The datasheet (doc/datasheet.rst) gives the ports, the operation, the results table and the curves,
drawn by doc/plots.py (`make plots`, which installs matplotlib, so CI does not) from the CI run of commit 48169a3 (.ci/run in a fresh clone, 8 cores, array extracted on capacitance). doc/hulvar_array.png shows one end of the drawn array (``make layout-plot``).

## Open items

Everything not yet met or not yet built is listed in `signoff/pending`, which CI prints. Design
notes are in doc/design_notes.rst and the design review in doc/design_review.rst.
