* ifk_ll__dlclkn_1 in pex form: the extresist-on netlist of magic/pex.tcl, each device with the AD, AS, PD
* and PS of the extresist-off netlist of the same extraction. Its nets keep Magic's names (M is
* a_253_199#, EN is a_527_47#).

.subckt ifk_ll__dlclkn_1 CLK GATE VGND VNB VPB VPWR GCLK
X0 a_708_413# CLK.t4 VPWR.t0 VPB.t6 sky130_fd_pr__pfet_01v8_hvt ad=0.2037 pd=1.39 as=0.08748 ps=0.69443 w=0.42 l=0.18
**devattr s=2352,140 d=8148,278
X1 a_294_297# a_253_199# VPWR.t4 VPB.t3 sky130_fd_pr__pfet_01v8_hvt ad=0.14 pd=1.28 as=0.2083 ps=1.65341 w=1 l=0.18
**devattr s=9960,302 d=5600,256
X2 a_1122_47# GATE.t0 VGND.t3 VNB.t8 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.08754 ps=0.85987 w=0.42 l=0.18
**devattr s=2352,140 d=2352,140
X3 VPWR.t2 GATE.t1 a_1030_413# VPB.t8 sky130_fd_pr__pfet_01v8_hvt ad=0.08748 pd=0.69443 as=0.0588 ps=0.7 w=0.42 l=0.18
**devattr s=2352,140 d=2352,140
X4 a_938_47# a_527_47# a_253_199# VNB.t2 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.18
**devattr s=4452,274 d=2352,140
X5 a_708_47# CLK.t1 VGND.t6 VNB.t6 sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.08754 ps=0.85987 w=0.42 l=0.18
**devattr s=2352,140 d=4452,274
X6 VPWR.t1 a_120_21# GCLK.t1 VPB.t0 sky130_fd_pr__pfet_01v8_hvt ad=0.17497 pd=1.38886 as=0.2226 ps=2.21 w=0.84 l=0.18
**devattr s=8904,442 d=9960,302
X7 a_120_21# CLK.t5 a_294_297# VPB.t5 sky130_fd_pr__pfet_01v8_hvt ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=0.18
**devattr s=5600,256 d=10600,506
X8 a_708_47# CLK.t3 VPWR.t3 VPB.t7 sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.08748 ps=0.69443 w=0.42 l=0.18
**devattr s=2352,140 d=4452,274
X9 VPWR.t5 a_253_199# a_527_47# VPB.t4 sky130_fd_pr__pfet_01v8_hvt ad=0.08748 pd=0.69443 as=0.1113 ps=1.37 w=0.42 l=0.18
**devattr s=4452,274 d=2352,140
X10 a_253_199# CLK.t0 a_1122_47# VNB.t7 sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.18
**devattr s=2352,140 d=4452,274
X11 VGND.t1 a_120_21# GCLK.t0 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.13549 pd=1.33076 as=0.17225 ps=1.83 w=0.65 l=0.18
**devattr s=6890,366 d=6285,232
X12 a_120_21# a_253_199# VGND.t4 VNB.t3 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.08754 ps=0.85987 w=0.42 l=0.18
**devattr s=6285,232 d=2352,140
X13 VGND.t0 CLK.t2 a_120_21# VNB.t5 sky130_fd_pr__nfet_01v8 ad=0.08754 pd=0.85987 as=0.0588 ps=0.7 w=0.42 l=0.18
**devattr s=2352,140 d=4452,274
X14 a_253_199# a_527_47# a_708_413# VPB.t2 sky130_fd_pr__pfet_01v8_hvt ad=0.0588 pd=0.7 as=0.2037 ps=1.39 w=0.42 l=0.18
**devattr s=8148,278 d=2352,140
X15 VGND.t5 a_253_199# a_527_47# VNB.t4 sky130_fd_pr__nfet_01v8 ad=0.08754 pd=0.85987 as=0.1113 ps=1.37 w=0.42 l=0.18
**devattr s=4452,274 d=2352,140
X16 VGND.t2 a_708_47# a_938_47# VNB.t1 sky130_fd_pr__nfet_01v8 ad=0.08754 pd=0.85987 as=0.0588 ps=0.7 w=0.42 l=0.18
**devattr s=2352,140 d=2352,140
X17 a_1030_413# a_708_47# a_253_199# VPB.t1 sky130_fd_pr__pfet_01v8_hvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.18
**devattr s=2352,140 d=2352,140
R0 VGND.n12 VGND.t0 252.107
R1 VGND.n5 VGND.n4 218.972
R2 VGND.n7 VGND.n6 212.107
R3 VGND.n1 VGND.n0 128.287
R4 VGND.n4 VGND.t3 40.0005
R5 VGND.n4 VGND.t2 40.0005
R6 VGND.n6 VGND.t6 40.0005
R7 VGND.n6 VGND.t5 40.0005
R8 VGND.n8 VGND.n3 34.6358
R9 VGND.n12 VGND.n3 34.6358
R10 VGND.n13 VGND.n12 34.6358
R11 VGND.n14 VGND.n13 34.6358
R12 VGND.n0 VGND.t4 34.4054
R13 VGND.n16 VGND.n1 24.9767
R14 VGND.n7 VGND.n5 24.9108
R15 VGND.n8 VGND.n7 17.3181
R16 VGND.n14 VGND.n1 17.3181
R17 VGND.n0 VGND.t1 16.6928
R18 VGND.n9 VGND.n8 9.3005
R19 VGND.n10 VGND.n3 9.3005
R20 VGND.n12 VGND.n11 9.3005
R21 VGND.n13 VGND.n2 9.3005
R22 VGND.n15 VGND.n14 9.3005
R23 VGND.n9 VGND.n5 0.155155
R24 VGND.n16 VGND.n15 0.141672
R25 VGND VGND.n16 0.121778
R26 VGND.n10 VGND.n9 0.120292
R27 VGND.n11 VGND.n10 0.120292
R28 VGND.n11 VGND.n2 0.120292
R29 VGND.n15 VGND.n2 0.120292
R30 VPWR.n7 VPWR.n4 619.101
R31 VPWR.n6 VPWR.n5 612.106
R32 VPWR.n1 VPWR.n0 235.005
R33 VPWR.n0 VPWR.t1 82.0659
R34 VPWR.n4 VPWR.t3 65.6672
R35 VPWR.n4 VPWR.t2 65.6672
R36 VPWR.n5 VPWR.t0 65.6672
R37 VPWR.n5 VPWR.t5 65.6672
R38 VPWR.n10 VPWR.n3 34.6358
R39 VPWR.n11 VPWR.n10 34.6358
R40 VPWR.n12 VPWR.n11 34.6358
R41 VPWR.n12 VPWR.n1 34.6358
R42 VPWR.n7 VPWR.n6 24.9173
R43 VPWR.n0 VPWR.t4 24.5937
R44 VPWR.n6 VPWR.n3 17.3181
R45 VPWR.n8 VPWR.n3 9.3005
R46 VPWR.n10 VPWR.n9 9.3005
R47 VPWR.n11 VPWR.n2 9.3005
R48 VPWR.n13 VPWR.n12 9.3005
R49 VPWR.n14 VPWR.n1 7.60384
R50 VPWR VPWR.n14 0.237687
R51 VPWR.n8 VPWR.n7 0.148621
R52 VPWR.n14 VPWR.n13 0.146169
R53 VPWR.n9 VPWR.n8 0.120292
R54 VPWR.n9 VPWR.n2 0.120292
R55 VPWR.n13 VPWR.n2 0.120292
R56 GCLK GCLK.t1 365.854
R57 GCLK GCLK.t0 310.611
R58 GATE.n0 GATE.t0 321.334
R59 GATE GATE.n0 171.452
R60 GATE.n0 GATE.t1 139.244
R61 CLK.n2 CLK.t3 321.334
R62 CLK.n0 CLK.t4 283.844
R63 CLK.n3 CLK.t5 231.702
R64 CLK.n4 CLK.n2 204.835
R65 CLK.n0 CLK.t1 176.733
R66 CLK.n4 CLK.n3 175.232
R67 CLK.n1 CLK.n0 152
R68 CLK.n2 CLK.t0 139.244
R69 CLK.n3 CLK.t2 127.269
R70 CLK CLK.n5 22.9652
R71 CLK.n5 CLK.n4 9.3005
R72 CLK.n1 CLK 2.60791
R73 CLK.n5 CLK.n1 1.42272
R74 VPB.t6 VPB.t2 680.686
R75 VPB.t5 VPB.t4 680.686
R76 VPB.t0 VPB.t3 408.411
R77 VPB VPB.t0 322.587
R78 VPB.t8 VPB.t7 272.274
R79 VPB.t1 VPB.t8 272.274
R80 VPB.t2 VPB.t1 272.274
R81 VPB.t4 VPB.t6 272.274
R82 VPB.t3 VPB.t5 272.274
R83 VNB.t6 VNB.t2 3275.08
R84 VNB.t5 VNB.t4 3275.08
R85 VNB.t0 VNB.t3 1965.05
R86 VNB VNB.t0 1552.1
R87 VNB.t8 VNB.t7 1310.03
R88 VNB.t1 VNB.t8 1310.03
R89 VNB.t2 VNB.t1 1310.03
R90 VNB.t4 VNB.t6 1310.03
R91 VNB.t3 VNB.t5 1310.03
C0 a_708_47# a_253_199# 0.37893f
C1 CLK VPWR 0.09405f
C2 VPWR a_708_413# 0.01145f
C3 VPWR a_120_21# 0.16802f
C4 CLK VPB 0.21576f
C5 GATE CLK 0.13672f
C6 VPB a_120_21# 0.08892f
C7 VPWR VPB 0.21676f
C8 GATE VPWR 0.05501f
C9 VGND a_253_199# 0.52138f
C10 CLK a_527_47# 0.13783f
C11 a_708_413# a_527_47# 0.01427f
C12 CLK a_708_47# 0.23308f
C13 a_527_47# a_120_21# 0.04742f
C14 VGND GCLK 0.06305f
C15 GATE VPB 0.0763f
C16 VPWR a_527_47# 0.24062f
C17 VPWR a_708_47# 0.09449f
C18 VPB a_527_47# 0.15749f
C19 VPB a_708_47# 0.10471f
C20 GATE a_708_47# 0.1318f
C21 VGND CLK 0.07849f
C22 a_294_297# a_120_21# 0.0138f
C23 CLK a_253_199# 0.86328f
C24 a_708_413# a_253_199# 0.02089f
C25 VPWR a_294_297# 0.01724f
C26 VGND a_120_21# 0.22411f
C27 a_253_199# a_120_21# 0.26158f
C28 a_708_47# a_527_47# 0.1645f
C29 VGND VPWR 0.03916f
C30 VPWR a_253_199# 0.27084f
C31 GCLK a_120_21# 0.04278f
C32 VPWR GCLK 0.0768f
C33 VGND VPB 0.0183f
C34 VPB a_253_199# 0.19819f
C35 VGND GATE 0.01995f
C36 GATE a_253_199# 0.07744f
C37 GCLK VPB 0.0228f
C38 VGND a_527_47# 0.08367f
C39 a_527_47# a_253_199# 0.34118f
C40 VGND a_708_47# 0.13061f
C41 CLK a_120_21# 0.05517f
C42 VGND VNB 0.85003f
C43 VPWR VNB 0.70994f
C44 GCLK VNB 0.18975f
C45 GATE VNB 0.21549f
C46 CLK VNB 0.33481f
C47 VPB VNB 1.49386f
C48 a_708_47# VNB 0.17923f
C49 a_527_47# VNB 0.12082f
C50 a_253_199# VNB 0.27418f
C51 a_120_21# VNB 0.15581f
C52 VPB.t7 VNB 0.20233f
C53 VPB.t8 VNB 0.06946f
C54 VPB.t1 VNB 0.06946f
C55 VPB.t2 VNB 0.12155f
C56 VPB.t6 VNB 0.12155f
C57 VPB.t4 VNB 0.12155f
C58 VPB.t5 VNB 0.12155f
C59 VPB.t3 VNB 0.08682f
C60 VPB.t0 VNB 0.09324f
C61 CLK.t4 VNB 0.09463f
C62 CLK.t1 VNB 0.06463f
C63 CLK.n0 VNB 0.1712f
C64 CLK.t3 VNB 0.10524f
C65 CLK.t0 VNB 0.05437f
C66 CLK.n2 VNB 0.19265f
C67 CLK.t5 VNB 0.12511f
C68 CLK.t2 VNB 0.05241f
C69 CLK.n3 VNB 0.21195f
C70 CLK.n4 VNB 0.67364f
C71 CLK.n5 VNB 0.06907f
C72 GATE.t1 VNB 0.05757f
C73 GATE.t0 VNB 0.11144f
C74 GATE.n0 VNB 0.18689f
C75 GCLK.t0 VNB 0.05727f
C76 GCLK.t1 VNB 0.05153f
C77 VPWR.t1 VNB 0.03989f
C78 VPWR.n0 VNB 0.08437f
C79 VPWR.n1 VNB 0.06134f
C80 VPWR.n2 VNB 0.05092f
C81 VPWR.n3 VNB 0.01352f
C82 VPWR.n4 VNB 0.01496f
C83 VPWR.n5 VNB 0.01416f
C84 VPWR.n6 VNB 0.03433f
C85 VPWR.n7 VNB 0.54524f
C86 VPWR.n8 VNB 0.06663f
C87 VPWR.n9 VNB 0.05092f
C88 VPWR.n10 VNB 0.01803f
C89 VPWR.n11 VNB 0.01803f
C90 VPWR.n12 VNB 0.01803f
C91 VPWR.n13 VNB 0.06133f
C92 VPWR.n14 VNB 0.0836f
C93 VGND.t4 VNB 0.01358f
C94 VGND.t1 VNB 0.03282f
C95 VGND.n0 VNB 0.02188f
C96 VGND.n1 VNB 0.04199f
C97 VGND.n2 VNB 0.04736f
C98 VGND.t0 VNB 0.02244f
C99 VGND.n3 VNB 0.01677f
C100 VGND.n4 VNB 0.01619f
C101 VGND.n5 VNB 0.48708f
C102 VGND.n6 VNB 0.01422f
C103 VGND.n7 VNB 0.03086f
C104 VGND.n8 VNB 0.01258f
C105 VGND.n9 VNB 0.07979f
C106 VGND.n10 VNB 0.04736f
C107 VGND.n11 VNB 0.04736f
C108 VGND.n12 VNB 0.03735f
C109 VGND.n13 VNB 0.01677f
C110 VGND.n14 VNB 0.01258f
C111 VGND.n15 VNB 0.05453f
C112 VGND.n16 VNB 0.05891f
.ends

