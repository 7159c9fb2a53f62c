* ifk_ll__dlrtp_1: D latch, transparent while GATE is high, active-low RESET_B
*
* The input stage and the feedback stage are clocked inverters into the
* storage node M (M = !Q). RESET_B pulls M high and opens the shared foot
* NR, so reset needs no clock and neither stage fights it.

.subckt ifk_ll__dlrtp_1 D GATE RESET_B VGND VNB VPB VPWR Q

* gate inverter
XPGN GN GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XNGN GN GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18

* input stage, on while GATE is high
XPD1 A1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XPD2 M GN A1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XND2 M GATE B1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XND1 B1 D NR VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18

* feedback stage, on while GATE is low
* Its stacks run in the opposite order to the input stage's, so both rows
* share diffusion along one gate order (D GN F GATE).
XPF2 A2 GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XPF1 M F A2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XNF1 M F B2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XNF2 B2 GN NR VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18

* reset
XNR NR RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18

* loop inverter
XPL F M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XNL F M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18

* output inverter
XPQ Q M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18
XNQ Q M VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.18

.ends
