* sleep_float: the latch of sleep_hold with a node k that only a capacitor touches, so that
* no operating point exists, with or without starting values.

.subckt sleep_float D GATE VGND VNB VPB VPWR Q
rleak VPWR VGND 1e12
bq VGND Q i = 1e-5 * ((v(m,VGND) < 0.5 * v(VPWR,VGND) ? v(VPWR,VGND) : 0) - v(Q,VGND))
bm VGND m i = 1e-5 * ((v(Q,VGND) < 0.5 * v(VPWR,VGND) ? v(VPWR,VGND) : 0) - v(m,VGND))
ck k VGND 1f
.ends
