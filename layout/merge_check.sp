* hulvar array: admittance at RFOUT and PA_D at 900 MHz at codes 0, 16 and 31, for the merge check
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include netlist.spice
.param vdd=1.2 vpa=0.8 vcas=1.5
* rshunt puts 1 Tohm from every node to ground: without it the operating point of the resistive
* extraction fell back to gmin and source stepping for minutes, and the admittances agree to five digits
.options method=gear reltol=1e-3 klu rshunt=1e12
.temp 27

* SUPPLIES
VDRV vdrv 0 {vdd}
VGATE vgate 0 {vdd}
VCAS vcas 0 {vcas}
VOFF off 0 0

* PORTS
* each port is driven in turn, the other held at AC ground
VRF rfout 0 dc 0 ac 1
VPA pa_d 0 dc {vpa} ac 0

* CODE
VCODE code 0 0
Bth0 th0 0 V = v(code) > 0.5 ? {vdd} : 0
Bth1 th1 0 V = v(code) > 1.5 ? {vdd} : 0
Bth2 th2 0 V = v(code) > 2.5 ? {vdd} : 0
Bth3 th3 0 V = v(code) > 3.5 ? {vdd} : 0
Bth4 th4 0 V = v(code) > 4.5 ? {vdd} : 0
Bth5 th5 0 V = v(code) > 5.5 ? {vdd} : 0
Bth6 th6 0 V = v(code) > 6.5 ? {vdd} : 0
Bth7 th7 0 V = v(code) > 7.5 ? {vdd} : 0
Bth8 th8 0 V = v(code) > 8.5 ? {vdd} : 0
Bth9 th9 0 V = v(code) > 9.5 ? {vdd} : 0
Bth10 th10 0 V = v(code) > 10.5 ? {vdd} : 0
Bth11 th11 0 V = v(code) > 11.5 ? {vdd} : 0
Bth12 th12 0 V = v(code) > 12.5 ? {vdd} : 0
Bth13 th13 0 V = v(code) > 13.5 ? {vdd} : 0
Bth14 th14 0 V = v(code) > 14.5 ? {vdd} : 0
Bth15 th15 0 V = v(code) > 15.5 ? {vdd} : 0
Bth16 th16 0 V = v(code) > 16.5 ? {vdd} : 0
Bth17 th17 0 V = v(code) > 17.5 ? {vdd} : 0
Bth18 th18 0 V = v(code) > 18.5 ? {vdd} : 0
Bth19 th19 0 V = v(code) > 19.5 ? {vdd} : 0
Bth20 th20 0 V = v(code) > 20.5 ? {vdd} : 0
Bth21 th21 0 V = v(code) > 21.5 ? {vdd} : 0
Bth22 th22 0 V = v(code) > 22.5 ? {vdd} : 0
Bth23 th23 0 V = v(code) > 23.5 ? {vdd} : 0
Bth24 th24 0 V = v(code) > 24.5 ? {vdd} : 0
Bth25 th25 0 V = v(code) > 25.5 ? {vdd} : 0
Bth26 th26 0 V = v(code) > 26.5 ? {vdd} : 0
Bth27 th27 0 V = v(code) > 27.5 ? {vdd} : 0
Bth28 th28 0 V = v(code) > 28.5 ? {vdd} : 0
Bth29 th29 0 V = v(code) > 29.5 ? {vdd} : 0
Bth30 th30 0 V = v(code) > 30.5 ? {vdd} : 0

Xdut rfout pa_d th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 th18 th19 th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30 off vgate vcas vdrv 0 hulvar_array

.control
set num_threads=1
save i(vrf) i(vpa)
foreach code 0 16 31
  alter vcode dc = $code
  alter vrf acmag = 1
  alter vpa acmag = 0
  ac lin 1 900meg 900meg
  let g = real(-i(vrf))
  let b = imag(-i(vrf))
  echo "mergecheck code $code rfout $&g $&b"
  alter vrf acmag = 0
  alter vpa acmag = 1
  ac lin 1 900meg 900meg
  let g = real(-i(vpa))
  let b = imag(-i(vpa))
  echo "mergecheck code $code pa_d $&g $&b"
end
rusage totaltime
.endc
.end
