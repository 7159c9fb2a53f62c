* gate_dip_15: an ideal clock gate for negative-edge clocks whose GCLK, while
* gated, dips 15% of the supply toward ground as CLK falls. Enabled, GCLK is
* CLK.

.subckt gate_dip_15 CLK GATE VGND VNB VPB VPWR GCLK
rleak VPWR VGND 1e9
bgate gate_high VGND v = v(GATE,VGND) > 0.5 * v(VPWR,VGND) ? 1 : 0
s1 gate_high en CLK VGND sample
cen en VGND 1f
bout GCLK VGND v = max(v(CLK,VGND), (1 - v(en,VGND)) * (v(VPWR,VGND) - 0.15 * (v(VPWR,VGND) - v(CLK,VGND))))
.model sample sw vt=0.9 vh=0 ron=1k roff=1e15
.ends
