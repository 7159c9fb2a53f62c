* reset_stuck: a closed latch that RESET_B never clears, so Q holds its 1.

.subckt reset_stuck D GATE RESET_B VGND VNB VPB VPWR Q
rleak VPWR VGND 1e9
swrite D mem GATE VGND sample
cmem mem VGND 1f
bq Q VGND v = v(mem,VGND)
.model sample sw vt=0.9 vh=0 ron=1 roff=1e15
.ends
