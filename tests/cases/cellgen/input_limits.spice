* inverters with a device or a row at or just past the poly column limit,
* sizes far outside any cell, and device parameters other than w and l

* 16 fingers of 0.65 um, at the limit
.subckt case_fold16 A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=10.4 l=0.18
.ends

* 17 fingers of 0.65 um
.subckt case_fold17 A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=11.05 l=0.18
.ends

* 17 fingers of 1.00 um
.subckt case_pfold17 A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=17 l=0.18
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
.ends

* two inverters whose n row holds 8 and 8 fingers
.subckt case_row16 A B VGND VNB VPB VPWR Y Z
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=5.2 l=0.18
XP2 Z B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN2 Z B VGND VNB sky130_fd_pr__nfet_01v8 w=5.2 l=0.18
.ends

* two inverters whose n row holds 8 and 9 fingers
.subckt case_row17 A B VGND VNB VPB VPWR Y Z
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=5.2 l=0.18
XP2 Z B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN2 Z B VGND VNB sky130_fd_pr__nfet_01v8 w=5.85 l=0.18
.ends

* two devices in each row but four gate nets, so four poly columns
.subckt case_columns4 A B C D VGND VNB VPB VPWR Y
XP1 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XP2 Y D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XN2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
.ends

.subckt case_w1e9 A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1e9 l=0.18
.ends

.subckt case_w1e300 A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e300 l=0.18
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
.ends

.subckt case_wneg A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=-1e300 l=0.18
.ends

.subckt case_l1e30 A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1e30
.ends

.subckt case_m2 A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 m=2
.ends

.subckt case_nf2 A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 nf=2
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
.ends

.subckt case_ad A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1176
.ends

.subckt case_m1 A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 m=1
.ends

.subckt case_unit_multipliers A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18 mult=1 nf=1
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 M=1.0
.ends
