* ifk_ll__dlrtp_1 from signoff extract, with internal net a2 renamed to a3 on every terminal
.subckt ifk_ll__dlrtp_1 D GATE RESET_B VGND VNB VPB VPWR Q
X0 m GATE b1 VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.18
X1 gn GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.18
X2 nr gn b2 VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.18
X3 VPWR RESET_B m VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.18
X4 VPWR m Q VPB sky130_fd_pr__pfet_01v8_hvt ad=0.19845 pd=1.35 as=0.2226 ps=2.21 w=0.84 l=0.18
X5 m f a3 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0588 pd=0.7 as=0.2037 ps=1.39 w=0.42 l=0.18
X6 a3 GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2037 pd=1.39 as=0.0588 ps=0.7 w=0.42 l=0.18
X7 f m VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.19845 ps=1.35 w=0.42 l=0.18
X8 VGND m Q VNB sky130_fd_pr__nfet_01v8 ad=0.12885 pd=1.03 as=0.1378 ps=1.57 w=0.52 l=0.18
X9 f m VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.12885 ps=1.03 w=0.42 l=0.18
X10 VGND RESET_B nr VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.18
X11 b2 f m VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.18
X12 a1 gn m VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.18
X13 gn GATE VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.18
X14 b1 D nr VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.18
X15 VPWR D a1 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.18
Cw0 D GATE 1.4702e-16
Cw1 D VGND 2.4e-17
Cw2 D VNB 8.054e-17
Cw3 D VPB 5.893e-17
Cw4 D VPWR 1.558e-17
Cw5 D b1 2.52e-18
Cw6 D f 1.08e-18
Cw7 D gn 1.554e-16
Cw8 D m 3.143e-17
Cw9 D nr 1.72e-17
Cw10 GATE RESET_B 1.3585e-16
Cw11 GATE VGND 4.23e-17
Cw12 GATE VNB 2.5119e-16
Cw13 GATE VPB 1.9366e-16
Cw14 GATE VPWR 4.853e-17
Cw15 GATE f 5.893e-17
Cw16 GATE gn 1.5932e-16
Cw17 GATE m 4.0989e-16
Cw18 GATE nr 1.1737e-16
Cw19 Q RESET_B 2.37e-18
Cw20 Q VGND 4.923e-17
Cw21 Q VNB 8.102e-17
Cw22 Q VPB 1.991e-17
Cw23 Q VPWR 6.702e-17
Cw24 Q f 1.497e-17
Cw25 Q gn 1.88e-18
Cw26 Q m 5.367e-17
Cw27 RESET_B VGND 2.363e-17
Cw28 RESET_B VNB 9.241e-17
Cw29 RESET_B VPB 9.637e-17
Cw30 RESET_B VPWR 2.268e-17
Cw31 RESET_B f 1.241e-17
Cw32 RESET_B gn 1.39e-18
Cw33 RESET_B m 8.651e-17
Cw34 RESET_B nr 2.475e-17
Cw35 VGND VNB 7.4032e-16
Cw36 VGND VPB 1.827e-17
Cw37 VGND VPWR 3.826e-17
Cw38 VGND b1 4.28e-18
Cw39 VGND b2 4.36e-18
Cw40 VGND f 1.0641e-16
Cw41 VGND gn 7.828e-17
Cw42 VGND m 3.8597e-16
Cw43 VGND nr 1.8846e-16
Cw44 VNB VPB 1.31353e-15
Cw45 VNB VPWR 5.7959e-16
Cw46 VNB f 1.3849e-16
Cw47 VNB gn 1.136e-16
Cw48 VNB m 3.8982e-16
Cw49 VNB nr 4.752e-17
Cw50 VPB VPWR 1.9324e-16
Cw51 VPB f 1.5825e-16
Cw52 VPB gn 1.0577e-16
Cw53 VPB m 2.6735e-16
Cw54 VPB nr 3.82e-18
Cw55 VPWR a1 4.59e-18
Cw56 VPWR a3 1.988e-17
Cw57 VPWR f 3.5939e-16
Cw58 VPWR gn 7.814e-17
Cw59 VPWR m 4.4915e-16
Cw60 a1 gn 1.01e-18
Cw61 a1 m 7.34e-18
Cw62 a3 f 2.13e-17
Cw63 a3 m 1.269e-17
Cw64 b1 m 6.09e-18
Cw65 b1 nr 2.67e-18
Cw66 b2 m 5.9e-18
Cw67 b2 nr 5.73e-18
Cw68 f gn 1.785e-16
Cw69 f m 4.582e-16
Cw70 f nr 5.157e-17
Cw71 gn m 1.5975e-16
Cw72 gn nr 9.924e-17
Cw73 m nr 1.6359e-16
.ends ifk_ll__dlrtp_1
