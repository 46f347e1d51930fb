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
           C_sh: switch drain + fixed 1.8 pF MIM + C_s bottom plates + 31 switched drain MIMs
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
(transistor netlists with junction areas and estimated wire loads) and the array as its extraction
with wire resistance, reduced to the lumped netlist that `make merged` writes (layout/merge.py
--lumped), so the From column, which is signoff's own marking, reads schematic there. In
signoff/hulvar_array.toml every figure is from the array's full extraction with its wire resistance.

The lumped netlist agrees with the full resistive extraction on the top bench at ss_hot and
ss_hot_bcs within 0.001 dB of pout_top and 0.03 points of eta_top, and reads 0.03 to 0.05 dB less
range (the CI run of commit a430a87 against `signoff sim` of the full extraction at the same
commit); the table after the results gives the top bench on the full extraction.
`signoff extract` gives a different resistive netlist of the same GDS on each run (27,054 and
27,273 resistors in two runs of `signoff extract layout/extract.toml` at commit 8437ef3), so the
extracted figures move from build to build: the CI run of commit 8437ef3, whose layout has the
same geometry as a430a87's, read range_vpa_high 7.010 / 7.046 dB against 7.026 / 7.061 dB and
range 7.173 against 7.186 dB at ss_hot (design notes, Extraction that differs from run to run).
The sweep, wake, down-sweep, fall and system benches run at a 20 ps maximum step, the top, model and
test-mode benches at 10 ps (design notes, CI time). bench/steps.py writes the sweep and down-sweep
decks from one timing, which bench/post.py reads.

<!-- results begin -->
Run: the CI run of commit a430a87 (.ci/run in a fresh clone, empty HOME, 8 cores, 3810 s wall, 23,062 s user CPU).

hulvar.toml: signoff 1.6c, verdict OPEN.

| Row | Limit | Unit | tt | ss_hot | ss_hot_bcs | ss_cold | ff_cold | From | Status |
|---|---|---|---|---|---|---|---|---|---|
| pout_top | at least 8 | dBm | 9.254 | 8.011 | 8.035 | 8.571 | 10.03 | transistors, array extracted with wire resistance, lumped | met |
| eta_top | at least 35 | % | 41.57 | 38.77 | 35.16 | 42.82 | 41.69 | transistors, array extracted with wire resistance, lumped | met |
| range | at least 7 | dB | 9.97 | 7.186 | 7.28 | 7.88 | 10.81 | transistors, array extracted with wire resistance, lumped | met |
| vpeak | at most 3.6 | V | 2.275 | 2.087 | 2.216 | 2.191 | 2.41 | transistors, array extracted with wire resistance, lumped | met |
| vpeak_wake | at most 3.6 | V | 2.497 | 2.274 | 2.355 | 2.432 | 2.677 | transistors, array extracted with wire resistance, lumped | met |
| wake | at most 200 | ns | 2.222 | 3.333 | 3.333 | 3.333 | 2.222 | transistors, array extracted with wire resistance, lumped | met |
| detector | at least 31 |  | 31 | 31 | 31 | 31 | 31 | transistors, array extracted with wire resistance, lumped | met |
| ptotal_top | at most 45 | mW | 26.81 |  |  |  |  | transistors, array extracted with wire resistance, lumped | met |
| evm | at most -16 | dB | -27.87 | -28.53 | -28.81 | -28.84 | -25.96 | model fitted to the transistors, array extracted with wire resistance, lumped | stretch, met |
| pd_current | at most 2 | uA | 1.046 | 0.1074 | 0.1074 | 0.1074 | 5.364 | transistors, array extracted with wire resistance, lumped | stretch, missed |
| function_full | at least 31 |  | 31 |  |  |  |  | transistors, array extracted with wire resistance, lumped | met |
| function | at least 4 |  | 4 | 4 | 4 | 4 | 4 | transistors, array extracted with wire resistance, lumped | met |
| det_startup | at most 200 | ns | 18.86 | 20.36 | 17.66 | 22.95 | 16.44 | transistors, array extracted with wire resistance, lumped | met |
| model_agreement | at most 0.5 | dB | 0.2824 | 0.3471 | 0.2794 | 0.3851 | 0.4975 | model fitted to the transistors, array extracted with wire resistance, lumped | met |
| logic_bench | at most 0 |  | 0 |  |  |  |  | RTL in Icarus | met |
| logic_reset | at most 0 |  | 0 |  |  |  |  | RTL in Icarus | met |
| slack_slow | at least 0 | ns | 0.34 |  |  |  |  | routed layout | met |
| slack_fast | at least 0 | ns | 0.1106 |  |  |  |  | routed layout | met |
| route_violations | at most 0 |  | 0 |  |  |  |  | routed layout | met |
| det_fall_high | at least 1 | mV | 9.196 | 5.084 |  |  |  | transistors, array extracted with wire resistance, lumped | met |
| det_fall_low | at least 1 | mV | 2.2 | 4.041 |  |  |  | transistors, array extracted with wire resistance, lumped | met |
| det_hold | at most 0.3 | mV | 0.5622 | 0.9704 |  |  |  | transistors, array extracted with wire resistance, lumped | missed, pending |
| range_vpa_high | at least 7 | dB |  | 7.026 | 7.061 |  |  | transistors, array extracted with wire resistance, lumped | met |
| pout_steps | at least 31 |  | 31 | 31 | 31 | 31 | 31 | transistors, array extracted with wire resistance, lumped | met |
| plate_high | at most 3.3 | V | 2.685 | 2.484 | 2.557 | 2.566 | 2.852 | transistors, array extracted with wire resistance, lumped | met |
| plate_low | at least 0.2 | V | -0.6876 | -0.5772 | -0.5964 | -0.6104 | -0.9196 | transistors, array extracted with wire resistance, lumped | missed, pending |
| plate_recovery_ns | at most 10 | ns | 65.87 | 68.34 | 43.86 | 72.77 | 59.63 | transistors, array extracted with wire resistance, lumped | missed, pending |
| plate_low_settled | at least 0.2 | V | -0.407 | -0.3848 | -0.3207 | -0.4182 | -0.4347 | transistors, array extracted with wire resistance, lumped | missed, pending |
| fall_plate_recovery_ns | at most 10 | ns | 11.95 | 23.85 | 21.3 | 24.11 | 7.639 | transistors, array extracted with wire resistance, lumped | missed, pending |
| fall_plate_low_settled | at least 0.2 | V | 0.1351 | -0.06781 | -0.05445 | -0.03928 | 0.3468 | transistors, array extracted with wire resistance, lumped | missed, pending |
| wake_plate_high | at most 3.3 | V | 2.901 | 2.654 | 2.684 | 2.774 | 3.101 | transistors, array extracted with wire resistance, lumped | met |
| wake_plate_low | at least 0.2 | V | 0.5706 | 0.6428 | 0.6748 | 0.6096 | 0.5512 | transistors, array extracted with wire resistance, lumped | met |
| fall_plate_low | at least 0.2 | V | -0.254 | -0.2095 | -0.1999 | -0.2304 | -0.2662 | transistors, array extracted with wire resistance, lumped | missed, pending |
| fall_vpeak | at most 3.6 | V | 2.16 | 1.867 | 1.988 | 1.953 | 2.405 | transistors, array extracted with wire resistance, lumped | met |
| zvs | at most 0.3 | V | 1.402 | 1.133 | 1.048 | 1.214 | 1.449 | transistors, array extracted with wire resistance, lumped | missed, pending |
| vcas_ripple | at most 50 | mV | 29.03 | 22.01 | 28.89 | 22.46 | 37.99 | transistors, array extracted with wire resistance, lumped | met |
| vdrv_ripple | at most 50 | mV | 23.4 | 16.29 | 20.35 | 16.55 | 32.86 | transistors, array extracted with wire resistance, lumped | met |
| lv_drain | at most 1.3 | V | 1.366 | 1.164 | 1.22 | 1.192 | 1.571 | transistors, array extracted with wire resistance, lumped | missed, pending |
| lv_drain_sweep | at most 1.3 | V | 1.368 | 1.17 | 1.222 | 1.194 | 1.57 | transistors, array extracted with wire resistance, lumped | missed, pending |
| lv_drain_wake | at most 1.3 | V | 1.475 | 1.265 | 1.3 | 1.313 | 1.707 | transistors, array extracted with wire resistance, lumped | missed, pending |
| lv_drain_fall | at most 1.3 | V | 1.361 | 1.168 | 1.221 | 1.192 | 1.566 | transistors, array extracted with wire resistance, lumped | missed, pending |
| gate_pd | at most 0.1 | V | 0.001548 | 0.00173 | 0.002125 | 0.001602 | 0.001628 | transistors, array extracted with wire resistance, lumped | met |
| det_step_min | at least 1 | mV | 2.213 | 4.076 | 4.025 | 5.08 | 2.064 | transistors, array extracted with wire resistance, lumped | met |
| det_ripple | at most 0.3 | mV | 0.1194 | 0.07985 | 0.1241 | 0.0965 | 0.129 | transistors, array extracted with wire resistance, lumped | met |
| det_stress | at most 1.3 | V | 0.9021 | 0.8158 | 0.8351 | 0.9107 | 1.039 | transistors, array extracted with wire resistance, lumped | met |
| model_steps | at least 0.05 | dB | 0.2034 | 0.1644 | 0.1821 | 0.187 | 0.2043 | transistors, array extracted with wire resistance, lumped | met |
| tm_det_steps | at least 31 |  | 31 |  |  |  |  | transistors, array extracted with wire resistance, lumped | met |
| tm_last | at least 1 |  | 1 |  |  |  |  | transistors, array extracted with wire resistance, lumped | met |

hulvar_array.toml: signoff 1.6c, verdict OPEN.

| Row | Limit | Unit | tt | ss_hot | ff_cold | From | Status |
|---|---|---|---|---|---|---|---|
| cp_dnl | at least -0.5 | LSB | -0.04557 to -0.02903 (30 runs) | -0.06059 to -0.034 (30 runs) | -0.02841 to -0.01932 (30 runs) | layout extracted with wire resistance, reduced | met |
| q_drain | at least 30 |  | 110.2 | 23.7 | 147.4 | layout extracted with wire resistance, reduced | missed, pending |
| q_output | at least 1.2 |  | 1.179 | 0.6219 | 1.875 | layout extracted with wire resistance, reduced | missed, pending |
<!-- results end -->

The top bench on the array with its wire resistance, `signoff sim` of a scratch copy of
signoff/hulvar.toml whose array cell names the full resistive extraction that `make extract` writes,
with no reduction (commit a430a87, RFIN from the carrier buffer). The last
column is range with the drain supply at 0.84 V, which row range_vpa_high holds at ss_hot and
ss_hot_bcs:

| Corner | pout_top (dBm) | eta_top (%) | range (dB) | range at VPA 0.84 V (dB) |
|---|---|---|---|---|
| tt | 9.254 | 41.54 | 9.963 | 9.979 |
| ss_hot | 8.011 | 38.74 | 7.222 | 7.076 |
| ss_hot_bcs | 8.035 | 35.13 | 7.315 | 7.109 |
| ss_cold | 8.571 | 42.79 | 7.932 | 7.763 |
| ff_cold | 10.035 | 41.67 | 10.799 | 10.799 |

Every binding row of the top bench holds at every corner on the resistive array, with 0.011 dB of
pout_top at ss_hot, 0.13 points of eta_top at ss_hot_bcs and 0.076 dB of range at ss_hot with the
drain supply at 0.84 V to spare.

Zero-voltage switching (row zvs, drain at most 0.3 V at switch turn-on) holds only at the top codes
of the fast corner and of slow transistors with small passives in the sweep of the CI run of commit
a430a87: code 31 at ff_cold (0.20 V) and codes 30 and 31 at ss_hot_bcs (0.28 and 0.26 V). The
drain turns on at 1.05 V (ss_hot_bcs) to 1.45 V (ff_cold) at code 0, and at code 31 at 0.36 V (tt)
and 0.46 to 0.48 V (ss_hot, ss_cold). The row stands out of reach with three recorded attempts.
ZVS at code 0 needs C_s under about 8 to 9 pF, which costs pout_top at ss_hot far more than its
0.011 dB margin, and the ideal network's top code is most efficient about 0.5 V off ZVS (design
notes, section ZVS against the binding rows).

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
| RFIN | in | 900 MHz carrier at VDRV level from a kit logic buffer (sg13g2_buf_4) on a VDRV-level supply, for which the figures hold; rests low when stopped |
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
mode. A code written while EN is low reaches TH two CLK periods after EN rises, and four after a
reset, because the reset synchroniser also runs on the gated clock. The 200 ns wake-up therefore
needs CLK of at least about 10 MHz, and 20 MHz for the first enable after a reset. The wake figures
are for a code already on TH.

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
clocks (200 ns at 80 MHz, the limit of row det_startup). Row det_startup times the start-up of the
detector's bias reference (its current within 10 % of its final value, with no carrier), not of DET.
DET itself settles later, as the detector's hold capacitor charges, so DET is read only after the
sequencer's wait. Each synchronised rising edge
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

The CI run of commit a430a87 (`time bash .ci/run` in a fresh clone with an empty HOME, 8 cores,
nothing else running) took 3810 s, about 64 minutes, with 23,062 s of user CPU time. The two
configurations ran side by side: signoff/hulvar.toml took 3027 s for its benches and 413 s for its
four faults, and signoff/hulvar_array.toml 458 s for its 93 arrayac runs beside DRC, LVS,
extraction and its layout fault, with the build, the extractions and the tests before them. That is
inside CI's two hours on 8 cores, but not within the 12,000 s of user CPU time that a 2-core
machine needs to finish in two hours (ci_budget in signoff/pending). A core transient costs about
1.1 s of CPU per simulated nanosecond, half of it in the array's gate logic, and sign-off simulates
about 23,000 ns of core transient; the design notes (CI time, Where a Newton iteration goes) give
the analysis and the reductions tried. The CI run of commit 4908faa ran the same benches on the
array before its ground strap moved 2.5 um off PA_D and took 4304 s and 25,484 s; what made the
difference of about 2,400 s was not measured.

Benches are plain ngspice decks under bench/, driven by `signoff`; `signoff sim signoff/hulvar.toml
BENCH --corner tt` runs one while designing. Every bench that runs the carrier drives RFIN from the
kit buffer of bench/lib/carrier.inc, fed by a pulse with 50 ps edges through 50 ohm. bench/post.py turns each run's traces into figures.
The characterisation decks in bench/char/ run outside sign-off with `bench/char/run.sh`.

The datasheet (doc/datasheet.rst) gives the ports, the operation, the results table and the curves,
drawn by doc/plots.py (`make plots`, which installs matplotlib, so CI does not) from the CI run of commit a430a87 (.ci/run in a fresh clone, 8 cores, array extracted with its wire resistance, lumped). doc/hulvar_array.png shows one end of the drawn array (``make layout-plot``).

## Open items

Everything not yet met or not yet built is listed in `signoff/pending`, which CI prints. Design
notes are in doc/design_notes.rst and the design review in doc/design_review.rst.
