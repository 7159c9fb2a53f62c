* buffer, two inverters joined by the internal net N

.subckt case_buf A VGND VNB VPB VPWR Y
XP1 N A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN1 N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP2 Y N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN2 Y N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
.ends
