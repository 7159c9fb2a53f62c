* hold_dip: Q dips 15% toward ground when D falls before GATE has closed, which
* it does 50 ps after its 50% point, when GATE starts from a 166.67 ps ramp.

.subckt hold_dip D GATE VGND VNB VPB VPWR Q
rleak VPWR VGND 1e9
bdn dn VGND v = v(D,VGND) < 0.5 * v(VPWR,VGND) ? 1 : 0
s1 dn flag GATE VGND sample
cflag flag VGND 1f
bq Q VGND v = v(VPWR,VGND) * (1 - 0.15 * v(flag,VGND))
.model sample sw vt=0.36 vh=0 ron=1 roff=1e15
.ends
