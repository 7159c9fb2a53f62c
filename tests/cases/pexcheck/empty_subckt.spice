* a subcircuit without devices
.subckt ifk_ll__dlrtp_1 D GATE RESET_B VGND VNB VPB VPWR Q
C0 VPB VPWR 0.19324f
.ends
