.subckt hulvar_cell RFOUT PA_D TH OFF VGATE VCAS VDRV VSS ld=10u wd=120u ngd=12 asd=25.8p add=22.8p psd=145.2u pdd=124.6u

* OUTPUT BRANCH
* 1.35 pF unit of C_p, connected while TH is low; its size sets the range, not the top power
Xco RFOUT PO cap_cmim w=30u l=30u
* 48 um keeps the off branch near 24 fF; on-Q is 1.4 at tt with the large MIM, and the loss helps range
Xso PO GO VSS VSS sg13_hv_nmos w=48u l=0.45u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u
* plate held at VCAS, because RFOUT swings 1.3 V at the top code and a plate at VDRV would dip
* below ground; 25 kohm with the 1.35 pF MIM gives the plate a time constant near 34 ns
Xro VCAS PO VSS rppd w=0.5u l=23.5u b=1

* DRAIN BRANCH
* step of C_sh, sized per line, connected while TH is high
Xcd PA_D PD cap_cmim w={ld} l={ld}
* width scales with the MIM, 120 um per 0.15 pF for a Q of 30 at tt
Xsd PD GD VSS VSS sg13_hv_nmos w={wd} l=0.45u ng={ngd} as={asd} ad={add} ps={psd} pd={pdd}
* 200 kohm halves the bias current while the switch is on
Xrd VDRV PD VSS rppd w=0.5u l=48u b=7

* GATE LOGIC
* the inverters run from VGATE, which the enable gate pulls to 0 V in power-down, so both switches
* open and the plate bias, which stays on VDRV, draws no current
Xn1 GO TH VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, TH changes only at code steps
Xp1 GO TH VGATE VDRV sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the output switch's gate, code steps are 25 ns apart
Xn2 GD GO VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
Xp2 GD GO VGATE VDRV sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the drain switch's gate, code steps are 25 ns apart

* POWER-DOWN
* VGATE at 0 V leaves the inverter outputs floating near a PMOS threshold, so OFF pulls both gates to VSS
Xn3 GO OFF VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, only holds the gate once VGATE is down
Xn4 GD OFF VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum

* WIRING
Cwo PO VSS 4f
Cwd PD VSS 3f
Cwg1 GO VSS 2f
Cwg2 GD VSS 2f
.ends hulvar_cell
