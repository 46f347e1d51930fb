* hulvar detstart: detector reference start-up after a DET_EN edge and after a slow VDRV ramp
.param ramp=0 tramp=10u
.param ta={ramp ? 1p : 50n} tb={ramp ? tramp : 50.1n} vstart={ramp ? 0 : vdd}
.option method=gear reltol=1e-3

* SUPPLY
* case 0 holds VDRV and EN high and raises DET_EN at 50 ns; case 1 ramps VDRV, EN and DET_EN together
VD vdrv_b 0 pwl(0 {vstart} {ta} {vstart} {tb} {vdd})
Rd vdrv_b vdrv_r 1
Ld vdrv_r vdrv 1n
Cdd vdrv 0 150p ; the core's decoupling

* ENABLE
VEN en_s 0 pwl(0 {vstart} {ta} {vstart} {tb} {vdd})
Ren en_s en 1k
VDE de_s 0 pwl(0 0 {ta} 0 {tb} {vdd})
Rde de_s det_en 1k
Rrf rfin 0 50

* BLOCKS
Xen rfin en det_en gate_in vgate off det_on vdrv 0 hulvar_enable
Xdet rfout det det_on vdrv 0 hulvar_detector

* LOADS
* estimated inputs of the driver and the array on the enable gate's other outputs
Cgi gate_in 0 10f
Cvg vgate 0 0.5p
Coff off 0 20f
Rload rfout 0 50
Cdet det 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vdrv) v(det_en) v(xdet.sr) v(det)
tran 10p 1.05u 0 1n
wrdata detstart0.dat v(vdrv) v(det_en) v(xdet.sr) v(det)
echo "detstart_case 0 edge"
alterparam ramp=1
reset
tran 10p 12u 0 5n
wrdata detstart1.dat v(vdrv) v(det_en) v(xdet.sr) v(det)
echo "detstart_case 1 ramp"
.endc
.end
