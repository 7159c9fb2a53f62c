* gate_pulse_89: an ideal clock gate for negative-edge clocks whose GCLK pulse
* starts 110 ps after CLK falls and ends as CLK rises, so it is 89% as wide as
* a 1 ns CLK pulse. The enable latch is a switch that opens as CLK falls
* through half the supply.

.subckt gate_pulse_89 CLK GATE VGND VNB VPB VPWR GCLK
rleak VPWR VGND 1e9
bgate gate_high VGND v = v(GATE,VGND) > 0.5 * v(VPWR,VGND) ? 1 : 0
s1 gate_high en CLK VGND sample
cen en VGND 1f
tdelay CLK VGND clk_late VGND z0=50 td=110p
rterm clk_late VGND 50
bout GCLK VGND v = max(max(v(CLK,VGND), v(clk_late,VGND)), v(VPWR,VGND) * (1 - v(en,VGND)))
.model sample sw vt=0.9 vh=0 ron=1k roff=1e15
.ends
