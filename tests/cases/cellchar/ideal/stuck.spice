* stuck: Q sits at half the supply whatever its inputs do.

.subckt stuck D GATE VGND VNB VPB VPWR Q
rleak VPWR VGND 1e9
bq Q VGND v = 0.5 * v(VPWR,VGND)
.ends
