* hulvar output switch on-resistance at the driver supply and at VCAS
.lib cornerMOShv.lib mos_tt
.param vdd=1.2 vpa=0.8

* 48 um in six fingers, as in every cell, each copy with 10 mV across it
VG1 gate1 0 {vdd}
VD1 drain1 0 10m
X1 drain1 gate1 0 0 sg13_hv_nmos w=48u l=0.45u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u
VG2 gate2 0 {vdd + 0.1}
VD2 drain2 0 10m
X2 drain2 gate2 0 0 sg13_hv_nmos w=48u l=0.45u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u
VG3 gate3 0 1.5
VD3 drain3 0 10m
X3 drain3 gate3 0 0 sg13_hv_nmos w=48u l=0.45u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u

.control
set num_threads=1
op
let g1 = -i(vd1) / 10m
let g2 = -i(vd2) / 10m
let ron = 1 / g1
let ron_vcas = 10m / -i(vd3)
* threshold and slope by linear extrapolation of the conductance from vdd and 0.1 V above
let slope_ms = (g2 - g1) / 0.1 * 1e3
let vt = v(gate1) - g1 / (g2 - g1) * 0.1
echo "output_ron_vdrv_ohm = $&ron"
echo "output_ron_vcas_ohm = $&ron_vcas"
echo "output_vt_v = $&vt"
echo "output_slope_ms_per_v = $&slope_ms"
.endc
.end
