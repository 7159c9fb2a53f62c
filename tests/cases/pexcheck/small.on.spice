* four devices of ifk_ll__dlrtp_1, extresist on, with the areas that Magic zeroes
.subckt ifk_ll__dlrtp_1 D GATE RESET_B VGND VNB VPB VPWR Q
X0 a_120_21# GATE.t0 a_1030_47# VNB.t5 sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.18
**devattr s=2352,140 d=4452,274
X1 a_616_47# GATE.t2 VPWR.t4 VPB.t5 sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0 ps=0 w=0.42 l=0.18
**devattr s=2352,140 d=4452,274
X2 a_435_47# a_616_47# a_846_47# VNB.t2 sky130_fd_pr__nfet_01v8 ad=0.0763 pd=0.92333 as=0.0588 ps=0.7 w=0.42 l=0.18
**devattr s=2352,140 d=2352,140
X3 VPWR.t3 RESET_B.t1 a_120_21# VPB.t7 sky130_fd_pr__pfet_01v8_hvt ad=0 pd=0 as=0.0763 ps=0.92333 w=0.42 l=0.18
**devattr s=4452,274 d=2352,140
R0 VPWR.n3 VPWR.t4 65.6672
R1 VPWR.n3 VPWR.t3 65.6672
R2 VPWR VPWR.n3 0.121778
R3 GATE.n0 GATE.t2 306.68
R4 GATE.n0 GATE.t0 129.946
R5 GATE GATE.n0 0.753441
R6 RESET_B RESET_B.t1 176.519
R7 VPB VPB.t5 272.274
R8 VPB VPB.t7 680.686
R9 VNB VNB.t5 1310.03
R10 VNB VNB.t2 1310.03
C0 VPB VPWR 0.19324f
C1 GATE a_120_21# 0.40989f
C2 a_435_47# a_616_47# 0.09924f
C3 VGND VNB 0.8593f
C4 GATE.t2 VNB 0.09841f
.ends
