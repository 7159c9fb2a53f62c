* hand_inv: one inverter at the least channel length, with the areas and perimeters that
* Magic's ext2spice -d writes for a 0.42 um device with 0.26 um of diffusion on either side
.subckt hand_inv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
.ends
