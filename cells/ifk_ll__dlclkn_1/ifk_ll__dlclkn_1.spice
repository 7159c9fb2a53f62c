* ifk_ll__dlclkn_1: clock gate for negative-edge clocks, GCLK = CLK | !EN
*
* The enable latch is transparent while CLK is high and stores EN = GATE
* while CLK is low. Its input and feedback stages are clocked inverters into
* the storage node M (M = !EN). The output stage is an OR of CLK and M, so
* CLK high holds GCLK high at once, whatever EN does while the latch is
* open, and GCLK falls with CLK only where EN = 1 was stored.

.subckt ifk_ll__dlclkn_1 CLK GATE VGND VNB VPB VPWR GCLK

* clock inverter
XPCN CLKN CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XNCN CLKN CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18

* input stage, on while CLK is high
XPD1 A1 GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XPD2 M CLKN A1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XND2 M CLK B1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XND1 B1 GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18

* feedback stage, on while CLK is low
* Its stacks run in the opposite order to the input stage's, so both rows
* share diffusion along one gate order (GATE CLKN EN CLK).
XPF2 A2 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XPF1 M EN A2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XNF1 M EN B2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XNF2 B2 CLKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18

* loop inverter
XPL EN M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XNL EN M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18

* NOR of CLK and M
XPO1 C1 M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.18
XPO2 X CLK C1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.18
XNO1 X CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XNO2 X M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18

* output inverter
XPG GCLK X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18
XNG GCLK X VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.18

.ends
