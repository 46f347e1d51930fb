.subckt hulvar_driver IN OUT VDRV VSS

* TAPER
* four stages with a taper of four, so OUT follows IN and loads the enable gate with about 10 fF
Xn1 N1 IN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; about 10 fF on GATE_IN
Xp1 N1 IN VDRV VDRV sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; twice Xn1 for equal edges
Xn2 N2 N1 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; taper of four
Xp2 N2 N1 VDRV VDRV sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; twice Xn2
Xn3 N3 N2 VSS VSS sg13_lv_nmos w=36u l=0.13u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u ; taper of six into the last stage
Xp3 N3 N2 VDRV VDRV sg13_lv_pmos w=72u l=0.13u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u ; twice Xn3

* OUTPUT STAGE
* The n device is 7/6 of the p device, so the 4.5 pF switch gate falls a little sooner than it rises
* and its duty sits just under 50% from a logic buffer's carrier. That lowers code 0's power at
* VPA 0.84 V more than code 31's, and the range it gains pays for the smaller fixed C_sh in the core.
Xn4 OUT N3 VSS VSS sg13_lv_nmos w=350u l=0.13u ng=70 as=68.25p ad=66.5p ps=388.97u pd=376.6u ; its falling edge sets the turn-off loss
Xp4 OUT N3 VDRV VDRV sg13_lv_pmos w=300u l=0.13u ng=60 as=58.5p ad=57p ps=333.4u pd=322.8u

* WIRING
Cw1 N1 VSS 2f
Cw2 N2 VSS 5f
Cw3 N3 VSS 15f
Cw4 OUT VSS 80f
.ends hulvar_driver
