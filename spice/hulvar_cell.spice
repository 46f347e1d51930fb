.subckt hulvar_cell RFOUT PA_D TH OFF VGATE VCAS VDRV VSS ld=10u wd=300u ngd=30 asd=60p add=57p psd=332u pdd=311.4u
+ lo=30u wo=48u ngo=6 aso=11.52p ado=9.12p pso=66.88u pdo=50.28u lro=22.9u bro=3 lrd=48u brd=7
+ wn=0.5u an=0.17p pn=1.68u wp=2u ap=0.68p pp=4.68u wf=0.5u af=0.17p pf=1.68u

* OUTPUT BRANCH
* 1.35 pF unit of C_p, connected while TH is low; its size sets the range, not the top power
Xco RFOUT PO cap_cmim w={lo} l={lo}
* 48 um keeps the off branch near 26 fF; on-Q is 1.4 at tt with the large MIM, and the loss helps range
Xso PO GO VSS VSS sg13_hv_nmos w={wo} l=0.45u ng={ngo} as={aso} ad={ado} ps={pso} pd={pdo}
* plate held at VCAS, because RFOUT swings 1.3 V at the top code and a plate at VDRV would dip
* below ground; 50 kohm halves the bias loss of the open plates at code 31 against 25 kohm
Xro VCAS PO VSS rppd w=0.5u l={lro} b={bro}

* DRAIN BRANCH
* step of C_sh, sized per line, connected while TH is high
Xcd PA_D PD cap_cmim w={ld} l={ld}
* width scales with the MIM, 300 um per 0.15 pF: the drain cells are closed at code 31, where their loss
* costs efficiency, and 120 um per 0.15 pF lost 1.0 mW there at ss_hot against 0.5 mW now
Xsd PD GD VSS VSS sg13_hv_nmos w={wd} l=0.45u ng={ngd} as={asd} ad={add} ps={psd} pd={pdd}
* 200 kohm halves the bias current while the switch is on
Xrd VDRV PD VSS rppd w=0.5u l={lrd} b={brd}

* PLATE PRECHARGE
* A follower from VDRV, gated by GO, pulls up a drain plate whose switch has just opened whenever the
* plate falls below VDRV less a threshold, so it recovers in a few carrier periods where the bias
* alone takes about 68 ns. 4 um lets the largest drain cell recover within 10 ns at ff_cold, where
* 1 um took 11 ns. The output plates have none: a follower there adds its capacitance to all 31 open
* branches at the top code, and 4 um cost 0.04 dB of pout_top at ss_hot on the drawn array
Xqd VDRV GO PD VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* GATE LOGIC
* the inverters run from VGATE, which the enable gate pulls to 0 V in power-down, so both switches
* open and the plate bias, which stays on VDRV, draws no current
Xn1 GO TH VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={an} ad={an} ps={pn} pd={pn} ; minimum, TH changes only at code steps
Xp1 GO TH VGATE VDRV sg13_lv_pmos w={wp} l=0.13u ng=1 as={ap} ad={ap} ps={pp} pd={pp} ; drives the output switch's gate, code steps are 25 ns apart
Xn2 GD GO VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={an} ad={an} ps={pn} pd={pn} ; minimum
Xp2 GD GO VGATE VDRV sg13_lv_pmos w={wp} l=0.13u ng=1 as={ap} ad={ap} ps={pp} pd={pp} ; drives the drain switch's gate, code steps are 25 ns apart

* POWER-DOWN
* VGATE at 0 V leaves both gates floating, so OFF pulls each to VSS
Xf1 GO OFF VSS VSS sg13_lv_nmos w={wf} l=0.13u ng=1 as={af} ad={af} ps={pf} pd={pf} ; minimum, holds a gate with no current
Xf2 GD OFF VSS VSS sg13_lv_nmos w={wf} l=0.13u ng=1 as={af} ad={af} ps={pf} pd={pf} ; minimum
.ends hulvar_cell
