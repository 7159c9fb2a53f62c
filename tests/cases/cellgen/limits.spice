* inverters with one device at or just past a limit of the rule table, and two
* with a device on the wrong bulk or a supply port missing

.subckt case_lvt A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18
.ends

.subckt case_l030 A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.30
.ends

.subckt case_l025 A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
.ends

.subckt case_l015 A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.subckt case_mixed_length A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
.ends

.subckt case_w0415 A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.415 l=0.18
.ends

.subckt case_w0420 A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
.ends

.subckt case_w04225 A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.4225 l=0.18
.ends

.subckt case_n065 A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.18
.ends

.subckt case_n0655 A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.655 l=0.18
.ends

.subckt case_n074 A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.18
.ends

.subckt case_n084 A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.18
.ends

.subckt case_p100 A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.18
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
.ends

.subckt case_p101 A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.01 l=0.18
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
.ends

.subckt case_wrong_bulk A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN Y A VGND VPB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
.ends

.subckt case_no_vnb A VGND VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XN Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
.ends
