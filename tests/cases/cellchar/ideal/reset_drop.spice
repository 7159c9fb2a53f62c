* reset_drop: Q falls at once while RESET_B is low, through a 10 ps RC, and comes
* back after release unless RESET_B was low for W0 = 1.1 fF x 0.9 V / 3 uA = 330 ps.
* The timer takes 3 uA times the share of the supply by which RESET_B lies below
* VPWR, so a pulse with straight ramps gives it 3 uA times its width between 50%
* points. The clear switch closes at 0.9 V.

.subckt reset_drop D GATE RESET_B VGND VNB VPB VPWR Q
rleak VPWR VGND 1e9

* store
swrite D mem GATE VGND sample
cmem mem VGND 1f

* clear timer
bcharge VGND timer i = 3u * (1 - v(RESET_B,VGND) / v(VPWR,VGND))
ctimer timer VGND 1.1f
rtimer timer VGND 1e12
sclear mem VGND timer VGND sample

* output gated by RESET_B
rlate RESET_B late 10k
clate late VGND 1f
bq Q VGND v = v(mem,VGND) * v(late,VGND) / v(VPWR,VGND)
.model sample sw vt=0.9 vh=0 ron=1 roff=1e15
.ends
