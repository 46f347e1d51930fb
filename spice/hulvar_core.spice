.subckt hulvar_core RFIN EN DET_EN TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TH10 TH11 TH12 TH13 TH14 TH15 TH16 TH17 TH18 TH19 TH20 TH21 TH22 TH23 TH24 TH25 TH26 TH27 TH28 TH29 TH30 PA_D RFOUT DET VDRV VCAS VSS

* BLOCKS
Xen RFIN EN DET_EN GATE_IN VGATE OFF DET_ON VDRV VSS hulvar_enable
Xdrv GATE_IN GATE VDRV VSS hulvar_driver
Xsw PA_D GATE VCAS VSS hulvar_switch
Xarr RFOUT PA_D TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TH10 TH11 TH12 TH13 TH14 TH15 TH16 TH17 TH18 TH19 TH20 TH21 TH22 TH23 TH24 TH25 TH26 TH27 TH28 TH29 TH30 OFF VGATE VCAS VDRV VSS hulvar_array
Xdet RFOUT DET DET_ON VDRV VSS hulvar_detector

* OUTPUT NETWORK
* series MIM, 13.5 pF: larger than the 7 pF start for power at ss_hot, range kept by the array
Xcs PA_D RFOUT cap_cmim w=95u l=95u
* fixed part of C_sh, 2.7 pF: more C_sh lowers the switch's peak current and loss, at some cost in power
Xcsh PA_D VSS cap_cmim w=42u l=42u

* DECOUPLING
* 150 pF on each rail keeps the resonance with the 1 nH feed under 0.5 GHz
Xdc1 VCAS VSS cap_cmim w=182u l=182u
Xdc2 VCAS VSS cap_cmim w=182u l=182u
Xdc3 VCAS VSS cap_cmim w=182u l=182u
Xdd1 VDRV VSS cap_cmim w=182u l=182u
Xdd2 VDRV VSS cap_cmim w=182u l=182u
Xdd3 VDRV VSS cap_cmim w=182u l=182u

* WIRING
Cwpa PA_D VSS 100f
Cwrf RFOUT VSS 80f
Cwg GATE VSS 40f
.ends hulvar_core
