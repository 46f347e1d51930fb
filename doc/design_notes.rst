Design notes
============

These notes keep the characterisation that set the first cut, and every design failure met on the
way with its cause and fix. Every figure names the run that made it. Figures come from the
schematic (transistor netlists with junction areas and estimated wire loads) unless they are marked
as coming from the core with the extracted array, which the sections on the drawn array, on output
power with the extracted array, on the crossings and on test mode are.

Characterisation
----------------

The switch and one array cell were characterised before the array and the switch were sized
(``bench/char/run.sh bench/char/switch.sp CORNER DIR`` and the same for ``cell.sp``).

.. list-table:: Switch, 2 mm hv over 1.8 mm lv (final sizes)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - Ron, gate at VDRV, VCAS 1.5 V
     - 1.86 ohm
     - 2.59 ohm
   * - PA_D capacitance, switch off, PA_D at VPA
     - 0.91 pF
     - 0.98 pF
   * - lv drain, switch off, PA_D at VPA
     - 0.80 V
     - 0.76 V

At the earlier 1 mm lv size the same run gave 2.15 and 2.99 ohm. The lv drain follows PA_D while
the hv device conducts, and the transient runs show it reaching 1.5 to 1.8 V at the drain peak,
over the 1.3 V budget (tuning deck, tt, 4 mm and 2 mm hv devices). Row lv_drain holds that stress
(see Open rows).

.. list-table:: Array cell at ld=10u, 300 um drain switch, 50 kohm output plate bias (AC run at 900 MHz)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - output branch on, C / Ron / Q (1.35 pF MIM, 48 um switch)
     - 0.886 pF / 94 ohm / 1.4
     - 0.476 pF / 177 ohm / 0.7
   * - output branch off
     - 25.9 fF
     - 26.0 fF
   * - drain branch on, C / Ron / Q (0.15 pF MIM, 300 um switch)
     - 0.152 pF / 15 ohm / 77
     - 0.166 pF / 28 ohm / 37
   * - drain branch off
     - 68 fF
     - 71 fF

The first cut used a 120 um drain switch per 0.15 pF (Q of 31 at tt and 15 at ss_hot, 46 fF off) and
a 25 kohm output plate bias.

The hv switch gives about 4.7 kohm um of on-resistance at a 1.2 V gate (tt) and 9.2 kohm um at
1.08 V (ss_hot), against about 0.45 fF/um off, so Ron times Coff is 2.1 ps at tt and 4.2 ps at
ss_hot.

CPU rate
--------

The core at tt costs 0.46 CPU seconds per simulated nanosecond with ``method=gear reltol=1e-3`` and
a 10 ps maximum step (130 ns in 60 s, tuning deck, one thread). ``reltol=1e-4`` doubled the time
and moved output power by 0.01 dB, so every bench runs at 1e-3. The control logic in d_cosim adds
about 3.7 CPU seconds per simulated microsecond. In the CI run of commit c64c435 the sweep (1070 ns)
took 478 to 613 s of wall time per corner, system_full (913 ns) 771 s, wake 297 s, fall 216 s and top
46 s at tt, eight runs sharing eight cores.

CI time
-------

A core transient costs 0.72 CPU seconds per simulated nanosecond at tt with the array extracted on
capacitance (the top bench's 47 ns run at code 31, alone on the machine, ``rusage all``, commit
bd071f4). Matrix loads take 89 % of it, and the load is the kit's PSP models: the core has about
300 MOS instances, 248 of them in the array, where the cells' gate inverters and pull-downs (186)
act only at code steps. Factoring takes 6 %. Measured on the same run:

.. list-table:: CPU time of the top bench's code-31 run, tt
   :header-rows: 1

   * - Setting
     - analysis time
     - drain current
   * - as in CI at commit bd071f4
     - 33.8 s
     - 23.188 mA
   * - abstol=1e-10 vntol=1e-5 chgtol=1e-13
     - 27.2 s
     - 23.184 mA
   * - 20 ps maximum step in place of 10 ps
     - 30.8 s
     - 23.083 mA
   * - trapezoidal integration, with the tolerances above
     - 30.7 s
     - 23.237 mA
   * - smooth carrier edges in place of the pulse source, with the tolerances above
     - 34.6 s (loaded machine, 6 % fewer iterations)
     - 23.186 mA

Only the tolerances are kept. They sit far below what ``reltol=1e-3`` already allows on the nodes
and currents that the figures read, and the top bench at tt moved by 0.001 dB of pout_top and
0.003 points of eta_top with them (``signoff sim``, against the CI run of commit 48169a3).

The benches were then shortened where a shorter run measures the same figure:

* wake: 40 ns per case in place of 70 ns. Every plate and drain extreme comes within 5 ns of EN (run
  logs of the CI run of commit 48169a3), and at ss_hot the shorter deck gives the same wake time,
  plate extremes within 2 mV and the same drain peak within 1 mV, in 188 s against 355 s.
* fall: the step at 30 ns in place of 40 ns and the run to 70 ns in place of 100 ns. The extremes come
  within 3 ns of the step; at ff_cold a 55 ns run gave -0.5479 V and 2.391 V against -0.5482 V and
  2.391 V. The 70 ns end leaves 40 ns after the step for the plate recovery rows.
* arrayac: the reduction with each device's fingers as m copies (20 s per run at ss_hot under load)
  in place of one instance per finger (48 s). The kit scales each instance's threshold and mobility
  mismatch with its whole area, so the device's own mismatch is kept; the width and length draws are
  shared by the fingers, which widens the spread. At ss_hot the 30 samples gave cp_dnl from -0.057 to
  -0.034 LSB and q_drain and q_output as before to 0.01.

The sweep keeps its 140 ns first window and its 30 ns dwell. A 60 ns first window and 25 ns dwell
(835 ns in place of 1070 ns) gave det_ripple 0.34 mV at tt against 0.08 mV, because the detector's
start-up and each step's settling are still moving during the 2 ns read span: at ss_cold code 0
still ripples 0.27 mV at 120 ns, and at 27.5 ns into a code the high codes ripple 0.2 mV at tt. The
sweep runs ten times (vpeak repeats it at 0.84 V, which signoff runs again at ff_cold even though
ff_cold's own drain supply is 0.84 V) and takes about 7000 s of the CI's CPU time.

On the lumped resistive array
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the core benches on the lumped resistive array the CI run of commit 85e1aad took 6978 s of
wall time and 45,206 s of user CPU time, and stopped before the faults were judged and before the
array's configuration, which together would have taken it to about 126 minutes. Its run folders
give each bench's process time under the 8-way load (from each run's command file to its log):
sweep 19,800 s in ten runs, wake 5500 s, the two down-sweeps 4100 s, system 2300 s, fall 2200 s,
model 2600 s of wall time with five core runs at a time inside it, system_full 2000 s, top 860 s
and pd 680 s. The scheduler kept eight runs going until the last ten minutes of the benches. The
faults took 1147 s, set by the model bench at five corners two at a time.

A core transient now costs about 2.9 ms per Newton iteration at tt on a lightly loaded machine (the
top bench's code-31 run alone with ``rusage all``: 49.7 s for 17,399 iterations, matrix loads 68 %,
factorisation 21 %), and the same run took 1.8 times as long with six other runs beside it. At a 10 ps
maximum step the maximum sets the step: 3.7 iterations a step and 385 iterations a nanosecond, in
the sweep as in the system deck, where XSPICE lowers trtol to 1 (a run of the system deck with
``set xtrtol=7`` gave the same rate, so that setting was not kept). The kit's 248 rppd bias
resistors of the array, OSDI devices, take about 15 % (42.5 s with them replaced by linear resistors,
a timing run only, not a netlist that any bench uses).

.. list-table:: Top bench at tt, code 31 and code 0 runs (copies of the decks of the CI run of commit 85e1aad, six other runs on the machine)
   :header-rows: 1

   * - Setting
     - iterations, code 31 run
     - pout_top
     - eta_top
   * - as in CI, 10 ps maximum step
     - 17,399
     - 9.2388 dBm
     - 41.991 %
   * - trtol=14
     - 16,663
     - 9.2373 dBm
     - 41.973 %
   * - reltol=2e-3
     - 16,438
     - 9.2371 dBm
     - 41.969 %
   * - trapezoidal integration
     - 16,506
     - 9.2476 dBm
     - 41.986 %
   * - 15 ps maximum step
     - 14,623
     - 9.2238 dBm
     - 41.980 %
   * - 20 ps, trtol=14
     - 11,838
     - 9.1956 dBm
     - 41.831 %
   * - 20 ps, trtol=30
     - 10,297
     - 9.1899 dBm
     - 41.798 %

pout_top has 0.05 dB over its floor at ss_hot, so the top bench and the model bench's core runs keep
the 10 ps step. The benches whose rows read steps, peaks, plate levels and times moved to 20 ps, 55
points a carrier period: sweep, wake, sweepdown_high, sweepdown_low, fall and system. system_full
went back to 10 ps: at 20 ps its run at tt stopped at 87 ns with a time step too small at an output
bridge of the logic (CI run of commit bbec2b3), which the five runs of the system deck at 20 ps did
not meet.
Each was compared with 10 ps at tt where it was run at both (copies of the CI run's decks of commit
85e1aad with only the step changed, ngspice by hand; system by ``signoff sim`` at commit bbec2b3):

.. list-table:: 10 ps against 20 ps maximum step at tt
   :header-rows: 1

   * - Bench
     - Figure
     - 10 ps
     - 20 ps
   * - sweep
     - analysis time (iterations)
     - 1501 s (412,223)
     - 1178 s (310,622)
   * - sweep
     - vpeak_max_v, lv_drain_max_v
     - 2.1470 V, 1.3600 V
     - 2.1368 V, 1.3494 V
   * - sweep
     - plate_low_v, plate_high_v, plate_low_settled_v
     - -0.6205, 2.6794, -0.3019 V
     - -0.6206, 2.6718, -0.3035 V
   * - sweep
     - plate_recovery_ns, zvs_von_max_v
     - 59.14 ns, 1.4532 V
     - 59.14 ns, 1.4533 V
   * - sweep
     - det_step_min_mv, det_ripple_mv, det_stress_v
     - 2.196, 0.1245 mV, 0.8939 V
     - 2.186, 0.1265 mV, 0.8939 V
   * - sweep
     - output power per code; pout and det rising steps
     - reference; 31 and 31
     - 0.02 to 0.04 dB lower; 31 and 31
   * - wake
     - wake_ns, vpeak_v
     - 2.22 ns, 2.4068 V
     - 2.22 ns, 2.3897 V
   * - wake
     - wake_plate_low_v, wake_plate_high_v, lv_drain_max_v
     - 0.5557, 2.9187, 1.4805 V
     - 0.5578, 2.9055, 1.4697 V
   * - fall
     - fall_vpeak_v, fall_plate_low_v, lv_drain_max_v
     - 2.1427, -0.2571, 1.3561 V
     - 2.1341, -0.2569, 1.3507 V
   * - fall
     - fall_plate_recovery_ns, fall_plate_low_settled_v
     - 11.87 ns, 0.1404 V
     - 11.88 ns, 0.1407 V
   * - sweepdown_low
     - det_fall_step_min_mv, det_hold_drift_mv
     - 2.113, 0.6428 mV
     - 2.102, 0.6424 mV
   * - system
     - rising_steps, step_min_db, first and last code
     - 4, 1.766 dB, -0.667 and 9.224 dBm
     - 4, 1.776 dB, -0.678 and 9.219 dBm

The peaks read up to 17 mV low at 20 ps, against 1.2 V of margin on vpeak and 0.4 V on
plate_high; the rows that an offset of that size could decide (the lv_drain rows and the plate rows)
are unmet at every step size. The system row at 20 ps is from the deck with its earlier code
schedule (below), so its figures differ by that as well. sweepdown_high was not run at both
steps. A 15 ps step in the sweep took 1290 s (348,189 iterations) with offsets about half
those at 20 ps; runs at 25 and 30 ps were stopped at about 330 ns, when they had gone as far as each
other, so a larger step buys little.

Three further changes take no accuracy:

* The model bench's fit is also a bench of its own, modelfit (``bench/model.py --fit-only``: the
  same block runs, swing run and fit, and no core runs), and row model_steps reads it, so that the
  planted fault on that row runs the fit alone at each corner in place of the whole model bench.
  Both benches run at every corner in the sign-off itself. At tt modelfit gave model_step_min_db
  0.19825 dB and a 9.6586 dB range (``signoff sim`` at commit bbec2b3) against 0.198295 dB and
  9.65945 dB from the model bench in the CI run of commit 85e1aad. A swing run at 20 ps moved
  pout_error_db at tt from 0.442 to 0.422 dB, toward the row, so the swing run keeps 10 ps.
* The system deck applies its first code at the clock edge at 87.5 ns, the first that the code
  register takes after the reset synchroniser, and ends at 213 ns in place of 238 ns. A schedule 25
  ns earlier still lost code 8 to the synchroniser (``signoff sim`` at tt: code 0 up to 112.6 ns,
  then 16), which the post script caught.
* .ci/run builds the merged netlists beside the tests, and ``make signoff`` runs the two
  configurations side by side and prints each one's output once both end. A fault's copy of the
  project was seen to leave out the contents of another run's folder (a probe file in
  build/signoff/hulvar was not in the copy that the array's layout fault made).

The sweep took about two fifths of the CPU time (12,236 s of process time in the CI run of
commit 171a398): its ten runs at 1070 ns each could not be shorter without a shorter dwell or
first window, which the detector's settling ruled out (above). The faster detector (section Detector
settling) lets the sweep run 885 ns and the down-sweeps 485 and 745 ns.

With these the CI run of commit 171a398 (fresh clone, empty HOME, 8 cores) took 4736 s of wall time
and 29,259 s of user CPU time: signoff/hulvar.toml 3731 s for its benches and 540 s for its faults,
signoff/hulvar_array.toml 606 s for its arrayac runs beside them. The sweep runs took 1250 to 1530 s
each under the load (the CI run of commit bbec2b3, whose sweep was the same). That is inside CI's two
hours but still about 2.4 times the 12,000 s that a 2-core machine allows, so ci_budget stays in
signoff/pending.

With the faster detector and the shorter sweeps, and the switch model with its middle node, the CI
run of commit 0438a74 took 5914 s of wall time and 34,460 s of user CPU time (signoff/hulvar.toml
4625 s for its benches and 674 s for its faults). It shared its first half hour with the end
of the CI run of commit e3d3e02, so its figures carry some contention, and they are higher than
those of commit 171a398: the model bench's process time grew from 3808 to 5308 s with the switch's
new block runs, and the sweep's summed process time stayed near 12,500 s against 12,236 s with 17 %
less simulated time; how much of that is the load was not measured. Sign-off simulates about
23,000 ns of core transient (the sweep 8850 ns in ten runs, wake 3200, the down-sweeps 2460, the
model benches and the model fault 3670 at 10 ps, fall 1400, system and system_full 2140, top and its
fault 940), at about 1.1 s a nanosecond, so 12,000 s is out of reach with the array as drawn (next
section).

With RFIN from the carrier buffer and the two top runs of row range_vpa_high added, the CI run of
commit 4908faa, alone on the machine, took 4304 s of wall time and 25,484 s of user CPU time
(signoff/hulvar.toml 3369 s for its benches and 531 s for its faults, signoff/hulvar_array.toml
522 s). Its benches are those of commit 0438a74 but for the buffer and those two runs, so most of the
9,000 s between the two CPU figures is taken to be the load that the earlier run shared; that split
was not measured. It is still about twice the 12,000 s budget.

Where a Newton iteration goes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We timed copies of the top bench's deck from the CI run of commit 171a398 (code 31, tt, 10 ns
of the carrier, ``rusage all``, one run at a time unless named). The machine is shared, so the same
run took 9.8 to 14.6 s over three repeats; the iteration counts and the factorisation times repeat.

.. list-table:: One 10 ns core transient at tt, code 31
   :header-rows: 1

   * - Netlist (timing runs only, except the first)
     - iterations
     - analysis time
     - factor time
   * - as in CI (lumped resistive array)
     - 3472
     - 11.5 s
     - 2.2 s
   * - the array's 186 gate-logic devices replaced by resistors in their code-31 state
     - 3464
     - 6.1 s
     - 1.5 s
   * - every VSS node of the array joined into one
     - 3476
     - 12.3 s
     - 1.2 s
   * - the rppd bias legs as 1 ohm linear resistors
     - 3446
     - 10.3 s
     - 1.8 s
   * - at 20 ps: as in CI / the capacitance-only merge
     - 2637 / 2653
     - 9.1 / 5.0 s
     - 1.7 / 0.3 s

So half of each iteration is the PSP evaluation of the cells' gate inverters and pull-downs, which
only act at code steps, and the rest is the switches, the rppd legs and the factorisation of the
lumped nets. Eight copies side by side took 15.8 s of CPU each against 14.2 s alone, so the CI's
CPU time is work and not contention. In the sweep the time step, not the 20 ps maximum, sets the
rate: its first 200 ns alone took 221 s, 16,339 time points (82 a nanosecond, 2135 rejected) at
3.5 iterations each.

Leaner reductions of the array were tried against make merged's check (admittance within 1 % and
conductance within 2 % of the full extraction at RFOUT and PA_D, codes 0, 16 and 31):

* VGATE, OFF, VCAS and the TH lines each joined into one node, and every VSS leaf that reaches only
  a gate-logic device or an rppd body joined to its hub: 1765 nodes against 2485, conductance at PA_D
  -2.18 % at code 0 and +1.51 % at RFOUT at code 31, so it fails. With VDRV joined as well, -4.44 %:
  the drain plate followers carry RF into VDRV at the low codes.
* VGATE, OFF and the TH lines alone: 2241 nodes, conductance -1.72 % at PA_D at code 16 and
  admittance 0.40 % at RFOUT at code 0. It passes, but with about a tenth fewer nodes and one
  factorisation in five to gain it was not kept.
* one rppd per plate resistor: admittance 4.3 % at RFOUT at code 31 and conductance -29 % at PA_D
  at code 0; looser trees (SHARE 0.2, BIAS 0.5): 1.65 % and -5.8 %. Both fail.

The swing run of the model at 20 ps raised the output conductance that the fit takes at every code
by 5 to 13 % and its capacitance by 30 to 50 fF at tt (``signoff sim`` of modelfit): gear's damping
at 0.11 rad a step is a loss of its own at the carrier, so the swing run keeps 10 ps.

Output network and ZVS at the bottom code
-----------------------------------------

At code 0 the 31 open output units nearly ground RFOUT, so C_s itself loads the drain as shunt
capacitance and the ZVS shunt capacitance that the network asks for falls with a larger C_s. ZVS
at code 0 needs that figure to stay above what the switch, the open drain cells and the PA_D wiring
present, at both MIM corners (cap bcs is 0.9 times typical area capacitance, cap wcs 1.1 times).

We ran ``design/classe.py --cp ... --vdd 0.76 --r-switch 2.6 --mim-scale S --shunt-min 2.4e-12``
with C_p per code from design/array.py (1.35 pF output units). The script scales C_s and every C_p
by S. The hardware figure comes from ``bench/char/shunt.sp`` (switch off, every drain branch open,
RFOUT held at AC ground): 2.32 pF at tt with the first-cut array, and 2.92 pF at tt and ss_hot_bcs
and 3.09 pF at ss_hot with the present array, whose wider drain switches add junction capacitance.
The table takes 2.4 pF, near the first cut's array.

.. list-table:: ZVS shunt capacitance of the ideal network (design/classe.py, 0.76 V, 2.6 ohm switch)
   :header-rows: 1

   * - C_s
     - MIM scale
     - ZVS C_sh, code 0
     - ZVS C_sh, code 31
     - range
     - power, code 31
     - margin over 2.4 pF
   * - 13.55 pF
     - 0.9
     - 1.51 pF
     - 7.51 pF
     - 8.10 dB
     - 9.50 dBm
     - -0.89 pF
   * - 13.55 pF
     - 1.1
     - none
     - 7.41 pF
     -
     -
     -
   * - 9 pF
     - 0.9
     - 3.62 pF
     - 7.57 pF
     - 10.08 dB
     - 8.99 dBm
     - +1.22 pF
   * - 9 pF
     - 1.1
     - 2.27 pF
     - 7.45 pF
     - 10.23 dB
     - 9.16 dBm
     - -0.13 pF
   * - 8 pF
     - 0.9
     - 4.16 pF
     - 7.61 pF
     - 10.65 dB
     - 8.79 dBm
     - +1.76 pF
   * - 8 pF
     - 1.1
     - 2.92 pF
     - 7.48 pF
     - 10.84 dB
     - 8.99 dBm
     - +0.52 pF

The hardware figure grows with the drain steps, because each open drain cell keeps its switch's junction in
series with its MIM (68 fF of a 152 fF branch with the 300 um switch, 46 fF with 120 um). With a
smaller output unit (0.87 pF MIM, 24 um) C_s of 8.5 pF also clears it (2.96 pF at wcs).

The network alone therefore wants C_s of 8 to 8.5 pF. On transistors that network costs output
power that the losses below cannot give back (top bench with probes, code 31, schematic):

.. list-table:: Top-code figures against C_s (top bench with probes, schematic)
   :header-rows: 1

   * - C_s, output unit, fixed C_sh, drain switch per 0.15 pF
     - ss_hot
     - ss_hot_bcs
   * - 8 pF, 24 um, none, 120 um (drain steps 4.3 pF)
     - 7.44 dBm, 33.3 %
     -
   * - 9 pF, 24 um, 1.0 pF, 180 um (drain steps 3.9 pF)
     - 7.75 dBm, 35.6 %
     - 7.70 dBm, 31.5 %
   * - 11 pF, 27 um, 1.4 pF, 240 um (drain steps 3.3 pF)
     - 8.08 dBm, 35.5 %
     - 7.99 dBm, 31.5 %
   * - 13.55 pF, 30 um, 2.9 pF, 300 um (the design)
     - 8.14 dBm, 40.2 %
     - 8.21 dBm, 35.9 %

Without a series inductor the load branch stays capacitive, so C_s is the element that sets the top
power. Extra fixed C_p at RFOUT lowers it instead (9.12 to 8.48 dBm for 1 pF at C_s of 9 pF, ideal
network). We kept C_s at 13.55 pF, because pout_top at ss_hot is a binding row and zvs is not met by
the smaller C_s either (see the open rows below).

Losses at the top code
----------------------

The breakdown comes from ``bench/char/losses.py FOLDER``, run on the folder that ``signoff sim
signoff/hulvar.toml top --corner ss_hot`` leaves. It copies the deck with a zero-volt source in
series with every terminal of the two switch devices, with the MIM and bias branches of every cell,
with the fixed C_sh and with the driver supply, and reruns code 31. Each branch's power is the mean of
v times i over the bench's 18 whole periods (26.7 to 46.7 ns). The branches add up to the drain
supply within 0.3 mW, the rest being energy still settling in the network over the window.

.. list-table:: Code 31, ss_hot, schematic (mW)
   :header-rows: 1

   * - Branch
     - first cut (commit 4a85e9e)
     - now (commit 8edefb3)
   * - drain supply
     - 17.40
     - 16.23
   * - load, all harmonics
     - 6.93
     - 7.05
   * - load, fundamental
     - 6.37 (8.04 dBm)
     - 6.52 (8.14 dBm)
   * - hv device (every terminal)
     - 6.93
     - 6.46
   * - lv device
     - 1.62
     - 1.53
   * - drain cells, switches and plate bias
     - 1.05
     - 0.52
   * - output cells, switches and plate bias
     - 0.45
     - 0.27
   * - fixed C_sh
     - 0.00
     - 0.01
   * - bond wire resistance
     - 0.67
     - 0.68
   * - driver supply (not in drain power)
     - 4.61
     - 4.62

Almost all of the hv device's loss falls while its gate drive is high. About 3.8 mW of it is
conduction (89 mA peak, 2.5 to 3 ohm effective with the gate at 1.5 V, slow and hot). The rest is
the charge of its channel and of MID, which the middle node takes when the lv device turns off
(MID reaches 1.15 V) and gives back through the lv device at turn-on. A wider hv device lowers the
first part and raises the second by more.

What was tried on a tuning copy of the same deck with the same probes (ss_hot, code 31, first-cut
network unless named):

* hv device 3 mm and 4 mm: 8.05 dBm, 35.1 % and 7.85 dBm, 32.3 %; its loss rose to 7.8 and 8.9 mW
  and MID to 1.32 and 1.41 V. With C_sh retuned (C_s 8 pF network) 4 mm still lost 2.7 mW more.
* hv device 1.5 mm (C_s 8 pF network): hv loss unchanged at 7.0 mW, 0.3 dB less power.
* lv device 1.4 mm (C_s 8 pF network): 0.1 dB less power, 0.25 points less efficiency.
* driver's last two stages 1.6 times wider (C_s 9 pF network): 0.00 dB, +0.16 points, 0.9 mW more
  driver power.
* driver duty (C_s 9 pF network, PMOS of the last stage 0.6 to 1.3 times the NMOS): -0.16 to +0.05 dB and within
  0.4 points. A later turn-on lowers the drain voltage at turn-on from 0.53 to 0.39 V.
* drain switch 120 um to 300 um per 0.15 pF: drain-cell loss 1.05 to 0.51 mW (kept).
* output plate bias 25 to 50 kohm: output-cell loss 0.45 to 0.27 mW (kept); 100 kohm saves
  another 0.12 mW at ss_hot_bcs, but slows the plate's recovery after a code step.
* fixed C_sh 2.65 to 2.9 pF: at ss_hot_bcs 35.2 to 35.9 %, at ss_hot 8.19 to 8.14 dBm (kept).
* less fixed C_sh for ZVS at code 31 (2.0 pF): drain at 0.42 V at turn-on, but 34.4 %.
* C_s 16 pF (three 59.6 um units): +0.10 dB at ss_hot, but range 7.44 dB there, and the ideal
  network then has no ZVS solution at code 0 at all, so design/array.py cannot shape the steps.
* output switch 40 um: +0.04 dB at code 31, but code 0 rose by 1.2 dB (range 6.3 dB with C_s 16 pF).
* hv device with its body on MID, in the kit's isolbox (290 um by 14 um, n-well on VCAS): without the
  box's junction 8.39 dBm and 41.3 % (37.9 % at ss_hot_bcs), but the box puts its p-well junction on
  MID, which doubles the lv device's loss (3.2 mW) and gives 8.16 dBm and 37.8 %.

The margins left on the schematic are 0.14 dB for pout_top (ss_hot) and 0.9 points for eta_top
(ss_hot_bcs), short of the 0.5 dB and 3 points wanted before extraction.

Legal MIM units
---------------

C_s was first two 67.15 um units (6.78 pF, 4509 um2 each), now two 72.05 um units (see below), and each rail's decoupling is 20 units of 72 um
(7.79 pF, 5184 um2), 156 pF in all, so no MIM exceeds rule MIM.g or the generator's 8 pF. The
straps are estimated at 20 fF on each side of C_s and 200 fF on each rail. With them the top bench
at ss_hot gives 8.14 dBm and 40.2 % (``signoff sim``, commit 8edefb3).

Drawn array
-----------

layout/hulvar_array.tcl draws the array in Magic from the kit's generators with the sizes that
design/array.py writes (``make layout``, 25 s). Each of the 31 lines is one slice: a column with the
gate inverters and OFF pull-downs, the two hv switches, the plate resistors as straight rppd legs,
the drain MIM on the PA_D strap and the output MIM under the RFOUT strap. The output units are
identical, in one orientation, and reach RFOUT through equal via arrays. Line 0 sits in the middle of
the row and each later pair of lines straddles it, so a linear gradient cancels at every code. A
dummy slice at each end and a row of dummy MIMs above, all on VSS, surround the output units.

Every slice also contains the cell's drain plate precharge follower (Xqd, a one-finger
sg13_hv_nmos of 4 by 0.45 um), in the same place and orientation. It is placed at the foot of the
logic column, under the buses, where every trunk already reaches, so nothing else had to move, and
its two stripes lead right from opposite halves, so the leads never cross. An output plate follower
(Xqo) was drawn too, right of the output plate resistor with its plate stripe on the via stack by a
9 um Metal3 run, and taken out again (section Plate precharge): it added 3.7 fF to each output plate
node, 1.8 fF of it wiring (capacitance-only extraction, 20.6 to 22.4 fF), and 108 fF to C_p at
code 31. The Xqd wiring adds 6.2 fF to each drain plate node (56.4 to 62.6 fF). Each column is
arrayac on the array extracted with its wire resistance, nominal run (``signoff sim
signoff/hulvar_array.toml arrayac --corner CORNER --samples 0``); commit 3a625f5 has the same
drawing with neither follower, 23b14d5 both and 4959409 Xqd alone:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 3a625f5
     - tt, 23b14d5
     - tt, 4959409
     - ss_hot, 3a625f5
     - ss_hot, 23b14d5
     - ss_hot, 4959409
   * - cp_code0_pf
     - 25.600
     - 25.587
     - 25.596
     - 13.844
     - 13.878
     - 13.839
   * - cp_code31_pf
     - 1.3761
     - 1.4843
     - 1.3757
     - 1.3815
     - 1.4920
     - 1.3814
   * - csh_code0_pf
     - 2.5942
     - 2.6514
     - 2.6495
     - 2.7216
     - 2.7840
     - 2.7817
   * - csh_code31_pf
     - 4.6295
     - 4.6309
     - 4.6309
     - 5.0264
     - 5.0276
     - 5.0276
   * - q_output_min
     - 1.1799
     - 1.1765
     - 1.1794
     - 0.6222
     - 0.6209
     - 0.6220
   * - q_drain_span
     - 120.9
     - 95.2
     - 107.1
     - 24.48
     - 22.99
     - 23.56
   * - cp_dnl_min_lsb
     - -0.0283
     - -0.0283
     - -0.0282
     - -0.0256
     - -0.0255
     - -0.0257

With both followers C_p at code 31 grew by 108 fF at tt and 111 fF at ss_hot, 3.5 fF per open
output branch, and with Xqd alone it is back within 0.5 fF of the drawing without followers.
q_drain_span falls with Xqd because its drain-plate wiring and junction add conductance at PA_D at
code 0 (0.391 to 0.369 mS at tt with both followers) while that at code 31 stays at 0.486 mS, so
the step's conductance grows for nearly the same susceptance. Note that two builds of one drawing
do not extract alike: a second build of commits 3a625f5 and 23b14d5 gave q_drain_span 120.3 and
96.8 at tt (24.45 and 23.07 at ss_hot), and moved the other figures by at most 0.0005.

In the first drawing the extraction added most of its capacitance on the output plates. Each
plate node carried about 25 fF of wiring (18 fF of it to VSS from the MIM's bottom plate, its strap
and the plate resistor), in series with its 1.35 pF MIM, so C_p at code 31 grew from 0.82 pF
(schematic estimate) to about 1.58 pF (arrayac at tt, extracted), and RFOUT and PA_D carried
another 279 fF and 177 fF of wiring. On the top bench at tt this cost 0.55 dB of output power. The
plates have since been redrawn (see Output plate capacitance).

Magic extracts every finger of a multi-finger device as a device of its own, so the array held 1028
hv devices, 372 rppd legs and 372 floating metal pieces. The core benches ran four times slower on
that netlist (top bench at tt, 46 s against 3.4 min with KLU). layout/merge.py reduces it
(``make merged``) and signoff/hulvar.toml simulates the result:

* the fingers of each device become one device with their summed width and junctions;
* the legs of each plate resistor become one rppd of their summed length, with the capacitance of
  each joint moved half to each end (the inner contact heads are dropped, about 1 % of 50 kohm);
* each floating metal piece becomes a capacitance to VSS on every net it couples to (its series
  load with the other nets grounded), and couplings under 0.1 fF go to VSS at both ends.

It keeps 79 % of Magic's capacitance. On the top bench at ss_hot it runs in 64 s against 88 s for
the merged fingers alone and 55 s for the schematic array, and the merged fingers alone gave the
same figures to five digits with the floating pieces dropped (runs in build/ of commit 536b571).

Array mismatch at the slow and fast corners
   While the cp_dnl row named no corners, signoff ran its 30 fixed-seed mismatch samples at tt
   only, and a make target ran them at ss_hot and ff_cold outside CI (``signoff sim`` on two cores,
   25 minutes of CPU, commit 10a7e00, first drawing extracted on capacitance). The table keeps that
   run. The row now names all three corners, and the CI run of commit 48169a3 gave -0.037 to
   -0.026 LSB at tt, -0.044 to -0.028 LSB at ss_hot and -0.025 to -0.019 LSB at ff_cold over the
   30 samples at each, on the redrawn array extracted with its wire resistance.

   .. list-table::
      :header-rows: 1

      * - Corner
        - cp_dnl_min_lsb over 30 samples
        - C_p at code 0 and 31 (pF)
        - C_sh at code 0 and 31 (pF)
        - lowest output cell Q
      * - ss_hot
        - -0.0231 to -0.0086
        - 15.2, 1.87
        - 2.37, 4.74
        - 0.67
      * - ff_cold
        - -0.0049 to -0.0023
        - 32.3, 1.84
        - 2.12, 3.94
        - 2.29

   Every sample holds the -0.5 LSB limit with more than 20 times margin.

Reduced resistive netlist
-------------------------

``make merged`` extracts the array with its wire resistance (layout/extract.toml) and reduces that
extraction with each finger group as m copies of one finger (build/extracted/hulvar_array_rc.spice),
with one instance per finger (build/extracted/hulvar_array_fingers.spice, ``--repeat``), which
keeps each finger's mismatch draw, and lumped for the core benches (below).
signoff/hulvar_array.toml signs off on the second, whose arrayac run at tt takes 34 s against 114 s
on the full extraction, with the same figures to four digits. The full extraction ran the top bench
at tt in 706 s against 125 s for the first reduction and 74 s for the capacitance-only merge.
Because the first reduction takes the core benches about twice as long, which CI's time does not
allow, signoff/hulvar.toml does not simulate it. layout/merge.py works on the netlist's
structure alone (Magic's NET__piece names, device terminals and ports), in this order:

* the contact head between two rppd legs becomes one node, and wires under 0.01 ohm are joints;
* the terminals of each finger group (gate, bulk and each diffusion net) become one node, and the
  fingers connect to it through a resistor that keeps their mean spreading resistance with every
  other terminal grounded, so a group fed at one end keeps its strap resistance;
* couplings under 0.1 fF go to VSS at both ends, then every other wire node between exactly two
  wires folds into them, its capacitance split in proportion to their conductances;
* the fingers of one size become m copies of one finger with the mean junction areas.

Two steps of the capacitance-only merge are left out of the resistive path, because each moved the
admittance at the ports by more than the check allows (arrayac deck at 900 MHz, tt, against the
full extraction):

* Joined rppd legs raised the susceptance at RFOUT at code 0 by 6.2 %. The kit's rppd puts half of
  its body capacitance at each end, and one 392 um body puts 18.6 fF on its drain plate where the
  first 49 um leg, behind its 12 kohm, shows 4.2 fF. The legs stay separate rppd devices.
* Fingers joined as one device with ng fingers raised the conductance at PA_D at code 0 by 23 %,
  with the drain switches off. In the kit's PSP model an off hv switch of 58 fingers of 10 um
  loses 1.6e-4 S at 900 MHz with ng=58 against 1.4e-5 S as 58 single fingers or as m=58, while
  the on-resistance agrees within 0.5 %. The capacitance-only merge had the same difference, 32 %
  above its own extraction's conductance at PA_D at code 0, and now joins its fingers by m as well.
  The schematic's cells and switch still give their devices ng fingers.

Folding nodes with three or more wires gave 30 % fewer nodes but split the couplings over many
node pairs, and the KLU factorisation of the top bench took 81 s against 25 s per run. Moving the
couplings under 0.1 fF to VSS after the fold, as the capacitance-only merge does, raised the
susceptance at PA_D by 0.6 %, so they are moved before it.

.. list-table:: Netlist sizes (extraction and reduction of the same build)
   :header-rows: 1

   * - Netlist
     - Nodes
     - Devices
     - R
     - C
   * - Magic, with wire resistance
     - 6625
     - 1683 (1214 fingers, 372 rppd legs, 97 MIM)
     - 15250 (372 on floating pieces)
     - 13581
   * - Reduced
     - 2612
     - 717 (248 MOS as m copies, 372 rppd legs, 97 MIM)
     - 4661
     - 2645
   * - Capacitance-only merge
     - 162
     - 407
     - 0
     - 823

The reduction keeps 6.21 pF of the extraction's 7.89 pF, the rest being the floating pieces'
series loads and couplings within one net.

``make merged`` runs layout/merge_check.py, which simulates layout/merge_check.sp on both netlists
(RFOUT and PA_D driven in turn, codes 0, 16 and 31, tt, 17 s for the extraction) and removes the
reduced netlist when an admittance moves by more than 1 % of its magnitude or a conductance by
more than 2 %. The deck sets rshunt to 1 Tohm, without which the operating point of the resistive
netlists fell back to gmin and source stepping, once for seven minutes.

.. list-table:: Reduced against full extraction at 900 MHz (``make merged``, tt)
   :header-rows: 1

   * - Code
     - Port
     - Admittance error
     - Conductance error
   * - 0
     - RFOUT
     - 0.131 %
     - -0.073 %
   * - 0
     - PA_D
     - 0.025 %
     - -0.146 %
   * - 16
     - RFOUT
     - 0.110 %
     - -0.023 %
   * - 16
     - PA_D
     - 0.039 %
     - -0.220 %
   * - 31
     - RFOUT
     - 0.193 %
     - +0.266 %
   * - 31
     - PA_D
     - 0.057 %
     - -0.161 %

The top bench at tt (``signoff sim signoff/hulvar.toml top --corner tt``, schematic blocks with the
extracted array) gives:

.. list-table::
   :header-rows: 1

   * - Array netlist
     - pout_top_dbm
     - eta_top_pct
     - range_db
     - Run time
   * - Capacitance-only merge
     - 9.2646
     - 42.521
     - 10.152
     - 74 s
   * - Full resistive extraction
     - 9.0886
     - 30.596
     - 1.9905
     - 706 s
   * - Reduced resistive netlist
     - 9.0902
     - 30.642
     - 1.9882
     - 125 s

The full extraction's run is of an earlier extraction of the same drawing (15261 R against 15250).
Against the capacitance-only merge, the resistance of the present drawing costs 12 points of
efficiency and 8 dB of range, mostly in VSS: the switches' sources sit 15 to 536 ohm from the VSS port, and with VSS made ideal the
admittance at RFOUT at code 0 grows about four times. signoff accepts the reduced netlist with the
array's default ``parasitics = "c"`` in signoff/hulvar.toml (netgen: circuits match uniquely), and
``parasitics = "rc"`` there gives the same figures 8 s later, so it is not set.

The reduction above leaves some 3000 nodes of resistor mesh, and their factorisation makes the top
bench's transient 3.6 times as long as on the capacitance-only merge (last table of this section),
so we reduce the extraction a third time for the core benches (``--lumped``,
build/extracted/hulvar_array_lumped.spice), which signoff/hulvar.toml simulates. The heads and
finger groups are joined as above. Every wire node that is neither a port, a named node
nor a device terminal then folds, whatever its number of wires, and each net is left as a dense
mesh between its terminals. A net of more than four nodes becomes a tree through new hub nodes, in
which every terminal keeps its resistance to the port (or to the net's named node) and two groups
of terminals meet at the mean resistance that they share. A branch then hangs from a higher hub, and a tree edge is shorted, while
no terminal's path moves by more than 5 % (20 % for the shared paths of the nets that reach no MIM
and no hv switch, which carry bias and gate drive alone). The couplings between two nets join into
one capacitor, and the couplings to VSS stay in place.

A plate resistor cannot be one rppd at 900 MHz. The kit's model puts half of the body capacitance
at each end, and positive R and C added at the plate can only add susceptance. The eight legs of a
drain plate resistor joined into one show 4.4 times the susceptance of the legs at the plate and
0.28 times their conductance (ngspice, far end grounded, res_typ at 27 C). Joined as 1, 1, 2 and 4
legs from the plate they stay within 3 % of the legs at res_typ, res_wcs and res_bcs, at 27 and
85 C. The loss of the output plate resistors is most of the conductance at RFOUT at code 31, and
grouping their four legs as 1, 1 and 2 raised it by 2 %, so those legs stay apart.

.. list-table:: Netlist sizes (``make merged``, one extraction of the present drawing)
   :header-rows: 1

   * - Netlist
     - Nodes
     - rppd
     - R
     - C
   * - Magic, with wire resistance
     - 7106
     - 372
     - 26205
     - 14252
   * - Reduced
     - 3110
     - 372
     - 7651
     - 2680
   * - Lumped
     - 2290
     - 248
     - 2035
     - 1517
   * - Capacitance-only merge
     - 162
     - 62
     - 0
     - 894

Every netlist but Magic's holds the 248 MOS as m copies, and all hold the 97 MIM.

.. list-table:: Lumped against full extraction at 900 MHz (``make merged``, tt)
   :header-rows: 1

   * - Code
     - Port
     - Admittance error
     - Conductance error
   * - 0
     - RFOUT
     - 0.457 %
     - -0.233 %
   * - 0
     - PA_D
     - 0.035 %
     - +0.103 %
   * - 16
     - RFOUT
     - 0.257 %
     - -0.178 %
   * - 16
     - PA_D
     - 0.027 %
     - -1.038 %
   * - 31
     - RFOUT
     - 0.130 %
     - +0.447 %
   * - 31
     - PA_D
     - 0.017 %
     - -0.881 %

The top bench (``signoff sim`` of a scratch copy of signoff/hulvar.toml whose array cell names the
netlist, schematic blocks with the extracted array, one extraction for both netlists) gives:

.. list-table:: Top bench on the full and the lumped resistive netlist
   :header-rows: 1

   * - Corner
     - Array netlist
     - pout_top_dbm
     - eta_top_pct
     - range_db
     - ngspice run
   * - ss_hot
     - Full resistive extraction
     - 8.0513
     - 39.191
     - 7.0667
     - 743 s
   * - ss_hot
     - Lumped
     - 8.0531
     - 39.243
     - 7.0656
     - 79 s
   * - ss_hot_bcs
     - Full resistive extraction
     - 8.1086
     - 35.500
     - 7.2267
     - 710 s
   * - ss_hot_bcs
     - Lumped
     - 8.1099
     - 35.537
     - 7.2238
     - 83 s

The lumped netlist reads 0.002 dB of pout_top, 0.05 points of eta_top and 0.003 dB of range from
the full extraction at ss_hot (0.001 dB, 0.04 points and 0.003 dB at ss_hot_bcs). The two runs of
each corner ran side by side on the shared machine. netgen matches the lumped netlist with the
array's default ``parasitics = "c"``.

.. list-table:: The top bench's 47 ns transient at code 31 at tt (one thread, ``rusage all``, each lumped or reduced run side by side with a capacitance-only run)
   :header-rows: 1

   * - Array netlist
     - Analysis
     - Matrix load
     - Matrix factor
     - Equations
   * - Capacitance-only merge
     - 27.8 s
     - 24.3 s
     - 1.6 s
     - 1903
   * - Lumped
     - 40.3 s
     - 27.7 s
     - 8.2 s
     - 4961
   * - Capacitance-only merge
     - 26.9 s
     - 23.6 s
     - 1.6 s
     - 1903
   * - Reduced
     - 96.7 s
     - 46.8 s
     - 40.3 s
     - 6401

The lumped netlist takes 1.45 times as long as the capacitance-only merge (1.47 in a second pair
of runs), against 3.6 times for the reduced one, and not the 1.2 times aimed at. The 186 further
rppd, five equations each, give about half of the added load time (124 more rppd in the
capacitance-only merge added 4.6 % to its load), and the factorisation gives most of the rest: the
resistive rails (VSS, RFOUT, PA_D and the bias lines) cross every slice, so each slice's devices and
couplings join a few hubs of every rail. Hanging the shared paths of VSS within 20 % as well took a
third off the factorisation's operation count (estimated from the matrix pattern) but moved the
conductance at PA_D by 3.7 %, and joining the legs of a drain plate resistor as 1, 2 and 5 moved it
to +2.1 %.

Output power with the extracted array
-------------------------------------

.. list-table:: Top bench, core with the extracted array (``signoff sim``, commits 536b571 and 56713ad)
   :header-rows: 1

   * - Corner
     - pout_top
     - eta_top
     - range
     - lv_drain
   * - tt
     - 8.71 dBm
     - 43.0 %
     - 10.26 dB
     - 1.31 V
   * - ss_hot
     - 7.62 dBm
     - 40.7 %
     - 7.26 dB
     - 1.12 V
   * - ss_hot_bcs
     - 7.72 dBm
     - 36.7 %
     - 7.50 dB
     - 1.19 V
   * - ss_cold
     - 8.05 dBm
     - 44.6 %
     - 7.98 dB
     - 1.14 V
   * - ff_cold
     - 9.45 dBm
     - 42.7 %
     - 11.09 dB
     - 1.50 V

The schematic array gave 8.23 dBm at ss_hot on the same deck (``--schematic``, no wire loads), so
pout_top misses its floor at ss_hot by 0.38 dB and at ss_hot_bcs by 0.28 dB, and ss_cold keeps
0.05 dB. The network was varied at ss_hot on copies of the bench's deck, with the array as
extracted:

.. list-table:: Attempts on pout_top at ss_hot, extracted array
   :header-rows: 1

   * - Change
     - pout_top
     - eta_top
     - range
   * - none (C_s 13.55 pF, fixed C_sh 2.9 pF)
     - 7.63 dBm
     - 40.6 %
     - 7.27 dB
   * - fixed C_sh 1.95 pF
     - 7.84 dBm
     - 38.2 %
     - 7.16 dB
   * - fixed C_sh 1.2 pF
     - 7.96 dBm
     - 35.8 %
     - 7.05 dB
   * - fixed C_sh 0.6 pF
     - 8.02 dBm
     - 33.8 %
     - 6.93 dB
   * - C_s 15.6 pF
     - 7.75 dBm
     - 41.1 %
     - 6.99 dB
   * - C_s 15.6 pF, fixed C_sh 1.5 pF
     - 8.02 dBm
     - 37.4 %
     - 6.85 dB
   * - C_s 11.6 pF, fixed C_sh 1.95 pF
     - 7.68 dBm
     - 37.5 %
     - 6.99 dB

Less fixed C_sh buys power with efficiency, and ss_hot_bcs is 4 points lower in efficiency than
ss_hot, so no point of the table holds eta_top there. A larger C_s buys power with range. With the
attempts on the schematic above (switch split, driver, C_s from 8 to 16 pF, drain-cell Q, plate
bias) this made three recorded attempts with 7.62 dBm as the best figure at ss_hot on that drawing.
The lever that was left, the output plate's own capacitance in the drawn cell, is taken up in the
next two sections, which close the row.

Output plate capacitance
------------------------

At code 31 every output switch is open, so each output MIM reaches VSS only through its plate
node x<N>_po, and whatever that node carries adds to C_p in series with the 1.35 pF MIM. In the
extraction of commit 6576c38 each plate node carried about 34.5 fF of wiring. We split it by
layer from the node's area and perimeter in Magic's flat extraction, with the kit's extraction
coefficients, and the couplings are Magic's own:

* the MIM's Metal5 bottom plate, 31.2 um square, about 11 fF to the substrate;
* the Metal3 PO trunk, 60 um long between the VDRV and PD trunks at 1 um pitch, about 3.6 fF to
  each of them and 3.8 fF to the substrate;
* the switch's Metal2 drain strap, 53 um long across the VSS, VGATE and VDRV trunks, and the
  resistor's lead to the trunk, about 4.7 fF;
* the Metal5 strap along the MIM's lower edge to the trunk, about 2 fF;
* the switch's drain stripes, which had the outer stripes and so the larger junction (11.52 um2
  against 9.12 um2 in the cell's netlist).

The script now places the output switch just below the MIM's lower right corner. Its drains take
the three inner stripes, join on a short Metal2 strap above the fingers and rise through one via
stack and a Metal5 tab into the bottom plate. The output plate resistor stands beside the MIM with
its plate end on the same strap, and the PO trunk is gone. The drain switch takes the old output
switch's place. With the resistor moved and the trunk gone the slice pitch closes from 80.5 to
73.5 um, and the dummy row sits 10 um above the units instead of 4 um. A plate node now carries
about 15 fF to VSS, of which the bottom plate is 11 fF, and 1.5 fF to its own gate.

Every figure below is from the extracted array at the named commit: C_p from ``signoff sim
signoff/hulvar_array.toml arrayac --corner ss_hot,tt --samples 0 -j 2``, and the power figures
from ``signoff sim signoff/hulvar.toml top --corner ss_hot,ss_hot_bcs -j 2`` after ``make
merged``. cp_dnl_min_lsb is the nominal run at tt.

.. list-table:: Output plate changes, extracted array
   :header-rows: 1

   * - Commit and change
     - C_p(31) ss_hot
     - C_p(0) ss_hot
     - cp_dnl_min tt
     - pout_top ss_hot
     - eta_top ss_hot
     - pout_top ss_hot_bcs
     - eta_top ss_hot_bcs
     - range ss_hot
   * - 6576c38, as drawn before
     - 1.872 pF
     - 15.24 pF
     - -0.00004 LSB
     - 7.617 dBm
     - 40.74 %
     - 7.708 dBm
     - 36.80 %
     - 7.26 dB
   * - 6e37a7a, switch below the MIM, no PO trunk
     - 1.470 pF
     - 15.12 pF
     - -0.00010 LSB
     - 7.809 dBm
     - 40.87 %
     - 7.900 dBm
     - 36.78 %
     - 7.48 dB
   * - dd6176a, drains on the inner stripes
     - 1.351 pF
     - 15.08 pF
     - -0.00007 LSB
     - 7.866 dBm
     - 40.88 %
     - 7.957 dBm
     - 36.77 %
     - 7.54 dB
   * - 44f29a9, pitch 73.5 um, dummy row 10 um away
     - 1.338 pF
     - 15.06 pF
     - -0.00012 LSB
     - 7.874 dBm
     - 40.86 %
     - 7.964 dBm
     - 36.74 %
     - 7.54 dB

The other corners move the same way. The figures are from ``signoff sim signoff/hulvar.toml top
--corner tt,ss_cold,ff_cold -j 2`` on the extracted array of each commit, and arrayac at ff_cold
gives C_p(31) of 1.325 pF on 44f29a9.

.. list-table:: Top bench at the other corners, extracted array
   :header-rows: 1

   * - Corner
     - pout_top 6576c38 and 44f29a9
     - eta_top
     - range
     - lv_drain
   * - tt
     - 8.705, 8.996 dBm
     - 43.02, 43.25 %
     - 10.26, 10.58 dB
     - 1.306, 1.322 V
   * - ss_cold
     - 8.048, 8.326 dBm
     - 44.55, 44.84 %
     - 7.98, 8.28 dB
     - 1.138, 1.155 V
   * - ff_cold
     - 9.448, 9.766 dBm
     - 42.70, 42.98 %
     - 11.09, 11.42 dB
     - 1.500, 1.523 V

range and eta_top hold at every corner. The larger swing at the top code lifts lv_drain, an open
row, by 16 mV at tt and 23 mV at ff_cold.

``signoff run signoff/hulvar_array.toml -j 1`` on commit 454d8b2, whose extraction is the same
as that of 44f29a9, passes DRC, LVS and cp_dnl (-0.0126 LSB at worst over the 30 samples at tt),
and LVS still catches the drain MIM fault, whose hunk moved to the script's new line numbers. The
sweep bench at ff_cold on 454d8b2 (``signoff sim signoff/hulvar.toml sweep --corner ff_cold``)
gives 1.499 V for zvs and -0.444 V for plate_low, both open rows, and holds pout_steps, plate_high
and the detector rows. At tt the same bench gives, for 6576c38 and 454d8b2, zvs of 1.468 and
1.467 V, plate_low of -0.640 and -0.633 V and plate_high of 2.538 and 2.613 V, so the lighter
plates leave the open plate and ZVS rows where they were.

A Metal5 ring 1.4 um wide around each output bottom plate, meant to catch the top plate's fringe,
raised C_p(31) at ss_hot to 1.362 pF over 44f29a9 (arrayac as above), because the plate node gained
more than RFOUT lost, so it was not kept. A 10 um RFOUT strap with 10 um via arrays, in place of
20 um, gave 1.319 pF, only 19 fF less, and was not kept either, because it doubles the strap's
resistance, which the extraction leaves out.

C_p(31) fell by 0.53 pF and pout_top rose by 0.26 dB at both slow corners, about 0.5 dB per pF.
pout_top still misses 8 dBm by 0.13 dB at ss_hot and 0.04 dB at ss_hot_bcs. What is left at RFOUT
is mostly fixed by the floorplan:

* the bottom plates, 31 times 11 fF, which no placement removes, because the same Metal5 would
  sit on RFOUT if the MIM were turned over;
* RFOUT's own 288 fF to VSS, most of it, by the same coefficients, the fringe of the MIMs' top
  plates and the TopMetal2 strap's edges over the 42 um gaps between units.

A tighter row of output units, away from the slices that hold their gate logic, would shorten the
strap, but it needs the gate lines routed along the row.

Network retuned for the drawn plates
------------------------------------

With C_p at code 31 down to 1.34 pF, the network was moved along the same trade as in the attempts
above, on the top bench at ss_hot and ss_hot_bcs (``signoff sim``, extracted array of commit
454d8b2, copies of the core netlist):

.. list-table:: Network changes on the redrawn plates, top bench, extracted array
   :header-rows: 1

   * - C_s, fixed C_sh
     - pout_top ss_hot
     - pout_top ss_hot_bcs
     - eta_top ss_hot_bcs
     - range ss_hot
   * - 13.55 pF, 2.9 pF (44 um)
     - 7.874 dBm
     - 7.964 dBm
     - 36.74 %
     - 7.54 dB
   * - 13.55 pF, 2.4 pF (40 um)
     - 7.977 dBm
     - 8.018 dBm
     - 35.35 %
     - 7.48 dB
   * - 13.55 pF, 2.0 pF (37 um)
     - 8.042 dBm
     - 8.043 dBm
     - 34.36 %
     - 7.43 dB
   * - 15.6 pF, 2.9 pF
     - 7.979 dBm
     - 8.088 dBm
     - 37.21 %
     - 7.24 dB
   * - 15.6 pF, 2.4 pF (kept)
     - 8.078 dBm
     - 8.138 dBm
     - 35.81 %
     - 7.19 dB

Only the larger C_s with the smaller fixed C_sh holds pout_top, eta_top and range together at both
slow corners. C_s is now two 72.05 um units (about 7.8 pF and 5191 um2 each), still inside rule
MIM.g and the generator's 8 pF, and the fixed C_sh one 40 um unit. At 15.6 pF the ideal network
has no ZVS point at code 0, so design/array.py keeps the drain steps' shape from its schedule at
13.55 pF. The margins are thin: 0.08 dB for pout_top at ss_hot, 0.8 points for eta_top at
ss_hot_bcs and 0.19 dB for range at ss_hot.

The top bench at every corner on the merged design (``signoff sim``, commit ab8ade6, extracted
array):

.. list-table::
   :header-rows: 1

   * - Corner
     - pout_top
     - eta_top
     - range
     - lv_drain
   * - tt
     - 9.26 dBm
     - 42.5 %
     - 10.15 dB
     - 1.35 V
   * - ss_hot
     - 8.08 dBm
     - 39.9 %
     - 7.19 dB
     - 1.16 V
   * - ss_hot_bcs
     - 8.14 dBm
     - 35.8 %
     - 7.32 dB
     - 1.22 V
   * - ss_cold
     - 8.59 dBm
     - 44.0 %
     - 7.85 dB
     - 1.18 V
   * - ff_cold
     - 10.05 dBm
     - 42.5 %
     - 10.95 dB
     - 1.56 V

The larger swing at the top code lifts lv_drain, an open row, from 1.52 to 1.56 V at ff_cold. On the
same candidate the sweep at ss_hot held pout_steps, the detector rows and plate_high, with zvs at
1.19 V (an open row, 1.21 V before), and the model bench at ss_cold gave 0.456 dB for
model_agreement (``signoff sim``, commit 454d8b2 with the new network).

Losses with the drawn array
---------------------------

``bench/char/losses.py`` now also runs on an extracted array, which has no cell instances to probe.
The array's power is the sum over its ports of v times i over the same 18 periods. The bias and gate
ports (TH, OFF, VGATE, VCAS, VDRV) carry a zero-volt source in series. The current into RFOUT and
PA_D is taken by KCL, from probes on every other branch of the core's node and on the core's port,
because a source in series with either RF port of the resistive extraction stalled the transient
at its first time points. VSS is the bench's ground and carries no power. On the schematic array
the port total agrees with the sum of the cell probes to 0.2 uW, and on the merged extraction the
KCL figures agree with series probes to four digits.

Both extracted columns are the drawing before its current paths were redrawn (commit 4669915,
``make merged``). The capacitance-only
column is the merged netlist that signoff/hulvar.toml signs off. The resistive column is signoff's
own extraction with ``parasitics = "rc"`` on the array's cell, from a scratch copy of
signoff/hulvar.toml without the ``extracted`` key. Its cells.spice holds 14,808 wire resistors
(1.9 mohm and up), and its top bench took 10 minutes. Each column is ``signoff sim ... top
--corner ss_hot`` (with ``--schematic`` for the first, on the scratch copy for the last), followed
by ``bench/char/losses.py`` of commit 70e20a3 on that run folder. The redrawn column is the same
on the array of commit 59b88a4 with the fixed C_sh of commit 719ed16 (2.1 pF), extracted by signoff
with its wire resistance from a scratch configuration like the one above.

.. list-table:: Code 31, ss_hot, top bench with probes (mW)
   :header-rows: 1

   * - Branch
     - schematic array
     - extracted, capacitance only
     - extracted, with wire resistance
     - redrawn, with wire resistance
   * - drain supply
     - 17.96
     - 16.11
     - 21.20
     - 16.29
   * - load, all harmonics
     - 7.63
     - 6.95
     - 6.65
     - 6.90
   * - load, fundamental
     - 6.89 (8.38 dBm)
     - 6.43 (8.08 dBm)
     - 5.84 (7.66 dBm)
     - 6.39 (8.05 dBm)
   * - hv device
     - 7.37
     - 6.46
     - 9.00
     - 6.51
   * - lv device
     - 1.66
     - 1.53
     - 1.87
     - 1.54
   * - array, all ports
     - 0.85
     - 0.77
     - 3.13
     - 0.93
   * - array, through PA_D
     - 0.39
     - 0.37
     - 2.72
     - 0.49
   * - array, through RFOUT
     - 0.30
     - 0.24
     - 0.33
     - 0.28
   * - array, bias and gate ports
     - 0.16
     - 0.16
     - 0.09
     - 0.16
   * - drain cells and output cells (schematic only)
     - 0.55 and 0.30
     -
     -
     -
   * - fixed C_sh
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - bond wire resistance
     - 0.70
     - 0.68
     - 0.68
     - 0.68
   * - driver supply (not in drain power)
     - 4.61
     - 4.62
     - 4.61
     - 4.62

.. list-table:: Top bench at ss_hot, same runs
   :header-rows: 1

   * - Array
     - pout_top
     - eta_top
     - range
   * - schematic
     - 8.380 dBm
     - 38.34 %
     - 7.49 dB
   * - extracted, capacitance only
     - 8.078 dBm
     - 39.87 %
     - 7.19 dB
   * - extracted, with wire resistance
     - 7.662 dBm
     - 27.54 %
     - 1.09 dB
   * - redrawn, with wire resistance
     - 8.052 dBm
     - 39.20 %
     - 7.06 dB

With its wire resistance the first drawing takes 2.7 mW through PA_D, seven times as much as on
capacitance alone, and the switch loses 2.9 mW more, because the drain cells' shunt capacitance now has a Q near 1
and the drain waveform moves away from the tuned one. Code 0 gives 6.58 dBm, so the code sets almost
nothing. The redrawn array takes 0.93 mW in all, 0.49 mW of it through PA_D, against 0.77 and
0.37 mW on the first drawing's capacitance-only extraction, and the switch is back to 6.51 mW. The
arrayac bench on the first drawing's resistive extraction (scratch copy of
signoff/hulvar_array.toml, ``--samples 0``) shows the cause:

.. list-table:: arrayac, drawing of commit 4669915, extracted
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - q_drain_span, capacitance only
     - 229.8
     - 37.3
     - 52.0
   * - q_drain_span, with wire resistance
     - 1.42
     - 1.29
     - 1.54
   * - q_output_min, capacitance only
     - 1.378
     - 0.685
     - 2.356
   * - q_output_min, with wire resistance
     - 0.033
     - 0.072
     - 0.058
   * - C_p at code 0, capacitance only
     - 27.75 pF
     - 15.06 pF
     - 32.29 pF
   * - C_p at code 0, with wire resistance
     - 5.11 pF
     - 4.33 pF
     - 5.52 pF
   * - cp_dnl_min_lsb, with wire resistance
     - -1.13
     - -1.06
     - -1.13

Current paths of the drawn array
--------------------------------

In the first drawing every switch returned its RF current through a 0.3 um Metal3 trunk and a
1.2 um Metal4 bus along the 2.4 mm row, labelled at one end, and the straps of each switch were
0.3 um Metal2 with one via per stripe. The redraw (commit 59b88a4) keeps the slice plan, the
devices and the line order, and changes the paths that carry RF current:

* each switch's drain and source straps are Metal2 plates over the two halves of its fingers, every
  stripe joined to its plate by a column of vias at 0.5 um;
* the source plates rise through via areas on Metal3 to Metal5 and TopVia1 into a TopMetal1 band
  over both switches, which TopVia2 arrays join to a 21 um TopMetal2 strap over the switch band;
* each drain switch's drain plate rises into its drain MIM's bottom plate, which is extended on
  Metal5 straight up to it, in place of the trunk beside the slice;
* each output switch's drain plate rises at its right end through a 1.6 um via stack into its
  MIM, and its plates stand 0.75 um off the fingers' centre line to keep the plate node's coupling
  to the ground plates low;
* PA_D is 28 um of TopMetal2, and PA_D, RFOUT and VSS are each labelled once at the middle of the
  row, where the core feeds them, so no cell is more than half a row from its port;
* the array's configuration extracts with wire resistance, and its operating points take a 1 Gohm
  shunt on every node (``rshunt``), without which the gmin and source stepping of the resistive
  netlist failed at several codes.

The intermediate drawings were run in the working tree and not committed. Each line is ``signoff
sim signoff/hulvar_array.toml arrayac --samples 0`` at the named corner, extracted with wire
resistance:

.. list-table:: arrayac with wire resistance, tt / ss_hot / ff_cold
   :header-rows: 1

   * - Drawing
     - q_drain_span
     - q_output_min
     - cp_dnl_min_lsb
     - C_p at code 31 (pF)
   * - first drawing (commit 4669915)
     - 1.42 / 1.29 / 1.54
     - 0.06 / 0.08 / 0.06
     - -1.13 / -1.06 / -1.13
     - 1.289 / 1.295 / 1.281
   * - plates, via areas and the TopMetal1 band, VSS still labelled at one end
     - 23.2 / 12.9 / 39.5
     - 0.76 / 0.48 / 1.06
     - -0.24 / -0.22 / -0.21
     - 1.379 / 1.384 / 1.371
   * - and the TopMetal2 ground strap, all three ports at the middle
     - 127 / 24.7 / 131
     - 1.19 / 0.62 / 1.90
     - -0.028 / -0.025 / -0.021
     - 1.445 / 1.450 / 1.436
   * - and the output plates off the centre line, narrow stack (commit 59b88a4)
     - 120 / 24.5 / 136
     - 1.18 / 0.62 / 1.88
     - -0.028 / -0.026 / -0.021
     - 1.374 / 1.379 / 1.366

A drawing with each slice's ground as a piece of its own, labelled in every slice and listed as
``joined``, passed LVS but left the pieces unjoined in the resistive netlist that signoff
simulates: they reached the VSS port only through the substrate, some 14 kohm away, and
q_drain_span fell to 1.3. The ground is therefore one piece with one port.

The wiring costs capacitance as well. At tt the plate nodes of the output cells carry 51 fF more
to VSS than in the first drawing and C_p at code 31 is 41 fF higher (1.374 against 1.333 pF), and
PA_D gains about 0.3 pF from its wide strap and the ground strap beside it, which the fixed C_sh
gives back (2.4 to 2.1 pF, commit 719ed16).

To see what is left, copies of the tt and ss_hot run folders were rerun by hand with the wire
resistors of one net group scaled by 1e-4 (ngspice on the deck and netlist that signoff wrote):

.. list-table:: Wire resistance removed by net group (q_drain_span on the third drawing of the table above, q_output_min on the fourth before its ground strap grew by 4 um)
   :header-rows: 1

   * - Group shorted
     - q_output_min at tt
     - q_drain_span at ss_hot
   * - none
     - 1.175
     - 24.7
   * - every wire
     - 1.376
     - 32.7
   * - VSS
     - 1.249
     - 27.8
   * - RFOUT
     - 1.247
     -
   * - PA_D
     -
     - 28.4
   * - output plates
     - 1.207
     -
   * - drain plates
     -
     - 25.1

The output cells lose most of their Q to the two straps that all 31 of them share at code 0,
RFOUT and the ground, and the drain cells to the ground and PA_D. With every wire shorted, the
drain span's Q at ss_hot is 32.7, against 37.3 on the first drawing's capacitance-only
extraction, because the new plates add capacitance at PA_D at code 0. Drain switches 1.5 times
wider (450 um per 0.15 pF, fingers up to 15 um, from a cell Q of 37.5 to 55.7 at ss_hot in
``bench/char/cell.sp``) gave q_drain_span 28.9 at ss_hot and 122 at tt, with the row 11 % longer
and C_p at code 31 at 1.41 pF. That costs pout_top more than the binding rows can give at ss_hot,
so it was not kept. Fingers of 20 um kept the row's length, but Magic's generator drew two of the
31 drain switches with overlapping devices, which failed DRC and LVS.

Output cell Q at the slow corner
--------------------------------

At ss_hot q_output_min is 0.69 on the schematic array and 0.68 on the capacitance-only extraction,
against 1.39 and 1.38 at tt. That extraction adds no resistance, so the switch alone sets it. The
cell's Q is close to 1/(w Ron C) of its 1.35 pF MIM, which for Ron of 180 ohm gives about 0.7.
``bench/char/output_switch.sp`` (``bench/char/run.sh`` at each corner, kit models) gives the 48 um
switch's on-resistance, and its threshold and slope from the conductance at VDRV and 0.1 V above:

.. list-table:: 48 um output switch, 10 mV across it
   :header-rows: 1

   * - Corner
     - Ron, gate at VDRV
     - Ron, gate at 1.5 V
     - threshold
     - slope
   * - tt (1.20 V)
     - 95.3 ohm
     - 62.6 ohm
     - 0.653 V
     - 19.2 mS/V
   * - ss_hot (1.08 V)
     - 180.4 ohm
     - 86.8 ohm
     - 0.707 V
     - 14.9 mS/V
   * - ss_cold (1.08 V)
     - 145.2 ohm
     - 63.3 ohm
     - 0.772 V
     - 22.3 mS/V
   * - ff_cold (1.32 V)
     - 61.3 ohm
     - 50.2 ohm
     - 0.525 V
     - 20.5 mS/V

At ss_hot the gate overdrive is 0.37 V against 0.55 V at tt, from the lowest driver supply and the
slow threshold, and the slope is 0.77 of tt's, from the mobility at 85 C. Together they make Ron 1.9
times tt's. A Q of 1.2 needs about 105 ohm, which the gate at VDRV reaches only with about 85 um, and
every micrometre adds off capacitance at code 31. A gate at 1.5 V gives 87 ohm at 48 um. The length
is already the kit's minimum for the hv device (0.45 um, rule Gat.a3).

Every attempt ran on scratch copies of spice/hulvar_cell.spice and of the array netlist written by
design/array.py, with the committed files unchanged (commit 4669915). q_output_min and C_p come from
``signoff sim signoff/hulvar_array.toml arrayac --corner ss_hot,tt,ff_cold --schematic --samples 0``
and the power figures from ``signoff sim signoff/hulvar.toml top --corner ss_hot,ss_hot_bcs
--schematic``, each on a copy of the configuration that names the scratch netlists. Every figure is
from the schematic array.

* Wider switch: 64 um in eight fingers and 84 um in ten.
* Gate from VCAS: each cell's output gate comes from an hv NOR of TH and OFF on VCAS (two 4 um
  sg13_hv_pmos in series, two 1 um sg13_hv_nmos in parallel), which replaces the OFF pull-down on
  that gate. The lv inverter on VGATE stays and drives only the drain switch's inverter, so no lv
  device sees more than VDRV. It was run with the 48 um switch and with 42 um.
* Cascode: the output switch as the main switch's pair, an hv device of 52 um with its gate on VCAS
  over a 48 um sg13_lv_nmos in twelve fingers that the cell's inverter drives. No level shift is
  needed, and the lv drain stays under the hv gate less its threshold (0.87 V at most at ff_cold,
  code 31, top bench, code steps not run).

.. list-table:: Output cell attempts, schematic array
   :header-rows: 1

   * - Cell
     - q_output_min ss_hot, tt, ff_cold
     - C_p(31) ss_hot
     - pout_top ss_hot, ss_hot_bcs
     - eta_top ss_hot, ss_hot_bcs
     - range ss_hot, ss_hot_bcs
   * - 48 um, gate at VDRV (today)
     - 0.692, 1.393, 2.384
     - 0.686 pF
     - 8.380, 8.382 dBm
     - 38.34, 34.23 %
     - 7.49, 7.56 dB
   * - 64 um, gate at VDRV
     - 0.910, 1.850, 3.177
     - 0.847 pF
     - 8.313, 8.324 dBm
     - 38.42, 34.32 %
     - 8.94, 8.86 dB
   * - 84 um, gate at VDRV
     - 1.181, 2.417, 4.169
     - 1.043 pF
     - 8.230, 8.251 dBm
     - 38.50, 34.41 %
     - 9.89, 9.64 dB
   * - 48 um, gate from VCAS
     - 1.377, 2.097, 2.907
     - 0.645 pF
     - 8.400, 8.400 dBm
     - 38.36, 34.24 %
     - 10.67, 10.28 dB
   * - 42 um, gate from VCAS
     - 1.207, 1.838, 2.546
     - 0.585 pF
     - 8.422, 8.419 dBm
     - 38.30, 34.18 %
     - 10.39, 10.07 dB
   * - cascode, 52 um hv on VCAS over 48 um lv
     - 1.224, 1.846, 2.512
     - 0.812 pF
     - 8.353, 8.362 dBm
     - 38.71, 34.55 %
     - 10.32, 9.99 dB

A wider switch buys Q with off capacitance, 5 fF per cell for each 16 um, and loses 0.15 dB of
pout_top at ss_hot at 84 um while still short of 1.2. The gate from VCAS meets 1.2 with no cost in
power or efficiency. C_p(31) even falls by 1.3 fF per cell, most likely because the NOR's 1 um hv
pull-down holds the off gate less firmly than the lv inverter did (not separated further). Every higher Q lowers the code-0 power, so range grows by 1.4 to 3.2
dB. The cascode meets 1.2 at 52 um, with 0.3 points more efficiency at ss_hot_bcs and 0.03 dB less
power, and puts its hv gates on VCAS (vcas_ripple 34.5 mV at ss_hot_bcs against 29.6 mV).

Power-down was checked on one cell in its four static states at ss_hot, ff_cold and ff at 85 C (DC
operating point, EN low means VGATE at 0 V and OFF at VDRV). A plain hv inverter on VCAS in place of
the lv one is not usable:

* in power-down with TH low its pmos fights the lv OFF pull-down, which leaves the gate at 0.16 V
  (ss_hot) and 0.12 V (ff_cold), over the 0.1 V of row gate_pd, and draws 57 uA (ss_hot) and 90 uA
  (ff_cold) from VCAS for each such cell;
* while running with TH low its 1.5 V gate sits on the lv devices that share the node: the OFF
  pull-down's drain, the drain inverter's nmos gate and its pmos gate to drain, all over 1.3 V.

The NOR holds the gate at 0.2 mV in power-down at ss_hot, adds 0.1 uA on VCAS across the four cells,
and on the pd bench at ff_cold and 85 C (a copy of the deck that probes the schematic's gate names)
gives idd_pd_ua of 5.39 uA against 5.34 and gate_pd_max_v of 1.8 mV against 2.0 mV.

No circuit change is committed. Every candidate holds pout_top of 8.10 dBm at ss_hot on the
schematic, but none reaches 35.8 % for eta_top at ss_hot_bcs there, and neither does today's cell
(34.23 %), because the network was retuned for the extracted plates. Against today's schematic
the gate from VCAS at 48 um moves pout_top by +0.02 dB and eta_top by +0.02 points, so it should
keep the extracted 8.08 dBm and 35.8 %, but that holds only once the NOR is drawn and extracted. It
adds four hv devices per cell and drops one lv pull-down, so the cell's slice in layout/hulvar_array.tcl has to
be redrawn for it.

ZVS against the binding rows
----------------------------

Row zvs asks for the drain to be at most 0.3 V when the switch turns on, at every code. The sweep
prints that voltage at each code (zvs_von_code0_v to zvs_von_code31_v), taken as the largest
magnitude over the nine periods that it reads at the code, and the row takes the highest of them.
The post.log of the CI run of commit 48169a3 predates the per-code figures, so doc/plots.py reads
them from that run's own sweep traces with the same measure. The highest at each corner equals the
run's zvs figure.

.. list-table:: Drain voltage at switch turn-on (V), sweep, CI run of commit 48169a3, array extracted on capacitance
   :header-rows: 1

   * - Corner
     - code 0
     - code 16
     - code 24
     - code 30
     - code 31
   * - tt
     - 1.475
     - 1.228
     - 0.893
     - 0.533
     - 0.476
   * - ss_hot
     - 1.195
     - 0.865
     - 0.674
     - 0.605
     - 0.605
   * - ss_hot_bcs
     - 1.131
     - 0.766
     - 0.525
     - 0.378
     - 0.361
   * - ss_cold
     - 1.273
     - 0.916
     - 0.704
     - 0.632
     - 0.635
   * - ff_cold
     - 1.536
     - 1.313
     - 0.993
     - 0.425
     - 0.291

ZVS holds at code 31 at ff_cold and nowhere else. The turn-on voltage falls with the code at
every corner, and at ss_hot and ss_cold it levels off at about 0.6 V over the top codes. The
sweeps that vpeak repeats at 0.84 V give the same picture.

At code 0 the 31 connected output units nearly ground RFOUT, so C_s loads the drain as shunt
capacitance, and the network's ZVS shunt capacitance there falls as C_s grows. ZVS at code 0 needs
that figure at or above what the switch, the open drain cells and the PA_D wiring present. We ran,
at commit 6c6af0f,
``design/classe.py --scan-cs 8e-12,...,16e-12 --cp-file cp.txt --vdd 0.76 --r-switch 3.5 --mim-scale S``,
with C_p per code from ``design/array.py --cp-out cp.txt``, the slow corner's drain supply and a 3.5
ohm switch. S scales C_s and every C_p (0.9 for cap bcs, 1.1 for cap wcs). The floor comes from
``bench/char/run.sh`` with bench/char/shunt.sp (switch off, every drain branch open, RFOUT held at
AC ground, no fixed C_sh) on a scratch copy that includes the merged extraction of commit bd071f4 in
place of the schematic array and the core's 120 fF of PA_D wiring. On the schematic array with 100
fF the same deck gives 2.83, 3.00 and 2.83 pF at tt, ss_hot and ss_hot_bcs.

.. list-table:: ZVS shunt capacitance at code 0 of the ideal network (pF), 0.76 V, 3.5 ohm switch
   :header-rows: 1

   * - C_s
     - MIM scale 0.9 (ss_hot_bcs)
     - MIM scale 1.0 (tt)
     - MIM scale 1.1 (ss_hot, ss_cold)
   * - 8 pF
     - 4.25
     - 3.63
     - 3.01
   * - 9 pF
     - 3.71
     - 3.04
     - 2.36
   * - 10 pF
     - 3.20
     - 2.47
     - 1.74
   * - 11 pF
     - 2.72
     - 1.93
     - 1.15
   * - 12 pF
     - 2.26
     - 1.42
     - 0.59
   * - 13 pF
     - 1.82
     - 0.94
     - none
   * - 14 pF
     - 1.40
     - 0.48
     - none
   * - 15.6 pF
     - 0.77
     - none
     - none
   * - 16 pF
     - 0.62
     - none
     - none
   * - floor, drawn array extracted on capacitance
     - 3.70
     - 3.72
     - 3.93

Against the drawn array's floor, ZVS at code 0 needs C_s of about 9 pF at ss_hot_bcs and less than
8 pF at tt and ss_hot. Against the first cut's 2.4 pF (section Output network and ZVS at the bottom
code) the bound was 8 to 8.5 pF. The floor is that of the array drawn for 15.6 pF. A smaller C_s
needs larger drain steps (4.3 pF at 8 pF against 2.28 pF now), and their switches raise the floor.

At the top code the ideal network trades turn-on voltage against efficiency along its high-C_sh
branch (``design/classe.py --cs 15.6e-12 --cp-file cp.txt --vdd 0.76 --r-switch 3.5
--trade``, C_p 0.99 pF at code 31):

.. list-table:: Code 31 of the ideal network, C_s 15.6 pF, 0.76 V, 3.5 ohm switch
   :header-rows: 1

   * - Turn-on
     - C_sh
     - Efficiency
     - Output power
   * - 0 V (ZVS)
     - 7.30 pF
     - 46.6 %
     - 9.21 dBm
   * - 0.1 V
     - 7.77 pF
     - 48.8 %
     - 9.13 dBm
   * - 0.2 V
     - 8.23 pF
     - 50.6 %
     - 9.07 dBm
   * - 0.3 V
     - 8.71 pF
     - 51.9 %
     - 9.01 dBm
   * - 0.4 V
     - 9.21 pF
     - 52.8 %
     - 8.95 dBm
   * - 0.49 V (most efficient)
     - 9.66 pF
     - 53.0 %
     - 8.91 dBm
   * - 0.6 V
     - 10.30 pF
     - 52.5 %
     - 8.84 dBm

With the switch's loss the network is most efficient about 0.5 V off ZVS. Holding 0.3 V costs
1.1 points against that optimum and ZVS costs 6.4 points, while eta_top at ss_hot_bcs has
about 1 point of margin on transistors. The transistors follow the same trade (attempt 3 of the
row).

On transistors C_s was stepped in a scratch copy of the core, with the two units at 51.59, 57.68
and 63.19 um, and the fixed C_sh (2.1 pF) and the drawn array kept. Each figure is ``signoff sim``
of a scratch copy of signoff/hulvar.toml whose top bench includes that core (commit bd071f4, top
bench, array extracted on capacitance). The 15.6 pF row is signoff/hulvar.toml itself at the same
commit.

.. list-table:: Top bench against C_s, commit bd071f4, array extracted on capacitance
   :header-rows: 1

   * - C_s
     - pout_top ss_hot
     - eta_top ss_hot
     - range ss_hot
     - pout_top ss_hot_bcs
     - eta_top ss_hot_bcs
     - range ss_hot_bcs
   * - 8.0 pF
     - 7.367 dBm
     - 37.00 %
     - 9.02 dB
     - 7.272 dBm
     - 32.22 %
     - 9.33 dB
   * - 10.0 pF
     - 7.665 dBm
     - 38.32 %
     - 8.28 dB
     - 7.636 dBm
     - 33.93 %
     - 8.57 dB
   * - 12.0 pF
     - 7.854 dBm
     - 39.09 %
     - 7.76 dB
     - 7.867 dBm
     - 34.95 %
     - 8.01 dB
   * - 15.6 pF
     - 8.062 dBm
     - 39.84 %
     - 7.16 dB
     - 8.116 dBm
     - 35.96 %
     - 7.31 dB

pout_top at ss_hot has 0.06 dB over its floor at 15.6 pF and misses it by 0.15 dB already at
12 pF, well before the ZVS point at code 0 reaches the floor. eta_top falls with C_s as well,
because the fixed C_sh and the drain steps stay tuned for 15.6 pF, but the 8 pF design of section
Output network and ZVS at the bottom code, retuned for it, also stopped at 7.44 dBm on the
schematic. In this
all-capacitive network on the 2 nH feed the zvs row therefore conflicts with pout_top at code 0 and
with eta_top at code 31. The binding rows win. Row zvs carries out_of_reach with three attempts: C_s
of 8 pF (section Open rows), the drain steps shaped by the network's ZVS schedule (section Design
failures, Equal drain steps) and the fixed C_sh set for ZVS at code 31 (section Losses at the top
code). It stays in signoff/pending with its best figure.

design/array.py now reads C_s from the core's Xcs units (15.60 pF by the kit's area and perimeter
terms). The network at 0.80 V with a 2 ohm switch, as the script solves it, loses its ZVS point at
code 0 above about 13.7 pF, so the drain steps keep the shape of its schedule at 13.55 pF, on which
the 2.28 pF span was set on the top bench and the array was drawn. A core whose C_s has a ZVS point
at code 0 gets the shape of its own C_s, and ``make array`` then flags the committed netlist.

C_s bottom plates on PA_D
-------------------------

The kit's cap_cmim model leaves both plates' parasitic capacitance to the extraction, and C_s is
not drawn yet, so no run saw it. The bottom plate is the second pin. We checked it three ways: the
kit's Magic extraction rules declare the device as ``device csubcircuit cap_cmim *mimcap m5``, with
the MIM layer first and Metal5 second, the KLayout LVS deck connects the bottom plate (cmim_btm) to
Metal5 and the top plate to the MIM via, and the ngspice model's comment puts the top plate on
PLUS. Xcs1 and Xcs2 were written PA_D RFOUT, so both bottom plates sat on RFOUT, where their
substrate capacitance adds to C_p at code 31. They are now written RFOUT PA_D.

The estimate uses the nominal variant of the kit's Magic extraction rules, Metal5 over substrate at
7.136 aF/um2 of area and 27.527 aF/um of perimeter. The kit's generator draws the bottom plate
0.6 um beyond the MIM on every side, so each 72.05 um unit has a 73.25 um plate (5366 um2, 293 um
of perimeter), 38.3 fF of area and 8.1 fF of fringe, 92.7 fF for the two. A 10 um Metal5 strap along
the pair (147 um) adds 19.1 fF, which the 20 fF already held in Cwpa for the C_s straps covers. The
core now carries the plates as Ccsb, 93 fF from PA_D to VSS, and the fixed C_sh shrinks from 37.4 to
36.57 um (2.104 to 2.012 pF), so the shunt capacitance at PA_D stays as it was at typical MIMs.
Ccsb is a fixed capacitor, so at the MIM corners it moves 9 fF against the MIM area that it replaces.
It stands until C_s is drawn and extracted.

.. list-table:: Top bench with C_s turned, array extracted on capacitance
   :header-rows: 1

   * - Run
     - pout_top ss_hot
     - eta_top ss_hot
     - range ss_hot
     - pout_top ss_hot_bcs
     - eta_top ss_hot_bcs
     - range ss_hot_bcs
   * - before, commit bd071f4 (bottom plates not modelled)
     - 8.062 dBm
     - 39.84 %
     - 7.160 dB
     - 8.116 dBm
     - 35.96 %
     - 7.306 dB
   * - commit bd071f4 with the 93 fF on RFOUT (scratch copy of the core)
     - 8.024 dBm
     - 39.91 %
     - 7.136 dB
     - 8.079 dBm
     - 36.02 %
     - 7.287 dB
   * - after, commit dda7dec (bottom plates on PA_D)
     - 8.064 dBm
     - 39.82 %
     - 7.159 dB
     - 8.115 dBm
     - 35.99 %
     - 7.308 dB

Each line is ``signoff sim signoff/hulvar.toml top --corner CORNER --out DIR``, the middle one on a
scratch copy as above. After the turn the margins are 0.064 dB for pout_top at ss_hot (0.115 dB at
ss_hot_bcs), 0.99 points for eta_top at ss_hot_bcs (4.82 points at ss_hot) and 0.159 dB for range
at ss_hot (0.308 dB at ss_hot_bcs), against 0.062 dB, 0.96 points and 0.160 dB before. Left on
RFOUT, the plates would have cost 0.04 dB and left pout_top 0.024 dB at ss_hot.

The fault core_shunt_mim_on_rfout was regenerated for the new Xcsh line and still applies. On a
scratch copy of the core patched with it, the top bench gives 29.99 % for eta_top at ss_hot_bcs,
so the fault still fails the row, and 36.83 % at tt.

Plate precharge
---------------

A plate whose switch has just opened starts at 0 V, and the next low of the swing through its MIM
takes it below ground, where the off switch conducts, until the plate bias lifts it with a time
constant of about 68 ns. Each cell now has a follower from VDRV on its drain plate (Xqd on PD,
gated by GO), an hv NMOS of one 4 um finger at 0.45 um. A second one on the output plate (Xqo on PO,
gated by GD) was tried and taken out, as below. The follower's gate is the other switch's gate, so
it is off while its own switch is closed, and once the switch opens it conducts
only while the plate sits below VDRV less its threshold. At a steady code it conducts only at the
lows of a swing that would take the plate under that level, and the first dip after the edge still
comes before it can act.

The sizes came from the sweep at tt and the fall bench at ff_cold on the schematic array, through
scratch copies of the decks with the schematic's node names (``signoff sim --schematic``, commit
3a625f5 and the cell change), and the top bench at ss_hot on the same netlists:

.. list-table:: Plate precharge sizes, schematic array
   :header-rows: 1

   * - Xqo, Xqd
     - output plates (sweep, tt): recovery, settled low
     - drain plates (fall, ff_cold): recovery, settled low
     - pout_top, eta_top at ss_hot
   * - none
     - not recovered within the 30 ns dwell, -0.17 V at its end (CI run of commit 48169a3, extracted)
     - 68 ns bias time constant, -0.55 V first dip
     - 8.409 dBm, 37.33 %
   * - 1 um, 1 um
     - 38.0 ns, -0.18 V
     - 11.7 ns, 0.12 V
     - 8.403 dBm, 37.36 %
   * - 4 um, 4 um
     - 19.1 ns, 0.01 V
     - 6.7 ns, 0.39 V
     - 8.386 dBm, 37.41 %
   * - 8 um, 4 um
     - 13.6 ns, 0.10 V
     - not run
     - 8.360 dBm, 37.50 %

With the followers drawn (fall bench at every corner, ``signoff sim`` at commit 6bef99a, array
extracted on capacitance) the drain plates recover in 6.98 ns at ff_cold, 10.5 ns at tt and 19.8 to
22.1 ns at the slow corners, and their settled low is 0.387 V at ff_cold, 0.173 V at tt and -0.013
to -0.036 V at the slow corners. fall_plate_low rises from -0.55 V to -0.26 V at ff_cold and from
-0.33 V to -0.21 V at ss_hot. At the slow corners VDRV is 1.08 V, so the follower's level sits near
0 V, and there it only speeds up the bias.

On the schematic the drain plates recover within 10 ns at ff_cold with 4 um followers, because a
drain MIM is at most 0.29 pF.
An output plate has a 1.35 pF MIM and follows an RFOUT swing of up to about 1.4 V at the high codes,
so it must take about 1.4 pC, and the follower's level (VDRV less an hv threshold raised by body
effect, about 0.22 V at tt) sits close to the 0.2 V that the row asks for even once it has settled.
A wider follower recovers faster, but every fF that it adds to PO adds to C_p at the top code, and
8 um cost 0.05 dB of pout_top at ss_hot on the schematic. Drawn, the 4 um output follower cost more
than on the schematic: with both followers the top bench on the lumped resistive array gave 8.007
dBm at ss_hot, 0.007 dB over the floor, and with Xqd alone 8.051 dBm (``signoff sim`` at commits
2a28ca4 with the cell of 6bef99a, and 4959409). The output plates' recovery does not show at RFOUT
at the model's code rate (section Model under a code sequence), so Xqo was taken out and only the
drain follower stays. plate_recovery_ns and plate_low_settled stay pending with the three sizes
above as their attempts, and fall_plate_recovery_ns and fall_plate_low_settled stay pending for the
slow corners and tt. A level that holds the plates above 0.2 V at every corner needs a gate drive
above VDRV, which the cell does not have.

Model
-----

model/hulvar_model.py gives the amplitude and phase of the RFOUT fundamental, relative to RFIN's,
the output power and the drain efficiency at every code. It solves the periodic steady state of
the output network (bond wire with its loss, shunt capacitance at PA_D, C_s, C_p at RFOUT, 50 ohm)
with the switch at PA_D. The switch is its two devices with the middle node MID between them: the
cascode as a conductance from PA_D to MID, the lower device as one from MID to ground, and the
switch's own capacitance at PA_D and at MID. The period is cut into 256 segments, each one linear
with both devices frozen at the conductance and capacitance of the last pass, and carried across
by one matrix exponential as in design/classe.py. The passes repeat until neither the PA_D nor the
MID waveform moves by more than 0.1 mV. With a near-ideal switch in the design set's own network (a series resonator of loaded Q 200
keeps the load current sinusoidal) it gives K_P within 0.15 % at q of 1.0 and 1.5.

The model bench (``bench/model.py``, bench ``model`` in signoff/hulvar.toml) fits the parameter
file at each corner from block runs through the kit's models and the extracted array:

* the driver, from RFIN through the enable gate, into the switch with PA_D fed from VPA through
  10 ohm: duty, edges and delay at the switch gate;
* the switch, in a copy of hulvar_switch that the bench writes with MID as a fifth pin: the
  cascode's DC current against PA_D (-0.6 to 3.4 V) and MID (-0.6 to 1.8 V) with the lower device
  off, the lower device's current against MID and gate voltage with PA_D following MID, the
  capacitance at PA_D and at MID from an AC run at 900 MHz with the gate low and both nodes at one
  level (0 to 3.2 V), and two lags of the cascode's conductance, fitted to the switch's current
  after gate steps with the driver's edges, PA_D held at VPA;
* the array as the core wires it, with the carrier stopped: the shunt admittance at PA_D and RFOUT
  at 900 MHz at every code, with both ports driven alike, and C_s with RFOUT driven alone;
* RFOUT again, in one transient that steps the code down from 31 to 0, driven at each code's own
  swing from a first pass of the model.

The bench then runs the core on transistors, as the top bench does, at codes 0, 4, 9, 13, 18, 22,
27 and 31 and at both codes of the smallest fitted step, 30 ns per code with the power taken over
the last six periods.

.. list-table:: Model bench (``signoff sim``), model against the core with the extracted array
   :header-rows: 1

   * - Corner
     - pout_error_db (code)
     - code 0, model / transistors
     - code 31, model / transistors
     - smallest fitted step (codes)
     - turn-on / turn-off lag
     - EVM / ACPR (model)
   * - tt
     - 0.34 dB (0)
     - -1.22 / -1.56 dBm
     - 8.91 / 8.71 dBm
     - 0.20 dB (0 to 1)
     - 158 / 38 ps
     - -30.6 / -28.7 dB
   * - ss_hot
     - 0.41 dB (0)
     - 0.76 / 0.35 dBm
     - 7.88 / 7.62 dBm
     - 0.15 dB (30 to 31)
     - 140 / 66 ps
     - -31.6 / -29.3 dB
   * - ss_hot_bcs
     - 0.21 dB (31)
     - 0.33 / 0.22 dBm
     - 7.92 / 7.71 dBm
     - 0.19 dB (0 to 1)
     - 140 / 66 ps
     - -32.2 / -29.8 dB
   * - ss_cold
     - 0.43 dB (0)
     - 0.50 / 0.06 dBm
     - 8.43 / 8.05 dBm
     - 0.16 dB (30 to 31)
     - 131 / 71 ps
     - -33.3 / -30.9 dB
   * - ff_cold
     - 0.18 dB (0)
     - -1.46 / -1.64 dBm
     - 9.61 / 9.45 dBm
     - 0.20 dB (0 to 1)
     - 184 / 24 ps
     - -26.8 / -25.3 dB

The tt and ss_hot runs are those of commit 689a402, ss_cold and ff_cold those of commit 2aff10d,
and ss_hot_bcs that of commit 4a75a6e, whose model stopped its passes at 1 uV instead of 10 uV.
The model reads high by up to 0.43 dB at every compared code except codes 9 to 22 at ss_hot_bcs,
where it is up to 0.08 dB low, and ss_cold keeps the least margin against the 0.5 dB limit. Each
run took 4.1 to 5.1 minutes of wall time, two at a time.

The first fit missed by far more, and each fix came from a block run:

* With the DC table alone and the switch capacitance from a slow ramp, the model was 0.97 dB high
  at code 0 (tt). VPA sits on the knee where the middle node stops following PA_D (3.5 pF at 0.6 V,
  0.9 pF at 0.8 V in the AC run), and the ramp's coarse steps put 2.7 pF there, so too much was
  taken off the core's shunt capacitance. The bench now subtracts the AC run's own value.
* Replaying the core's PA_D and gate waveforms into the switch alone showed that the cascode's
  current builds up for about 150 ps after its gate has risen, and passes 50 mA where the DC table
  gives 160 mA. A gate step with PA_D at VPA times this as a first-order lag (158 ps at tt), and
  with it the error at tt fell to 0.41 dB.
* At ss_hot the output cells' switches conduct far worse under the RFOUT swing than at their DC
  point. At code 18 the swung C_p is 5.3 pF against 7.6 pF in the AC run, and the small-signal fit
  left the model 1.09 dB low there. The swing run brought ss_hot to 0.41 dB.
* The output loss as a series R and C instead of the parallel G and C moved code 0 by 0.002 dB at
  tt, so the parallel form was kept then. Each port now has both, fitted to the carrier and its
  harmonics (see Model against the lumped array).
* A fast ramp of PA_D just after turn-off shows the middle node following PA_D up to 1.16 V
  (4.5 pF up to 1.2 V, against 0.75 V in the AC run). Taking that capacitance together with the
  fitted lags put every code 0.24 to 0.83 dB low at tt, so the AC value stays.

Row model_steps holds the smallest rise of the fitted power between adjacent codes to 0.05 dB, a
third of the 0.15 dB per step that the ideal network gives, because the EVM picks codes from this
table. The planted fault tests/faults/core_array_line_16_on_15.patch wires the array's TH16 pin to
the TH15 net in the core, so codes 16 and 17 leave the array alike. On a patched copy of commit
07c1eef at tt the fitted step from code 16 to 17 is 0.003 dB and model_steps fails, while
pout_error_db stays 0.34 dB, because the core on transistors carries the same slip (2.90 dBm at
both codes). The unpatched run of commit 689a402 gives 0.20 dB there.

Model under a code sequence
---------------------------

The model's EVM takes every code's output from the static table, so the table was checked once
against the core on transistors running a code sequence at the model's own rate (``make
modulated``, outside CI, commit 9ed0c1c, array extracted on capacitance). At each corner the run
fits the table with the model bench's block runs and fit, leaving out its core runs, and then
quantises the EVM's own pi/4-DQPSK envelope with the same code choice. Of the stretches of 17
samples in which every sample changes the code, with steps in both directions and at least one
step of a single code, it takes the one with the largest step, and the earliest of equal ones.

The core is simulated as in the top bench, with the unmodulated 900 MHz carrier on RFIN and the TH
lines driven as a thermometer with 0.1 ns edges. Each code is held for 104.2 ns, one sample at
9.6 MHz. The first code is a lead-in from the operating point and is not judged, which leaves 16
code changes. In every interval RFOUT's fundamental is taken relative to RFIN's over nine whole
carrier periods (10 ns) that end 0.2 ns ahead of the next edge, and compared with the table at that
code. One complex gain, fitted by least squares over the 16 intervals, is taken out first, because
the EVM's receiver fits one as well. The EVM of the difference is the rms of the remaining complex
error over the rms tabled output. The worst interval is the one with the largest complex error in
volts, so the high codes weigh most, as in the EVM. The same gain is applied to nine earlier
windows of nine periods in each interval, the first starting 4 ns after the edge.

.. list-table:: Core under a code sequence against the model's table (``make modulated``, commit 9ed0c1c, transistors, array extracted on capacitance)
   :header-rows: 1

   * - Corner
     - Codes, lead-in first
     - EVM of the difference, end / 4 ns after the edge
     - Common gain
     - Worst interval (code, step): amplitude / phase
     - Stretch EVM, table / run
   * - tt
     - 0 11 19 24 26 28 29 30 29 28 27 24 20 15 9 5 8
     - -33.4 / -33.2 dB
     - -0.11 dB, 5.8 deg
     - 7 (30, +1): -0.06 dB / -1.65 deg
     - -19.1 / -19.4 dB
   * - ss_hot
     - 0 3 8 13 18 22 24 26 27 26 25 24 20 16 10 3 0
     - -36.7 / -35.5 dB
     - -0.15 dB, 7.5 deg
     - 16 (0, -3): -0.32 dB / -1.65 deg
     - -25.2 / -25.1 dB

The largest step is 11 codes at tt and 7 at ss_hot. Without the common gain the difference is
-19.7 dB at tt and -17.6 dB at ss_hot. The two corners ran side by side on one thread each and took
26 minutes of wall time at tt and 23 at ss_hot, of which the table's fit took 2. Other corners were
not run.

The stretch EVM judges the 16 samples one by one against the shaped envelope on the table's scale,
each set with its own gain and without the receive filter, once with the tabled outputs and once
with the run's. The two agree within 0.4 dB at tt and 0.1 dB at ss_hot, so the run and the model do
not disagree by more than 2 dB. The stretch figures lie above the model's EVM (-27.4 dB at tt and
-29.4 dB at ss_hot), because no receive filter averages the samples. Almost all of them comes from
the table's phase against code, which moves by 26 degrees from code 0 to code 31 at tt and by 9
degrees at ss_hot. The tabled amplitudes alone give -36.2 dB at tt and -35.1 dB at ss_hot. The EVM
of the difference lies 6 to 7 dB under the model's EVM at both corners.

The traces show where the difference comes from:

* RFOUT settles within about ten carrier periods of each step. Taken over single periods, the rms
  error against each tabled output falls from 12 % in the first period after the edge to its final
  2.5 % by 9 ns at tt (8 % to 1.9 % at ss_hot). From 14 ns after the edge to the end of the
  interval the EVM of the difference moves by about 0.1 dB, and the first window (4 to 14 ns) reads
  0.2 dB worse than the end at tt and 1.1 dB worse at ss_hot. The slowest steps (24 to 20, 20 to 16
  and 10 to 3 at ss_hot) are still about 0.06 dB off their final amplitude in the first window.
* The plates of the cells that have just opened dip to -0.72 V (tt, step 24 to 26) and -0.54 V
  (ss_hot, step 26 to 27), and are back at 0.25 to 0.78 V in the last 10 ns of the interval. Over
  that recovery the output stays at its final value, so the plate's dip does not show in the RFOUT
  fundamental at this rate.
* A code reached from above and from below gives the same output within 0.001 dB and 0.03 degrees
  (codes 24, 28 and 29 at tt, 3, 24 and 26 at ss_hot), while the error follows the code, from
  -0.28 dB (tt, code 5) and -0.32 dB (ss_hot, code 0) at the low codes to +0.10 dB between codes 18
  and 26. What remains is therefore the table's own static error against the core, of the kind
  that the model bench's ten static codes show in output power, and not an effect of the sequence.

Model against the lumped array
------------------------------

With the lumped resistive array in the core benches the model bench misses model_agreement at the
slow corners. At ss_cold the largest error, always at code 0, was 0.480 dB in the CI run of commit
48169a3 (array extracted on capacitance, C_s bottom plate on RFOUT), 0.513 dB with the present
network on the capacitance-only merge, and 0.581 dB on the lumped resistive array (``signoff
sim`` of commit 25a57ce with the 1 Tohm node shunt added; the capacitance-only figure is from the
same run, and the same run without the shunt, on the capacitance-only merge and with the branch
below, gave 0.518 dB, so the shunt does not move it). The
turned C_s, the drain plate follower and the retuned fixed C_sh took about 0.03 dB of the margin
and the wires' resistance another 0.06 dB.

.. list-table:: Model minus transistors in output power (``signoff sim`` of the model bench, commit 66da0ea, lumped resistive array)
   :header-rows: 1

   * - Corner
     - code 0
     - 4
     - 9
     - 13
     - 18
     - 22
     - 27
     - 30
     - 31
   * - ss_hot
     - +0.52
     - +0.37
     - +0.23
     - +0.09
     - -0.01
     - -0.01
     - +0.16
     - +0.27
     - +0.23
   * - ss_cold
     - +0.57
     - +0.39
     - +0.23
     - +0.09
     - +0.01
     - +0.03
     - +0.25
     - +0.40
     - +0.36

The core runs of that ss_cold bench were repeated with PA_D and the switch gate saved (scratch
copies of its decks, same parameters). The ratio of the RFOUT fundamental to the PA_D fundamental
agrees at the ends (0.453 model against 0.467 transistors at code 0, 0.900 against 0.901 at code
31) and reads 3 to 5 % low in the model at codes 9 and 18 (0.563 against 0.590, 0.700 against
0.721). The PA_D fundamental itself is high in the model at every code: 0.825 against 0.749 V at
code 0, 0.831 against 0.772 V at code 9, 0.854 against 0.828 V at code 18 and 0.982 against 0.941 V
at code 31, while the transistors draw 0.6 to 1.9 mW more from the drain supply. So the model lacks
a loss at the drain, and at the middle codes an output-side error of the other sign hides it.

A further scratch deck held the carrier stopped and drove PA_D of the whole core with the model's
own drain waveform at a code (256 points a period, twelve periods, the last four averaged). The
power taken at PA_D was 2.56, 3.02 and 3.96 mW at codes 0, 18 and 31, where the model's fitted PA_D
port loses 0.62, 0.74 and 1.33 mW on the same waveform. With the switch taken out of the core the
deck took 0.30 mW at code 0 and 0.83 mW at code 31, so the array under its real swing loses less
than its AC fit, and the difference sits in the switch. With its gate held low (17 mV peak) the
switch took 3.13 mW at its drain at code 31, its gate and VCAS pins exchanged 13 and 7 uW, and
its middle node peaked at 1.23 V: the middle node's charge goes in and out through the cascode
device's channel near its threshold every period. The model's switch has a lossless drain
capacitance against voltage, so this loss is not in it.

Attempts, each with the model bench at ss_cold:

1. The array's loss rises from the carrier to its harmonics (at code 31 its PA_D conductance is
   2.98 times larger at 1.8 GHz and 5.8 times at 2.7 GHz). Each port of the model now has a series
   R and C branch beside its parallel G and C, fitted to the AC run at the carrier and its next two
   harmonics and exact at the carrier. This is kept: it moved the middle codes by 0.13 to 0.17 dB
   and code 0 by 0.008 dB, to 0.573 dB.
2. A frequency-flat extra conductance at PA_D (a what-if on the fitted parameters, no bench change):
   1 mS gives 0.53 dB at code 0 and 2 mS 0.48 dB, but codes 18 and 22 then read 0.04 and 0.10 dB
   low, so the missing loss is not a flat conductance.

Before the switch model below, the CI run of commit 85e1aad (lumped resistive array, branch kept)
gave 0.442, 0.547, 0.219, 0.603 and 0.217 dB at tt, ss_hot, ss_hot_bcs, ss_cold and ff_cold. Its
ss_cold figure lies 0.03 dB above the ``signoff sim`` run above, whose array was extracted in a
separate build.

Switch with its middle node
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's switch is now the cascode and the lower device as two current tables, with MID as a
node of the period solve. The bench writes a copy of hulvar_switch with MID as a fifth pin and
drives the two devices of that copy on their own:

.. list-table:: Switch parameters from the switch run
   :header-rows: 1

   * - Parameter
     - Run
   * - cascode current from PA_D to MID
     - DC, PA_D -0.6 to 3.4 V at each MID level from -0.6 to 1.8 V (50 mV steps), gate low
   * - lower device current from MID to VSS
     - DC, MID -0.6 to 1.8 V at 13 gate levels, PA_D driven equal to MID so that the cascode
       carries nothing
   * - capacitance at PA_D and at MID
     - AC at 900 MHz, gate low, PA_D and MID at one DC level from 0 to 3.2 V, each node driven with
       the other held
   * - turn-on and turn-off lags of the cascode's conductance
     - gate steps with the driver's edges, PA_D held at VPA, fitted with MID carried on its own
       capacitance

The lags moved from the switch gate to the cascode. After a gate step the transistors' MID falls
to 25 mV within 0.2 ns, while the current keeps rising from 51 mA to 139 mA over the next 0.6 ns
(ss_cold). The lower device follows its table at once, so the slow part is the cascode, and its
current rises as one exponential of 150 to 190 ps. With the lag on the gate, the lower device
holds MID up instead, and the fitted current starts late and then rises too fast. The fitted
turn-on lag of the cascode's conductance is 184 to 191 ps at the five corners, and the turn-off
lag is 0.

The array run sees the switch at PA_D with the gate low and PA_D at VPA. The switch model's own
small-signal admittance there (MID's capacitance behind the cascode's conductance, beside the
capacitance at PA_D) is now taken off the PA_D port at the carrier and both harmonics, and
whatever the transistors' switch loses beyond it stays in the port. At ss_cold the switch model
holds 0.29 mS of the 1.24 mS that the transistors' switch shows at the carrier, at ss_hot 1.96 of
3.78 mS. At ff_cold it holds 3.6 mS against 3.2 mS, and the port's conductance is held at 0 where
the subtraction would leave it negative. The off-state loss of the switch model stays well under
that of the transistors. Driven with the model's own drain waveform at ss_cold and its gate
held low, the transistors' switch takes 1.93 mW at code 0 and 3.15 mW at code 31, while the
switch model takes 0.48 and 0.75 mW. MID peaks at 0.98 and 1.23 V in the transistors, but only at
0.71 V in the model, where the cascode's DC current has fallen to 1 uA at 0.83 V. The
transistors' MID overshoots and then settles while PA_D is held. After a ramp of PA_D from 0 to
1.5 V in 0.4 ns, MID reaches 0.98 V and falls back to 0.78 V within 0.2 ns, while about 0.5 mA
flows in at VCAS and out at the cascode's bulk and decays over a nanosecond. At 0.16 to 18.6 GHz
the switch's admittance in the off state (PA_D 1.5 V, MID 1 V) shows the same: the capacitance at
PA_D falls from 0.81 to 0.43 pF and the one at MID from 1.83 to 1.41 pF, while the conductance at
each rises to 8 to 9 mS, and the two nodes couple through 0.4 pF at the top of that range. This
looks like charge that moves behind a resistance inside the cascode's device model, which neither
a DC table nor a capacitance against voltage holds.

.. list-table:: Model minus transistors in output power, largest over the compared codes (``modelfit`` at each corner against the transistor runs of the CI model bench)
   :header-rows: 1

   * - Corner
     - before
     - middle-node switch
     - smallest fitted step (codes)
     - EVM / ACPR (model)
   * - tt
     - 0.442 dB (0)
     - 0.300 dB (31)
     - 0.204 dB (0 to 1)
     - -28.5 / -26.4 dB
   * - ss_hot
     - 0.545 dB (0)
     - 0.349 dB (30)
     - 0.156 dB (30 to 31)
     - -29.2 / -26.9 dB
   * - ss_hot_bcs
     - 0.218 dB (0)
     - 0.262 dB (13)
     - 0.184 dB (0 to 1)
     - -29.2 / -26.9 dB
   * - ss_cold
     - 0.601 dB (0)
     - 0.401 dB (30)
     - 0.175 dB (30 to 31)
     - -29.7 / -27.3 dB
   * - ff_cold
     - 0.217 dB (0)
     - 0.494 dB (31)
     - 0.204 dB (0 to 1)
     - -26.2 / -24.5 dB

The transistor figures are those of the CI model bench of commit 171a398, and the model's are
from ``signoff sim`` of the bench ``modelfit`` on an array extracted in a separate build. The model now reads low in the middle and high at the top at the slow corners
(ss_cold: -0.08 dB at code 0, -0.36 dB at code 13 and +0.40 dB at code 30), where it read high at
every code before. At ff_cold it reads 0.41 to 0.49 dB high at every code, so that corner now keeps
the least margin. The model bench of the CI run of commit 0438a74 gave 0.300, 0.349, 0.271, 0.400
and 0.495 dB (tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold), so model_agreement is met with 0.005 dB to
spare at ff_cold. Other forms were tried at ss_cold, with the array and swing runs of the CI model
bench unless stated:

* The two tables with the lag on the lower device's gate and the whole switch's admittance at VPA
  taken off the port: 0.575 dB at code 0. With the switch model's own small-signal admittance at
  VPA taken off instead, 0.532 dB.
* With the lag on the cascode but only the switch's capacitance at VPA taken off the port, as
  before (``modelfit`` runs at all corners), the largest errors were 0.229, 0.490, 0.464, 0.380
  and 0.228 dB at tt, ss_hot, ss_hot_bcs, ss_cold and ff_cold. The middle codes then read 0.46 to
  0.49 dB low at ss_hot and ss_hot_bcs.
* The turn-on lag on the gate at 60 and 200 ps instead of the fitted 123 ps moved code 0 from
  +0.53 to -0.15 and +0.98 dB, so the model is far more sensitive to the switch's turn-on than to
  its off-state loss.
* The capacitances at PA_D and MID as a full matrix against both voltages, with the
  transcapacitances of the AC run, gave a negative capacitance at MID where the cascode conducts
  (-19 pF at PA_D 0.4 V, MID 0 V) and MID rising on the falling edge of PA_D, so it was dropped.
* The off-state admittance as a resistance behind either a bulk or a gate node shared by PA_D
  and MID (0.78 and 0.82 pF behind 29 ohm) raised the switch model's loss with the gate low from
  0.38 to 0.85 mW at code 0, against 2.27 mW in the transistors on the same drain waveform, and
  MID still stopped at 0.69 to 0.79 V.

The passes of the period solve now stop at 0.1 mV. Their share of each new waveform shrinks after
a pass that moved more than the last one and grows back after one that moved less. With the
cascode's lag switching between its two constants the passes settle within 10 to 50 uV and no
closer, and the fitted tables took 19 to 24 passes per code. A share that only shrank left ff_cold
crawling at 0.3 mV after 200 passes with the cascode table on 25 mV steps of MID. Those finer steps
moved the largest error at ss_cold by 0.02 dB, so the bench keeps 50 mV.

Crossings
---------

Each block's shortest bench was run once outside CI at the crossings that the ranges allow, with the
extracted array (``signoff sim``, top and detstart at commit 56713ad, pd at commit 4d9e037 after
the probe names were mended, and a scratch configuration in build/ for fast transistors with large
passives that is not committed). Slow and cold is the locked corner ss_cold,
and slow transistors with small passives the locked ss_hot_bcs, so CI runs both.

.. list-table::
   :header-rows: 1

   * - Crossing
     - top (driver, switch, array, core)
     - detstart (detector)
     - pd (enable gate)
   * - ff, 85 C, 1.08 V, 0.76 V
     - 8.04 dBm, 37.5 %, 9.52 dB, lv_drain 1.39 V
     - 12.9 ns
     - gate_pd 1.8 mV, idd_pd 4.75 uA
   * - ff, 85 C, 1.08 V, 0.76 V, wcs passives
     - 7.93 dBm, 40.0 %, 9.34 dB, lv_drain 1.31 V
     - 12.9 ns
     - gate_pd 1.5 mV, idd_pd 4.75 uA
   * - ff, 0 C, 1.32 V, 0.84 V, wcs passives
     - 9.30 dBm, 45.3 %, 11.20 dB, lv_drain 1.41 V
     - 12.6 ns
     - gate_pd 1.4 mV, idd_pd 5.34 uA at 85 C

Fast transistors with large passives, hot and at low supply, miss pout_top (7.93 dBm) like ss_hot;
it is the same open row, and lv_drain misses at every fast crossing as at ff_cold. Power-down
current stays over the 2 uA stretch goal at every fast crossing, as at ff_cold. The arrayac bench
was not run at a crossing.

After the plates were redrawn and the network retuned, only the top bench was run again at a
crossing: fast transistors at 85 C, 1.08 V and 0.76 V (``signoff sim signoff/hulvar.toml top
--corner ff_cold --at temp=85 --at vdd=1.08 --at vpa=0.76``, commit 99be3fb, extracted array) give
8.56 dBm, 37.5 %, 9.39 dB and lv_drain 1.43 V, so pout_top and eta_top hold there. The other
crossings were not rerun on the new network.

Control logic layout
--------------------

hulvar_ctrl is placed and routed by the kit's stock OpenROAD flow, from synthesis (Yosys with the
slang front end) to detailed route and fill, on a 132 um square die at 30 % core utilisation. The
flow bench runs ``bash flow/run_flow.sh build/flow``, also ``make flow``. The flow repairs timing
at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners together. The figures are then
taken by OpenSTA on the routed netlist and the flow's extracted SPEF, one corner per session, with a
5 % derate early and late. The violation count is the detailed router's.

The constraints in flow/hulvar_ctrl.sdc are:

* CLK at 12.5 ns (80 MHz, the fastest clock of the logic), with 0.2 ns of setup and 0.05 ns of hold
  uncertainty.
* Inputs move on the falling edge of CLK within 1 ns (5.25 to 7.25 ns after the rising edge), with
  0.5 ns edges.
* Outputs must settle 6.25 ns after the rising edge. Each is loaded by 0.47 pF, the gate inverter of
  one array cell (about 4 fF) and a line across the 2.66 mm array at the flow's 0.17 fF/um.
* Port delays count from the registers' mean clock arrival, so the SDC is read again once the tree
  is built and the timing is repaired there.

The kit's flow lists sg13g2_lgcp_1 as dont_use, which only keeps the tools from adding one. The
instance in the RTL is kept, the tree is built behind it and EN is timed against it as a
clock-gating check. The script fails if the routed netlist has no sg13g2_lgcp_1.

.. list-table:: Flow bench
   :header-rows: 1

   * - Run
     - Registers
     - slack_slow_ns
     - slack_fast_ns
     - route_violations
     - Wall time
   * - ``signoff sim signoff/hulvar.toml flow``, commit ff5d5c8
     - 44
     - 0.352
     - 0.117
     - 0
     - 49 s
   * - the same script on the RTL with the test-mode sequencer (commit 20f06c6, unchanged up to
       0611062), scratch copy
     - 49
     - 0.312
     - 0.100
     - 0
     - 51 s

``make flow`` at commit 0522dd8 gave the same figures as the first row in 48 s. Both rows were
timed at 40 MHz. With the clock at 80 MHz and the sixteen-clock wait, ``bash flow/run_flow.sh
build/flow`` gave 0.340 ns, 0.111 ns and no violation in 51 s (the working tree after commit
28c6401, before the change was committed).

The worst slack is a hold check at both corners, from tm_pipe[1] to the DET_EN register, two
flip-flops on the same leaf of the tree with no logic between them. Setup slack is over 10 ns at
both corners. Synthesis merges tm_pipe[2] into the DET_EN register because both load test_mode, so
the 45 registers of the RTL become 44.

Test mode
---------

On the synchronised rising edge of TM the sequencer in hulvar_ctrl clears the code and raises
DET_EN, then holds code 0 for sixteen clocks. At 80 MHz, the fastest clock, that wait is 200 ns,
the limit of row det_startup,
against 11.0 to 16.8 ns measured over the five corners (CI run of commit ece570e, detstart), so a
detector that meets its row has started before the first step. A STEP edge that arrives inside the
wait is dropped rather than held, so after the wait the tester gets exactly one code per STEP pulse.
LAST is registered with TH. It is held low on the entry edge, where the code register still holds
the normal-mode code, so that entry from code 31 does not flag.

STEP passes a two-stage synchroniser and an edge detector, so it must be high and low for at least
one clock each. Its shortest period is therefore two clocks. The first version clocked the logic at
40 MHz, which applied each code for 50 ns and made the test-mode run the longest run of CI (below).
The logic now runs at up to 80 MHz, and system_full clocks it there, so each code is applied for
25 ns against the 30 ns dwell of the sweep. The sequencer only steps up, so the tester never reads DET
after a falling step (row det_hold) except at entry, where code 0 is held through the whole wait.

The logic bench compares the RTL at every clock edge with a cycle model written in the testbench,
over normal mode, entry, both edges of the wait, all 32 codes, STEP at code 31, exit, power-down and
reset in the middle of test mode. ``bash tests/logic/run_logic.sh build/logic`` at commit 6ce85be
made 1378 checks with no failure and found no unknown output in 117 samples of the reset test. Each planted logic
case, applied to a copy, is caught:

.. list-table:: Planted logic cases (tests/cases, and the decoder fault in tests/faults)
   :header-rows: 1

   * - Case
     - failures
     - unknown_outputs
   * - decoder compares with >= (logic_decoder_off_by_one)
     - 1059
     - 0
   * - STEP acts on its level (logic_step_level)
     - 301
     - 0
   * - start-up wait skipped (logic_no_startup_wait)
     - 249
     - 0
   * - TH left out of reset (logic_th_no_reset)
     - 34
     - 31

The test-mode run is system_full. TM is high from the start, and a STEP pulse inside the wait is
dropped. In the first version (40 MHz) the sequencer was entered at 137.5 ns and STEP rose every
50 ns from the earliest edge that the wait let through. At 80 MHz it is entered at 81.25 ns and
STEP rises every 25 ns from 250 ns. The table is from the first version, and the 80 MHz run follows it. Output power and DET are read at the end of every code, over the same
windows as in the sweep. The figures below come from ``signoff sim signoff/hulvar.toml system_full
--corner tt`` at commit 6ce85be, on the transistor netlists with the extracted array.

.. list-table:: Test-mode run at tt (system_full)
   :header-rows: 1

   * - Figure
     - Value
   * - code steps at which output power rises (rising_steps)
     - 31 of 31
   * - smallest power step
     - 0.203 dB
   * - output power at codes 0 and 31
     - -1.55 and 8.71 dBm
   * - code steps at which DET rises (det_rising_steps)
     - 31 of 31
   * - smallest DET step
     - 1.80 mV (code 0 to 1)
   * - largest DET ripple over the read span
     - 0.080 mV
   * - DET at codes 0 and 31
     - 0.507 and 0.753 V
   * - LAST rises exactly once, on the edge that applies code 31 (last_at_code31)
     - 1 (within 0.001 ns of the code observer)

The smallest DET step is the first, as in the sweep, which gives 1.92 mV there at tt with a 30 ns
dwell (CI run of commit ece570e). ngspice reported 1566 s of analysis time for the run, about a
minute over the 25 minutes aimed at. Its length is set by the 32 codes at the shortest STEP period
(1600 ns) and the 312.5 ns of reset, synchronisation and wait ahead of the first step. The carrier
starts at 250 ns to save time in the wait. Two other runs at tt bound that choice:

- carrier from 200 ns and the first step one clock later, 1938 ns (commit 20f06c6): the same counts
  and 1.81 mV as the smallest DET step, in about 28 minutes of one core (from the wall time, since
  that deck printed no analysis time);
- carrier from 300 ns (commit 7412bdb): the same counts, but DET at code 0 read 0.03 mV under its
  settled level (1.83 mV as the first step), and 1762 s of analysis time.

At 80 MHz (``signoff sim signoff/hulvar.toml system_full --corner tt`` on commit efe1b8b, transistor
netlists with the extracted array) the run is 1070 ns long and took 877 s of analysis time against
1566 s. Output power and DET rose at all 31 steps (-1.55 to 8.71 dBm, DET 0.507 to 0.753 V), the
smallest DET step was 1.91 mV, the largest ripple over the read span 0.28 mV, and LAST rose once, on
the edge that applied code 31.

The shorter carrier saved no analysis time in that pair of runs, which shared the machine with other
work, and it cut the settling at code 0, so the deck keeps 250 ns. That leaves DET 112 ns to settle
at code 0.

Detector settling
-----------------

DET used to take about 20 ns at tt and 26 ns at ss_cold to come within 0.5 mV of its level after a
code step, so the tester's 25 ns read came before the level had settled and the sweeps had to hold
each code for 30 ns and code 0 for 140 ns. In the core at tt the hold node settled within 3 ns of a
step, and the two poles after it set the tail: HOLD through the 21 kohm filter resistor into the
output follower's gate (about 4.5 ns) and the follower into the 5 pF tester load at 37 uA (about
4 ns). Both poles also filter HOLD's sawtooth, which the bleed cuts into it between carrier peaks.

We changed four things:

* the filter is two RC sections (5 kohm, 234 fF, then 8 kohm into the old 54 fF), which filter the
  carrier as well as the single long one and settle sooner;
* the output source has 26 units in place of 10, about 95 uA, for the follower's transconductance;
* the hold sink has four units in place of five, which lowers the sawtooth;
* the gate bias resistor is 19 kohm in place of 52 kohm and the follower's drain MIM 0.5 pF in place
  of 1 pF, which shortens the gate-bias tail and the enable time.

.. list-table:: Detector alone, ``bench/char/run_detector.sh`` (before, after)
   :header-rows: 1

   * - Corner
     - settle up / down, ns
     - ripple, mV
     - smallest step, mV
     - enable, ns
     - supply, uA
   * - tt
     - 20.4 / 19.9, 16.7 / 17.0
     - 0.068, 0.053
     - 2.12, 2.18
     - 63.4, 57.2
     - 70, 124
   * - ss_hot
     - 24.2 / 23.5, 20.6 / 20.5
     - 0.079, 0.032
     - 2.12, 2.19
     - 72.4, 71.4
     - 62, 110
   * - ss_hot_bcs
     - 19.6 / 19.0, 15.3 / 15.6
     - 0.078, 0.070
     - 1.96, 2.02
     - 75.8, 55.3
     - 74, 131
   * - ss_cold
     - 26.1 / 25.0, 21.9 / 22.3
     - 0.081, 0.030
     - 2.38, 2.38
     - 118, 73.2
     - 46, 81
   * - ff_cold
     - 17.3 / 16.8, 14.0 / 13.8
     - 0.102, 0.096
     - 2.06, 2.11
     - 45.6, 47.4
     - 83, 148

At ff and 85 C the detector settles in 13.5 ns with 0.118 mV of ripple and draws 190 uA, in test
mode only. The follower now sees the largest terminal voltage, 1.10 V at ff_cold on the bench.
Trials that missed, at tt: two sink units with the old hold MIM (13.7 ns, but 0.17 mV of ripple);
five units with a 7.8 kohm filter (10.5 ns, 0.30 mV); a wider follower (its Cgs fed the carrier
into HOLD, 64 mV of sawtooth and a 1.8 mV step); filter capacitors to DET in place of VSS (20 to
22 ns, the bootstrap slowed the tail). With one peak per period the bleed that sets the sawtooth
also sets how fast HOLD follows a falling step, and the follower charges HOLD in strong inversion at
its peaks with about 2 ns of time constant, so about 11 ns is the best that this structure gives.

The sweeps now hold code 0 for 110 ns and every later code for 25 ns, the step time of the test
mode (bench/steps.py). Every detector row holds on the core at all its corners (``signoff sim`` of
sweep, sweepdown_high, sweepdown_low and detstart, this revision):

.. list-table:: Detector rows in the core, 30 ns dwell and old detector (CI run of commit 171a398) against 25 ns and new detector
   :header-rows: 1

   * - Row
     - before
     - after
   * - det_step_min, worst
     - 2.01 mV (ff_cold)
     - 2.06 mV (ff_cold)
   * - det_ripple, worst
     - 0.246 mV (ff_cold)
     - 0.140 mV (ff_cold)
   * - det_stress, worst
     - 0.969 V (ff_cold)
     - 1.043 V (ff_cold)
   * - det_fall_high, tt and ss_hot
     - 8.62, 4.89 mV
     - 9.03, 4.79 mV
   * - det_fall_low, tt and ss_hot
     - 2.10, 3.79 mV
     - 2.21, 4.11 mV
   * - det_hold, tt and ss_hot
     - 0.642, 0.783 mV
     - 0.563, 0.979 mV
   * - det_startup, worst
     - 16.8 ns (ss_cold)
     - 23.0 ns (ss_cold)

In the test-mode run at tt (``signoff sim`` of system_full), where the tester reads DET at the end
of each 25 ns step, DET's peak-to-peak over the read span fell from 0.311 mV (CI run of commit
171a398) to 0.129 mV, and its smallest step rose from 2.18 to 2.21 mV. function_full, tm_det_steps
and tm_last hold.

det_hold reads the level 25 ns after the last falling step in place of 30 ns, so at ss_hot more of
the tail is left, and it stays open. The start-up row is slower because the larger output source
loads the reference, and it keeps most of its 200 ns limit.

The sweep's edges now fall at two carrier phases, because 25 ns is 22.5 periods, where 30 ns was
27. The odd lines open at the phase that takes an output plate lowest at its edge: plate_low at
ff_cold is -0.98 V (line 29, 0.7 ns after its edge) against -0.49 V at the one phase of the old
sweep, and plate_low_settled at tt -0.45 V against -0.30 V. Both rows were already open.

Open rows
---------

zvs
   Out of reach. In the CI run of commit 48169a3 (sweep, array extracted on capacitance) the drain
   turns on at 1.13 to 1.54 V at code 0 and at 0.29 to 0.64 V at code 31 over the five corners,
   against 0.3 V, and ZVS holds at code 31 at ff_cold alone. Section ZVS against the binding rows
   gives the analysis. The earlier attempts ran on the top bench with probes at ss_hot, on the
   schematic, when C_s was 13.55 pF and the drain was at 1.43 V at code 0 at tt:

   #. C_s 9 pF, 24 um output units, 0.7 pF fixed C_sh, 240 um drain switches: 0.72 V at code 0, but
      7.84 dBm at code 31.
   #. The same without the fixed C_sh and with 120 um drain switches: 0.44 V at code 0.
   #. C_s 8 pF, no fixed C_sh, 120 um drain switches: 0.31 V at code 0 with 3.7 pF of drain steps,
      and 0.33 V at code 31 with 3.5 pF, but 7.62 dBm and 30.2 % there.

   The best figure is 0.31 V (attempt 3, 0.01 V over), bought with 0.4 dB of output power under
   the floor.

lv_drain
   MID reaches 1.57 V at ff_cold (top bench, ``signoff sim``, commit 8edefb3), 1.36 V at tt and
   1.43 V at the fast, hot, low-supply crossing, against 1.3 V. At turn-off the switch carries
   120 mA (ff_cold), and that current with the hv device's channel charge flows into MID, which
   follows PA_D to 1.5 V before the hv device cuts off (0.15 ns after the gate falls, with PA_D at
   1.63 V). Attempts at ff_cold, code 31 (top bench with probes, C_s 9 pF network, 1.57 V there with
   the design's switch):

   #. hv device 1.6 mm: 1.49 V.
   #. hv device at 0.6 um length: 1.53 V, and 11.8 mW in the hv device.
   #. 0.6 pF more on MID: 1.53 V.
   #. lv device 2.6 mm: 1.55 V.
   #. The hv gate on VDRV in place of VCAS, a lower cascode bias (top bench, ``signoff sim`` on a
      scratch copy of the core, commit 3a625f5, array extracted on capacitance): 1.31 V at ff_cold,
      but 9.81 dBm there and 2.73 dBm and 19.5 % at ss_hot, where VDRV is 1.08 V and the hv device
      barely conducts.

   The best figure is 1.49 V, 0.19 V over the limit, with the cascode on VCAS. The slow corner needs
   the hv gate at least at VCAS for pout_top, and the fast corner would need it near 1.25 V for this
   row, so no fixed cascode bias from the macro's rails meets both, and a clamp on MID would dump the
   turn-off charge every period (estimated at 0.6 pC, about 0.7 mW at ff_cold; not simulated). The row is judged on every
   bench that runs the carrier (lv_drain on top, lv_drain_sweep, lv_drain_wake and lv_drain_fall),
   each with out_of_reach. In the steady state MID is above 1.3 V only at the top codes at tt and
   ff_cold: at code 31 for 50 ps of each 1.11 ns period at tt (peak 1.35 V) and 110 ps (9.9 %) at
   ff_cold (peak 1.56 V), and never at the slow corners (top bench traces of the CI run of commit
   48169a3). The code steps of the fall bench lift it further for a few periods (1.65 V at ff_cold on
   the schematic array, commit 3a625f5).

plate_low
   An output plate sits at 0 V while its switch is closed. When the switch opens at a code step
   the plate follows RFOUT through the MIM, and the switch's drain junction clamps its first swing
   near -0.67 V (sweep at tt, commit 8edefb3; -0.64 V at ss_hot, -0.64 and -0.61 V in the first
   cut) until the bias lifts it. The bias resistor sets only the recovery (-0.22 V at tt and
   -0.34 V at ss_hot at the end of the 30 ns dwell, 50 kohm), not the first dip, so no size in the
   cell moves this row. It needs the plate charged before the switch opens.

   The row's window opens at the edge of the cell's line, while the switch still conducts, so the
   plate enters it at 0 V. A cell whose switch ties the plate to VSS, as in the plan, cannot hold
   0.2 V from that instant, whatever happens after the switch opens. Attempts recorded:

   #. Plate bias from VCAS instead of VDRV (design failure "Output plates dipped below ground at the
      top code"): it lifted the plates that sat at -0.12 V at tt 20 ns after opening, but a bias
      acts too slowly to move the first swing.
   #. 50 kohm instead of 25 kohm: the same first dip, with a slower recovery.
   #. 10 kohm (the output plate resistors at a fifth of their length in a copy of the extracted
      array, sweep at tt, ``signoff sim`` at commit 3e2a9f2): -0.605 V against -0.640 V for the
      first dip, and 0.44 V against -0.19 V 20 ns after each opening, at about five times the bias
      loss of the open plates at code 31.

   The best figure is -0.605 V at tt (attempt 3). The design keeps 50 kohm and -0.64 V at tt (CI
   run of commit ece570e), because the fifth of the resistor does not bring the row within reach
   and costs efficiency at the top code.

fall_plate_low
   A drain switch that opens while PA_D is high leaves its plate below ground until the 200 kohm
   bias recovers it: -0.57 V at tt and -0.61 V at ff_cold (fall bench, ``signoff sim``, commit
   8edefb3; -0.67 and -0.75 V in the first cut). The wider drain switches lowered the dip, but as
   with plate_low it is set by the phase at which the line moves, not by a size.

   As with plate_low, the window opens at the line's edge with the plate at 0 V, so a drain switch
   to VSS cannot hold 0.2 V from there on. Attempts recorded:

   #. Wider drain switches (300 um per 0.15 pF): -0.67 to -0.57 V at tt.
   #. The step at four phases of the carrier, 0.28 ns apart (the fall bench's own cases, extracted
      array, ``signoff sim`` at commit 3e2a9f2, tt): -0.445, -0.479, -0.510 and -0.414 V, so no
      phase of the line keeps every plate above ground, and retiming alone cannot meet the row.
   #. 50 kohm drain plate bias instead of 200 kohm (the resistors at a quarter of their length in a
      copy of the extracted array, same run conditions): -0.502 V against -0.510 V, with four times
      the bias current while the drain switches are closed.

   The best figure stays -0.51 V at tt (run above) and -0.56 V at ff_cold (CI run of commit
   ece570e).

det_hold
   DET read 30 ns after a falling code step is still 0.66 mV (tt) and 0.80 mV (ss_hot) above its
   final level (sweepdown_low, schematic), against 0.3 mV. It reaches that level about 60 ns after
   the step, while RFOUT has settled in 20 ns. The lag is the hold node's tail through the
   follower's gate bias and about 8 ns of the output follower on the 5 pF tester load. Halving the
   52 kohm gate-bias resistor moved the down-settling from 19.9 to 19.0 ns, and a quarter of it cut
   the gain to 0.25 V/V, under the 0.3 V/V budget (bench/char/detector.sp).

   Two further attempts ran in the same deck at tt, detector alone, against 19.9 ns down-settling,
   0.32 V/V and 0.068 mV ripple for the design as drawn:

   #. hold sink of seven units instead of five, for a faster discharge: 19.5 ns, 0.31 V/V,
      0.080 mV;
   #. hold capacitor of 0.2 pF instead of 0.29 pF: 19.2 ns, 0.32 V/V, 0.092 mV.

   Neither moves the down-settling by more than a nanosecond, against the 30 ns that the row
   needs, because the tail after a falling step is the hold node discharging through the bleed
   while the follower is cut off, and a faster bleed costs gain and ripple. Three attempts are
   recorded. The best figure stays 0.66 mV at tt (CI run of commit ece570e).

Design failures
---------------

Carrier edges and range at the top of the drain supply
   The benches drove RFIN from a 50 ohm pulse with linear 50 ps edges, and no bench ran slow, hot
   transistors with VPA at 0.84 V. The switch gate's duty follows the carrier's edges through the
   enable gate and the driver, and code 0 gains more output power from VPA than code 31, so range
   at ss_hot with VPA at 0.84 V read 6.896 dB (code 31 8.921 dBm, code 0 2.024 dBm; ``signoff sim``
   of the top bench at commit 4bcd62c, lumped resistive array). Row range_vpa_high now holds range
   at ss_hot and ss_hot_bcs with VPA at 0.84 V, and every bench that runs the carrier drives RFIN
   from a kit sg13g2_buf_4 on its own supply at the VDRV level (bench/lib/carrier.inc), the carrier
   that the ports tables name. The same run with the buffer (commit 828aa21) gives 7.010 dB at
   ss_hot (8.873 and 1.862 dBm) and 7.088 dB at ss_hot_bcs, but pout_top at ss_hot with VPA at
   0.76 V fell to 8.0003 dBm on the lumped array and 7.9998 dBm on the full resistive extraction.
   Less fixed C_sh adds top power but raises code 0's power at VPA 0.84 V more than code 31's
   (0.1 pF less: +0.019 dB of pout_top, -0.015 dB of range, -0.29 points of eta_top at ss_hot_bcs),
   and a stronger pull-down in the driver's output stage trims the duty at the switch gate, which
   does the opposite (a 20 % wider n device: -0.030 dB, +0.066 dB, +0.12 points). The n device is
   now 350 um against the p device's 300 um and the fixed C_sh 1.8 pF, which give 8.0115 dBm and
   7.037 dB at ss_hot and 35.26 % at ss_hot_bcs on the lumped array (commit 83dbeeb).

Capacitance-only extraction hid the array's ground
   The first drawn array passed DRC, LVS and every row on a capacitance-only extraction, although
   each switch returned its RF current through a 0.3 um Metal3 trunk and a 1.2 um Metal4 bus
   labelled at one end of the 2.4 mm row (about 176 ohm end to end). Such an extraction puts no
   resistance in series with any cell, so the cells' Q, the range and cp_dnl read as if the wiring
   were ideal. With wire resistance the drain cells' Q fell to 1.4 and the range at ss_hot to
   1.1 dB. The array's configuration now extracts with wire resistance and holds the cells' Q by
   rows (q_drain, q_output), and the current paths are drawn in wide top metal (see Current paths
   of the drawn array).

Ground pieces left unjoined
   A ground cut at every slice and listed as ``joined`` passed LVS, but the resistive netlist that
   signoff simulates kept the pieces apart, joined only through the substrate, and the drain
   cells' Q fell to 1.3. The ground is one piece with one port at the middle of the row.

Broken drain switches at 20 um fingers
   Drain switches 1.5 times wider in fingers of up to 20 um kept the row's length, but Magic's
   generator drew two of the 31 devices with a second, smaller
   device inside them, which failed DRC and LVS. Fingers of up to 15 um drew cleanly but made the row
   11 % longer. The array keeps 10 um fingers at 300 um per 0.15 pF (see Current paths of the drawn
   array).

The model's port losses carried DC
   Each lossy capacitance of the model was a parallel G to ground, so the PA_D port and C_s also
   drew G times the drain supply squared from it: 1.3 mW of the 15.8 mW supply at code 31 and
   ss_cold, which no part of the chip dissipates, and which made the model's efficiency read 4.6
   points low (50.0 against 54.6 % at code 31 on the parameters fitted at ss_cold by the run of
   commit 25a57ce). The output power was not touched. The conductances now hang from their nodes' DC
   levels, and a test holds that an open switch draws no supply power through them.

Stopped-carrier runs of the lumped array
   With the lumped resistive array in the core, the model bench's swing run (carrier stopped, RFOUT
   driven) took 27 Newton iterations a time step and 754 s for 20 ns, against 10.8 s on the
   capacitance-only merge: the gates and plates of the cells, whose drive sits still, float on
   picoamperes. A 1 Tohm shunt on every node in the core's configuration brings it back to about
   three iterations a step (a 2 ns test deck in 1.7 s). It takes seconds to move a 1 pF node, so
   no power-down or leakage figure leans on it (pd_current at ff_cold and 85 C read 5.345 uA with
   it, as before).

Attempt records written into the configuration
   The rows given out_of_reach listed their attempts as sentences in signoff/hulvar.toml, and
   ``signoff validate`` passed, but signoff takes each entry as the path of a record file, so the
   CI run of commit 85e1aad stopped judging the spec with "File name too long" after every bench
   had run (SIGNOFF FAIL, faults not run). Each attempt is now a file under doc/attempts/, named by
   its row; the four lv_drain rows share one set, since their attempts are the same.

Operating points of the resistive array
   With wire resistance, the operating points of arrayac fell back to gmin stepping at most codes,
   and on one drawing gmin and source stepping both failed at code 0 ("singular matrix" on an
   output plate resistor's leg), so the run did not finish in 10 minutes. A 1 Gohm shunt on every
   node (``rshunt=1e9`` in the array's configuration) finishes the same deck in 114 s. At 900 MHz it
   adds under 1e-7 S at RFOUT against admittances of 1e-3 S and more.

Cell gate logic set the simulation time
   The first cell gated both switch drivers with EN through NOR gates, seven lv devices per cell.
   Those 217 static devices took 73% of the core's CPU time (25 ns in 38.6 s against 10.5 s with
   ideal gates). The gate inverters now run from VGATE, a rail that the enable gate drives from EN,
   so each cell has four lv devices and power-down still opens every switch.

Cascode loss dominated the switch
   With a 4 mm hv device over 700 um lv, the switch dissipated 15.9 mW of the 26 mW drain power at
   code 31 (tt, 29% efficiency). Most of it is the charge that the hv device's gate and junctions
   move on the middle node, which rises to 1.8 V each cycle. A wider hv device made it worse (8 mm:
   20%), a lone lv device was far better (39%, but 3.1 V on its drain). The hv device is now 2 mm.

Too little shunt capacitance raised the switch current
   Tuning C_sh for ZVS at code 31 left the switch turning off 120 mA and gave 26 to 29% efficiency.
   A fixed 2.7 pF MIM at PA_D lowers the peak current, and with it the conduction loss, for 0.3 to
   0.5 V at turn-on at code 31 (37% at tt, tuning deck). At code 0 the drain still sits at 1.36 V when
   the switch turns on (tt, CI run of commit c64c435), so ZVS is not met (row zvs).

Output power at ss_hot
   The first sizes gave 7.14 dBm, 34.2% and 6.79 dB at ss_hot (signoff sim of the top bench).
   Three attempts were recorded (code 31, ss_hot, tuning deck on the schematic):

   #. switch width: hv 1 to 8 mm and lv 0.5 to 1.4 mm, best 8.63 dBm at tt with hv 2 mm and lv 1 mm;
   #. driver edges and duty: 40 to 70 ps edges and 38 to 54% duty changed efficiency by under one
      point;
   #. series C_s from 7 to 16.5 pF with lv 1.4 to 1.8 mm: 7.03 to 7.97 dBm.

   The chosen point (C_s 13.5 pF, lv 1.8 mm, fixed C_sh 2.7 pF) gives 8.04 dBm and 36.6% at ss_hot
   in the CI run of commit c64c435 (top bench), 0.04 dB over the floor before extraction.

C_s traded range for power
   C_s of 13.5 pF cut the range at ss_hot to 4.9 dB with the 0.5 pF output MIMs. Range now comes from
   1.35 pF output MIMs, whose on-Q is below 2, so the bottom code is set partly by cell loss. Range is
   7.32 dB at ss_hot in the same run.

Output plates dipped below ground at the top code
   With C_s at 13.5 pF, RFOUT swings about 1.3 V at code 31, and output plates held at VDRV reached
   -0.12 V at tt and -0.26 V at ss_cold even 20 ns after their switch opened (sweep, schematic).
   The output plate bias now comes from VCAS, through 50 kohm. Against 25 kohm this cuts the
   output-cell loss at code 31 from 0.45 to 0.27 mW (ss_hot) and lengthens the plate's recovery to
   about 68 ns. The first dip after the switch opens, which sets row plate_low, does not depend on
   the resistor (see Open rows).

Falling code steps
   A step from code 31 to code 0 opens every drain switch at whatever phase PA_D has, and the plates,
   which were at 0 V, then swing to -0.67 V at tt (fall bench, schematic). The lines are not retimed
   to the carrier yet. The cell's gate inverters take about a nanosecond to move a 500 um hv gate, so
   retiming the lines alone would not place the edge inside one on-phase.

Output cell off capacitance over budget
   A 66 um output switch gave 36 fF off, over the 30 fF budget. It is 48 um, and the plate resistor
   dropped from 100 kohm to 25 kohm, which also cuts the plate's recovery to about 12 ns.

Driver duty
   The first driver gave 52 to 54% duty at the switch gate. Equal n and p widths in the last stage
   bring it to 50%.

Equal drain steps
   Equal drain MIMs cannot hold ZVS at every code, because the load branch is not linear in C_p.
   design/array.py takes the shape of the steps from the network's ZVS schedule and scales their sum
   to the 2.85 pF set on the top bench.

Bench faults
   The pd deck first shared the carrier source with the others and so drove RFIN from two sources.
   The carrier now sits in each deck. A plate measure written as ``x$cell.po`` read a variable named
   ``cell.po``; ngspice needs ``x{$cell}.po``. Plate extremes first included closed switches, whose
   plates sit at 0 V and ring below it, so each plate is now judged only while its switch is open.
   After the fixed C_sh became a 40 um unit, the shunt-MIM fault still named the 44 um line, so its
   patch failed and signoff failed the faults check (CI run of commit 6197d9f). The patch now names
   the 40 um line, and tests/test_faults.py dry-runs every fault patch against the tree in
   ``make test``.

Peak detector
   A lone NMOS follower into the 5 pF tester load could not meet 0.3 mV of ripple and 30 ns of
   settling together on 100 uA, because its pulsed conduction gave only 7 to 13 uS per uA. The hold
   node now feeds an rppd and MIM filter and a PMOS follower that drives DET. A bleed mirrored from
   an rppd off VDRV varied by 0.7 to 1.33 times over corners, so the bleed comes from a beta
   multiplier with a start-up kick. Its start-up is shown at every corner by each sweep run, which
   starts with DET_EN low. The detector needs up to 117 ns after DET_EN (ss_cold), so the sweep holds
   code 0 for 140 ns. Gate bias taken as a share of VDRV let the hold node fall to 0.07 V at
   ss_cold, so the gate is now biased from a replica diode. The detector's characterisation deck is
   bench/char/detector.sp.

Control logic
   An adc_bridge with separate low and high thresholds passed a slow clock through the unknown state,
   which the RTL counts as two edges, so both thresholds sit at vdd/2. d_cosim connects the first top
   module it finds, so the build names the top and reads the kit's cells as libraries. A reset held
   at 0 from time 0 never showed an edge, so the testbenches assert reset at 1 ns.

Test mode after reset
   The first logic bench expected code 0 on TH as soon as reset was released with TM high. The TM
   synchroniser refills after reset, so TH follows CODE for two clocks before the entry edge clears
   the code. The behaviour is kept, because the clear and the wait still come before any step, and
   the testbench expects CODE there.

Test-mode run too long at 40 MHz
   With the logic at 40 MHz the shortest STEP period is 50 ns, so the 32-code test-mode run needed
   1913 ns and 1566 s of analysis time at tt and would have been the longest run of CI. The logic
   now runs at up to 80 MHz with a sixteen-clock wait (200 ns there), and the run needs 1070 ns and
   877 s (``signoff sim`` at commit efe1b8b). The flow closes at 80 MHz.

Analysis time not printed
   ``rusage cputime`` printed nothing in batch mode, so the first test-mode run left no CPU figure.
   The deck asks for ``rusage time trantime``.

Array gates floating in power-down
   With VGATE at 0 V the gate inverters of the array left their outputs near a PMOS threshold
   (0.47 V on the drain-switch gates at tt). The enable gate now drives OFF, high while EN is low,
   and each cell pulls both gates to VSS through two minimum NMOS devices. They raise the core's CPU
   rate by 29 % (120 ns of the pd deck in 82 s against 64 s).

Detector follower over its rating
   The follower's gate swings below ground, which put 1.38 V from gate to drain at ff_cold. Its
   drain is now fed from VEN through 15.6 kohm with 1 pF to VSS.

Down sweep too long for one run
   One deck stepping from 31 to 0 needed about 13.5 min of one core, and starting the low half at
   code 16 ran at 1.72 CPU s per ns against 0.87 from code 31. The down sweep is two decks, and the
   low one starts at code 31 and steps to 16 at 140 ns.

Shorted fingers in the drawn switches
   The kit's MOS generator puts its own via and Metal2 on every source and drain stripe, and the
   straps shorted them. The script turns those vias off (viasrc, viadrn and viagate 0).

Label names that match each other
   findlabel n1_2/G also matched n1_25/G, so a lead was drawn to the wrong device. Instance names
   are zero-padded to equal length.

Missing via cuts
   Magic places via squares on a grid anchored at the origin of the cell that holds them, so some
   0.2 um vias in the top cell wrote no cut. Each small via is a cell of its own.

rppd without EXTBlock
   Magic writes rppd without the EXTBlock layer, so KLayout and LVS did not see a resistor.
   layout/extblock.py adds it over each resistor's poly, grown by 0.18 um.

Plate resistor length
   An rppd's l is one leg, so l=48u with seven bends is 392 um of poly. The script draws straight
   legs in series whose lengths add to the length LVS equates with the netlist's resistor.

pSD rules near the guard rings
   The ring sat too close to a gate that had only a top contact. Gates are contacted at both ends,
   with Metal1 pads over contacts under minimum area.

Stale geometry hid the layout fault
   A rebuild drew over the .mag cells of the previous run, so the patched script changed nothing.
   ``make layout`` empties its folder first.

Loop counter named like a node
   The arrayac deck counted codes in a vector named code, the name of a circuit node, and ngspice
   mixed them up. The counter has its own name.

Slow solve of the extracted array
   The default solver spent most of each operating point factoring the 6,758 equations of the
   extracted array. The benches run with KLU, about four times faster, and the core benches use the
   merged netlist described above.

Wide drain switches moved the trunks past the output MIM
   With 300 um of drain switch per 0.15 pF the widest drain switch pushed the PO trunk beyond the
   output MIM, and LVS found every output plate open. The strap now turns along the MIM's lower
   edge to the trunk.

Longer output plate resistor crossed into the next slice
   The 50 kohm output bias as two legs reached the drain resistor's joints, and as four legs it
   pushed the drain resistor into the next slice's TH trunk. The slice pitch now covers both
   resistors and stays on a 0.5 um grid, because an off-grid pitch snapped two slices 5 nm under the
   Metal2 spacing (M2.b).

TopMetal2 ground strap inside the wide-line space
   The VSS strap over the switch band stood 2.5 um from the 28 um PA_D strap along the whole row,
   where the kit's layout rules (section 5.25, TopMetal2, rule TM2.bR) ask 5 um between TopMetal2
   lines wider than 5 um over a run of more than 50 um. signoff's DRC passed it (CI run of commit
   4908faa), and so did the kit's KLayout deck with its recommended rules on (tables topmetal1 and
   topmetal2). The strap now keeps 5 um from PA_D and 9.5 um from RFOUT at the same 21.1 um width,
   and layout/hulvar_array.tcl stops if less than 5 um of strap fits between those gaps. On the new
   lumped extraction the top bench gives 8.011 dBm at ss_hot and 35.16 % at ss_hot_bcs (``signoff
   sim``, commit 5be7c15).

Extraction that differs from run to run
   Two runs of ``signoff extract layout/extract.toml`` on the same GDS (commit 8437ef3) wrote
   resistive netlists with 27,054 and 27,273 resistors and differently numbered nodes, and the CI
   runs of commits a430a87 and 8437ef3, whose layouts have the same geometry on every layer,
   differ in the extracted figures: range_vpa_high 7.026 / 7.061 dB against 7.010 / 7.046 dB at
   ss_hot / ss_hot_bcs, range 7.186 against 7.173 dB at ss_hot, det_hold 0.970 against 0.982 mV.
   The extraction's own split of the wires into resistors varies; where in Magic's resistive
   extraction it comes from was not traced. Not fixed: range moved by up to 0.016 dB between these
   two builds, so a row with a margin of that order can change its verdict from one build to the
   next.

Probes of the extracted array
   The benches probed the plates and gates as v(xcore.xarr.x0.po), which the flat extracted netlist
   names x0_po, so every plate measure failed. The decks now probe the extracted names, so the core
   benches cannot run on the schematic array.

Circuit fault on a drawn block
   The fault that wired every cell's drain MIM to RFOUT patched the cell's schematic, which the core
   no longer simulates. The circuit fault now wires the core's fixed shunt MIM to RFOUT, which cuts
   eta_top to 28.8 % at ss_hot_bcs (top bench on a patched copy of the deck).

Array bench out of memory
   The arrayac deck kept a plot of every node of the extracted array for each of its 34 AC
   analyses, about 90 MB each, so eight mismatch samples side by side ran the 24 GB machine out of
   memory and the kernel ended 23 of the 30 runs (CI run of commit ece570e). The deck now saves only
   the two port currents, which gave the same admittances and 118 MB per run.
