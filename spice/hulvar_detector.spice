.subckt hulvar_detector RFOUT DET DET_EN VDRV VSS

* ENABLE
* One header feeds every branch, so DET_EN low leaves only leakage. NB and DET are then held low.
Xinvp ENB DET_EN VDRV VDRV sg13_lv_pmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u ; near minimum, it drives three switch gates
Xinvn ENB DET_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u ; near minimum, it drives three switch gates
Xhead VEN ENB VDRV VDRV sg13_lv_pmos w=20u l=0.13u ng=4
+ as=5.3p ad=3.8p ps=32.12u pd=21.52u ; about 90 ohm, so VEN drops under 10 mV at full current
Xven VEN VSS cap_cmim w=20u l=20u ; 0.6 pF supplies the follower's current pulses at 900 MHz
Xclamp DET ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u ; discharges the 5 pF tester load within about 10 ns when disabled
Xnboff NB ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u ; only has to hold NB at ground, the sinks are then off

* GATE BIAS
* Xgd is a replica of the follower at the current density of its conduction peaks, so the gate
* sits one follower Vgs above ground and HOLD starts near 0.14 V at every corner.
Xbiastop VEN N1 VSS rppd w=0.5u l=56u b=7 ; 233 kohm, a 2 to 4 uA bias chain folded in eight legs
Xbiasoff N1 GD VSS rppd w=0.5u l=4u b=0 ; 2.2 kohm lifts the gate by about 7 mV for the sink's headroom
Xgd GD GD VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u ; replica diode, 2 um at the chain current
Xn1c N1 VSS cap_cmim w=6u l=6u ; 54 fF shunts the RF that reaches N1 through Xbias
Xbias N1 GATE VSS rppd w=0.5u l=18u b=1 ; 19 kohm, ten times the gate node's reactance at 900 MHz, so GATE settles well inside the enable time

* REFERENCE
* Weak-inversion beta multiplier. Its current is proportional to temperature, which holds the
* followers' transconductance roughly constant from 0 to 85 C.
Xbp1 PB PB VEN VEN sg13_lv_pmos w=1u l=0.5u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u ; mirror unit, short enough that PB settles within the enable time
Xbp2 NB PB VEN VEN sg13_lv_pmos w=1u l=0.5u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u ; mirror unit
Xbn1 NB NB VSS VSS sg13_lv_nmos w=8u l=0.3u ng=1
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u ; weak inversion at about 4 uA, unit of the hold sink
Xbn2 PB NB SR VSS sg13_lv_nmos w=32u l=0.3u ng=4
+ as=8.48p ad=6.08p ps=50.12u pd=33.52u ; four times Xbn1, sets the PTAT voltage across Xbr
Xbr SR VSS VSS rppd w=0.5u l=30u b=0 ; 15.6 kohm sets the unit current near 3.8 uA at 27 C
Xbpc PB VEN cap_cmim w=5u l=5u ; 37 fF ties PB to VEN at RF, so VEN ripple does not move the mirrors

* START-UP
* Xsuc lifts SU as VEN rises at enable, and Xsuk pulls PB down until NB carries current.
Xsuc VEN SU cap_cmim w=5u l=5u ; 37 fF lifts SU above the threshold of Xsuk at the enable edge
Xsup SU VSS VEN VEN sg13_lv_pmos w=0.15u l=20u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u ; well under 1 uA, so Xsun wins once the reference runs
Xsun SU NB VSS VSS sg13_lv_nmos w=8u l=0.3u ng=1
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u ; same as Xbn1, it carries the unit current once running
Xsuk PB SU VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u ; strong enough to pull PB down at ss_cold

* PEAK DETECTOR
* Xtap and Xdiv with the follower's Cgs put about half of the RFOUT swing on the gate.
Xtap RFOUT GATE cap_cmim w=6.3u l=6.3u ; 60 fF, loads RFOUT by about 30 fF in all
Xdiv GATE VSS cap_cmim w=5.2u l=5.2u ; 41 fF, so a MIM ratio and not the follower's Cgs sets the swing
Xfol FD GATE HOLD VSS sg13_lv_nmos w=12u l=0.13u ng=4
+ as=3.18p ad=2.28p ps=20.12u pd=13.52u ; small Cgs keeps the RFOUT load low, peaks near 10 uA/um
* The gate swings below ground at the top code, so the drain sits a bleed current times Xfd
* under VEN to keep the gate-to-drain voltage within the lv rating at ff_cold.
Xfd VEN FD VSS rppd w=0.5u l=30u b=0 ; 15.6 kohm, about 0.24 V at the bleed current
Xfdc FD VSS cap_cmim w=18u l=18u ; 0.5 pF supplies the follower's current pulses, larger delays enable through Xfd
Xhold HOLD VSS cap_cmim w=14u l=14u ; 0.29 pF, larger slows the detector more than it lowers ripple
Xsink HOLD NB VSS VSS sg13_lv_nmos w=32u l=0.3u ng=4
+ as=8.48p ad=6.08p ps=50.12u pd=33.52u ; four Xbn1 units, fewer slow HOLD after a falling step more than they cut ripple
* Two short RC sections filter the ripple as well as one long one, and settle faster.
Xfilt1 HOLD MID VSS rppd w=0.5u l=9.5u b=0 ; 5 kohm
Xmc MID VSS cap_cmim w=12.5u l=12.5u ; 234 fF keeps the ff_cold ripple under 0.1 mV
Xfilt MID FILT VSS rppd w=0.5u l=15.2u b=0 ; 8 kohm into Xfc and the gate of Xbuf
Xfc FILT VSS cap_cmim w=6u l=6u ; 54 fF, damps the output follower's peaking at ff_cold

* OUTPUT FOLLOWER
* Xbuf sits in its own n-well tied to DET, so it has no body effect and a gain close to one.
* It drives the 5 pF tester load in class A, with more transconductance per current than the
* peak detector could give.
Xbsrc DET PB VEN VEN sg13_lv_pmos w=26u l=0.5u ng=26
+ as=5.24p ad=4.94p ps=38.48u pd=35.88u ; 26 Xbp1 units, about 95 uA, for the transconductance that sets the DET pole
Xbuf VSS FILT DET DET sg13_lv_pmos w=240u l=0.13u ng=12
+ as=51.6p ad=45.6p ps=285.2u pd=244.6u ; weak inversion, a wider device adds Cgs and rings

.ends
