.subckt hulvar_core RFIN EN DET_EN TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TH10 TH11 TH12 TH13 TH14 TH15 TH16 TH17 TH18 TH19 TH20 TH21 TH22 TH23 TH24 TH25 TH26 TH27 TH28 TH29 TH30 PA_D RFOUT DET VDRV VCAS VSS

* BLOCKS
Xen RFIN EN DET_EN GATE_IN VGATE OFF DET_ON VDRV VSS hulvar_enable
Xdrv GATE_IN GATE VDRV VSS hulvar_driver
Xsw PA_D GATE VCAS VSS hulvar_switch
Xarr RFOUT PA_D TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TH10 TH11 TH12 TH13 TH14 TH15 TH16 TH17 TH18 TH19 TH20 TH21 TH22 TH23 TH24 TH25 TH26 TH27 TH28 TH29 TH30 OFF VGATE VCAS VDRV VSS hulvar_array
Xdet RFOUT DET DET_ON VDRV VSS hulvar_detector

* OUTPUT NETWORK
* series C_s, 15.6 pF as two 72 um units, each under the kit's 5625 um2 and 8 pF. It sets the top
* power: 13.55 pF left pout_top 0.1 dB short at ss_hot with the array as drawn, and 8 pF, which would
* leave room for ZVS at code 0, gives 0.7 dB less. The bottom plates (Metal5, the second pin) sit on
* PA_D, where their capacitance to the substrate adds to C_sh instead of to C_p
Xcs1 RFOUT PA_D cap_cmim w=72.05u l=72.05u
Xcs2 RFOUT PA_D cap_cmim w=72.05u l=72.05u
* C_s bottom plates to the substrate, 73.25 um of Metal5 each by the kit's Magic rules, until C_s is drawn
Ccsb PA_D VSS 93f
* fixed part of C_sh, 1.8 pF: more C_sh lowers the switch's peak current and loss, at some cost in power;
* it sets the balance of pout_top at ss_hot against eta_top at ss_hot_bcs, where every MIM is 10% small,
* and less of it raises code 0's power at VPA 0.84 V more than code 31's, so range at ss_hot bounds it
* from below together with the driver's duty
Xcsh PA_D VSS cap_cmim w=34.69u l=34.69u

* DECOUPLING
* 156 pF on each rail keeps the resonance with the 1 nH feed under 0.5 GHz; 72 um units stay under the
* generator's 8 pF
Xdc1 VCAS VSS cap_cmim w=72u l=72u
Xdc2 VCAS VSS cap_cmim w=72u l=72u
Xdc3 VCAS VSS cap_cmim w=72u l=72u
Xdc4 VCAS VSS cap_cmim w=72u l=72u
Xdc5 VCAS VSS cap_cmim w=72u l=72u
Xdc6 VCAS VSS cap_cmim w=72u l=72u
Xdc7 VCAS VSS cap_cmim w=72u l=72u
Xdc8 VCAS VSS cap_cmim w=72u l=72u
Xdc9 VCAS VSS cap_cmim w=72u l=72u
Xdc10 VCAS VSS cap_cmim w=72u l=72u
Xdc11 VCAS VSS cap_cmim w=72u l=72u
Xdc12 VCAS VSS cap_cmim w=72u l=72u
Xdc13 VCAS VSS cap_cmim w=72u l=72u
Xdc14 VCAS VSS cap_cmim w=72u l=72u
Xdc15 VCAS VSS cap_cmim w=72u l=72u
Xdc16 VCAS VSS cap_cmim w=72u l=72u
Xdc17 VCAS VSS cap_cmim w=72u l=72u
Xdc18 VCAS VSS cap_cmim w=72u l=72u
Xdc19 VCAS VSS cap_cmim w=72u l=72u
Xdc20 VCAS VSS cap_cmim w=72u l=72u
Xdd1 VDRV VSS cap_cmim w=72u l=72u
Xdd2 VDRV VSS cap_cmim w=72u l=72u
Xdd3 VDRV VSS cap_cmim w=72u l=72u
Xdd4 VDRV VSS cap_cmim w=72u l=72u
Xdd5 VDRV VSS cap_cmim w=72u l=72u
Xdd6 VDRV VSS cap_cmim w=72u l=72u
Xdd7 VDRV VSS cap_cmim w=72u l=72u
Xdd8 VDRV VSS cap_cmim w=72u l=72u
Xdd9 VDRV VSS cap_cmim w=72u l=72u
Xdd10 VDRV VSS cap_cmim w=72u l=72u
Xdd11 VDRV VSS cap_cmim w=72u l=72u
Xdd12 VDRV VSS cap_cmim w=72u l=72u
Xdd13 VDRV VSS cap_cmim w=72u l=72u
Xdd14 VDRV VSS cap_cmim w=72u l=72u
Xdd15 VDRV VSS cap_cmim w=72u l=72u
Xdd16 VDRV VSS cap_cmim w=72u l=72u
Xdd17 VDRV VSS cap_cmim w=72u l=72u
Xdd18 VDRV VSS cap_cmim w=72u l=72u
Xdd19 VDRV VSS cap_cmim w=72u l=72u
Xdd20 VDRV VSS cap_cmim w=72u l=72u

* WIRING
* straps between the C_s units add about 20 fF on each side; the rail straps are lumped per rail
Cwpa PA_D VSS 120f
Cwrf RFOUT VSS 100f
Cwdc VCAS VSS 200f
Cwdd VDRV VSS 200f
Cwg GATE VSS 40f
.ends hulvar_core
