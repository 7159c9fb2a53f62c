* 2-2 AND-OR-invert

.subckt case_aoi22 A1 A2 B1 B2 VGND VNB VPB VPWR Y
XPA1 P1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XPA2 P1 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XPB1 Y B1 P1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XPB2 Y B2 P1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XNA1 Y A1 N1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XNA2 N1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XNB1 Y B1 N2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XNB2 N2 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
.ends
