* CARRIER SOURCE
* A kit logic buffer on its own supply at the VDRV level drives RFIN, because the switch gate's duty
* follows the carrier's edges and the figures are given for a logic buffer's. The deck drives
* rfin_a, and the buffer's current stays out of the macro's supply power.
Vcar vcar 0 {vdd}
Xcar rfin rfin_a vcar 0 sg13g2_buf_4
