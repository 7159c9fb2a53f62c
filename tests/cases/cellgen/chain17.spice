* chain of 17 inverters, one column more than the placer orders

.subckt case_chain17 A VGND VNB VPB VPWR Y
XP1 N1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN1 N1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP2 N2 N1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN2 N2 N1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP3 N3 N2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN3 N3 N2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP4 N4 N3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN4 N4 N3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP5 N5 N4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN5 N5 N4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP6 N6 N5 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN6 N6 N5 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP7 N7 N6 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN7 N7 N6 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP8 N8 N7 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN8 N8 N7 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP9 N9 N8 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN9 N9 N8 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP10 N10 N9 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN10 N10 N9 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP11 N11 N10 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN11 N11 N10 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP12 N12 N11 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN12 N12 N11 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP13 N13 N12 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN13 N13 N12 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP14 N14 N13 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN14 N14 N13 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP15 N15 N14 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN15 N15 N14 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP16 N16 N15 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN16 N16 N15 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP17 Y N16 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN17 Y N16 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
.ends
