* reset_slow: a closed latch whose stored 1 is cleared only once RESET_B has been
* low for W0 = 1.1 fF x 0.9 V / 3 uA = 330 ps. The timer takes 3 uA times the share
* of the supply by which RESET_B lies below VPWR, so a pulse with straight ramps
* gives it 3 uA times its width between 50% points. The clear switch closes at 0.9 V.

.subckt reset_slow D GATE RESET_B VGND VNB VPB VPWR Q
rleak VPWR VGND 1e9

* store
swrite D mem GATE VGND sample
cmem mem VGND 1f

* clear timer
bcharge VGND timer i = 3u * (1 - v(RESET_B,VGND) / v(VPWR,VGND))
ctimer timer VGND 1.1f
rtimer timer VGND 1e12
sclear mem VGND timer VGND sample

bq Q VGND v = v(mem,VGND)
.model sample sw vt=0.9 vh=0 ron=1 roff=1e15
.ends
