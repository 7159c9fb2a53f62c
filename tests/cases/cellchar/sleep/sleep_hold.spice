* sleep_hold: a latch of two ideal inverters that holds either value. At 1.8 V it draws
* 3.24 pW through rleak, 3.24 pW more from D when D is high and 1.8 pW more when Q is high.
*
* Each inverter is a 10 uS Norton source. A .nodeset does not hold a node that a voltage
* source drives, so a latch of voltage sources would start from 0 V and never settle.

.subckt sleep_hold D GATE VGND VNB VPB VPWR Q
rleak VPWR VGND 1e12
rd D VGND 1e12
bq VGND Q i = 1e-5 * ((v(m,VGND) < 0.5 * v(VPWR,VGND) ? v(VPWR,VGND) : 0) - v(Q,VGND))
bm VGND m i = 1e-5 * ((v(Q,VGND) < 0.5 * v(VPWR,VGND) ? v(VPWR,VGND) : 0) - v(m,VGND))
bhigh VPWR VGND i = v(Q,VGND) > 0.5 * v(VPWR,VGND) ? 1e-12 : 0
.ends
