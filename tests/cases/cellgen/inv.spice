* inverter, one poly column

.subckt case_inv A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
.ends
