* gates whose devices are at the row limits of the rule table (nfet 0.65 um,
* pfet 1.00 um) and the same netlists at 0.42 um, for the gate-contact cases

.subckt case_inv_limit A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

.subckt case_nand2_limit A B VGND VNB VPB VPWR Y
XPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNA Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

.subckt case_nor2_limit A B VGND VNB VPB VPWR Y
XNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPA Y A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPB p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends

.subckt case_nand3_limit A B C VGND VNB VPB VPWR Y
XPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPC Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNA Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNC n2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

.subckt case_nor3_limit A B C VGND VNB VPB VPWR Y
XNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNC Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPA Y A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPB p1 B p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPC p2 C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends

.subckt case_nand4_limit A B C D VGND VNB VPB VPWR Y
XPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPC Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPD Y D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNA Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNC n2 C n3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XND n3 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

.subckt case_nor4_limit A B C D VGND VNB VPB VPWR Y
XNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNC Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XND Y D VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPA Y A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPB p1 B p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPC p2 C p3 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPD p3 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends

.subckt case_aoi21_limit A1 A2 B1 VGND VNB VPB VPWR Y
XNA1 Y A1 na VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA2 na A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB1 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPA1 pm A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPA2 pm A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPB1 Y B1 pm VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends

.subckt case_aoi22_limit A1 A2 B1 B2 VGND VNB VPB VPWR Y
XNA1 Y A1 na VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA2 na A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB1 Y B1 nb VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB2 nb B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPA1 pm A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPA2 pm A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPB1 Y B1 pm VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPB2 Y B2 pm VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends

.subckt case_inv_w042 A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.subckt case_nand2_w042 A B VGND VNB VPB VPWR Y
XPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNA Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.subckt case_nor2_w042 A B VGND VNB VPB VPWR Y
XNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA Y A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPB p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends

.subckt case_nand3_w042 A B C VGND VNB VPB VPWR Y
XPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPC Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNA Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNC n2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.subckt case_nor3_w042 A B C VGND VNB VPB VPWR Y
XNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNC Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA Y A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPB p1 B p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPC p2 C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends

.subckt case_nand4_w042 A B C D VGND VNB VPB VPWR Y
XPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPC Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPD Y D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNA Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNC n2 C n3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XND n3 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.subckt case_nor4_w042 A B C D VGND VNB VPB VPWR Y
XNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNC Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XND Y D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA Y A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPB p1 B p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPC p2 C p3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPD p3 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends

.subckt case_aoi21_w042 A1 A2 B1 VGND VNB VPB VPWR Y
XNA1 Y A1 na VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNA2 na A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB1 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA1 pm A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPA2 pm A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPB1 Y B1 pm VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends

.subckt case_aoi22_w042 A1 A2 B1 B2 VGND VNB VPB VPWR Y
XNA1 Y A1 na VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNA2 na A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB1 Y B1 nb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB2 nb B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA1 pm A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPA2 pm A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPB1 Y B1 pm VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPB2 Y B2 pm VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
