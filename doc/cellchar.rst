cellchar
========

cellchar characterises each cell on the netlist that ``signoff extract`` writes (build/extracted/CELL.spice) and writes one Liberty file per sign-off corner, and the library's Verilog with specify values from the typical corner. It is C++17, reads netlists with the project's SPICE reader and Liberty with its own reader, and drives ngspice through decks that it writes.

::

    cellchar liberty --limits signoff/ifk_ll.limits.toml --out build/lib -j N CELL...
    cellchar liberty --limits signoff/ifk_ll.limits.toml --out build/compare --cells benches/kit \
        --lef $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef --library kit -j N KIT_CELL...
    cellchar verilog --lib build/lib/ifk_ll__tt_025C_1v80.lib --out build/verilog/ifk_ll.v CELL...
    cellchar check-specify --lib lib/ifk_ll__tt_025C_1v80.lib --verilog verilog/ifk_ll.v
    cellchar check-leakage --lib lib/ifk_ll__CORNER.lib --limits signoff/ifk_ll.limits.toml --corner CORNER CELL...
    cellchar leakage-study --corners benches/leakage/corners.toml --out doc/leakage --work build/leakage -j N \
        --netlist on=build/pex/{cell}.merged.spice --netlist off=build/pex/{cell}.off.spice \
        --netlist signoff=build/extracted/{cell}.spice CELL...

The corners (process, supply and temperature) are read from the sign-off limits file. Each table takes its index values from the nearest kit cell's tables in sky130_fd_sc_hd at the same corner, so that the two compare entry by entry.

Timing description
------------------

Each cell has a timing description, cells/CELL/CELL.char, that says what to measure and how to reach each state. A state is reached by steps. The first step sets every input, and each later step changes some of them, one edge each, after the step before has settled. Inputs and outputs come from the netlist's ports and the ``function`` lines.

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Keyword
     - Words
     - Meaning
   * - kit
     - CELL
     - the kit cell whose index values the tables use
   * - latch
     - NAME NAME KEY VALUE...
     - the Liberty latch group (``enable GATE data_in D clear !RESET_B``)
   * - function
     - PIN EXPRESSION
     - an output and its Liberty function
   * - clock_gate
     - TYPE clock PIN enable PIN [enable PIN...] output PIN state NAME node NODE
     - an integrated clock gate, its clock, enable and output pins, the name of its statetable node and the netlist node that holds the enable; the type is ``latch_posedge`` or ``latch_negedge`` with one enable pin, ``generic_posedge`` or ``generic_negedge`` with two or more
   * - clock
     - PIN...
     - pins marked ``clock : true``
   * - delay
     - OUT EDGE PIN EDGE TYPE SENSE : STEPS
     - a delay, slew and energy table; the last step is the measured edge. Lines of one arc are side states, and the table keeps the slowest at each point.
   * - constraint
     - TYPE PIN EDGE REFERENCE EDGE OUT rise|fall|keep|pulse : STEPS
     - setup, hold, recovery or removal of PIN against REFERENCE, with what OUT must do. Lines of one key keep the greatest value.
   * - pulse
     - PIN EDGE OUT rise|fall|pulse : STEPS
     - minimum pulse width, the pulse starting with EDGE
   * - capacitance
     - PIN : STEPS
     - a state in which PIN is ramped up and down while every output holds
   * - leakage
     - WHEN : LEVELS | NODE=LEVEL...
     - a sleep state, its input levels and the levels of its storage nodes
   * - hold
     - WHEN : STEPS
     - the one sleep state that is also written by edges and held for 1 ms, whose steps must end at that state's input levels. ``cellchar liberty`` refuses a cell without one.

Every ``when`` string must agree with the levels on its own line, so a state cannot be written under the wrong name. A clock gate's leakage line must give its enable node the level 0, because a clock gate sleeps only with its enable cleared, and cellchar refuses the description otherwise (CC-031).

Before its first job, ``cellchar liberty`` also holds each description to what a Liberty file needs, because a garbled description would otherwise be measured and written as it stands. Lines are compared as parsed, so blanks and the order of assignments within a step do not matter.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - ID
     - Refused
   * - CC-016
     - a delay arc (output, related pin and timing type) with lines for one output edge only, since its timing group holds both
   * - CC-017
     - a setup without its hold, a recovery without its removal, or the reverse, for the same pins, edges and suffix
   * - CC-018
     - lines of one delay arc with two timing senses
   * - CC-019
     - a line that says what another line says, which would be measured twice and counted twice in a mean, and a second ``kit``, ``latch`` or ``function`` line for one output, or a clock named twice, as the file is read
   * - CC-033
     - a constraint whose ``_rising`` or ``_falling`` suffix names the other edge of its reference pin
   * - CC-034
     - two sleep states under one ``when`` string

The descriptions of the characteriser's own tests (tests/cases/cellchar/ideal) each hold a single measurement, so only ``cellchar liberty`` asks for these rules.

An output that must ``pulse`` makes one pulse in the sense of the clock's: GCLK of a ``latch_negedge`` gate pulses low while CLK is low. In a constraint trial the reference pin then returns after a pulse whose flat top is 2 ns, and in a pulse search the pulse is the searched one.

A clock gate's Liberty cell carries ``clock_gating_integrated_cell`` with the type, ``clock_gate_clock_pin``, ``clock_gate_enable_pin`` and ``clock_gate_out_pin`` on its pins, an internal pin for the enable and a statetable in the kit's form. The output's function becomes its ``state_function``. For ``latch_negedge`` the table holds the enable while CLK is low::

    statetable ("CLK GATE", "IQ") {
        table : "H L : - : L, H H : - : H, L - : - : N";
    }

A gate with several enable pins stores their AND, and every enable pin carries ``clock_gate_enable_pin``. Its type must be a ``generic_`` one (CC-009). Yosys's ``clockgate -liberty`` pass maps any ``latch_`` cell as a one-enable gate and ties or leaves open its other inputs, while it leaves a ``generic_`` cell alone. For ifk_ll__dlclkrp_1 the table opens while CLK is low::

    statetable ("CLK GATE RESET_B", "IQ") {
        table : "L L - : - : L, L - L : - : L, L H H : - : H, H - - : - : N";
    }

The kit cells that the comparison tables of doc/cells.rst set beside the library's have their own descriptions in benches/kit/CELL/CELL.char, in the kit's pin names and with the states of the ifk_ll cell they stand beside. ``make compare`` characterises them on the netlists that ``signoff extract`` writes from the kit's own .mag files, into build/compare/kit__CORNER.lib, with the cell areas read from the kit's LEF (``--lef`` takes a library LEF as well as a folder of cell LEFs).

Delay states are reached by edges rather than by an operating point. The nodes between two off devices then carry the charge that a running cell leaves on them. Started from an operating point, ifk_ll__dlrtp_1's D to Q rise at ss_100C_1v60 (28 ps input transition, 4.37 fF) takes 510 ps, against 501 ps after a D falling edge 2.2 ns earlier.

Netlist check
-------------

Every extracted netlist is read and checked before any simulation, by ``cellchar liberty``, ``make compare`` and ``check-leakage`` alike. The devices are held to the kit's own model subcircuits, read from the corner's section of libs.tech/combined/sky130.lib.spice by following its include lines. One file of that section, the legacy alias file sky130_fd_pr__special_pfet_latch.pm3.spice, cannot be read by the project's reader (its subcircuit name follows its parameters), so its two subcircuits count as undefined and a device calling either is refused.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - ID
     - Refused
   * - CC-140
     - a line that the netlist library refuses, given with the library's NET number and the cell
   * - CC-141
     - ``.subckt`` ports that are not exactly the pins that the timing description names plus VPWR, VGND, VPB and VNB, a port listed twice (named at the ``.subckt`` line)
   * - CC-142
     - a device that is no subcircuit call or capacitor, or that calls a model the section does not define, or with another number of nodes than the model has ports
   * - CC-143
     - an instance parameter that the model declares neither on its ``.subckt`` line nor on its ``.param`` lines, such as ``w`` misspelt, which ngspice would take at its default of 1 um
   * - CC-144
     - w, l, ad, as, pd or ps missing, zero, negative or not a number, and a capacitor that is not a positive number of farads
   * - CC-145
     - a body on a net that is no supply port
   * - CC-146
     - an internal net with one device terminal, or on capacitors only
   * - CC-147
     - an internal net on gates only, which nothing drives
   * - CC-148
     - a storage or enable node of the description that is no net of the netlist
   * - CC-149
     - a section of the device models that cannot be read

Only device terminals count for a net, because a capacitor carries no direct current. Net and model names are compared without regard to case, as ngspice compares them.

Methods
-------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Method
   * - thresholds
     - delay from 50% to 50%, slew from 20% to 80%, inputs driven by straight full-swing ramps of 1/0.6 times the index transition
   * - delay and slew
     - one transient per side state and table point, on the kit cell's index values
   * - constraints
     - bisection on a 3 x 3 grid of reference and constrained transitions, visited in a snake so that each search starts from the point before. The first bracket is 64 ps around that seed (0 for the first point). Each end that does not pass or fail as it must is moved out by a doubling step, at most 8 times. Bisection stops when the bracket is under 5% of the value or 0.05 ps, whichever is larger, within 16 steps, and the passing end is reported. A search that does not bracket or converge fails the run. Every trial's largest time step is 5.00 ps, about half the delay runs' step at the least load.
   * - pass criterion
     - an expected output edge crosses 50% within 1.10 times the nominal delay of a relaxed trial (2 ns plus both ramps from the boundary) and the output ends within 10% of its new rail. An output with no expected edge stays within 10% of one rail for the whole window. An expected output pulse crosses 50% exactly twice, is at least 90% as wide between those crossings as the input pulse between its own, ends within 10% of its rest rail, and in a constraint trial starts within 1.10 times the nominal delay from the reference edge. In a pulse search whose output answers only the pulse's closing edge, the nominal delay is taken from that edge.
   * - pulse width
     - the same search on the width between the pulse's 50% points. A pulse narrower than its ramps is a triangle whose 50% points are still the width apart, with its apex as one point.
   * - pin capacitance
     - charge drawn from the input's source over its rising and falling ramps, divided by the supply, averaged over the pin's states and the power transitions
   * - leakage
     - the operating point of each sleep state at gmin 1e-17 S, with .nodeset on its storage nodes at their levels. Every state of every cell at a corner is solved side by side in one deck, each on its own sources. Each node must lie within 10% of the supply from its level, and the power, summed over the state's sources, must be above zero and move by less than 1% at gmin 1e-18 S. cell_leakage_power is the mean over the sleep states.
   * - hold
     - the ``hold`` state written by edges and held for 1 ms with time steps of at most 1 us. The mean power over the last 0.1 ms must lie within 5% of the same state's operating point, and its storage nodes within 10% of the supply from their levels. A 2 us hold does not serve, because the node between two off nfets is still far from its final voltage. On ifk_ll__dlrtp_1 at tt_025C_1v80 the supply current read 8.57 pA after 2 us against 2.52 pA at the operating point.
   * - internal power
     - energy from VPWR over the measured window, less the leakage current before the edge times the window and, for a rising output, the load's C V^2. Input pin tables come from the capacitance states.

The kit's models expect ngspice's HSPICE compatibility (``ngbehavior=hsa``), which ngspice reads only from a settings file, so the kit's libs.tech/ngspice/spinit is copied into every run folder as .spiceinit. Without it, rising delays at ss_100C_1v60 came out 5 to 8% slower than signoff's own runs, and signoff's arcs check failed on them.

Runs
----

One ngspice process runs every measurement of a cell at a corner in the control block of one deck, so the kit's models load once. Its folder is build/char/CORNER/CELL and holds deck.sp, .spiceinit and deck.log, so any run can be repeated with ``ngspice -b deck.sp`` in that folder. A pool of ``-j N`` workers runs the jobs, each ngspice on one thread.

The control block prints one ``cellchar`` line per result. A run fails, naming its folder, on any ngspice error, a failed measure, a line that does not parse, a missing or repeated result, an output that did not settle, a state that did not hold, or more transients than its loops allow. A warning fails it too (CC-056), naming the log line, because ngspice goes on after a warning with an input that it has changed. An ngspice error inside a constraint or pulse search, such as a relaxed trial whose output never moves, fails naming the search and its line in the timing description. No Liberty file is written unless every job has passed.

The times that a search computes reach the input sources as vectors, written with ``compose`` and ``let`` and given to ``alter`` whole. Text substitution (``$&``) keeps six digits, which is 10 fs at 20 ns, and it used to put the two corners of a triangle's apex on one time point. ngspice then warned of non-increasing PWL time points, 449 times in one run of the four cells at both corners (197 on vin_clk, 136 on vin_reset_b, 65 on vin_gate_n and 51 on vin_gate, ``make lib`` at 3cec476). With the vectors no deck warns, and no committed figure moved: the same run at 94a11b9 gave every trial the same outcome and every search the same result, both Liberty files came out byte-identical to lib/, and the relaxed trials' nominal delays moved by at most 0.03 ps. The cellchar test "a RESET_B pulse search on ramps wider than the pulse settles at the triangle's own clearing width" holds a triangle search to a clearing width worked out from the ideal cell's timer (401.0 ps on ramps of 833 ps).

A trial's largest time step of 5.00 ps is 11 x 2^-41 s, a number of few binary digits, and the deck gives it with every digit. A run of whole steps then adds to the time without rounding, and no gap between the decimal times of a trial's corners is a whole number of steps. With a decimal step of 10.5 ps, a run of whole steps in a GATE setup trial of ifk_ll__dlclkrp_1 ended 1.25e-21 s short of CLK's falling corner, ngspice forced a step of that length, which cannot converge, and the trial stopped with "Timestep too small". The cellchar cases tagged ``[extracted]`` (``make test-steps``) run that search over its grid at both steps, and hold GATE's hold of ifk_ll__dlclkn_1 for a falling GATE at tt_025C_1v80 and 0.01 ns to the same search at a fifth of the step, within 5% or 2 ps.

The sleep states of every cell at a corner are solved in one more job, in build/char/CORNER/sleep, beside the cells' own decks, so that the models load once a corner for all of them. ngspice 45 reports a failed operating point in many ways (source stepping failed, the operating point could not be simulated, simulations aborted), and after source stepping fails it tries a transient operating point, which can leave a floating node wherever its capacitors put it. Any of these discards the whole deck, and no figure is read from it. The states are then solved one to a deck, in sleep/alone/CELL_K. A state whose own point fails is solved once with ``rshunt`` = 1e15 ohm, and every node of that solution, less the models' internal nodes, starts a second deck without rshunt (sleep/seeded/CELL_K), which gives the figure. The shunted point is never reported, because ngspice also shunts the models' internal nodes, which moved ifk_ll__dlrtp_1's stored-0 figure by 3.4% at tt_025C_1v80. A state that settles in the other value side by side is solved again on its own, and the run fails, naming the cell and state, if it settles wrong again or if no deck solves it. Each figure printed by ``cellchar liberty`` names the route that gave it (joint, alone or seeded).

Checks
------

``check-specify`` compares every specify entry of the Verilog with the typical Liberty entry it stands for, at the index values nearest an input transition of 0.12 ns and a load of 0.0034 pF. ``check-leakage`` solves every ``leakage_power`` state of a Liberty file again in a deck of its own (build/char/CORNER/leakage/leakage.sp), one instance per state, with the input and output levels taken from the ``when`` string and the storage node behind each output set from the netlist, and requires agreement within 5%. For a clock gate the enable node that its description names is set to 0 as well, and a state that settles with the enable at 1 fails (CC-110). Both run on the committed views in ``make check`` (``make test-models``).

Leakage study
-------------

``leakage-study`` runs the sleep-state solver for doc/leakage.rst. Every cell is given on three netlists (the kinds on, off and signoff, each path holding ``{cell}``), and its timing description is cells/CELL/CELL.char or, for a kit cell, benches/kit/CELL/CELL.char. Each netlist is copied into the work folder with its subcircuit renamed to CELL__KIND and Magic's ``#`` removed from its net names, so that the three share a deck, and the copy goes through the netlist check. The netlist check accepts a resistor only between the pieces of one net (NET, NET.tN, NET.nN), counts the pieces joined by resistors as one net, and accepts a body on a piece joined to a supply port.

At each corner one deck holds every cell, netlist and state, solved with ngspice's KLU solver, and one transient holds every cell's 1 ms hold on its on netlist. The deck prints no line for a state. Each operating point is written whole to an ASCII raw file (point0.raw at gmin 1e-17 S, point1.raw at 1e-18 S) with every device quantity saved, and cellchar reads the states' power, nodes and device currents from it at full precision, because every ``let`` in the control block costs tens of milliseconds in a deck of this size. The states' source currents must add up to zero, and what they do not is written as the state's imbalance. The device currents of each cell's worst state are ranked as doc/leakage.rst describes. The tables are written only when every state and hold has passed.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - ID
     - Refused
   * - CC-150
     - a command line without ``--corners``, a ``--netlist`` that is not KIND=PATH, an unknown or repeated kind, a path without ``{cell}``, a cell named twice
   * - CC-151
     - a cell with no timing description in either folder
   * - CC-152
     - a netlist copy without the cell's subcircuit or its ``.ends``, a ``#`` whose removal would join two nets, a ``#`` outside a net name
   * - CC-153
     - a device whose model subcircuit holds other than one MOS instance
   * - CC-154
     - AD or AS missing or not a plain number, for the junction area
   * - CC-155
     - a worst state or device ranking without figures
   * - CC-156
     - no hold state, or a hold whose first step leaves an input unset
   * - CC-157
     - a hold log with an ngspice error, a line that does not parse, a missing or repeated result or no end line
   * - CC-158
     - a hold that ends with a node away from its level
   * - CC-159
     - a table row of the wrong width

pexcheck
--------

``pexcheck`` reads the netlists that magic/pex.tcl writes for the leakage study before any simulation. It is built beside cellchar on the same netlist reader.

::

    pexcheck check FILE...
    pexcheck merge --on build/pex/CELL.on.spice --off build/pex/CELL.off.spice --out build/pex/CELL.merged.spice \
        --summary build/pex/CELL.merge.csv

``check`` prints one line for each passing file (cell, device count, the sum of AD and AS in square microns and of PD and PS in microns) and every fault of a failing one, and exits with 1 on any fault and with 2 on a command-line error. A device is an X or M line whose model is a sky130_fd_pr nfet or pfet. Its W, L, AD, AS, PD and PS must be positive plain numbers, because the kit's models set ``scale=1.0u`` and scale a suffixed value again (Magic's ``as=0.3328u`` reads as 3.3e-19 square microns).

``merge`` gives each device of the extresist-on netlist the AD, AS, PD and PS of the device of the same name in the extresist-off netlist. The off netlist must pass the check, and the on netlist may fail only on those four parameters. A device is matched by name, and the match is refused unless model, W, L and the base names of all four terminals (the net name less Magic's ``.tN`` or ``.nN``) agree. The merged netlist holds the on netlist's subcircuit with its devices, resistors and capacitors sorted by name and without comments, so it does not depend on the order in which Magic listed them, and its first line names both inputs. It is checked again and is written, with the summary, only when every check has passed. The summary is one CSV line, ``cell,devices,zeroed_devices,junction_area_um2``, in which zeroed_devices counts the devices of the raw on netlist with a zero, missing or suffixed AD, AS, PD or PS.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - ID
     - Refused
   * - PX-001
     - a missing or unreadable file
   * - PX-002
     - a line that the netlist reader refuses, with the reader's NET number
   * - PX-003
     - a MOS device without exactly four terminals
   * - PX-004
     - W, L, AD, AS, PD or PS that is not a number
   * - PX-005
     - W, L, AD, AS, PD or PS missing
   * - PX-006
     - W, L, AD, AS, PD or PS zero or negative
   * - PX-007
     - W, L, AD, AS, PD or PS written with a unit suffix
   * - PX-008
     - a capacitor marked FLOATING
   * - PX-009
     - a file with no subcircuit
   * - PX-010
     - a second subcircuit
   * - PX-011
     - an element outside the subcircuit
   * - PX-012
     - a subcircuit without a MOS device
   * - PX-013
     - an element that is no MOS device, resistor or capacitor
   * - PX-014
     - merge: an off netlist that fails the check
   * - PX-015
     - merge: an on netlist that fails for more than AD, AS, PD or PS
   * - PX-016
     - merge: no resistor in the on netlist, or resistors in the off netlist
   * - PX-017
     - merge: subcircuit names that differ
   * - PX-018
     - merge: port lists that differ
   * - PX-019
     - merge: a device in one netlist only
   * - PX-020
     - merge: a device of another model
   * - PX-021
     - merge: W, L or another parameter that differs
   * - PX-022
     - merge: a terminal whose base name differs
   * - PX-023
     - merge: a merged netlist that fails the check
   * - PX-024
     - an output file that cannot be written
   * - PX-025
     - a command-line error
   * - PX-026
     - an unexpected failure of the tool
