* gate_pulse_85: an ideal clock gate for negative-edge clocks whose GCLK pulse
* starts 150 ps after CLK falls through half the supply and ends as CLK rises,
* so it is 85% as wide as a 1 ns CLK pulse. The enable latch is a switch that
* opens as CLK falls through half the supply. The delay is a timer charged at
* 1 mV/ps while CLK is low, and GCLK crosses half the supply where the timer
* reaches 0.15 V.

.subckt gate_pulse_85 CLK GATE VGND VNB VPB VPWR GCLK
rleak VPWR VGND 1e9
bgate gate_high VGND v = v(GATE,VGND) > 0.5 * v(VPWR,VGND) ? 1 : 0
s1 gate_high en CLK VGND sample
cen en VGND 1f
btimer VGND timer i = v(CLK,VGND) < 0.5 * v(VPWR,VGND) ? 1e-6 : 0
ctimer timer VGND 1f
s2 timer VGND CLK VGND sample
bout GCLK VGND v = max(max(v(CLK,VGND), v(VPWR,VGND) * min(1, max(0, 0.5 - (v(timer,VGND) - 0.15) / 0.02))), v(VPWR,VGND) * (1 - v(en,VGND)))
.model sample sw vt=0.9 vh=0 ron=1k roff=1e15
.ends
