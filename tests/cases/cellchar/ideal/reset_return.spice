* reset_return: Q falls at once while RESET_B is low, through a 10 ps RC, but the
* store is never cleared, so Q comes back after every pulse.

.subckt reset_return D GATE RESET_B VGND VNB VPB VPWR Q
rleak VPWR VGND 1e9
swrite D mem GATE VGND sample
cmem mem VGND 1f
rlate RESET_B late 10k
clate late VGND 1f
bq Q VGND v = v(mem,VGND) * v(late,VGND) / v(VPWR,VGND)
.model sample sw vt=0.9 vh=0 ron=1 roff=1e15
.ends
