cellgen
=======

cellgen turns a cell's schematic and layout file into a Magic .mag file in the sky130_fd_sc_hd row. It is C++17, built with CMake, and runs in four stages, each behind its own interface: placement, geometry, routing and the .mag writer. Every rule value, grid pitch and router cost comes from cellgen/tech/sky130_hd.tech, where each rule cites its name in the SkyWater SKY130 PDK design rules (periphery rules) or marks a value of the unithd row template.

::

    cellgen --cell NAME --schematic cells/NAME/NAME.spice --layout cells/NAME/NAME.layout --out build/mag/NAME.mag

Placement
---------

Devices are read with the project's SPICE reader. A device wider than its row (0.65 um for nfets, 1.00 um for pfets) is folded into equal fingers. P and N devices on one gate net are paired into one poly column, every pairing of a net's devices being tried up to a fixed count. An exact search over column subsets then orders the columns and flips each device, minimising in turn the width in column pitches, the number of diffusion breaks and the number of contacted junctions.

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

nfets sit on y = 0.235 um and pfets hang from y = 2.485 um. Every contacted junction gets a column of licon cuts under an li1 strap, and supply straps run into their rail. Gate contacts are placed between the rows, staggered by a bounded backtracking search so that neighbouring pads keep poly.2, licon.14 and licon.9. Neighbouring columns on one gate net share one pad. The rails, the n-well, a p-well marker and the full-width hvtp, nsdm and psdm bands are written as in the kit's cells.

Routing
-------

The router works on li1 and met1 grids of 0.23 um by 0.17 um with mcon between them, held in a Boost adjacency list. Each grid element knows which others it would come too close to, on the square metric, so two nets may not hold conflicting elements. Nets are routed one at a time by A* from the tree built so far to the nearest unjoined terminal, in a fixed order (most terminals first, then by name). Crowding is resolved by rip-up and reroute with negotiated present and history costs, for a fixed number of passes.

Each signal port has a sink vertex joined to every vertical li1 stub that covers two access points of the block router's li1 track grid (x = 0.23 + 0.46 k um, y = 0.17 + 0.34 j um). Reaching the sink occupies the stub, so pins take part in the negotiation. The stub is labelled as the port. A `pin NET left` or `right` line in the layout file adds a cost that grows away from that side.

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

Errors
------

Every failure prints one line that starts with a message ID and names the cell (the technology file, for CG-001 to CG-004), and where it applies the device or net and the rule. No .mag is written, because the text is written beside the target and renamed only when complete.

.. list-table::
   :header-rows: 1

   * - ID
     - Failure
   * - CG-001 to CG-004
     - technology file missing, unreadable, off the 5 nm grid or lacking a value
   * - CG-010 to CG-019
     - schematic missing or malformed, a device the rule table does not hold, a width under difftap.2, a wrong bulk, or a size off the grid
   * - CG-020 to CG-022
     - layout file missing or malformed, or a pin line for a net that is no signal port
   * - CG-031 to CG-035
     - no column order or width that places the cell
   * - CG-040 to CG-043
     - a supply in the wrong row, no room for a gate contact, a diffusion too narrow for a contact, or two lengths in one poly column
   * - CG-050 to CG-055
     - a net that cannot be routed, nets that still crowd each other, an unreachable terminal, two nets too close, or a gap that cannot be closed
   * - CG-090, CG-091
     - wrong command line, or an output that cannot be written
