* hulvar system: codes 0, 8, 16, 24 and 31 through the control logic
.include spice/hulvar_array.spice
.include spice/hulvar_core.spice
.include bench/lib/fixture.inc
.include bench/lib/carrier.inc
.include bench/lib/hulvar_ctrl_cosim.inc
.param trf=2n
.option method=gear reltol=1e-3

* CARRIER
* 900 MHz into the carrier buffer through 50 ohm with 50 ps edges, low until trf
VRF rfin_s 0 pulse(0 {vdd} {trf} 50p 50p 0.50556n 1.11111n)
Rrf rfin_s rfin_a 50

* LOGIC INPUTS
* CLK rises at 12.5 ns and every 25 ns; CODE moves on the falling edges, two clocks ahead of TH.
* The code register takes CODE from the clock edge at 87.5 ns, after reset (released at 20 ns) has
* passed its synchroniser; code 0 holds to 112.5 ns
VCLK clk_s 0 pulse(0 {vdd} 12.45n 100p 100p 12.4n 25n)
Rclk clk_s clk 50
VRST rst_s 0 pwl(0 0 20n 0 20.1n {vdd})
Rrst rst_s rst_n 1k
VEN en_s 0 pwl(0 0 2n 0 2.1n {vdd})
Ren en_s en 1k
VTM tm 0 0
VSTEP step 0 0
Vcode0 code0_s 0 pwl(0 0 150n 0 150.1n {vdd})
Rcode0 code0_s code0 1k
Vcode1 code1_s 0 pwl(0 0 150n 0 150.1n {vdd})
Rcode1 code1_s code1 1k
Vcode2 code2_s 0 pwl(0 0 150n 0 150.1n {vdd})
Rcode2 code2_s code2 1k
Vcode3 code3_s 0 pwl(0 0 75n 0 75.1n {vdd} 100n {vdd} 100.1n 0 125n 0 125.1n {vdd})
Rcode3 code3_s code3 1k
Vcode4 code4_s 0 pwl(0 0 100n 0 100.1n {vdd})
Rcode4 code4_s code4 1k

* CODE OBSERVER
Bcode code 0 v=(v(th0)+v(th1)+v(th2)+v(th3)+v(th4)+v(th5)+v(th6)+v(th7)+v(th8)+v(th9)+v(th10)+v(th11)+v(th12)+v(th13)+v(th14)+v(th15)+v(th16)+v(th17)+v(th18)+v(th19)+v(th20)+v(th21)+v(th22)+v(th23)+v(th24)+v(th25)+v(th26)+v(th27)+v(th28)+v(th29)+v(th30))/{vdd}

Xcore rfin en det_en th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 th18 th19 th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30 pa_d rfout det vdrv vcas 0 hulvar_core

.control
* 20 ps maximum step, 55 points a carrier period (design notes, CI time)
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(rfout) v(code)
tran 10p 213n 0 20p
wrdata system.dat v(rfout) v(code)
echo "system_codes = 5"
echo "system_code_0 = 0"
echo "system_end_0 = 112.5"
echo "system_code_1 = 8"
echo "system_end_1 = 137.5"
echo "system_code_2 = 16"
echo "system_end_2 = 162.5"
echo "system_code_3 = 24"
echo "system_end_3 = 187.5"
echo "system_code_4 = 31"
echo "system_end_4 = 212.5"
.endc
.end
