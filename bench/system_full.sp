* hulvar system_full: test mode through the control logic, all 32 codes stepped by STEP
.include spice/hulvar_array.spice
.include spice/hulvar_core.spice
.include bench/lib/fixture.inc
.include bench/lib/carrier.inc
.include bench/lib/hulvar_ctrl_cosim.inc
.param trf=181.25n
.option method=gear reltol=1e-3

* CARRIER
* 900 MHz into the carrier buffer through 50 ohm with 50 ps edges, low until trf
VRF rfin_s 0 pulse(0 {vdd} {trf} 50p 50p 0.50556n 1.11111n)
Rrf rfin_s rfin_a 50

* LOGIC INPUTS
* CLK runs at 80 MHz, the fastest clock of the logic, rising at 6.25 ns and every 12.5 ns, and
* the inputs move on its falling edges. TM is high from the start, so test mode is entered on the
* first edges after reset and DET_EN rises at 81.25 ns. The STEP pulse at 200 ns falls inside the
* start-up wait and must be dropped. From 250 ns STEP rises every 25 ns, the shortest period that
* the synchroniser resolves. The first rise is the earliest that the wait lets through, and code k
* reaches TH at 268.75 ns + 25 ns * k. The carrier starts 112.5 ns before code 1, which DET needs
* to settle at code 0.
VCLK clk_s 0 pulse(0 {vdd} 6.2n 100p 100p 6.15n 12.5n)
Rclk clk_s clk 50
VRST rst_s 0 pwl(0 0 20n 0 20.1n {vdd})
Rrst rst_s rst_n 1k
VEN en_s 0 pwl(0 0 2n 0 2.1n {vdd})
Ren en_s en 1k
VTM tm_s 0 pwl(0 0 2n 0 2.1n {vdd})
Rtm tm_s tm 1k
VSTEP0 step_w 0 pwl(0 0 200n 0 200.1n {vdd} 225n {vdd} 225.1n 0)
VSTEP step_s step_w pulse(0 {vdd} 250n 100p 100p 12.4n 25n)
Rstep step_s step 1k
VCODE0 code0 0 0
VCODE1 code1 0 0
VCODE2 code2 0 0
VCODE3 code3 0 0
VCODE4 code4 0 0

* CODE OBSERVER
Bcode code 0 v=(v(th0)+v(th1)+v(th2)+v(th3)+v(th4)+v(th5)+v(th6)+v(th7)+v(th8)+v(th9)+v(th10)+v(th11)+v(th12)+v(th13)+v(th14)+v(th15)+v(th16)+v(th17)+v(th18)+v(th19)+v(th20)+v(th21)+v(th22)+v(th23)+v(th24)+v(th25)+v(th26)+v(th27)+v(th28)+v(th29)+v(th30))/{vdd}

Xcore rfin en det_en th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 th18 th19 th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30 pa_d rfout det vdrv vcas 0 hulvar_core

.control
* 10 ps maximum step: at 20 ps ngspice stopped at 87 ns with a time step too small at an output
* bridge of the logic (CI run of commit bbec2b3, design notes, CI time)
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(rfout) v(code) v(det) v(last) v(vdrv_b)
tran 10p 1070n 0 10p
wrdata system.dat v(rfout) v(code) v(det) v(last) v(vdrv_b)
echo "system_codes = 32"
echo "system_code_0 = 0"
echo "system_end_0 = 293.75"
echo "system_code_1 = 1"
echo "system_end_1 = 318.75"
echo "system_code_2 = 2"
echo "system_end_2 = 343.75"
echo "system_code_3 = 3"
echo "system_end_3 = 368.75"
echo "system_code_4 = 4"
echo "system_end_4 = 393.75"
echo "system_code_5 = 5"
echo "system_end_5 = 418.75"
echo "system_code_6 = 6"
echo "system_end_6 = 443.75"
echo "system_code_7 = 7"
echo "system_end_7 = 468.75"
echo "system_code_8 = 8"
echo "system_end_8 = 493.75"
echo "system_code_9 = 9"
echo "system_end_9 = 518.75"
echo "system_code_10 = 10"
echo "system_end_10 = 543.75"
echo "system_code_11 = 11"
echo "system_end_11 = 568.75"
echo "system_code_12 = 12"
echo "system_end_12 = 593.75"
echo "system_code_13 = 13"
echo "system_end_13 = 618.75"
echo "system_code_14 = 14"
echo "system_end_14 = 643.75"
echo "system_code_15 = 15"
echo "system_end_15 = 668.75"
echo "system_code_16 = 16"
echo "system_end_16 = 693.75"
echo "system_code_17 = 17"
echo "system_end_17 = 718.75"
echo "system_code_18 = 18"
echo "system_end_18 = 743.75"
echo "system_code_19 = 19"
echo "system_end_19 = 768.75"
echo "system_code_20 = 20"
echo "system_end_20 = 793.75"
echo "system_code_21 = 21"
echo "system_end_21 = 818.75"
echo "system_code_22 = 22"
echo "system_end_22 = 843.75"
echo "system_code_23 = 23"
echo "system_end_23 = 868.75"
echo "system_code_24 = 24"
echo "system_end_24 = 893.75"
echo "system_code_25 = 25"
echo "system_end_25 = 918.75"
echo "system_code_26 = 26"
echo "system_end_26 = 943.75"
echo "system_code_27 = 27"
echo "system_end_27 = 968.75"
echo "system_code_28 = 28"
echo "system_end_28 = 993.75"
echo "system_code_29 = 29"
echo "system_end_29 = 1018.75"
echo "system_code_30 = 30"
echo "system_end_30 = 1043.75"
echo "system_code_31 = 31"
echo "system_end_31 = 1068.75"
rusage time trantime
.endc
.end
