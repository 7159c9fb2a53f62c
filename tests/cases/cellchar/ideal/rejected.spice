* rejected: calls a subcircuit that no file defines, so ngspice refuses the deck.

.subckt rejected D GATE VGND VNB VPB VPWR Q
rleak VPWR VGND 1e9
xmissing D Q VGND no_such_subcircuit
.ends
