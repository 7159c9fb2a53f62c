* one pfet_01v8_hvt, W/L = 0.42/0.15, for the split of its currents. Y follows A through a resistor that
* carries no current, so that the cell has an output.
.subckt one_pfet A D VGND VNB VPB VPWR Y
X2 D A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
R1 A Y 1
.ends
