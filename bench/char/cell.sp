* hulvar_cell on and off admittance at 900 MHz
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include spice/hulvar_cell.spice
.param vdd=1.2 vpa=0.8

VDD vdrv 0 {vdd}
VGATE vgate 0 {vdd}
VCAS vcas 0 1.5

* TH low: output branch on, drain branch off
VO0 ro0 0 dc 0 ac 1
VD0 pd0 0 dc {vpa} ac 1
VT0 th0 0 0
X0 ro0 pd0 th0 0 vgate vcas vdrv 0 hulvar_cell ld=10u

* TH high: output branch off, drain branch on
VO1 ro1 0 dc 0 ac 1
VD1 pd1 0 dc {vpa} ac 1
VT1 th1 0 {vdd}
X1 ro1 pd1 th1 0 vgate vcas vdrv 0 hulvar_cell ld=10u

.control
set num_threads=1
ac lin 1 900meg 900meg
let w = 2*pi*900e6
let yo_on = -i(vo0)
let yo_off = -i(vo1)
let yd_on = -i(vd1)
let yd_off = -i(vd0)
let co_on = imag(yo_on)/w
let co_off = imag(yo_off)/w
let cd_on = imag(yd_on)/w
let cd_off = imag(yd_off)/w
let ro_on = real(1/yo_on)
let rd_on = real(1/yd_on)
let qo_on = imag(yo_on)/real(yo_on)
let qd_on = imag(yd_on)/real(yd_on)
echo "cell_out_on_pf = $&co_on"
echo "cell_out_off_ff = $&co_off"
echo "cell_out_ron_ohm = $&ro_on"
echo "cell_out_q = $&qo_on"
echo "cell_drain_on_pf = $&cd_on"
echo "cell_drain_off_ff = $&cd_off"
echo "cell_drain_ron_ohm = $&rd_on"
echo "cell_drain_q = $&qd_on"
.endc
.end
