* hulvar sweepdown_low: detector level stepping down from code 16 to code 0, held, then one step up
* Written by bench/steps.py; change the generator, not this deck.
.include spice/hulvar_array.spice
.include spice/hulvar_core.spice
.include bench/lib/fixture.inc
.include bench/lib/carrier.inc
.param trf=2n
.option method=gear reltol=1e-3

* CARRIER
* 900 MHz into the carrier buffer through 50 ohm with 50 ps edges, low until trf
VRF rfin_s 0 pulse(0 {vdd} {trf} 50p 50p 0.50556n 1.11111n)
Rrf rfin_s rfin_a 50

* ENABLE, TEST MODE AND CODE
* The detector starts at code 31, because a start at code 16 doubles the run time. Code 16 follows
* from 110n to 170n, then code k is held from 170n + (15-k)*25n, code 0 to 720n and code 1 from 720n.
VEN en_s 0 pwl(0 0 2n 0 2.1n {vdd})
Ren en_s en 1k
VDE de_s 0 pwl(0 0 2n 0 2.1n {vdd})
Rde de_s det_en 1k
Vth0 th0_s 0 pwl(0 {vdd} 545n {vdd} 545.1n 0 720n 0 720.1n {vdd})
Rth0 th0_s th0 1k
Vth1 th1_s 0 pwl(0 {vdd} 520n {vdd} 520.1n 0)
Rth1 th1_s th1 1k
Vth2 th2_s 0 pwl(0 {vdd} 495n {vdd} 495.1n 0)
Rth2 th2_s th2 1k
Vth3 th3_s 0 pwl(0 {vdd} 470n {vdd} 470.1n 0)
Rth3 th3_s th3 1k
Vth4 th4_s 0 pwl(0 {vdd} 445n {vdd} 445.1n 0)
Rth4 th4_s th4 1k
Vth5 th5_s 0 pwl(0 {vdd} 420n {vdd} 420.1n 0)
Rth5 th5_s th5 1k
Vth6 th6_s 0 pwl(0 {vdd} 395n {vdd} 395.1n 0)
Rth6 th6_s th6 1k
Vth7 th7_s 0 pwl(0 {vdd} 370n {vdd} 370.1n 0)
Rth7 th7_s th7 1k
Vth8 th8_s 0 pwl(0 {vdd} 345n {vdd} 345.1n 0)
Rth8 th8_s th8 1k
Vth9 th9_s 0 pwl(0 {vdd} 320n {vdd} 320.1n 0)
Rth9 th9_s th9 1k
Vth10 th10_s 0 pwl(0 {vdd} 295n {vdd} 295.1n 0)
Rth10 th10_s th10 1k
Vth11 th11_s 0 pwl(0 {vdd} 270n {vdd} 270.1n 0)
Rth11 th11_s th11 1k
Vth12 th12_s 0 pwl(0 {vdd} 245n {vdd} 245.1n 0)
Rth12 th12_s th12 1k
Vth13 th13_s 0 pwl(0 {vdd} 220n {vdd} 220.1n 0)
Rth13 th13_s th13 1k
Vth14 th14_s 0 pwl(0 {vdd} 195n {vdd} 195.1n 0)
Rth14 th14_s th14 1k
Vth15 th15_s 0 pwl(0 {vdd} 170n {vdd} 170.1n 0)
Rth15 th15_s th15 1k
Vth16 th16_s 0 pwl(0 {vdd} 110n {vdd} 110.1n 0)
Rth16 th16_s th16 1k
Vth17 th17_s 0 pwl(0 {vdd} 110n {vdd} 110.1n 0)
Rth17 th17_s th17 1k
Vth18 th18_s 0 pwl(0 {vdd} 110n {vdd} 110.1n 0)
Rth18 th18_s th18 1k
Vth19 th19_s 0 pwl(0 {vdd} 110n {vdd} 110.1n 0)
Rth19 th19_s th19 1k
Vth20 th20_s 0 pwl(0 {vdd} 110n {vdd} 110.1n 0)
Rth20 th20_s th20 1k
Vth21 th21_s 0 pwl(0 {vdd} 110n {vdd} 110.1n 0)
Rth21 th21_s th21 1k
Vth22 th22_s 0 pwl(0 {vdd} 110n {vdd} 110.1n 0)
Rth22 th22_s th22 1k
Vth23 th23_s 0 pwl(0 {vdd} 110n {vdd} 110.1n 0)
Rth23 th23_s th23 1k
Vth24 th24_s 0 pwl(0 {vdd} 110n {vdd} 110.1n 0)
Rth24 th24_s th24 1k
Vth25 th25_s 0 pwl(0 {vdd} 110n {vdd} 110.1n 0)
Rth25 th25_s th25 1k
Vth26 th26_s 0 pwl(0 {vdd} 110n {vdd} 110.1n 0)
Rth26 th26_s th26 1k
Vth27 th27_s 0 pwl(0 {vdd} 110n {vdd} 110.1n 0)
Rth27 th27_s th27 1k
Vth28 th28_s 0 pwl(0 {vdd} 110n {vdd} 110.1n 0)
Rth28 th28_s th28 1k
Vth29 th29_s 0 pwl(0 {vdd} 110n {vdd} 110.1n 0)
Rth29 th29_s th29 1k
Vth30 th30_s 0 pwl(0 {vdd} 110n {vdd} 110.1n 0)
Rth30 th30_s th30 1k

* CODE OBSERVER
Bcode code 0 v=(v(th0)+v(th1)+v(th2)+v(th3)+v(th4)+v(th5)+v(th6)+v(th7)+v(th8)+v(th9)+v(th10)+v(th11)+v(th12)+v(th13)+v(th14)+v(th15)+v(th16)+v(th17)+v(th18)+v(th19)+v(th20)+v(th21)+v(th22)+v(th23)+v(th24)+v(th25)+v(th26)+v(th27)+v(th28)+v(th29)+v(th30))/{vdd}

Xcore rfin en det_en th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 th18 th19 th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30 pa_d rfout det vdrv vcas 0 hulvar_core

.control
* 20 ps maximum step, 55 points a carrier period: against 10 ps at tt the detector steps read
* 0.011 mV lower and the hold drift moved by 0.001 mV (design notes, CI time)
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(rfout) v(det) v(code)
tran 10p 745n 0 20p
wrdata sweepdown_low.dat v(rfout) v(det) v(code)
.endc
.end
