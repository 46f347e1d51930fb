* hulvar shunt capacitance at PA_D presented by the switch and the array at codes 0 and 31
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include spice/hulvar_switch.spice
.include spice/hulvar_cell.spice
.include spice/hulvar_array.spice
.param vdd=1.2 vpa=0.8

VDD vdrv 0 {vdd}
VGATE vgate 0 {vdd}
VCAS vcas 0 1.5

* CODE 0: switch off, every drain branch open
* RFOUT is held at AC ground so only the PA_D side is seen; Cw0 is the core's PA_D wiring
VP0 pa0 0 dc {vpa} ac 1
VR0 ro0 0 0
Xsw0 pa0 0 vcas 0 hulvar_switch
Xarr0 ro0 pa0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vgate vcas vdrv 0 hulvar_array
Cw0 pa0 0 100f

* CODE 31: switch off, every drain branch closed
VP1 pa1 0 dc {vpa} ac 1
VR1 ro1 0 0
Xsw1 pa1 0 vcas 0 hulvar_switch
Xarr1 ro1 pa1 vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv 0 vgate vcas vdrv 0 hulvar_array
Cw1 pa1 0 100f

.control
set num_threads=1
op
ac lin 1 900meg 900meg
let w = 2*pi*900e6
let bottom = imag(-i(vp0))/w
let top = imag(-i(vp1))/w
let quality = imag(-i(vp1))/real(-i(vp1))
echo "shunt_bottom_pf = $&bottom"
echo "shunt_top_pf = $&top"
echo "shunt_top_q = $&quality"
.endc
.end
