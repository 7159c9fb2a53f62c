* five small gates sharing inputs; case_crowded and case_crowded_pins, the
* same gates with X0 and X2 brought out as pins, route at the width they are
* placed in, and case_crowded_nodes, with X1 and M2 brought out as well, one
* site wider before cellgen kept diagonal npc gaps at npc.2 and two sites
* wider since

.subckt case_crowded A B VGND VNB VPB VPWR X3 X4
XP0 X0 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN0 X0 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP1 X1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN1 X1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP2 X2 X1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XQ2 X2 X0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN2 X2 X1 M2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XM2 M2 X0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP3 X3 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XQ3 X3 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN3 X3 B M3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XM3 M3 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP4 X4 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XQ4 X4 X1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN4 X4 A M4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XM4 M4 X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
.ends

.subckt case_crowded_pins A B VGND VNB VPB VPWR X0 X2 X3 X4
XP0 X0 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN0 X0 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP1 X1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN1 X1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP2 X2 X1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XQ2 X2 X0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN2 X2 X1 M2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XM2 M2 X0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP3 X3 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XQ3 X3 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN3 X3 B M3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XM3 M3 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP4 X4 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XQ4 X4 X1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN4 X4 A M4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XM4 M4 X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
.ends

.subckt case_crowded_nodes A B M2 VGND VNB VPB VPWR X0 X1 X2 X3 X4
XP0 X0 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN0 X0 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP1 X1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN1 X1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP2 X2 X1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XQ2 X2 X0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN2 X2 X1 M2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XM2 M2 X0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP3 X3 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XQ3 X3 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN3 X3 B M3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XM3 M3 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XP4 X4 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XQ4 X4 X1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN4 X4 A M4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XM4 M4 X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
.ends
