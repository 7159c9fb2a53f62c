* X2 one step wider than in the extresist on netlist
.subckt ifk_ll__dlrtp_1 D GATE RESET_B VGND VNB VPB VPWR Q
X0 a_120_21# GATE a_1030_47# VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.18
**devattr s=2352,140 d=4452,274
X1 a_616_47# GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.0903 ps=0.78571 w=0.42 l=0.18
**devattr s=2352,140 d=4452,274
X2 a_435_47# a_616_47# a_846_47# VNB sky130_fd_pr__nfet_01v8 ad=0.0763 pd=0.92333 as=0.0588 ps=0.7 w=0.52 l=0.18
**devattr s=2352,140 d=2352,140
X3 VPWR RESET_B a_120_21# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0903 pd=0.78571 as=0.0763 ps=0.92333 w=0.42 l=0.18
**devattr s=4452,274 d=2352,140
C0 VPB VPWR 0.19324f
C1 GATE a_120_21# 0.40989f
C2 a_616_47# a_435_47# 0.09924f
C3 VGND VNB 0.74032f
.ends
