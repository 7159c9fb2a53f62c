cellgen
=======

cellgen turns a cell's schematic and layout file into a Magic .mag file in the sky130_fd_sc_hd row. It is C++17, built with CMake, and runs in four stages, each behind its own interface: placement, geometry, routing and the .mag writer. Every rule value, grid pitch and router cost comes from cellgen/tech/sky130_hd.tech, where each rule cites its name in the SkyWater SKY130 PDK design rules (periphery rules) or marks a value of the unithd row template.

::

    cellgen --cell NAME --schematic cells/NAME/NAME.spice --layout cells/NAME/NAME.layout --out build/mag/NAME.mag \
            --nets build/mag/NAME.nets

The .mag labels only the pins. With ``--nets``, cellgen also writes a list of the cell's internal nets that have li1, each with one of its li1 rectangles in the .mag file's units (``M locali 159 173 193 239``). The leakage study's extraction, magic/pex.tcl, labels those nets on its throwaway copy of the cell, so that its netlists name them as the schematic does and the timing descriptions' storage nodes (M, EN) can be found in them. Nets on diffusion only, such as the node between two stacked devices, keep Magic's own names. The views carry no label beyond the pins.

Placement
---------

Devices are read with the project's SPICE reader. Only ``w`` and ``l`` are drawn, and ``m``, ``nf`` and ``mult`` are accepted only as 1. A device wider than its row (0.65 um for nfets, 1.00 um for pfets) is folded into equal fingers on the 5 nm grid, so the first pfet width past the row that folds is 1.01 um, and nfets from 0.655 um to 0.835 um cannot be drawn at all, because two fingers would be narrower than difftap.2. A cell holds at most 16 poly columns (``limit poly_columns`` in the technology file, the most that the exact search below orders). A device that needs more fingers, or a row whose fingers add up to more, is refused as the schematic is read, before any finger is made.

The schematic is also checked as a circuit once its devices are read. A port may appear only once on the ``.subckt`` line, and every signal port must reach a drain, gate or source. A net that is no port must have at least two terminals, and one that sits on gates only is refused, because nothing drives it. Only drains, gates and sources are counted, since every bulk is a port. Net, port and device names in these messages are printed with every byte outside printable ASCII written as ``\xNN``, so a stray byte from an editor can be seen.

P and N devices on one gate net are paired into one poly column, every pairing of a net's devices being tried up to a fixed count. An exact search over column subsets then orders the columns and flips each device, minimising in turn the width in column pitches, the number of diffusion breaks and the number of contacted junctions.

.. list-table::
   :header-rows: 1

   * - Gate to gate
     - Pitches of 0.23 um
     - Reason
   * - shared diffusion
     - 2
     - a contact between two gates at L = 0.18 um (licon.11)
   * - shared diffusion of two widths
     - 3
     - the wider junction keeps poly.7 to its gate and poly.4 to the other gate
   * - diffusion break
     - 5
     - two contacted ends and difftap.3
   * - cell edge to first gate
     - 3
     - a contacted end and half of difftap.3

Geometry
--------

nfets sit on y = 0.235 um and pfets hang from y = 2.485 um. Every contacted junction gets a column of licon cuts under an li1 strap, and supply straps run into their rail. Each poly column runs from endcap to endcap, and neighbouring columns on one gate net share one gate contact. The rails, the n-well, a p-well marker and the full-width hvtp, nsdm and psdm bands are written as in the kit's cells.

The gate contact is not placed here. The builder lists every placement that the drawn geometry allows: on each li1 grid row and on the tightest row beside each diffusion height, centred on its column or moved up to 0.25 um to either side, with its li1 pad upright or lying. An option must keep licon.14 and licon.9 from every diffusion, poly.2 from the other columns' poly, poly.4 from diffusion, li.3 from the straps of other nets, and its npc the full npc.2 from the cell edge, because the kit's cells draw npc up to theirs. A column of one row runs its line out to the pad. The router picks one option per contact. At the row limits the only room is the 0.60 um between the rows, where a contact fits on one row with its li1 lying, and the pads of neighbouring columns move apart to keep poly.2 and li.3.

Routing
-------

The router works on li1 and met1 grids of 0.23 um by 0.17 um with mcon between them, held in a Boost adjacency list. met1 runs along the block router's met1 tracks (y = 0.17 + 0.34 j um) and lands only on them, so a run of the cell's met1 takes one track from the block. It is drawn at the least width of 0.14 um (m1.1), as the kit's straps are, because two straps of 0.17 um on the tracks above and below a pin leave 0.51 um, where the block router's M1M2_PR pad with its spacing needs 0.54 um. A met1 step costs three times as much as an li1 step along the tracks and thirty times across them. Each element knows which others it would come too close to, on the square metric, so two nets may not hold conflicting elements. Gate-contact options take part like wires: a contact is a sink of its net, reached through one of its options, and options of two contacts whose poly or poly licons would come too close without touching exclude each other whatever their net. Two contacts also exclude each other when their npc (each licon grown by 0.10 um, licon.15) lie diagonally apart and closer than npc.2 (0.27 um) on the Euclidean metric. Magic bridges any npc gap under npc.2 when it writes the GDS. A gap along one axis becomes a plain rectangle, but a corner gap becomes a patch that widens into the corner, and in ifk_ll__dlclkn_1 such a patch came within 0.23 um of a third contact's npc, which KLayout's deck reported as npc.2 and Magic's own rules did not. Nets are routed one at a time by A* from the tree built so far to the nearest unjoined terminal, in a fixed order (most terminals first, then by name). Crowding is resolved by rip-up and reroute with negotiated present and history costs, for a fixed number of passes.

Each signal port has a sink vertex joined to every li1 stub that covers two neighbouring landings of the block router, upright or lying. A landing is a crossing of the met1 tracks with the li1 tracks (x = 0.23 + 0.46 k um) or the met1 tracks (x = 0.17 + 0.34 k um). Each stub carries the block router's stacked vias at both landings (an mcon, and the 0.32 by 0.26 um met1 pad of M1M2_PR, which covers the 0.29 by 0.23 um pad of L1M1_PR) as a clearance that other nets' met1 and mcon may not come near, so both landings stay free. Reaching the sink occupies the stub, so pins take part in the negotiation. The stub is labelled as the port. A ``pin NET left`` or ``right`` line in the layout file adds a cost that grows away from that side. It is only a cost, so a pin can still land away from its side.

After routing, every signal pin is checked for two free landings: the cut inside the pin's own li1, the M1M2_PR pad inside the cell and 0.14 um from other nets' met1, the rails included, and the cut 0.19 um from other nets' mcon. The command line reports the cell's internal met1 (the area of the union of met1 between the rails) and the least count of free landings.

Paint of one net that comes closer to itself than the spacing rule is filled by a square-window closing on a 5 nm raster, because the decks judge spacing whatever the net. A fill that would crowd another net is kept out of that net's reach and the cell is routed again, a fixed number of times. Without a width in the layout file, a cell that will not route is tried again one site wider, with the extra pitches spread into its gaps from the middle outwards.

Layout file
-----------

.. list-table::
   :header-rows: 1

   * - Line
     - Meaning
   * - ``sites N``
     - the cell is N sites wide, or fails
   * - ``order DEVICE DEVICE ...``
     - the columns of these devices keep this order
   * - ``pin NET left|right|any``
     - the side preferred for a signal pin

Results
-------

Least widths and generator times, from cellgen built at c3a821e (before gate contacts were placed by the router) and at e5762f6, each the median of five runs of the command line on this machine. The gates are ``case_inv`` and ``case_nand2`` in tests/cases/cellgen/row_limits.spice, at 0.42 um and with the nfets at 0.65 um and the pfets at 1.00 um (L = 0.15 um).

.. list-table::
   :header-rows: 1

   * - Cell
     - Widths
     - c3a821e
     - e5762f6
   * - inverter
     - 0.42 um
     - 3 sites, 0.013 s
     - 3 sites, 0.052 s
   * - inverter
     - row limits
     - CG-041
     - 3 sites, 0.041 s
   * - NAND2
     - 0.42 um
     - 4 sites, 0.041 s
     - 4 sites, 0.091 s
   * - NAND2
     - row limits
     - CG-041
     - 4 sites, 0.089 s
   * - ifk_ll__dlrtp_1
     - its schematic
     - 14 sites, 0.59 s
     - 14 sites, 0.85 s
   * - ifk_ll__dlrtn_1
     - its schematic
     - 14 sites, 0.53 s
     - 14 sites, 0.57 s

The tests sweep the inverter, NAND2 and NOR2 over nfets of 0.42 to 0.65 um and pfets of 0.42 to 1.00 um, and all generate at their least width. NAND3, NAND4, NOR3 and NOR4 at the row limits do too. Two cells at the row limits route only one site wider than they are placed, both listed misses: AOI21 with pfets of 0.70 um or wider (6 sites for 5), and AOI22 (7 sites for 6, where the kit's a22oi_1 has 6). AOI22 routed at 6 sites while a landing needed room for the L1M1_PR pad only, and needs the seventh since it keeps room for the larger M1M2_PR pad on every pin.

Internal met1 (the union of met1 between the rails) and the fewest free landings over the pins of the landed cells, as the command line reports them at e5762f6 and 13bf6f7 and as the landing check reads the cells of c3a821e. A landing was judged with the L1M1_PR pad at c3a821e and e5762f6 and with the M1M2_PR pad at 13bf6f7, where met1 is drawn 0.14 um wide. The kit's sky130_fd_sc_hd__dlrtp_1 has 0.59 um2 of metal1 between its rails, or 0.70 um2 with the met1 under its four internal mcon, which its Magic view stores as viali.

.. list-table::
   :header-rows: 1

   * - Cell
     - met1 at c3a821e
     - met1 at e5762f6
     - met1 at 13bf6f7
     - free landings at c3a821e
     - free landings at e5762f6
     - free landings at 13bf6f7
   * - ifk_ll__dlrtp_1
     - 2.965 um2
     - 2.900 um2
     - 2.621 um2
     - 1 (D, RESET_B)
     - 2
     - 2
   * - ifk_ll__dlrtn_1
     - 2.256 um2
     - 1.789 um2
     - 1.591 um2
     - 0 (GATE_N, RESET_B)
     - 2
     - 2

The met1 that remains runs on the block's tracks. The latches still need it for the nets that cross the cell (M, GATE, GN, F and NR in dlrtp_1), because the 0.6 to 1.4 um between the contact straps holds about four li1 tracks and the gate contacts and pins share them. With it drawn 0.14 um wide, both latches route to zero violations in the block (doc/block.rst).

The row-limit inverter and NAND2 were generated into a scratch signoff configuration of their own (not part of CI) and judged by ``signoff run ... --only drawn`` at e5762f6: drc, lvs, pex, lef, original and abutment pass for both. routed ends in an error there, because that configuration names no routed block. The same run on NAND3, NAND4, NOR2 to NOR4, AOI21 and AOI22 at the row limits and NAND2 and AOI22 at 0.42 um passes the same checks.

Errors
------

Every failure prints one line that starts with a message ID and names the cell (the technology file, for CG-001 to CG-004), and where it applies the device or net and the rule. No .mag is written, because the text is written beside the target and renamed only when complete.

.. list-table::
   :header-rows: 1

   * - ID
     - Failure
   * - CG-001 to CG-004
     - technology file missing, unreadable (a bad ``limit`` line among them), off the 5 nm grid or lacking a value
   * - CG-010 to CG-019
     - schematic missing or malformed, a parameter other than ``w`` and ``l`` (or ``m``, ``nf``, ``mult`` other than 1), a device the rule table does not hold, a width under difftap.2, a wrong bulk, or a size off the grid
   * - CG-020 to CG-023
     - layout file missing or malformed, a pin line for a net that is no signal port, or a device that folds into more fingers than ``limit poly_columns``
   * - CG-031 to CG-035
     - no column order or width that places the cell, a row whose fingers pass ``limit poly_columns`` (CG-033, from the reader or the placer)
   * - CG-040 to CG-043
     - a supply in the wrong row, no room for a gate contact, a diffusion too narrow for a contact, or two lengths in one poly column
   * - CG-050 to CG-057
     - a net that cannot be routed, nets that still crowd each other, an unreachable terminal, two nets too close, a gap that cannot be closed, a pin with fewer than two free landings, or an outline with no room between its rails
   * - CG-060 to CG-063
     - a port listed twice on the ``.subckt`` line, a signal port on no drain, gate or source, a gate net that no port, drain or source drives, or a net that is no port and has one terminal
   * - CG-090, CG-091
     - wrong command line, or an output that cannot be written
