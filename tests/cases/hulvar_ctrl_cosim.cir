hulvar_ctrl co-simulation check
.param vdd=1.2

* STIMULUS
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 12.4n 25n)
rclk clk_source clk 50
cclk clk 0 50f
vrst rst_n 0 pwl(0 0 40n 0 40.1n {vdd})
ven en 0 {vdd}
vtm tm 0 pwl(0 0 192.5n 0 192.6n {vdd})
* STEP from 617.5 ns, after the start-up wait, every 50 ns; code 31 reaches TH at 2205 ns
vstep step 0 pulse(0 {vdd} 617.5n 100p 100p 24.9n 50n)

* CODES 0, 8, 31, 0
vcode0 code0 0 pwl(0 0 142.5n 0 142.6n {vdd} 167.5n {vdd} 167.6n 0)
vcode1 code1 0 pwl(0 0 142.5n 0 142.6n {vdd} 167.5n {vdd} 167.6n 0)
vcode2 code2 0 pwl(0 0 142.5n 0 142.6n {vdd} 167.5n {vdd} 167.6n 0)
vcode3 code3 0 pwl(0 0 117.5n 0 117.6n {vdd} 167.5n {vdd} 167.6n 0)
vcode4 code4 0 pwl(0 0 142.5n 0 142.6n {vdd} 167.5n {vdd} 167.6n 0)

.include hulvar_ctrl_cosim.inc

.control
set num_threads=1
tran 10p 2230n 0 10p

* LEVELS
meas tran th0_code0 find v(th0) at=142n
meas tran th7_code8 find v(th7) at=167n
meas tran th8_code8 find v(th8) at=167n
meas tran th0_code31 find v(th0) at=192n
meas tran th30_code31 find v(th30) at=192n
meas tran th0_back find v(th0) at=217n
meas tran det_en_normal find v(det_en) at=217n
meas tran det_en_test find v(det_en) at=267n
meas tran last_normal find v(last) at=192n
meas tran th29_code30 find v(th29) at=2195n
meas tran th30_code30 find v(th30) at=2195n
meas tran last_code30 find v(last) at=2195n
meas tran last_code31 find v(last) at=2220n

* EDGES
meas tran clk_edge when v(clk)=0.6 rise=7
meas tran th0_edge when v(th0)=0.6 rise=1
meas tran th7_edge when v(th7)=0.6 rise=1
meas tran th7_rise trig v(th7) val=0.12 rise=1 targ v(th7) val=1.08 rise=1
meas tran th30_edge when v(th30)=0.6 rise=2
meas tran last_edge when v(last)=0.6 rise=1
meas tran th0_fall trig v(th0) val=1.08 fall=1 targ v(th0) val=0.12 fall=1

print th0_code0 th7_code8 th8_code8 th0_code31 th30_code31 th0_back det_en_normal det_en_test
print last_normal th29_code30 th30_code30 last_code30 last_code31
print clk_edge th0_edge th7_edge th30_edge last_edge th7_rise th0_fall
.endc
.end
