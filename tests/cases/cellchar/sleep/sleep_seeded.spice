* sleep_seeded: holds Q at 1.8 V and draws 32.4 fW through rleak, but has no operating point
* that ngspice finds from the nodesets on Q and M alone.
*
* Nothing but bi (1.8 fA) and bw reach k, and bw conducts only above 1.3 V, so k has no
* conductance at 0 V and the matrix is singular. The weak inverters of Q and M, each a 10 uS
* Norton source, flip together once the stepped gmin falls below their own conductance, so gmin
* stepping and source stepping both fail. With rshunt at 1e15 ohm, bi lifts k to 1.8 V at the
* first iteration, where bw holds it, and that point converges again without rshunt.

.subckt sleep_seeded D GATE VGND VNB VPB VPWR Q
rleak VPWR VGND 1e14
bq VGND Q i = 1e-5 * ((v(m,VGND) < 0.5 * v(VPWR,VGND) ? v(VPWR,VGND) : 0) - v(Q,VGND))
bm VGND m i = 1e-5 * ((v(Q,VGND) < 0.5 * v(VPWR,VGND) ? v(VPWR,VGND) : 0) - v(m,VGND))
bp p VGND v = 1.8
bi VGND k i = 1.8e-15
bw p k i = 1e-9 * v(p,k) * (v(k,VGND) > 1.3 ? 1 : 0)
.ends
