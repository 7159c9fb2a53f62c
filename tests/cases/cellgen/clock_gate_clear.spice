* ifk_ll__dlclkrp_1 as first drawn, for the npc notch case

.subckt ifk_ll__dlclkrp_1 CLK GATE RESET_B VGND VNB VPB VPWR GCLK

* clock inverter
XPCN CLKN CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XNCN CLKN CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18

* input stage, a NAND of GATE and RESET_B on while CLK is low
XPD1 A1 GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XPD2 A1 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XPD3 M CLK A1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XND3 M CLKN B1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XND1 B1 GATE B0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XND2 B0 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18

* feedback stage, on while CLK is high
XPF2 A2 CLKN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XPF1 M EN A2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XNF2 B2 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XNF1 M EN B2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18

* loop inverter
XPL EN M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XNL EN M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18

* NAND of CLK and EN
XPO1 X CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XPO2 X EN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XNO2 X CLK C1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XNO1 C1 EN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18

* output inverter
XPG GCLK X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18
XNG GCLK X VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.18

.ends
