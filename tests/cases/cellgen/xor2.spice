* 2-input XOR with its own input inverters

.subckt case_xor2 A B VGND VNB VPB VPWR X
XPIA AB A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XNIA AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XPIB BB B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XNIB BB B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP1 P1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XP2 X B P1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XP3 P2 AB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XP4 X BB P2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN1 X A N1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XN2 N1 BB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XN3 X AB N2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XN4 N2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
.ends
