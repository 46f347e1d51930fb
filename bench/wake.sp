* hulvar wake: enable to output power, and drain and plate peaks in the first cycles
.include spice/hulvar_array.spice
.include spice/hulvar_core.spice
.include bench/lib/fixture.inc
.include bench/lib/carrier.inc
.param trf=2n code=31 ten=10n
.option method=gear reltol=1e-3

* CARRIER
* 900 MHz into the carrier buffer through 50 ohm with 50 ps edges, low until trf
VRF rfin_s 0 pulse(0 {vdd} {trf} 50p 50p 0.50556n 1.11111n)
Rrf rfin_s rfin_a 50

* ENABLE AND CODE
* the carrier runs before EN rises, and EN is stepped across one carrier period
VEN en_s 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
Ren en_s en 1k
VDE det_en 0 0
Vth0 th0_s 0 {code > 0 ? vdd : 0}
Rth0 th0_s th0 1k
Vth1 th1_s 0 {code > 1 ? vdd : 0}
Rth1 th1_s th1 1k
Vth2 th2_s 0 {code > 2 ? vdd : 0}
Rth2 th2_s th2 1k
Vth3 th3_s 0 {code > 3 ? vdd : 0}
Rth3 th3_s th3 1k
Vth4 th4_s 0 {code > 4 ? vdd : 0}
Rth4 th4_s th4 1k
Vth5 th5_s 0 {code > 5 ? vdd : 0}
Rth5 th5_s th5 1k
Vth6 th6_s 0 {code > 6 ? vdd : 0}
Rth6 th6_s th6 1k
Vth7 th7_s 0 {code > 7 ? vdd : 0}
Rth7 th7_s th7 1k
Vth8 th8_s 0 {code > 8 ? vdd : 0}
Rth8 th8_s th8 1k
Vth9 th9_s 0 {code > 9 ? vdd : 0}
Rth9 th9_s th9 1k
Vth10 th10_s 0 {code > 10 ? vdd : 0}
Rth10 th10_s th10 1k
Vth11 th11_s 0 {code > 11 ? vdd : 0}
Rth11 th11_s th11 1k
Vth12 th12_s 0 {code > 12 ? vdd : 0}
Rth12 th12_s th12 1k
Vth13 th13_s 0 {code > 13 ? vdd : 0}
Rth13 th13_s th13 1k
Vth14 th14_s 0 {code > 14 ? vdd : 0}
Rth14 th14_s th14 1k
Vth15 th15_s 0 {code > 15 ? vdd : 0}
Rth15 th15_s th15 1k
Vth16 th16_s 0 {code > 16 ? vdd : 0}
Rth16 th16_s th16 1k
Vth17 th17_s 0 {code > 17 ? vdd : 0}
Rth17 th17_s th17 1k
Vth18 th18_s 0 {code > 18 ? vdd : 0}
Rth18 th18_s th18 1k
Vth19 th19_s 0 {code > 19 ? vdd : 0}
Rth19 th19_s th19 1k
Vth20 th20_s 0 {code > 20 ? vdd : 0}
Rth20 th20_s th20 1k
Vth21 th21_s 0 {code > 21 ? vdd : 0}
Rth21 th21_s th21 1k
Vth22 th22_s 0 {code > 22 ? vdd : 0}
Rth22 th22_s th22 1k
Vth23 th23_s 0 {code > 23 ? vdd : 0}
Rth23 th23_s th23 1k
Vth24 th24_s 0 {code > 24 ? vdd : 0}
Rth24 th24_s th24 1k
Vth25 th25_s 0 {code > 25 ? vdd : 0}
Rth25 th25_s th25 1k
Vth26 th26_s 0 {code > 26 ? vdd : 0}
Rth26 th26_s th26 1k
Vth27 th27_s 0 {code > 27 ? vdd : 0}
Rth27 th27_s th27 1k
Vth28 th28_s 0 {code > 28 ? vdd : 0}
Rth28 th28_s th28 1k
Vth29 th29_s 0 {code > 29 ? vdd : 0}
Rth29 th29_s th29 1k
Vth30 th30_s 0 {code > 30 ? vdd : 0}
Rth30 th30_s th30 1k

Xcore rfin en det_en th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 th18 th19 th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30 pa_d rfout det vdrv vcas 0 hulvar_core

.control
* 20 ps maximum step, 55 points a carrier period: against 10 ps at tt the peaks read up to 17 mV
* lower and the wake time is the same (design notes, CI time)
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(rfout) v(pa_d) v(xcore.xsw.mid) v(xcore.xarr.x0_po) v(xcore.xarr.x0_pd) v(xcore.xarr.x1_po) v(xcore.xarr.x1_pd) v(xcore.xarr.x2_po) v(xcore.xarr.x2_pd) v(xcore.xarr.x3_po) v(xcore.xarr.x3_pd) v(xcore.xarr.x4_po) v(xcore.xarr.x4_pd) v(xcore.xarr.x5_po) v(xcore.xarr.x5_pd) v(xcore.xarr.x6_po) v(xcore.xarr.x6_pd) v(xcore.xarr.x7_po) v(xcore.xarr.x7_pd) v(xcore.xarr.x8_po) v(xcore.xarr.x8_pd) v(xcore.xarr.x9_po) v(xcore.xarr.x9_pd) v(xcore.xarr.x10_po) v(xcore.xarr.x10_pd) v(xcore.xarr.x11_po) v(xcore.xarr.x11_pd) v(xcore.xarr.x12_po) v(xcore.xarr.x12_pd) v(xcore.xarr.x13_po) v(xcore.xarr.x13_pd) v(xcore.xarr.x14_po) v(xcore.xarr.x14_pd) v(xcore.xarr.x15_po) v(xcore.xarr.x15_pd) v(xcore.xarr.x16_po) v(xcore.xarr.x16_pd) v(xcore.xarr.x17_po) v(xcore.xarr.x17_pd) v(xcore.xarr.x18_po) v(xcore.xarr.x18_pd) v(xcore.xarr.x19_po) v(xcore.xarr.x19_pd) v(xcore.xarr.x20_po) v(xcore.xarr.x20_pd) v(xcore.xarr.x21_po) v(xcore.xarr.x21_pd) v(xcore.xarr.x22_po) v(xcore.xarr.x22_pd) v(xcore.xarr.x23_po) v(xcore.xarr.x23_pd) v(xcore.xarr.x24_po) v(xcore.xarr.x24_pd) v(xcore.xarr.x25_po) v(xcore.xarr.x25_pd) v(xcore.xarr.x26_po) v(xcore.xarr.x26_pd) v(xcore.xarr.x27_po) v(xcore.xarr.x27_pd) v(xcore.xarr.x28_po) v(xcore.xarr.x28_pd) v(xcore.xarr.x29_po) v(xcore.xarr.x29_pd) v(xcore.xarr.x30_po) v(xcore.xarr.x30_pd)
alterparam code=31
alterparam ten=10.00n
reset
tran 5p 40n 0 20p
wrdata wake0.dat v(rfout) v(pa_d)
echo "wake_case 0 code 31 en_ns 10.00"
meas tran lv_drain_max_0 max v(xcore.xsw.mid) from=0 to=40n
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  meas tran po_min_0_$cell min v(xcore.xarr.x{$cell}_po) from=10.00n to=40n
  meas tran po_max_0_$cell max v(xcore.xarr.x{$cell}_po) from=10.00n to=40n
  meas tran pd_min_0_$cell min v(xcore.xarr.x{$cell}_pd) from=10.00n to=40n
  meas tran pd_max_0_$cell max v(xcore.xarr.x{$cell}_pd) from=10.00n to=40n
end
alterparam code=31
alterparam ten=10.28n
reset
tran 5p 40n 0 20p
wrdata wake1.dat v(rfout) v(pa_d)
echo "wake_case 1 code 31 en_ns 10.28"
meas tran lv_drain_max_1 max v(xcore.xsw.mid) from=0 to=40n
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  meas tran po_min_1_$cell min v(xcore.xarr.x{$cell}_po) from=10.28n to=40n
  meas tran po_max_1_$cell max v(xcore.xarr.x{$cell}_po) from=10.28n to=40n
  meas tran pd_min_1_$cell min v(xcore.xarr.x{$cell}_pd) from=10.28n to=40n
  meas tran pd_max_1_$cell max v(xcore.xarr.x{$cell}_pd) from=10.28n to=40n
end
alterparam code=31
alterparam ten=10.56n
reset
tran 5p 40n 0 20p
wrdata wake2.dat v(rfout) v(pa_d)
echo "wake_case 2 code 31 en_ns 10.56"
meas tran lv_drain_max_2 max v(xcore.xsw.mid) from=0 to=40n
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  meas tran po_min_2_$cell min v(xcore.xarr.x{$cell}_po) from=10.56n to=40n
  meas tran po_max_2_$cell max v(xcore.xarr.x{$cell}_po) from=10.56n to=40n
  meas tran pd_min_2_$cell min v(xcore.xarr.x{$cell}_pd) from=10.56n to=40n
  meas tran pd_max_2_$cell max v(xcore.xarr.x{$cell}_pd) from=10.56n to=40n
end
alterparam code=31
alterparam ten=10.83n
reset
tran 5p 40n 0 20p
wrdata wake3.dat v(rfout) v(pa_d)
echo "wake_case 3 code 31 en_ns 10.83"
meas tran lv_drain_max_3 max v(xcore.xsw.mid) from=0 to=40n
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  meas tran po_min_3_$cell min v(xcore.xarr.x{$cell}_po) from=10.83n to=40n
  meas tran po_max_3_$cell max v(xcore.xarr.x{$cell}_po) from=10.83n to=40n
  meas tran pd_min_3_$cell min v(xcore.xarr.x{$cell}_pd) from=10.83n to=40n
  meas tran pd_max_3_$cell max v(xcore.xarr.x{$cell}_pd) from=10.83n to=40n
end
alterparam code=0
alterparam ten=10.00n
reset
tran 5p 40n 0 20p
wrdata wake4.dat v(rfout) v(pa_d)
echo "wake_case 4 code 0 en_ns 10.00"
meas tran lv_drain_max_4 max v(xcore.xsw.mid) from=0 to=40n
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  meas tran po_min_4_$cell min v(xcore.xarr.x{$cell}_po) from=10.00n to=40n
  meas tran po_max_4_$cell max v(xcore.xarr.x{$cell}_po) from=10.00n to=40n
  meas tran pd_min_4_$cell min v(xcore.xarr.x{$cell}_pd) from=10.00n to=40n
  meas tran pd_max_4_$cell max v(xcore.xarr.x{$cell}_pd) from=10.00n to=40n
end
alterparam code=0
alterparam ten=10.56n
reset
tran 5p 40n 0 20p
wrdata wake5.dat v(rfout) v(pa_d)
echo "wake_case 5 code 0 en_ns 10.56"
meas tran lv_drain_max_5 max v(xcore.xsw.mid) from=0 to=40n
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  meas tran po_min_5_$cell min v(xcore.xarr.x{$cell}_po) from=10.56n to=40n
  meas tran po_max_5_$cell max v(xcore.xarr.x{$cell}_po) from=10.56n to=40n
  meas tran pd_min_5_$cell min v(xcore.xarr.x{$cell}_pd) from=10.56n to=40n
  meas tran pd_max_5_$cell max v(xcore.xarr.x{$cell}_pd) from=10.56n to=40n
end
alterparam code=16
alterparam ten=10.00n
reset
tran 5p 40n 0 20p
wrdata wake6.dat v(rfout) v(pa_d)
echo "wake_case 6 code 16 en_ns 10.00"
meas tran lv_drain_max_6 max v(xcore.xsw.mid) from=0 to=40n
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  meas tran po_min_6_$cell min v(xcore.xarr.x{$cell}_po) from=10.00n to=40n
  meas tran po_max_6_$cell max v(xcore.xarr.x{$cell}_po) from=10.00n to=40n
  meas tran pd_min_6_$cell min v(xcore.xarr.x{$cell}_pd) from=10.00n to=40n
  meas tran pd_max_6_$cell max v(xcore.xarr.x{$cell}_pd) from=10.00n to=40n
end
alterparam code=16
alterparam ten=10.56n
reset
tran 5p 40n 0 20p
wrdata wake7.dat v(rfout) v(pa_d)
echo "wake_case 7 code 16 en_ns 10.56"
meas tran lv_drain_max_7 max v(xcore.xsw.mid) from=0 to=40n
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  meas tran po_min_7_$cell min v(xcore.xarr.x{$cell}_po) from=10.56n to=40n
  meas tran po_max_7_$cell max v(xcore.xarr.x{$cell}_po) from=10.56n to=40n
  meas tran pd_min_7_$cell min v(xcore.xarr.x{$cell}_pd) from=10.56n to=40n
  meas tran pd_max_7_$cell max v(xcore.xarr.x{$cell}_pd) from=10.56n to=40n
end
.endc
.end
