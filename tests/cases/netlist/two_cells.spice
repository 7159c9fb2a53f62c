* inverter and buffer for the reader tests

.SUBCKT inv A Y VGND VNB VPB VPWR
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt
+ w=630000u l=150000u $ continued parameters
.ends inv

; second cell
.subckt buf A X VGND VNB VPB VPWR
X0 A mid VGND VNB VPB VPWR inv
X1 mid X VGND VNB VPB
+ VPWR inv
C0 mid VGND 1.2fF
.ENDS
