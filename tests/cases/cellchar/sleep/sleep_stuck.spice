* sleep_stuck: the latch of sleep_hold with Q pulled low whatever value it is started in.

.subckt sleep_stuck D GATE VGND VNB VPB VPWR Q
rleak VPWR VGND 1e12
bq VGND Q i = -1e-5 * v(Q,VGND)
bm VGND m i = 1e-5 * ((v(Q,VGND) < 0.5 * v(VPWR,VGND) ? v(VPWR,VGND) : 0) - v(m,VGND))
.ends
