* 2-input NAND, two poly columns on shared diffusion

.subckt case_nand2 A B VGND VNB VPB VPWR Y
XPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XNA Y A N1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XNB N1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
.ends
