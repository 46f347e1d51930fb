.subckt hulvar_enable RFIN EN DET_EN GATE_IN VGATE OFF DET_ON VDRV VSS

* CARRIER GATE
* AND(RFIN, EN) as a NAND and an inverter, so a stopped carrier or EN low leaves the switch gate low
Xna1 NC RFIN NS1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 um stack pair, the NAND only drives the 4.5 um inverter
Xna2 NS1 EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as Xna1, series pair
Xpa1 NC RFIN VDRV VDRV sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 um, rise near the fall of the series pair
Xpa2 NC EN VDRV VDRV sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as Xpa1
Xni GATE_IN NC VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; drives the driver's first stage, about 10 fF
Xpi GATE_IN NC VDRV VDRV sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; twice Xni for equal edges

* ARRAY GATE SUPPLY
* VGATE feeds the 62 gate inverters of the array and follows EN, so power-down opens every array switch
Xne1 EB1 EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum load on the EN pin
Xpe1 EB1 EN VDRV VDRV sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice Xne1
Xne2 EB2 EB1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; taper of three
Xpe2 EB2 EB1 VDRV VDRV sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; twice Xne2
Xne3 EB3 EB2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; taper of about three
Xpe3 EB3 EB2 VDRV VDRV sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; twice Xne3
* 40 um header carries the array's gate charge at a code step
Xne4 VGATE EB3 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; pulls VGATE low in power-down, speed not needed
Xpe4 VGATE EB3 VDRV VDRV sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=52.64u pd=43.04u

* ARRAY POWER-DOWN
* OFF is taken from EB2, one stage ahead of VGATE, so it falls before VGATE rises at enable
Xno OFF EB2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 62 minimum gates and the wire, about 0.1 pF
Xpo OFF EB2 VDRV VDRV sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice Xno

* DETECTOR ENABLE
Xnd1 ND DET_EN NS2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum, DET_ON moves only with test mode
Xnd2 NS2 EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum, series pair
Xpd1 ND DET_EN VDRV VDRV sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum
Xpd2 ND EN VDRV VDRV sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum
Xndi DET_ON ND VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum, drives the detector's enable inverter
Xpdi DET_ON ND VDRV VDRV sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice Xndi

* WIRING
Cw1 NC VSS 2f
Cw2 GATE_IN VSS 5f
Cw3 VGATE VSS 150f
Cw4 DET_ON VSS 10f
Cw5 OFF VSS 100f
.ends hulvar_enable
