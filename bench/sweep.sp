* hulvar sweep: drain peak, efficiency, detector level and stress, and plate extremes over all 32 codes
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
* code k is held from 110n + (k-1)*25n; code 0 also covers the detector's start-up, up to 90 ns
VEN en_s 0 pwl(0 0 2n 0 2.1n {vdd})
Ren en_s en 1k
VDE de_s 0 pwl(0 0 2n 0 2.1n {vdd})
Rde de_s det_en 1k
Vth0 th0_s 0 pwl(0 0 110n 0 110.1n {vdd})
Rth0 th0_s th0 1k
Vth1 th1_s 0 pwl(0 0 135n 0 135.1n {vdd})
Rth1 th1_s th1 1k
Vth2 th2_s 0 pwl(0 0 160n 0 160.1n {vdd})
Rth2 th2_s th2 1k
Vth3 th3_s 0 pwl(0 0 185n 0 185.1n {vdd})
Rth3 th3_s th3 1k
Vth4 th4_s 0 pwl(0 0 210n 0 210.1n {vdd})
Rth4 th4_s th4 1k
Vth5 th5_s 0 pwl(0 0 235n 0 235.1n {vdd})
Rth5 th5_s th5 1k
Vth6 th6_s 0 pwl(0 0 260n 0 260.1n {vdd})
Rth6 th6_s th6 1k
Vth7 th7_s 0 pwl(0 0 285n 0 285.1n {vdd})
Rth7 th7_s th7 1k
Vth8 th8_s 0 pwl(0 0 310n 0 310.1n {vdd})
Rth8 th8_s th8 1k
Vth9 th9_s 0 pwl(0 0 335n 0 335.1n {vdd})
Rth9 th9_s th9 1k
Vth10 th10_s 0 pwl(0 0 360n 0 360.1n {vdd})
Rth10 th10_s th10 1k
Vth11 th11_s 0 pwl(0 0 385n 0 385.1n {vdd})
Rth11 th11_s th11 1k
Vth12 th12_s 0 pwl(0 0 410n 0 410.1n {vdd})
Rth12 th12_s th12 1k
Vth13 th13_s 0 pwl(0 0 435n 0 435.1n {vdd})
Rth13 th13_s th13 1k
Vth14 th14_s 0 pwl(0 0 460n 0 460.1n {vdd})
Rth14 th14_s th14 1k
Vth15 th15_s 0 pwl(0 0 485n 0 485.1n {vdd})
Rth15 th15_s th15 1k
Vth16 th16_s 0 pwl(0 0 510n 0 510.1n {vdd})
Rth16 th16_s th16 1k
Vth17 th17_s 0 pwl(0 0 535n 0 535.1n {vdd})
Rth17 th17_s th17 1k
Vth18 th18_s 0 pwl(0 0 560n 0 560.1n {vdd})
Rth18 th18_s th18 1k
Vth19 th19_s 0 pwl(0 0 585n 0 585.1n {vdd})
Rth19 th19_s th19 1k
Vth20 th20_s 0 pwl(0 0 610n 0 610.1n {vdd})
Rth20 th20_s th20 1k
Vth21 th21_s 0 pwl(0 0 635n 0 635.1n {vdd})
Rth21 th21_s th21 1k
Vth22 th22_s 0 pwl(0 0 660n 0 660.1n {vdd})
Rth22 th22_s th22 1k
Vth23 th23_s 0 pwl(0 0 685n 0 685.1n {vdd})
Rth23 th23_s th23 1k
Vth24 th24_s 0 pwl(0 0 710n 0 710.1n {vdd})
Rth24 th24_s th24 1k
Vth25 th25_s 0 pwl(0 0 735n 0 735.1n {vdd})
Rth25 th25_s th25 1k
Vth26 th26_s 0 pwl(0 0 760n 0 760.1n {vdd})
Rth26 th26_s th26 1k
Vth27 th27_s 0 pwl(0 0 785n 0 785.1n {vdd})
Rth27 th27_s th27 1k
Vth28 th28_s 0 pwl(0 0 810n 0 810.1n {vdd})
Rth28 th28_s th28 1k
Vth29 th29_s 0 pwl(0 0 835n 0 835.1n {vdd})
Rth29 th29_s th29 1k
Vth30 th30_s 0 pwl(0 0 860n 0 860.1n {vdd})
Rth30 th30_s th30 1k

* CODE OBSERVER
Bcode code 0 v=(v(th0)+v(th1)+v(th2)+v(th3)+v(th4)+v(th5)+v(th6)+v(th7)+v(th8)+v(th9)+v(th10)+v(th11)+v(th12)+v(th13)+v(th14)+v(th15)+v(th16)+v(th17)+v(th18)+v(th19)+v(th20)+v(th21)+v(th22)+v(th23)+v(th24)+v(th25)+v(th26)+v(th27)+v(th28)+v(th29)+v(th30))/{vdd}

Xcore rfin en det_en th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 th18 th19 th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30 pa_d rfout det vdrv vcas 0 hulvar_core

.control
* 20 ps maximum step, 55 points a carrier period: against 10 ps at tt the peaks read up to 11 mV
* lower, output power 0.02 to 0.04 dB lower at every code and detector steps 0.01 mV lower (design
* notes, CI time)
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(rfout) v(pa_d) v(xcore.xsw.mid) v(det) v(code) v(xcore.gate) v(vdrv_b) vpa#branch v(vpa_b) v(xcore.xdet.ven) v(xcore.xdet.fd) v(xcore.xdet.gate) v(xcore.xdet.hold) v(xcore.xdet.nb) v(xcore.xdet.filt) v(xcore.xdet.pb) v(xcore.xarr.x0_po) v(xcore.xarr.x0_pd) v(xcore.xarr.x1_po) v(xcore.xarr.x1_pd) v(xcore.xarr.x2_po) v(xcore.xarr.x2_pd) v(xcore.xarr.x3_po) v(xcore.xarr.x3_pd) v(xcore.xarr.x4_po) v(xcore.xarr.x4_pd) v(xcore.xarr.x5_po) v(xcore.xarr.x5_pd) v(xcore.xarr.x6_po) v(xcore.xarr.x6_pd) v(xcore.xarr.x7_po) v(xcore.xarr.x7_pd) v(xcore.xarr.x8_po) v(xcore.xarr.x8_pd) v(xcore.xarr.x9_po) v(xcore.xarr.x9_pd) v(xcore.xarr.x10_po) v(xcore.xarr.x10_pd) v(xcore.xarr.x11_po) v(xcore.xarr.x11_pd) v(xcore.xarr.x12_po) v(xcore.xarr.x12_pd) v(xcore.xarr.x13_po) v(xcore.xarr.x13_pd) v(xcore.xarr.x14_po) v(xcore.xarr.x14_pd) v(xcore.xarr.x15_po) v(xcore.xarr.x15_pd) v(xcore.xarr.x16_po) v(xcore.xarr.x16_pd) v(xcore.xarr.x17_po) v(xcore.xarr.x17_pd) v(xcore.xarr.x18_po) v(xcore.xarr.x18_pd) v(xcore.xarr.x19_po) v(xcore.xarr.x19_pd) v(xcore.xarr.x20_po) v(xcore.xarr.x20_pd) v(xcore.xarr.x21_po) v(xcore.xarr.x21_pd) v(xcore.xarr.x22_po) v(xcore.xarr.x22_pd) v(xcore.xarr.x23_po) v(xcore.xarr.x23_pd) v(xcore.xarr.x24_po) v(xcore.xarr.x24_pd) v(xcore.xarr.x25_po) v(xcore.xarr.x25_pd) v(xcore.xarr.x26_po) v(xcore.xarr.x26_pd) v(xcore.xarr.x27_po) v(xcore.xarr.x27_pd) v(xcore.xarr.x28_po) v(xcore.xarr.x28_pd) v(xcore.xarr.x29_po) v(xcore.xarr.x29_pd) v(xcore.xarr.x30_po) v(xcore.xarr.x30_pd)
tran 10p 885n 0 20p
wrdata sweep.dat v(rfout) v(pa_d) v(det) v(code) v(xcore.gate) v(vdrv_b) vpa#branch v(vpa_b) v(xcore.xdet.ven) v(xcore.xdet.fd) v(xcore.xdet.gate) v(xcore.xdet.hold) v(xcore.xdet.nb) v(xcore.xdet.filt) v(xcore.xdet.pb)
* each plate is judged while its switch is open: output plates after their line rises, drain plates before
meas tran po_min_0 min v(xcore.xarr.x0_po) from=110n to=885n
meas tran po_max_0 max v(xcore.xarr.x0_po) from=110n to=885n
meas tran po_settled_min_0 min v(xcore.xarr.x0_po) from=130n to=885n
meas tran pd_min_0 min v(xcore.xarr.x0_pd) from=12n to=110n
meas tran pd_max_0 max v(xcore.xarr.x0_pd) from=12n to=110n
meas tran po_min_1 min v(xcore.xarr.x1_po) from=135n to=885n
meas tran po_max_1 max v(xcore.xarr.x1_po) from=135n to=885n
meas tran po_settled_min_1 min v(xcore.xarr.x1_po) from=155n to=885n
meas tran pd_min_1 min v(xcore.xarr.x1_pd) from=12n to=135n
meas tran pd_max_1 max v(xcore.xarr.x1_pd) from=12n to=135n
meas tran po_min_2 min v(xcore.xarr.x2_po) from=160n to=885n
meas tran po_max_2 max v(xcore.xarr.x2_po) from=160n to=885n
meas tran po_settled_min_2 min v(xcore.xarr.x2_po) from=180n to=885n
meas tran pd_min_2 min v(xcore.xarr.x2_pd) from=12n to=160n
meas tran pd_max_2 max v(xcore.xarr.x2_pd) from=12n to=160n
meas tran po_min_3 min v(xcore.xarr.x3_po) from=185n to=885n
meas tran po_max_3 max v(xcore.xarr.x3_po) from=185n to=885n
meas tran po_settled_min_3 min v(xcore.xarr.x3_po) from=205n to=885n
meas tran pd_min_3 min v(xcore.xarr.x3_pd) from=12n to=185n
meas tran pd_max_3 max v(xcore.xarr.x3_pd) from=12n to=185n
meas tran po_min_4 min v(xcore.xarr.x4_po) from=210n to=885n
meas tran po_max_4 max v(xcore.xarr.x4_po) from=210n to=885n
meas tran po_settled_min_4 min v(xcore.xarr.x4_po) from=230n to=885n
meas tran pd_min_4 min v(xcore.xarr.x4_pd) from=12n to=210n
meas tran pd_max_4 max v(xcore.xarr.x4_pd) from=12n to=210n
meas tran po_min_5 min v(xcore.xarr.x5_po) from=235n to=885n
meas tran po_max_5 max v(xcore.xarr.x5_po) from=235n to=885n
meas tran po_settled_min_5 min v(xcore.xarr.x5_po) from=255n to=885n
meas tran pd_min_5 min v(xcore.xarr.x5_pd) from=12n to=235n
meas tran pd_max_5 max v(xcore.xarr.x5_pd) from=12n to=235n
meas tran po_min_6 min v(xcore.xarr.x6_po) from=260n to=885n
meas tran po_max_6 max v(xcore.xarr.x6_po) from=260n to=885n
meas tran po_settled_min_6 min v(xcore.xarr.x6_po) from=280n to=885n
meas tran pd_min_6 min v(xcore.xarr.x6_pd) from=12n to=260n
meas tran pd_max_6 max v(xcore.xarr.x6_pd) from=12n to=260n
meas tran po_min_7 min v(xcore.xarr.x7_po) from=285n to=885n
meas tran po_max_7 max v(xcore.xarr.x7_po) from=285n to=885n
meas tran po_settled_min_7 min v(xcore.xarr.x7_po) from=305n to=885n
meas tran pd_min_7 min v(xcore.xarr.x7_pd) from=12n to=285n
meas tran pd_max_7 max v(xcore.xarr.x7_pd) from=12n to=285n
meas tran po_min_8 min v(xcore.xarr.x8_po) from=310n to=885n
meas tran po_max_8 max v(xcore.xarr.x8_po) from=310n to=885n
meas tran po_settled_min_8 min v(xcore.xarr.x8_po) from=330n to=885n
meas tran pd_min_8 min v(xcore.xarr.x8_pd) from=12n to=310n
meas tran pd_max_8 max v(xcore.xarr.x8_pd) from=12n to=310n
meas tran po_min_9 min v(xcore.xarr.x9_po) from=335n to=885n
meas tran po_max_9 max v(xcore.xarr.x9_po) from=335n to=885n
meas tran po_settled_min_9 min v(xcore.xarr.x9_po) from=355n to=885n
meas tran pd_min_9 min v(xcore.xarr.x9_pd) from=12n to=335n
meas tran pd_max_9 max v(xcore.xarr.x9_pd) from=12n to=335n
meas tran po_min_10 min v(xcore.xarr.x10_po) from=360n to=885n
meas tran po_max_10 max v(xcore.xarr.x10_po) from=360n to=885n
meas tran po_settled_min_10 min v(xcore.xarr.x10_po) from=380n to=885n
meas tran pd_min_10 min v(xcore.xarr.x10_pd) from=12n to=360n
meas tran pd_max_10 max v(xcore.xarr.x10_pd) from=12n to=360n
meas tran po_min_11 min v(xcore.xarr.x11_po) from=385n to=885n
meas tran po_max_11 max v(xcore.xarr.x11_po) from=385n to=885n
meas tran po_settled_min_11 min v(xcore.xarr.x11_po) from=405n to=885n
meas tran pd_min_11 min v(xcore.xarr.x11_pd) from=12n to=385n
meas tran pd_max_11 max v(xcore.xarr.x11_pd) from=12n to=385n
meas tran po_min_12 min v(xcore.xarr.x12_po) from=410n to=885n
meas tran po_max_12 max v(xcore.xarr.x12_po) from=410n to=885n
meas tran po_settled_min_12 min v(xcore.xarr.x12_po) from=430n to=885n
meas tran pd_min_12 min v(xcore.xarr.x12_pd) from=12n to=410n
meas tran pd_max_12 max v(xcore.xarr.x12_pd) from=12n to=410n
meas tran po_min_13 min v(xcore.xarr.x13_po) from=435n to=885n
meas tran po_max_13 max v(xcore.xarr.x13_po) from=435n to=885n
meas tran po_settled_min_13 min v(xcore.xarr.x13_po) from=455n to=885n
meas tran pd_min_13 min v(xcore.xarr.x13_pd) from=12n to=435n
meas tran pd_max_13 max v(xcore.xarr.x13_pd) from=12n to=435n
meas tran po_min_14 min v(xcore.xarr.x14_po) from=460n to=885n
meas tran po_max_14 max v(xcore.xarr.x14_po) from=460n to=885n
meas tran po_settled_min_14 min v(xcore.xarr.x14_po) from=480n to=885n
meas tran pd_min_14 min v(xcore.xarr.x14_pd) from=12n to=460n
meas tran pd_max_14 max v(xcore.xarr.x14_pd) from=12n to=460n
meas tran po_min_15 min v(xcore.xarr.x15_po) from=485n to=885n
meas tran po_max_15 max v(xcore.xarr.x15_po) from=485n to=885n
meas tran po_settled_min_15 min v(xcore.xarr.x15_po) from=505n to=885n
meas tran pd_min_15 min v(xcore.xarr.x15_pd) from=12n to=485n
meas tran pd_max_15 max v(xcore.xarr.x15_pd) from=12n to=485n
meas tran po_min_16 min v(xcore.xarr.x16_po) from=510n to=885n
meas tran po_max_16 max v(xcore.xarr.x16_po) from=510n to=885n
meas tran po_settled_min_16 min v(xcore.xarr.x16_po) from=530n to=885n
meas tran pd_min_16 min v(xcore.xarr.x16_pd) from=12n to=510n
meas tran pd_max_16 max v(xcore.xarr.x16_pd) from=12n to=510n
meas tran po_min_17 min v(xcore.xarr.x17_po) from=535n to=885n
meas tran po_max_17 max v(xcore.xarr.x17_po) from=535n to=885n
meas tran po_settled_min_17 min v(xcore.xarr.x17_po) from=555n to=885n
meas tran pd_min_17 min v(xcore.xarr.x17_pd) from=12n to=535n
meas tran pd_max_17 max v(xcore.xarr.x17_pd) from=12n to=535n
meas tran po_min_18 min v(xcore.xarr.x18_po) from=560n to=885n
meas tran po_max_18 max v(xcore.xarr.x18_po) from=560n to=885n
meas tran po_settled_min_18 min v(xcore.xarr.x18_po) from=580n to=885n
meas tran pd_min_18 min v(xcore.xarr.x18_pd) from=12n to=560n
meas tran pd_max_18 max v(xcore.xarr.x18_pd) from=12n to=560n
meas tran po_min_19 min v(xcore.xarr.x19_po) from=585n to=885n
meas tran po_max_19 max v(xcore.xarr.x19_po) from=585n to=885n
meas tran po_settled_min_19 min v(xcore.xarr.x19_po) from=605n to=885n
meas tran pd_min_19 min v(xcore.xarr.x19_pd) from=12n to=585n
meas tran pd_max_19 max v(xcore.xarr.x19_pd) from=12n to=585n
meas tran po_min_20 min v(xcore.xarr.x20_po) from=610n to=885n
meas tran po_max_20 max v(xcore.xarr.x20_po) from=610n to=885n
meas tran po_settled_min_20 min v(xcore.xarr.x20_po) from=630n to=885n
meas tran pd_min_20 min v(xcore.xarr.x20_pd) from=12n to=610n
meas tran pd_max_20 max v(xcore.xarr.x20_pd) from=12n to=610n
meas tran po_min_21 min v(xcore.xarr.x21_po) from=635n to=885n
meas tran po_max_21 max v(xcore.xarr.x21_po) from=635n to=885n
meas tran po_settled_min_21 min v(xcore.xarr.x21_po) from=655n to=885n
meas tran pd_min_21 min v(xcore.xarr.x21_pd) from=12n to=635n
meas tran pd_max_21 max v(xcore.xarr.x21_pd) from=12n to=635n
meas tran po_min_22 min v(xcore.xarr.x22_po) from=660n to=885n
meas tran po_max_22 max v(xcore.xarr.x22_po) from=660n to=885n
meas tran po_settled_min_22 min v(xcore.xarr.x22_po) from=680n to=885n
meas tran pd_min_22 min v(xcore.xarr.x22_pd) from=12n to=660n
meas tran pd_max_22 max v(xcore.xarr.x22_pd) from=12n to=660n
meas tran po_min_23 min v(xcore.xarr.x23_po) from=685n to=885n
meas tran po_max_23 max v(xcore.xarr.x23_po) from=685n to=885n
meas tran po_settled_min_23 min v(xcore.xarr.x23_po) from=705n to=885n
meas tran pd_min_23 min v(xcore.xarr.x23_pd) from=12n to=685n
meas tran pd_max_23 max v(xcore.xarr.x23_pd) from=12n to=685n
meas tran po_min_24 min v(xcore.xarr.x24_po) from=710n to=885n
meas tran po_max_24 max v(xcore.xarr.x24_po) from=710n to=885n
meas tran po_settled_min_24 min v(xcore.xarr.x24_po) from=730n to=885n
meas tran pd_min_24 min v(xcore.xarr.x24_pd) from=12n to=710n
meas tran pd_max_24 max v(xcore.xarr.x24_pd) from=12n to=710n
meas tran po_min_25 min v(xcore.xarr.x25_po) from=735n to=885n
meas tran po_max_25 max v(xcore.xarr.x25_po) from=735n to=885n
meas tran po_settled_min_25 min v(xcore.xarr.x25_po) from=755n to=885n
meas tran pd_min_25 min v(xcore.xarr.x25_pd) from=12n to=735n
meas tran pd_max_25 max v(xcore.xarr.x25_pd) from=12n to=735n
meas tran po_min_26 min v(xcore.xarr.x26_po) from=760n to=885n
meas tran po_max_26 max v(xcore.xarr.x26_po) from=760n to=885n
meas tran po_settled_min_26 min v(xcore.xarr.x26_po) from=780n to=885n
meas tran pd_min_26 min v(xcore.xarr.x26_pd) from=12n to=760n
meas tran pd_max_26 max v(xcore.xarr.x26_pd) from=12n to=760n
meas tran po_min_27 min v(xcore.xarr.x27_po) from=785n to=885n
meas tran po_max_27 max v(xcore.xarr.x27_po) from=785n to=885n
meas tran po_settled_min_27 min v(xcore.xarr.x27_po) from=805n to=885n
meas tran pd_min_27 min v(xcore.xarr.x27_pd) from=12n to=785n
meas tran pd_max_27 max v(xcore.xarr.x27_pd) from=12n to=785n
meas tran po_min_28 min v(xcore.xarr.x28_po) from=810n to=885n
meas tran po_max_28 max v(xcore.xarr.x28_po) from=810n to=885n
meas tran po_settled_min_28 min v(xcore.xarr.x28_po) from=830n to=885n
meas tran pd_min_28 min v(xcore.xarr.x28_pd) from=12n to=810n
meas tran pd_max_28 max v(xcore.xarr.x28_pd) from=12n to=810n
meas tran po_min_29 min v(xcore.xarr.x29_po) from=835n to=885n
meas tran po_max_29 max v(xcore.xarr.x29_po) from=835n to=885n
meas tran po_settled_min_29 min v(xcore.xarr.x29_po) from=855n to=885n
meas tran pd_min_29 min v(xcore.xarr.x29_pd) from=12n to=835n
meas tran pd_max_29 max v(xcore.xarr.x29_pd) from=12n to=835n
meas tran po_min_30 min v(xcore.xarr.x30_po) from=860n to=885n
meas tran po_max_30 max v(xcore.xarr.x30_po) from=860n to=885n
meas tran po_settled_min_30 min v(xcore.xarr.x30_po) from=880n to=885n
meas tran pd_min_30 min v(xcore.xarr.x30_pd) from=12n to=860n
meas tran pd_max_30 max v(xcore.xarr.x30_pd) from=12n to=860n
meas tran lv_drain_max max v(xcore.xsw.mid) from=12n to=885n
* each output plate's recovery after its line rises: the last 0.2 V crossing of the run, and its
* lowest point from 10 ns after the edge
meas tran po_up_0 when v(xcore.xarr.x0_po)=0.2 cross=LAST
meas tran po_floor_0 min v(xcore.xarr.x0_po) from=120n to=885n
meas tran po_up_1 when v(xcore.xarr.x1_po)=0.2 cross=LAST
meas tran po_floor_1 min v(xcore.xarr.x1_po) from=145n to=885n
meas tran po_up_2 when v(xcore.xarr.x2_po)=0.2 cross=LAST
meas tran po_floor_2 min v(xcore.xarr.x2_po) from=170n to=885n
meas tran po_up_3 when v(xcore.xarr.x3_po)=0.2 cross=LAST
meas tran po_floor_3 min v(xcore.xarr.x3_po) from=195n to=885n
meas tran po_up_4 when v(xcore.xarr.x4_po)=0.2 cross=LAST
meas tran po_floor_4 min v(xcore.xarr.x4_po) from=220n to=885n
meas tran po_up_5 when v(xcore.xarr.x5_po)=0.2 cross=LAST
meas tran po_floor_5 min v(xcore.xarr.x5_po) from=245n to=885n
meas tran po_up_6 when v(xcore.xarr.x6_po)=0.2 cross=LAST
meas tran po_floor_6 min v(xcore.xarr.x6_po) from=270n to=885n
meas tran po_up_7 when v(xcore.xarr.x7_po)=0.2 cross=LAST
meas tran po_floor_7 min v(xcore.xarr.x7_po) from=295n to=885n
meas tran po_up_8 when v(xcore.xarr.x8_po)=0.2 cross=LAST
meas tran po_floor_8 min v(xcore.xarr.x8_po) from=320n to=885n
meas tran po_up_9 when v(xcore.xarr.x9_po)=0.2 cross=LAST
meas tran po_floor_9 min v(xcore.xarr.x9_po) from=345n to=885n
meas tran po_up_10 when v(xcore.xarr.x10_po)=0.2 cross=LAST
meas tran po_floor_10 min v(xcore.xarr.x10_po) from=370n to=885n
meas tran po_up_11 when v(xcore.xarr.x11_po)=0.2 cross=LAST
meas tran po_floor_11 min v(xcore.xarr.x11_po) from=395n to=885n
meas tran po_up_12 when v(xcore.xarr.x12_po)=0.2 cross=LAST
meas tran po_floor_12 min v(xcore.xarr.x12_po) from=420n to=885n
meas tran po_up_13 when v(xcore.xarr.x13_po)=0.2 cross=LAST
meas tran po_floor_13 min v(xcore.xarr.x13_po) from=445n to=885n
meas tran po_up_14 when v(xcore.xarr.x14_po)=0.2 cross=LAST
meas tran po_floor_14 min v(xcore.xarr.x14_po) from=470n to=885n
meas tran po_up_15 when v(xcore.xarr.x15_po)=0.2 cross=LAST
meas tran po_floor_15 min v(xcore.xarr.x15_po) from=495n to=885n
meas tran po_up_16 when v(xcore.xarr.x16_po)=0.2 cross=LAST
meas tran po_floor_16 min v(xcore.xarr.x16_po) from=520n to=885n
meas tran po_up_17 when v(xcore.xarr.x17_po)=0.2 cross=LAST
meas tran po_floor_17 min v(xcore.xarr.x17_po) from=545n to=885n
meas tran po_up_18 when v(xcore.xarr.x18_po)=0.2 cross=LAST
meas tran po_floor_18 min v(xcore.xarr.x18_po) from=570n to=885n
meas tran po_up_19 when v(xcore.xarr.x19_po)=0.2 cross=LAST
meas tran po_floor_19 min v(xcore.xarr.x19_po) from=595n to=885n
meas tran po_up_20 when v(xcore.xarr.x20_po)=0.2 cross=LAST
meas tran po_floor_20 min v(xcore.xarr.x20_po) from=620n to=885n
meas tran po_up_21 when v(xcore.xarr.x21_po)=0.2 cross=LAST
meas tran po_floor_21 min v(xcore.xarr.x21_po) from=645n to=885n
meas tran po_up_22 when v(xcore.xarr.x22_po)=0.2 cross=LAST
meas tran po_floor_22 min v(xcore.xarr.x22_po) from=670n to=885n
meas tran po_up_23 when v(xcore.xarr.x23_po)=0.2 cross=LAST
meas tran po_floor_23 min v(xcore.xarr.x23_po) from=695n to=885n
meas tran po_up_24 when v(xcore.xarr.x24_po)=0.2 cross=LAST
meas tran po_floor_24 min v(xcore.xarr.x24_po) from=720n to=885n
meas tran po_up_25 when v(xcore.xarr.x25_po)=0.2 cross=LAST
meas tran po_floor_25 min v(xcore.xarr.x25_po) from=745n to=885n
meas tran po_up_26 when v(xcore.xarr.x26_po)=0.2 cross=LAST
meas tran po_floor_26 min v(xcore.xarr.x26_po) from=770n to=885n
meas tran po_up_27 when v(xcore.xarr.x27_po)=0.2 cross=LAST
meas tran po_floor_27 min v(xcore.xarr.x27_po) from=795n to=885n
meas tran po_up_28 when v(xcore.xarr.x28_po)=0.2 cross=LAST
meas tran po_floor_28 min v(xcore.xarr.x28_po) from=820n to=885n
meas tran po_up_29 when v(xcore.xarr.x29_po)=0.2 cross=LAST
meas tran po_floor_29 min v(xcore.xarr.x29_po) from=845n to=885n
meas tran po_up_30 when v(xcore.xarr.x30_po)=0.2 cross=LAST
meas tran po_floor_30 min v(xcore.xarr.x30_po) from=870n to=885n
.endc
.end
