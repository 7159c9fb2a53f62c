* devices without a subcircuit
X0 a_120_21# GATE a_1030_47# VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.18
